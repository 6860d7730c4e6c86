[ulgm_ota]
gm = "9.0 nA/V"
supply_share = "0.1 nA"
offset_sigma = 0.01
offset_systematic = "0.01 mV"
gm_supply_sensitivity = "0.1 %/V"
gmid_ratio = 0.9161
vds_margin = "4 UT"
mirror_error = "0.01 %"

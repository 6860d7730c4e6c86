[ulgm_ota]
gm = "11.0 nA/V"
supply_share = "300 nA"
offset_sigma = 1.0
offset_systematic = "3 mV"
gm_supply_sensitivity = "24 %/V"
gmid_ratio = 0.9999
vds_margin = "12 UT"
mirror_error = "9.99 %"

[ulgm_ota]
gm = "10 nA/V"
supply_share = "30 nA"
offset_sigma = 0.8
offset_systematic = "2.5 mV"
gm_supply_sensitivity = "20 %/V"
gmid_ratio = 0.935
vds_margin = "4 UT"
mirror_error = "5 %"

[bandgap]
supply_share = "112 nA"

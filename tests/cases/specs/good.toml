[ulgm_ota]
# gm at trim code 8, tt, 27 C and 1.2 V, in the middle of row gm_trimmed.
gm = "10 nA/V"

# the OTA's part of row supply_current, counting the ib1 and ib2 currents that flow through it.
# the nano-bias feasibility study's reference draws about 112 nA and the OTA feasibility study's
# prototype f about 16 nA, so 30 nA leaves room.
supply_share = "30 nA"

# fraction of the limit of row offset_sigma, so the target sigma is 0.8 x 3 mV = 2.4 mV.
offset_sigma = 0.8

# bound on the magnitude of the systematic input offset, inside the 3 mV of row offset_systematic.
offset_systematic = "2.5 mV"

# defined as 100 (Gm(1.4 V) - Gm(1.0 V)) / (Gm(1.2 V) x 0.4 V) with the trim code held.
# row gm_trimmed allows +/-10 % about 10 nA/V. half a 3 % trim step takes up to 1.5 %, and temperature
# after a trim at 27 C takes up to about 3.7 % (prototype f of the OTA feasibility study, section Gm
# over supply and temperature, moved from 9.91 to 10.64 nA/V over -20 to 85 C about 10.29 nA/V at 27 C).
# that leaves about 4.8 % for a supply 0.2 V either side of the
# 1.2 V trim point, or 24 %/V, and 20 %/V keeps 0.8 % of margin.
gm_supply_sensitivity = "20 %/V"

# least gm/ID over the weak-inversion plateau to aim for, above the min of row weak_inversion.
gmid_ratio = 0.935

# least VDS of every diode, mirror and source at 1.0 V, in thermal voltages.
# at 4 UT a weak-inversion drain current is within 2 % of its saturated value.
vds_margin = "4 UT"

# largest error of a bias mirror at 85 C, where drain-induced barrier lowering and leakage are largest.
# the tail mirror error moves Gm one for one, and 5 % is half of the window of row gm_trimmed.
mirror_error = "5 %"

[nano_bias]
# the block's part of row supply_current, the largest over the trim codes. the copies' currents flow
# through the OTAs and are not counted here. with the OTA's 30 nA this leaves 30 nA under the row.
supply_share = "240 nA"

# predicted sigma of each copy against the line diode that it mirrors, under the 2 % of rows copy1_match
# to copy4_match so that a 40-sample estimate has room (design review R9).
copy_sigma = "1.5 %"

# largest predicted mean error of a copy against its design ratio at any point of the grid.
copy_error = "1 %"

# predicted line sensitivity of ib1, half of row line_sensitivity.
line_sensitivity = "2.5 %/V"

# least VDS of every device at 1.0 V, as for the OTA.
vds_margin = "4 UT"

# current of the start-up natives once the core runs, against the reference branch current.
startup_leakage = "1 %"

# trim range in fractions of the code-8 current, and the largest step. the corners alone need 0.851 to
# 1.139, and mismatch takes the rest (design review S2).
trim_low = 0.80
trim_high = 1.25
trim_step = "4 %"

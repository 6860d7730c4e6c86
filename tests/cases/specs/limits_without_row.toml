kind = "analog"
kit = "sky130"

[[spec]]
name = "supply_current"
figure = "gm.itotal_na"
max = 300
unit = "nA"

include = "signoff/ensweak.limits.toml"
name = "ensweak"

[[spec]]
name = "offset_systematic"
about = "OTA systematic input offset, the Vid of zero output current on a large-signal sweep with the output at VDD/2"
figure = "offset.vos_mv"
min = -3.0
max = 3.0
unit = "mV"
at = {vdd = [1.0, 1.2, 1.4], temp = [-20, 27, 85]}

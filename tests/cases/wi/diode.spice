* a diode-connected lvt nfet, and the same device with its drain and source terminals swapped
.subckt diode bias vss
x0 bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
.ends diode

.subckt diode_reversed bias vss
x0 vss bias bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
.ends diode_reversed

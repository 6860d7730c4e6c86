* netlists that read_cell must refuse, one fault in each subcircuit
.subckt unexpected a vss
x0 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
M1 a a vss vss nfet w=4 l=4
.ends unexpected

.subckt short a vss
x0 a a vss sky130_fd_pr__nfet_01v8_lvt
.ends short

.subckt parameter a vss
x0 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l
.ends parameter

.subckt width a vss
x0 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=4
.ends width

.subckt high_voltage a vss
x0 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends high_voltage

.subckt hierarchy a vss
x0 a a vss vss mirror w=4 l=4
.ends hierarchy

.subckt twice a vss
x0 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
X0 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
.ends twice

.subckt open a vss
x0 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4

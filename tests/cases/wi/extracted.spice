* pair, extracted by Magic
.subckt pair bn bp
+ vdd vss
X0 bn bn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
X1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=83.52 ps=617.76001 w=4 l=16
X2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=1.09428k w=8
+ l=8
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
C0 bn vss 2.1e-15
Cw1 bp vdd 1.4f
C2 vdd vss 0.11p
.ends pair

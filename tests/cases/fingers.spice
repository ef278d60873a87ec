* two_fingers, extracted by Magic
.subckt two_fingers vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.87 as=1.16 ps=8.58 w=2 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=0.5
X3 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X4 in vss vss sky130_fd_pr__res_high_po_0p35 l=6.5
Cw0 out vss 1.5e-15
.ends two_fingers

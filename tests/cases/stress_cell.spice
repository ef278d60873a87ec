* stress_cell.spice: two switches and a capacitor for the stress measurement
.subckt pair vdd vss a b g1 g2
XM1 a g1 b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XM2 b g2 vdd
+ vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
.subckt empty a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends

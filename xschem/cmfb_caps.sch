v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cmfb_caps.sch   Sense and refresh capacitors of the CMFB
============================================================} -600 -580 0 0 0.4 0.4 {}
C {iopin.sym} -600 -310 0 1 {name=p1 lab=outp}
C {iopin.sym} 600 -310 0 0 {name=p2 lab=outn}
C {iopin.sym} 600 -90 0 0 {name=p3 lab=cmc}
C {iopin.sym} -600 110 0 1 {name=p4 lab=rpt}
C {iopin.sym} -600 290 0 1 {name=p5 lab=rpb}
C {iopin.sym} 600 110 0 0 {name=p6 lab=rnt}
C {iopin.sym} 600 290 0 0 {name=p7 lab=rnb}
B 4 -520 -390 520 -30 {fill=false dash=6}
T {sense capacitors} -505 -380 0 0 0.4 0.4 {}
T {sense, 0.1 pF against the 0.7 pF of M7 gates on cmc} -480 -135 0 0 0.2 0.2 {}
T {sense, 0.1 pF} 130 -135 0 0 0.2 0.2 {}
B 4 -520 10 520 390 {fill=false dash=6}
T {refresh capacitors} -505 20 0 0 0.4 0.4 {}
T {refresh, 0.09 pF: joins the output in ph2 behind switches that are subthreshold at slow} -480 310 0 0 0.2 0.2 {}
T {refresh, 0.09 pF} 130 310 0 0 0.2 0.2 {}
N -600 -310 -200 -310 {}
N -600 110 -200 110 {}
N -600 290 -200 290 {}
N -200 -310 -200 -250 {}
N -200 -190 -200 -150 {}
N -200 -150 0 -150 {}
N -200 110 -200 170 {}
N -200 230 -200 290 {}
N 0 -150 0 -90 {}
N 0 -150 200 -150 {}
N 0 -90 600 -90 {}
N 200 -310 200 -250 {}
N 200 -310 600 -310 {}
N 200 -190 200 -150 {}
N 200 110 200 170 {}
N 200 110 600 110 {}
N 200 230 200 290 {}
N 200 290 600 290 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -220 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -220 0 1 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=CRP model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 1 {name=CRN model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}

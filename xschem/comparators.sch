v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
comparators.sch   Current-mode comparator pair, shared mirror
=====================================================================} -400 -1300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=nb_comp}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=ph1}
C {devices/opin.sym} -400 -680 0 0 {name=p9 lab=q1}
C {devices/opin.sym} -400 -640 0 0 {name=p10 lab=q0}
C {devices/opin.sym} -400 -600 0 0 {name=p11 lab=qb1}
C {devices/opin.sym} -400 -560 0 0 {name=p12 lab=qb0}
T {nb_comp is left unconnected because the latch
needs no tail current} -420 -500 0 0 0.16 0.16 {}
T {threshold ladder} -200 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -1000 0 0 {name=R1
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -1030 0 1 {name=l1 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -200 -970 0 1 {name=l2 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -220 -1000 0 0 {name=l3 sig_type=std_logic lab=vss}
T {eight equal 4.9 k units, 3:2:3, 12.6 uA at tt} -260 -955 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -880 0 0 {name=R2
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -910 0 1 {name=l4 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -200 -850 0 1 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} -220 -880 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -760 0 0 {name=R3
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -790 0 1 {name=l7 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} -200 -730 0 1 {name=l8 sig_type=std_logic lab=taph}
C {devices/lab_pin.sym} -220 -760 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -640 0 0 {name=R4
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -670 0 1 {name=l10 sig_type=std_logic lab=taph}
C {devices/lab_pin.sym} -200 -610 0 1 {name=l11 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} -220 -640 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -520 0 0 {name=R5
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -550 0 1 {name=l13 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} -200 -490 0 1 {name=l14 sig_type=std_logic lab=tapl}
C {devices/lab_pin.sym} -220 -520 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -400 0 0 {name=R6
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -430 0 1 {name=l16 sig_type=std_logic lab=tapl}
C {devices/lab_pin.sym} -200 -370 0 1 {name=l17 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -280 0 0 {name=R7
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -310 0 1 {name=l19 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} -200 -250 0 1 {name=l20 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -160 0 0 {name=R8
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -190 0 1 {name=l22 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} -200 -130 0 1 {name=l23 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -50 -700 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 -730 0 1 {name=l25 sig_type=std_logic lab=taph}
C {devices/lab_pin.sym} -50 -670 0 1 {name=l26 sig_type=std_logic lab=vss}
T {200 fF holds the tap against latch kickback} -110 -655 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -50 -500 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 -530 0 1 {name=l27 sig_type=std_logic lab=tapl}
C {devices/lab_pin.sym} -50 -470 0 1 {name=l28 sig_type=std_logic lab=vss}
T {input and tap devices} 100 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -1000 0 0 {name=M5
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -1030 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -1000 0 0 {name=l30 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 170 -970 0 1 {name=l31 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 170 -1000 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {diode, 0.9 V VSG at slow leaves the quad 0.45 V of drain} 90 -955 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -820 0 0 {name=M1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -850 0 1 {name=l33 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 130 -820 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 170 -790 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -820 0 1 {name=l36 sig_type=std_logic lab=vss}
T {identical quad, 12.6 uA at vcm (tt), 8 um2 each for matching} 90 -775 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 -1000 0 0 {name=M6
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -1030 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -1000 0 0 {name=l38 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 390 -970 0 1 {name=l39 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 390 -1000 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 370 -820 0 0 {name=M2
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -850 0 1 {name=l41 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 350 -820 0 0 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 390 -790 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 390 -820 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 590 -1000 0 0 {name=M7
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -1030 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -1000 0 0 {name=l46 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 610 -970 0 1 {name=l47 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 610 -1000 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 590 -820 0 0 {name=M3
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -850 0 1 {name=l49 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 570 -820 0 0 {name=l50 sig_type=std_logic lab=taph}
C {devices/lab_pin.sym} 610 -790 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 -820 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 810 -1000 0 0 {name=M8
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -1030 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 790 -1000 0 0 {name=l54 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 830 -970 0 1 {name=l55 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 830 -1000 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 810 -820 0 0 {name=M4
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -850 0 1 {name=l57 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 790 -820 0 0 {name=l58 sig_type=std_logic lab=tapl}
C {devices/lab_pin.sym} 830 -790 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -820 0 1 {name=l60 sig_type=std_logic lab=vss}
T {upper comparator} 100 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -560 0 0 {name=M9
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -590 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -560 0 0 {name=l62 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 170 -530 0 1 {name=l63 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 170 -560 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {unit copy, own instance for mismatch, four fingers halve the drain load} 90 -515 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 -560 0 0 {name=M10
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -590 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -560 0 0 {name=l66 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 390 -530 0 1 {name=l67 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 390 -560 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 590 -560 0 0 {name=M11
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -590 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -560 0 0 {name=l70 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 610 -530 0 1 {name=l71 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 610 -560 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 810 -560 0 0 {name=M12
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -590 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 790 -560 0 0 {name=l74 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 830 -530 0 1 {name=l75 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 830 -560 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -380 0 0 {name=M13
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -410 0 1 {name=l77 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 130 -380 0 0 {name=l78 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 170 -350 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -380 0 1 {name=l80 sig_type=std_logic lab=vss}
T {short cross pair keeps the plateau low and regenerates fast} 90 -335 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 370 -380 0 0 {name=M14
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -410 0 1 {name=l81 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 350 -380 0 0 {name=l82 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 390 -350 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 390 -380 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 590 -380 0 0 {name=M15
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -410 0 1 {name=l85 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 570 -380 0 0 {name=l86 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 610 -350 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 -380 0 1 {name=l88 sig_type=std_logic lab=vss}
T {holds the node at vss while ph1 is high} 530 -335 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 810 -380 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -410 0 1 {name=l89 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 790 -380 0 0 {name=l90 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 830 -350 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -380 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -560 0 0 {name=M17
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l94 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l95 sig_type=std_logic lab=a1n}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {trips above the latch plateau} 1040 -515 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -380 0 0 {name=M18
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l97 sig_type=std_logic lab=a1n}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l98 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -560 0 0 {name=M19
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -590 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l102 sig_type=std_logic lab=a1n}
C {devices/lab_pin.sym} 1340 -530 0 1 {name=l103 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {drives two gate loads} 1260 -515 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -380 0 0 {name=M20
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -410 0 1 {name=l105 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1300 -380 0 0 {name=l106 sig_type=std_logic lab=a1n}
C {devices/lab_pin.sym} 1340 -350 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -380 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -560 0 0 {name=M21
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -590 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -560 0 0 {name=l110 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1560 -530 0 1 {name=l111 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1560 -560 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -380 0 0 {name=M22
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -410 0 1 {name=l113 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1520 -380 0 0 {name=l114 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1560 -350 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -380 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -560 0 0 {name=M23
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -590 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l118 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1780 -530 0 1 {name=l119 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1780 -560 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -380 0 0 {name=M24
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -410 0 1 {name=l121 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1740 -380 0 0 {name=l122 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1780 -350 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -380 0 1 {name=l124 sig_type=std_logic lab=vss}
T {lower comparator} 100 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -160 0 0 {name=M25
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -190 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -160 0 0 {name=l126 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 170 -130 0 1 {name=l127 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 170 -160 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {unit copy, own instance for mismatch, four fingers halve the drain load} 90 -115 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 -160 0 0 {name=M26
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -190 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -160 0 0 {name=l130 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 390 -130 0 1 {name=l131 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 390 -160 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 590 -160 0 0 {name=M27
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -190 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -160 0 0 {name=l134 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 610 -130 0 1 {name=l135 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 610 -160 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 810 -160 0 0 {name=M28
W=12
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -190 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 790 -160 0 0 {name=l138 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 830 -130 0 1 {name=l139 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 830 -160 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 20 0 0 {name=M29
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -10 0 1 {name=l141 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 130 20 0 0 {name=l142 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 170 50 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 20 0 1 {name=l144 sig_type=std_logic lab=vss}
T {short cross pair keeps the plateau low and regenerates fast} 90 65 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 370 20 0 0 {name=M30
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -10 0 1 {name=l145 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 350 20 0 0 {name=l146 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 390 50 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 390 20 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 590 20 0 0 {name=M31
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -10 0 1 {name=l149 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 570 20 0 0 {name=l150 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 610 50 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 20 0 1 {name=l152 sig_type=std_logic lab=vss}
T {holds the node at vss while ph1 is high} 530 65 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 810 20 0 0 {name=M32
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -10 0 1 {name=l153 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 790 20 0 0 {name=l154 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 830 50 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 20 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=M33
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l158 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l159 sig_type=std_logic lab=a0n}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {trips above the latch plateau} 1040 -115 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 20 0 0 {name=M34
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l161 sig_type=std_logic lab=a0n}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l162 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -160 0 0 {name=M35
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -190 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -160 0 0 {name=l166 sig_type=std_logic lab=a0n}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l167 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1340 -160 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {drives two gate loads} 1260 -115 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 20 0 0 {name=M36
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -10 0 1 {name=l169 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l170 sig_type=std_logic lab=a0n}
C {devices/lab_pin.sym} 1340 50 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 20 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -160 0 0 {name=M37
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l174 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l175 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 20 0 0 {name=M38
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l177 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l178 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -160 0 0 {name=M39
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -190 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -160 0 0 {name=l182 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1780 -130 0 1 {name=l183 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 1780 -160 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 20 0 0 {name=M40
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -10 0 1 {name=l185 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 1740 20 0 0 {name=l186 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1780 50 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 20 0 1 {name=l188 sig_type=std_logic lab=vss}
T {estimated wire loads} 100 400 0 0 0.3 0.3 {}
C {devices/capa.sym} 150 500 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 470 0 1 {name=l189 sig_type=std_logic lab=taph}
C {devices/lab_pin.sym} 150 530 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/capa.sym} 270 500 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 270 470 0 1 {name=l191 sig_type=std_logic lab=tapl}
C {devices/lab_pin.sym} 270 530 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 390 500 0 0 {name=Cw3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 390 470 0 1 {name=l193 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 390 530 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 510 500 0 0 {name=Cw4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 510 470 0 1 {name=l195 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 510 530 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 630 500 0 0 {name=Cw5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 630 470 0 1 {name=l197 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 630 530 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/capa.sym} 750 500 0 0 {name=Cw6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 470 0 1 {name=l199 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 750 530 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/capa.sym} 870 500 0 0 {name=Cw7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 870 470 0 1 {name=l201 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 870 530 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/capa.sym} 990 500 0 0 {name=Cw8
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 990 470 0 1 {name=l203 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 990 530 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1110 500 0 0 {name=Cw9
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1110 470 0 1 {name=l205 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1110 530 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1230 500 0 0 {name=Cw10
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1230 470 0 1 {name=l207 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 1230 530 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1350 500 0 0 {name=Cw11
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1350 470 0 1 {name=l209 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 1350 530 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1470 500 0 0 {name=Cw12
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1470 470 0 1 {name=l211 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1470 530 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1590 500 0 0 {name=Cw13
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1590 470 0 1 {name=l213 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1590 530 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1710 500 0 0 {name=Cw14
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1710 470 0 1 {name=l215 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1710 530 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1830 500 0 0 {name=Cw15
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1830 470 0 1 {name=l217 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1830 530 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1950 500 0 0 {name=Cw16
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1950 470 0 1 {name=l219 sig_type=std_logic lab=a1n}
C {devices/lab_pin.sym} 1950 530 0 1 {name=l220 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2070 500 0 0 {name=Cw17
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2070 470 0 1 {name=l221 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 2070 530 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2190 500 0 0 {name=Cw18
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2190 470 0 1 {name=l223 sig_type=std_logic lab=a0n}
C {devices/lab_pin.sym} 2190 530 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2310 500 0 0 {name=Cw19
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2310 470 0 1 {name=l225 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 2310 530 0 1 {name=l226 sig_type=std_logic lab=vss}

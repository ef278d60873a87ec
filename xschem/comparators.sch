v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
comparators.sch   Current-mode comparator pair, shared mirror
=====================================================================} -1100 -1900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1060 -1760 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1060 -1720 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -1200 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 120 -1200 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -980 -1540 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -980 -720 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -1060 -1680 0 0 {name=p8 lab=ph1}
C {devices/opin.sym} -1000 -320 0 1 {name=p9 lab=q1}
C {devices/opin.sym} -1000 300 0 1 {name=p10 lab=q0}
C {devices/opin.sym} 1000 -320 0 0 {name=p11 lab=qb1}
C {devices/opin.sym} 1000 300 0 0 {name=p12 lab=qb0}
B 4 -1100 -1620 -540 -660 {fill=false dash=6}
T {threshold ladder} -1085 -1610 0 0 0.4 0.4 {}
T {eight equal 4.9 k units, 3:2:3, 12.6 uA at tt} -760 -1440 0 0 0.16 0.16 {}
T {200 fF holds the tap against latch kickback} -770 -1100 0 0 0.16 0.16 {}
B 4 -400 -1560 1100 -1060 {fill=false dash=6}
T {input and tap devices} -385 -1550 0 0 0.4 0.4 {}
T {diode, 0.9 V VSG at slow leaves the quad 0.45 V of drain} -230 -1510 0 0 0.16 0.16 {}
T {identical quad, 12.6 uA at vcm (tt), 8 um2 each for matching} -230 -1125 0 0 0.16 0.16 {}
B 4 -1100 -580 1100 -40 {fill=false dash=6}
T {upper comparator} -1085 -570 0 0 0.4 0.4 {}
T {unit copy, own instance for mismatch, four fingers halve the drain load} -560 -530 0 0 0.16 0.16 {}
T {short cross pair keeps the plateau low and regenerates fast} -300 -105 0 0 0.16 0.16 {}
T {holds the node at vss while ph1 is high} -560 -75 0 0 0.16 0.16 {}
T {trips above the latch plateau} -780 -105 0 0 0.16 0.16 {}
T {drives two gate loads} -1000 -75 0 0 0.16 0.16 {}
B 4 -1100 40 1100 580 {fill=false dash=6}
T {lower comparator} -1085 50 0 0 0.4 0.4 {}
T {unit copy, own instance for mismatch, four fingers halve the drain load} -560 90 0 0 0.16 0.16 {}
T {short cross pair keeps the plateau low and regenerates fast} -300 515 0 0 0.16 0.16 {}
T {holds the node at vss while ph1 is high} -560 545 0 0 0.16 0.16 {}
T {trips above the latch plateau} -780 515 0 0 0.16 0.16 {}
T {drives two gate loads} -1000 545 0 0 0.16 0.16 {}
B 4 -400 -1020 1100 -660 {fill=false dash=6}
T {estimated wire loads} -385 -1010 0 0 0.4 0.4 {}
N -1000 -320 -860 -320 {}
N -1000 300 -860 300 {}
N -980 -1540 -880 -1540 {}
N -980 -720 -880 -720 {}
N -940 -1480 -940 -1380 {}
N -940 -1480 -900 -1480 {}
N -940 -1380 -940 -1280 {}
N -940 -1380 -900 -1380 {}
N -940 -1280 -940 -1180 {}
N -940 -1280 -900 -1280 {}
N -940 -1180 -940 -1080 {}
N -940 -1180 -900 -1180 {}
N -940 -1080 -940 -980 {}
N -940 -1080 -900 -1080 {}
N -940 -980 -940 -880 {}
N -940 -980 -900 -980 {}
N -940 -880 -940 -780 {}
N -940 -880 -900 -880 {}
N -940 -780 -900 -780 {}
N -880 -1540 -880 -1510 {}
N -880 -1450 -880 -1430 {}
N -880 -1430 -880 -1410 {}
N -880 -1350 -880 -1330 {}
N -880 -1330 -880 -1310 {}
N -880 -1250 -880 -1230 {}
N -880 -1230 -880 -1210 {}
N -880 -1230 -710 -1230 {}
N -880 -1150 -880 -1130 {}
N -880 -1130 -880 -1110 {}
N -880 -1050 -880 -1030 {}
N -880 -1030 -880 -1010 {}
N -880 -1030 -710 -1030 {}
N -880 -950 -880 -930 {}
N -880 -930 -880 -910 {}
N -880 -850 -880 -830 {}
N -880 -830 -880 -810 {}
N -880 -750 -880 -720 {}
N -860 -480 -860 -450 {}
N -860 -480 -640 -480 {}
N -860 -450 -860 -420 {}
N -860 -390 -860 -320 {}
N -860 -320 -860 -210 {}
N -860 -180 -860 -150 {}
N -860 -150 -860 -120 {}
N -860 -120 -640 -120 {}
N -860 140 -860 170 {}
N -860 140 -640 140 {}
N -860 170 -860 200 {}
N -860 230 -860 300 {}
N -860 300 -860 410 {}
N -860 440 -860 470 {}
N -860 470 -860 500 {}
N -860 500 -640 500 {}
N -820 -420 -820 -320 {}
N -820 -320 -820 -180 {}
N -820 -320 -660 -320 {}
N -820 200 -820 300 {}
N -820 300 -820 440 {}
N -820 300 -660 300 {}
N -710 -1230 -710 -1200 {}
N -710 -1230 -620 -1230 {}
N -710 -1140 -710 -1120 {}
N -710 -1030 -710 -1000 {}
N -710 -1030 -620 -1030 {}
N -710 -940 -710 -920 {}
N -660 -320 -640 -320 {}
N -660 300 -640 300 {}
N -640 -480 -640 -450 {}
N -640 -480 -400 -480 {}
N -640 -450 -640 -420 {}
N -640 -390 -640 -320 {}
N -640 -320 -640 -210 {}
N -640 -180 -640 -150 {}
N -640 -150 -640 -120 {}
N -640 -120 -400 -120 {}
N -640 140 -640 170 {}
N -640 140 -400 140 {}
N -640 170 -640 200 {}
N -640 230 -640 300 {}
N -640 300 -640 410 {}
N -640 440 -640 470 {}
N -640 470 -640 500 {}
N -640 500 -400 500 {}
N -600 -420 -600 -320 {}
N -600 -320 -600 -180 {}
N -600 -320 -420 -320 {}
N -600 200 -600 300 {}
N -600 300 -600 440 {}
N -600 300 -420 300 {}
N -480 -420 -440 -420 {}
N -480 -180 -440 -180 {}
N -480 200 -440 200 {}
N -480 440 -440 440 {}
N -420 -320 -400 -320 {}
N -420 300 -400 300 {}
N -400 -480 -400 -450 {}
N -400 -480 -140 -480 {}
N -400 -450 -400 -420 {}
N -400 -390 -400 -320 {}
N -400 -320 -400 -210 {}
N -400 -320 -140 -320 {}
N -400 -180 -400 -150 {}
N -400 -150 -400 -120 {}
N -400 -120 -140 -120 {}
N -400 140 -400 170 {}
N -400 140 -140 140 {}
N -400 170 -400 200 {}
N -400 230 -400 300 {}
N -400 300 -400 410 {}
N -400 300 -140 300 {}
N -400 440 -400 470 {}
N -400 470 -400 500 {}
N -400 500 -140 500 {}
N -370 -870 -330 -870 {}
N -370 -710 -330 -710 {}
N -330 -970 -330 -950 {}
N -330 -890 -330 -870 {}
N -330 -870 -180 -870 {}
N -330 -810 -330 -790 {}
N -330 -730 -330 -710 {}
N -330 -710 -180 -710 {}
N -220 -420 -180 -420 {}
N -220 200 -180 200 {}
N -180 -970 -180 -950 {}
N -180 -890 -180 -870 {}
N -180 -870 -30 -870 {}
N -180 -810 -180 -790 {}
N -180 -730 -180 -710 {}
N -180 -710 -30 -710 {}
N -160 -1200 -100 -1200 {}
N -140 -480 -140 -450 {}
N -140 -480 0 -480 {}
N -140 -450 -140 -420 {}
N -140 -390 -140 -320 {}
N -140 -320 -140 -260 {}
N -140 -260 -140 -210 {}
N -140 -260 60 -260 {}
N -140 -180 -140 -150 {}
N -140 -150 -140 -120 {}
N -140 -120 0 -120 {}
N -140 140 -140 170 {}
N -140 140 0 140 {}
N -140 170 -140 200 {}
N -140 230 -140 300 {}
N -140 300 -140 360 {}
N -140 360 -140 410 {}
N -140 360 60 360 {}
N -140 440 -140 470 {}
N -140 470 -140 500 {}
N -140 500 0 500 {}
N -130 -1400 -130 -1330 {}
N -130 -1400 -100 -1400 {}
N -130 -1330 -60 -1330 {}
N -100 -180 -60 -180 {}
N -100 440 -60 440 {}
N -60 -1460 -60 -1430 {}
N -60 -1460 220 -1460 {}
N -60 -1430 -60 -1400 {}
N -60 -1370 -60 -1330 {}
N -60 -1330 -60 -1290 {}
N -60 -1290 -60 -1230 {}
N -60 -1290 0 -1290 {}
N -60 -1200 -60 -1170 {}
N -60 -1170 -60 -1140 {}
N -60 -1140 220 -1140 {}
N -60 -240 -60 -180 {}
N -60 -240 140 -240 {}
N -60 380 -60 440 {}
N -60 380 140 380 {}
N -30 -970 -30 -950 {}
N -30 -890 -30 -870 {}
N -30 -870 120 -870 {}
N -30 -810 -30 -790 {}
N -30 -730 -30 -710 {}
N -30 -710 120 -710 {}
N 0 -480 140 -480 {}
N 0 -120 140 -120 {}
N 0 140 140 140 {}
N 0 500 140 500 {}
N 60 -260 60 -180 {}
N 60 -180 100 -180 {}
N 60 360 60 440 {}
N 60 440 100 440 {}
N 120 -1200 180 -1200 {}
N 120 -970 120 -950 {}
N 120 -890 120 -870 {}
N 120 -870 270 -870 {}
N 120 -810 120 -790 {}
N 120 -730 120 -710 {}
N 120 -710 270 -710 {}
N 140 -480 140 -450 {}
N 140 -480 400 -480 {}
N 140 -450 140 -420 {}
N 140 -390 140 -320 {}
N 140 -320 140 -240 {}
N 140 -320 400 -320 {}
N 140 -240 140 -210 {}
N 140 -180 140 -150 {}
N 140 -150 140 -120 {}
N 140 -120 400 -120 {}
N 140 140 140 170 {}
N 140 140 400 140 {}
N 140 170 140 200 {}
N 140 230 140 300 {}
N 140 300 140 380 {}
N 140 300 400 300 {}
N 140 380 140 410 {}
N 140 440 140 470 {}
N 140 470 140 500 {}
N 140 500 400 500 {}
N 150 -1400 150 -1330 {}
N 150 -1400 180 -1400 {}
N 150 -1330 220 -1330 {}
N 180 -420 220 -420 {}
N 180 200 220 200 {}
N 220 -1460 220 -1430 {}
N 220 -1460 480 -1460 {}
N 220 -1430 220 -1400 {}
N 220 -1370 220 -1330 {}
N 220 -1330 220 -1290 {}
N 220 -1290 220 -1230 {}
N 220 -1290 280 -1290 {}
N 220 -1200 220 -1170 {}
N 220 -1170 220 -1140 {}
N 220 -1140 480 -1140 {}
N 270 -970 270 -950 {}
N 270 -890 270 -870 {}
N 270 -870 420 -870 {}
N 270 -810 270 -790 {}
N 270 -730 270 -710 {}
N 270 -710 420 -710 {}
N 400 -480 400 -450 {}
N 400 -480 640 -480 {}
N 400 -450 400 -420 {}
N 400 -390 400 -320 {}
N 400 -320 400 -210 {}
N 400 -320 420 -320 {}
N 400 -180 400 -150 {}
N 400 -150 400 -120 {}
N 400 -120 640 -120 {}
N 400 140 400 170 {}
N 400 140 640 140 {}
N 400 170 400 200 {}
N 400 230 400 300 {}
N 400 300 400 410 {}
N 400 300 420 300 {}
N 400 440 400 470 {}
N 400 470 400 500 {}
N 400 500 640 500 {}
N 420 -1290 480 -1290 {}
N 420 -970 420 -950 {}
N 420 -890 420 -870 {}
N 420 -870 570 -870 {}
N 420 -810 420 -790 {}
N 420 -730 420 -710 {}
N 420 -710 570 -710 {}
N 420 -320 600 -320 {}
N 420 300 600 300 {}
N 440 -420 480 -420 {}
N 440 -180 480 -180 {}
N 440 200 480 200 {}
N 440 440 480 440 {}
N 480 -1460 480 -1430 {}
N 480 -1460 760 -1460 {}
N 480 -1430 480 -1400 {}
N 480 -1370 480 -1330 {}
N 480 -1330 480 -1290 {}
N 480 -1330 550 -1330 {}
N 480 -1290 480 -1230 {}
N 480 -1200 480 -1170 {}
N 480 -1170 480 -1140 {}
N 480 -1140 760 -1140 {}
N 520 -1400 550 -1400 {}
N 520 -1200 580 -1200 {}
N 550 -1400 550 -1330 {}
N 570 -970 570 -950 {}
N 570 -890 570 -870 {}
N 570 -870 720 -870 {}
N 570 -810 570 -790 {}
N 570 -730 570 -710 {}
N 570 -710 720 -710 {}
N 600 -420 600 -320 {}
N 600 -320 600 -180 {}
N 600 200 600 300 {}
N 600 300 600 440 {}
N 640 -480 640 -450 {}
N 640 -480 860 -480 {}
N 640 -450 640 -420 {}
N 640 -390 640 -320 {}
N 640 -320 640 -210 {}
N 640 -320 660 -320 {}
N 640 -180 640 -150 {}
N 640 -150 640 -120 {}
N 640 -120 860 -120 {}
N 640 140 640 170 {}
N 640 140 860 140 {}
N 640 170 640 200 {}
N 640 230 640 300 {}
N 640 300 640 410 {}
N 640 300 660 300 {}
N 640 440 640 470 {}
N 640 470 640 500 {}
N 640 500 860 500 {}
N 660 -320 820 -320 {}
N 660 300 820 300 {}
N 700 -1290 760 -1290 {}
N 720 -970 720 -950 {}
N 720 -890 720 -870 {}
N 720 -870 870 -870 {}
N 720 -810 720 -790 {}
N 720 -730 720 -710 {}
N 720 -710 870 -710 {}
N 760 -1460 760 -1430 {}
N 760 -1430 760 -1400 {}
N 760 -1370 760 -1330 {}
N 760 -1330 760 -1290 {}
N 760 -1330 830 -1330 {}
N 760 -1290 760 -1230 {}
N 760 -1200 760 -1170 {}
N 760 -1170 760 -1140 {}
N 800 -1400 830 -1400 {}
N 800 -1200 860 -1200 {}
N 820 -420 820 -320 {}
N 820 -320 820 -180 {}
N 820 200 820 300 {}
N 820 300 820 440 {}
N 830 -1400 830 -1330 {}
N 860 -480 860 -450 {}
N 860 -450 860 -420 {}
N 860 -390 860 -320 {}
N 860 -320 860 -210 {}
N 860 -320 1000 -320 {}
N 860 -180 860 -150 {}
N 860 -150 860 -120 {}
N 860 140 860 170 {}
N 860 170 860 200 {}
N 860 230 860 300 {}
N 860 300 860 410 {}
N 860 300 1000 300 {}
N 860 440 860 470 {}
N 860 470 860 500 {}
N 870 -970 870 -950 {}
N 870 -890 870 -870 {}
N 870 -870 1020 -870 {}
N 870 -810 870 -790 {}
N 870 -730 870 -710 {}
N 1020 -970 1020 -950 {}
N 1020 -890 1020 -870 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -1480 0 0 {name=R1
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -880 -1430 0 0 {name=l1 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -1380 0 0 {name=R2
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -880 -1330 0 0 {name=l2 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -1280 0 0 {name=R3
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -1180 0 0 {name=R4
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -880 -1130 0 0 {name=l3 sig_type=std_logic lab=r4}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -1080 0 0 {name=R5
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -980 0 0 {name=R6
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -880 -930 0 0 {name=l4 sig_type=std_logic lab=r6}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -880 0 0 {name=R7
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -880 -830 0 0 {name=l5 sig_type=std_logic lab=r7}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -780 0 0 {name=R8
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -940 -780 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -710 -1170 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -620 -1230 0 1 {name=l7 sig_type=std_logic lab=taph}
C {devices/lab_pin.sym} -710 -1120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -710 -970 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -620 -1030 0 1 {name=l9 sig_type=std_logic lab=tapl}
C {devices/lab_pin.sym} -710 -920 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -1400 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -1200 0 0 {name=M1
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
C {devices/lab_pin.sym} 0 -1290 0 1 {name=l11 sig_type=std_logic lab=mp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1400 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1200 0 0 {name=M2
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
C {devices/lab_pin.sym} 280 -1290 0 1 {name=l12 sig_type=std_logic lab=mn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1400 0 1 {name=M7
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -1200 0 1 {name=M3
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
C {devices/lab_pin.sym} 420 -1290 0 0 {name=l13 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 580 -1200 0 1 {name=l14 sig_type=std_logic lab=taph}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -1400 0 1 {name=M8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -1200 0 1 {name=M4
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
C {devices/lab_pin.sym} 700 -1290 0 0 {name=l15 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 860 -1200 0 1 {name=l16 sig_type=std_logic lab=tapl}
C {devices/lab_pin.sym} -60 -1460 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -1140 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -420 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -420 0 0 {name=M9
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
C {devices/lab_pin.sym} -220 -420 0 0 {name=l19 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} -480 -420 0 0 {name=l20 sig_type=std_logic lab=mp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -180 0 1 {name=M13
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -180 0 0 {name=M15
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
C {devices/lab_pin.sym} -480 -180 0 0 {name=l21 sig_type=std_logic lab=ph1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -420 0 1 {name=M17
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 -180 0 1 {name=M18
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -840 -420 0 1 {name=M19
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -840 -180 0 1 {name=M20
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
C {devices/lab_wire.sym} -420 -320 0 0 {name=l22 sig_type=std_logic lab=a1}
C {devices/lab_wire.sym} -660 -320 0 0 {name=l23 sig_type=std_logic lab=a1n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -420 0 1 {name=M12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -420 0 1 {name=M11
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
C {devices/lab_pin.sym} 220 -420 0 1 {name=l24 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 480 -420 0 1 {name=l25 sig_type=std_logic lab=mn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -180 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -180 0 1 {name=M16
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
C {devices/lab_pin.sym} 480 -180 0 1 {name=l26 sig_type=std_logic lab=ph1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -420 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -180 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -420 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -180 0 0 {name=M24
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
C {devices/lab_wire.sym} 420 -320 0 1 {name=l27 sig_type=std_logic lab=b1}
C {devices/lab_wire.sym} 660 -320 0 1 {name=l28 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} -860 -480 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -860 -120 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 200 0 0 {name=M26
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 200 0 0 {name=M25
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
C {devices/lab_pin.sym} -220 200 0 0 {name=l31 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} -480 200 0 0 {name=l32 sig_type=std_logic lab=mp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 440 0 1 {name=M29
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 440 0 0 {name=M31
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
C {devices/lab_pin.sym} -480 440 0 0 {name=l33 sig_type=std_logic lab=ph1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 200 0 1 {name=M33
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 440 0 1 {name=M34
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -840 200 0 1 {name=M35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -840 440 0 1 {name=M36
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
C {devices/lab_wire.sym} -420 300 0 0 {name=l34 sig_type=std_logic lab=a0}
C {devices/lab_wire.sym} -660 300 0 0 {name=l35 sig_type=std_logic lab=a0n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 200 0 1 {name=M28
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 1 {name=M27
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
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 480 200 0 1 {name=l37 sig_type=std_logic lab=mn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 440 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 1 {name=M32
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
C {devices/lab_pin.sym} 480 440 0 1 {name=l38 sig_type=std_logic lab=ph1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=M37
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 440 0 0 {name=M38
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=M39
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=M40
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
C {devices/lab_wire.sym} 420 300 0 1 {name=l39 sig_type=std_logic lab=b0}
C {devices/lab_wire.sym} 660 300 0 1 {name=l40 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} -860 140 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -860 500 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} -330 -920 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -330 -970 0 1 {name=l43 sig_type=std_logic lab=taph}
C {devices/capa.sym} -180 -920 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -180 -970 0 1 {name=l44 sig_type=std_logic lab=tapl}
C {devices/capa.sym} -30 -920 0 0 {name=Cw3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -30 -970 0 1 {name=l45 sig_type=std_logic lab=r1}
C {devices/capa.sym} 120 -920 0 0 {name=Cw4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l46 sig_type=std_logic lab=r2}
C {devices/capa.sym} 270 -920 0 0 {name=Cw5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 270 -970 0 1 {name=l47 sig_type=std_logic lab=r4}
C {devices/capa.sym} 420 -920 0 0 {name=Cw6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l48 sig_type=std_logic lab=r6}
C {devices/capa.sym} 570 -920 0 0 {name=Cw7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 570 -970 0 1 {name=l49 sig_type=std_logic lab=r7}
C {devices/capa.sym} 720 -920 0 0 {name=Cw8
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l50 sig_type=std_logic lab=mp}
C {devices/capa.sym} 870 -920 0 0 {name=Cw9
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 870 -970 0 1 {name=l51 sig_type=std_logic lab=mn}
C {devices/capa.sym} 1020 -920 0 0 {name=Cw10
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l52 sig_type=std_logic lab=mh}
C {devices/capa.sym} -330 -760 0 0 {name=Cw11
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -330 -810 0 1 {name=l53 sig_type=std_logic lab=ml}
C {devices/capa.sym} -180 -760 0 0 {name=Cw12
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -180 -810 0 1 {name=l54 sig_type=std_logic lab=a1}
C {devices/capa.sym} -30 -760 0 0 {name=Cw13
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -30 -810 0 1 {name=l55 sig_type=std_logic lab=b1}
C {devices/capa.sym} 120 -760 0 0 {name=Cw14
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 -810 0 1 {name=l56 sig_type=std_logic lab=a0}
C {devices/capa.sym} 270 -760 0 0 {name=Cw15
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 270 -810 0 1 {name=l57 sig_type=std_logic lab=b0}
C {devices/capa.sym} 420 -760 0 0 {name=Cw16
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l58 sig_type=std_logic lab=a1n}
C {devices/capa.sym} 570 -760 0 0 {name=Cw17
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 570 -810 0 1 {name=l59 sig_type=std_logic lab=b1n}
C {devices/capa.sym} 720 -760 0 0 {name=Cw18
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 -810 0 1 {name=l60 sig_type=std_logic lab=a0n}
C {devices/capa.sym} 870 -760 0 0 {name=Cw19
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 870 -810 0 1 {name=l61 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} -370 -870 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -370 -710 0 0 {name=l63 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cmfb.sch   Switches and boosters of the switched-capacitor CMFB
============================================================} -2000 -390 0 0 0.4 0.4 {}
T {cmc settles at pb_out + (output common mode - vcm).} -2000 -290 0 0 0.3 0.3 {}
T {Each booster runs on the cell's own clocks: on with ph, bottom plate grounded and gate discharged with phb.
Every booster takes vcm as its reference: cmc has only the refresh to restore charge, pb_out dips when loaded,
and on vcm no booster current reaches an output.} -2000 -250 0 0 0.3 0.3 {}
C {iopin.sym} -2000 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1880 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -180 720 0 1 {name=p3 lab=outp}
C {ipin.sym} 180 720 0 0 {name=p4 lab=outn}
C {opin.sym} 0 1580 0 0 {name=p5 lab=cmc}
C {ipin.sym} -1280 -80 0 1 {name=p6 lab=vcm}
C {ipin.sym} -1180 1520 0 0 {name=p7 lab=pb_out}
C {ipin.sym} -1760 -80 0 1 {name=p8 lab=ph1}
C {ipin.sym} -1640 -80 0 1 {name=p9 lab=ph2}
C {ipin.sym} -1520 -80 0 1 {name=p10 lab=ph1b}
C {ipin.sym} -1400 -80 0 1 {name=p11 lab=ph2b}
C {iopin.sym} -2060 60 0 1 {name=p12 lab=rpt}
C {iopin.sym} -2060 860 0 1 {name=p13 lab=rpb}
C {iopin.sym} 2060 60 0 0 {name=p14 lab=rnt}
C {iopin.sym} 2060 860 0 0 {name=p15 lab=rnb}
N -2060 60 -1180 60 {}
N -1180 60 -180 60 {}
N -2060 860 -1180 860 {}
N -1180 860 -180 860 {}
N 2060 60 1180 60 {}
N 1180 60 180 60 {}
N 2060 860 1180 860 {}
N 1180 860 180 860 {}
N -180 1530 0 1530 {}
N 0 1530 180 1530 {}
N 0 1530 0 1580 {}
N -1620 400 -1620 610 {}
N -1700 610 -1620 610 {}
N -1620 610 -1440 610 {}
N -1620 1200 -1620 1410 {}
N -1700 1410 -1620 1410 {}
N -1620 1410 -1440 1410 {}
N 1620 400 1620 610 {}
N 1700 610 1620 610 {}
N 1620 610 1440 610 {}
N 1620 1200 1620 1410 {}
N 1700 1410 1620 1410 {}
N 1620 1410 1440 1410 {}
N -620 400 -620 610 {}
N -700 610 -620 610 {}
N -620 610 -440 610 {}
C {lab_pin.sym} -330 460 0 0 {name=l525 sig_type=std_logic lab=vcm}
N -620 1200 -620 1410 {}
N -700 1410 -620 1410 {}
N -620 1410 -440 1410 {}
N 620 400 620 610 {}
N 700 610 620 610 {}
N 620 610 440 610 {}
C {lab_pin.sym} 330 460 0 1 {name=l725 sig_type=std_logic lab=vcm}
N 620 1200 620 1410 {}
N 700 1410 620 1410 {}
N 620 1410 440 1410 {}
B 4 -2000 0 -1050 760 {fill=false dash=6}
T {switch 1, rpt to vcm in ph1} -1985 10 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} -1885 90 0 0 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} -1770 185 0 0 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} -1845 470 0 0 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} -1800 660 0 0 0.2 0.2 {layer=13}
T {turns MB5 off} -1530 235 0 0 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} -1530 440 0 0 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} -1450 380 0 1 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} -1288 118 0 1 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} -1300 405 0 0 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} -1315 565 0 0 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} -1160 240 0 0 0.2 0.2 {layer=13}
N -1900 120 -1900 140 {}
N -1900 170 -1910 170 {}
N -1910 170 -1910 220 {}
N -1910 220 -1900 220 {}
N -1900 200 -1900 220 {}
N -1900 220 -1900 320 {}
N -1900 320 -1900 400 {}
N -1900 320 -1860 320 {}
N -1860 320 -1790 320 {}
N -1790 320 -1780 320 {}
N -1780 170 -1780 260 {}
N -1780 290 -1790 290 {}
N -1790 290 -1790 320 {}
N -1860 170 -1780 170 {}
N -1780 170 -1380 170 {}
N -1380 170 -1280 170 {}
N -1280 170 -1250 170 {}
N -1250 170 -1220 170 {}
N -1740 290 -1620 290 {}
N -1620 290 -1475 290 {}
N -1475 290 -1440 290 {}
N -1620 210 -1620 220 {}
N -1620 220 -1620 230 {}
N -1620 260 -1610 260 {}
N -1610 260 -1610 220 {}
N -1610 220 -1620 220 {}
N -1620 290 -1620 320 {}
N -1620 350 -1610 350 {}
N -1610 350 -1610 390 {}
N -1620 380 -1620 400 {}
N -1860 370 -1860 350 {}
N -1860 350 -1760 350 {}
N -1760 350 -1760 610 {}
N -1860 400 -1850 400 {}
N -1850 400 -1850 450 {}
N -1860 430 -1860 610 {}
N -1900 610 -1860 610 {}
N -1860 610 -1760 610 {}
N -1760 610 -1700 610 {}
N -1440 610 -1330 610 {}
N -1900 610 -1900 640 {}
N -1900 670 -1890 670 {}
N -1890 670 -1890 700 {}
N -1890 700 -1900 700 {}
N -1900 700 -1900 720 {}
N -1440 350 -1440 610 {}
N -1440 320 -1450 320 {}
N -1450 320 -1450 360 {}
N -1400 320 -1380 320 {}
N -1380 170 -1380 320 {}
N -1380 320 -1380 510 {}
N -1380 510 -1370 510 {}
N -1280 170 -1280 210 {}
N -1280 240 -1270 240 {}
N -1270 240 -1270 280 {}
N -1280 270 -1280 290 {}
N -1280 290 -1280 310 {}
N -1280 340 -1270 340 {}
N -1270 340 -1270 370 {}
N -1270 370 -1280 370 {}
N -1280 370 -1280 390 {}
N -1330 480 -1330 460 {}
N -1330 510 -1320 510 {}
N -1320 510 -1320 550 {}
N -1330 540 -1330 610 {}
N -1180 60 -1180 140 {}
N -1180 170 -1170 170 {}
N -1170 170 -1170 215 {}
N -1180 200 -1180 460 {}
N -1330 460 -1180 460 {}
N -1180 460 -1180 720 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 170 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1880 400 0 0 {name=MC1 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1920 670 0 0 {name=MB1_1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1880 170 0 1 {name=MB2_1 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1760 290 0 1 {name=MB5_1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1350 510 0 0 {name=MB4_1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1420 320 0 1 {name=MB6_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1640 350 0 0 {name=MB7_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1640 260 0 0 {name=MB8_1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 240 0 0 {name=MB3C_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 340 0 0 {name=MB3_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1900 120 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1940 670 0 0 {name=l102 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1900 720 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1850 450 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1660 260 0 0 {name=l105 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -1620 210 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1660 350 0 0 {name=l107 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -1610 390 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1450 360 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 240 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1270 280 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1280 290 0 0 {name=l115 sig_type=std_logic lab=mid1}
C {lab_pin.sym} -1320 340 0 0 {name=l116 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1280 390 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 550 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1170 215 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1860 320 0 0 {name=l120 sig_type=std_logic lab=bt1}
C {lab_wire.sym} -1250 170 0 0 {name=l121 sig_type=std_logic lab=g1}
C {lab_wire.sym} -1475 290 0 0 {name=l122 sig_type=std_logic lab=pg1}
C {lab_wire.sym} -1700 610 0 1 {name=l123 sig_type=std_logic lab=bb1}
C {lab_pin.sym} -1180 720 0 0 {name=l124 sig_type=std_logic lab=vcm}
B 4 -2000 800 -1050 1560 {fill=false dash=6}
T {switch 2, rpb to pb_out in ph1} -1985 810 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} -1885 890 0 0 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} -1770 985 0 0 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} -1845 1270 0 0 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} -1800 1460 0 0 0.2 0.2 {layer=13}
T {turns MB5 off} -1530 1035 0 0 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} -1530 1240 0 0 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} -1450 1180 0 1 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} -1288 918 0 1 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} -1300 1205 0 0 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} -1315 1365 0 0 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} -1160 1040 0 0 0.2 0.2 {layer=13}
N -1900 920 -1900 940 {}
N -1900 970 -1910 970 {}
N -1910 970 -1910 1020 {}
N -1910 1020 -1900 1020 {}
N -1900 1000 -1900 1020 {}
N -1900 1020 -1900 1120 {}
N -1900 1120 -1900 1200 {}
N -1900 1120 -1860 1120 {}
N -1860 1120 -1790 1120 {}
N -1790 1120 -1780 1120 {}
N -1780 970 -1780 1060 {}
N -1780 1090 -1790 1090 {}
N -1790 1090 -1790 1120 {}
N -1860 970 -1780 970 {}
N -1780 970 -1380 970 {}
N -1380 970 -1280 970 {}
N -1280 970 -1250 970 {}
N -1250 970 -1220 970 {}
N -1740 1090 -1620 1090 {}
N -1620 1090 -1475 1090 {}
N -1475 1090 -1440 1090 {}
N -1620 1010 -1620 1020 {}
N -1620 1020 -1620 1030 {}
N -1620 1060 -1610 1060 {}
N -1610 1060 -1610 1020 {}
N -1610 1020 -1620 1020 {}
N -1620 1090 -1620 1120 {}
N -1620 1150 -1610 1150 {}
N -1610 1150 -1610 1190 {}
N -1620 1180 -1620 1200 {}
N -1860 1170 -1860 1150 {}
N -1860 1150 -1760 1150 {}
N -1760 1150 -1760 1410 {}
N -1860 1200 -1850 1200 {}
N -1850 1200 -1850 1250 {}
N -1860 1230 -1860 1410 {}
N -1900 1410 -1860 1410 {}
N -1860 1410 -1760 1410 {}
N -1760 1410 -1700 1410 {}
N -1440 1410 -1330 1410 {}
N -1900 1410 -1900 1440 {}
N -1900 1470 -1890 1470 {}
N -1890 1470 -1890 1500 {}
N -1890 1500 -1900 1500 {}
N -1900 1500 -1900 1520 {}
N -1440 1150 -1440 1410 {}
N -1440 1120 -1450 1120 {}
N -1450 1120 -1450 1160 {}
N -1400 1120 -1380 1120 {}
N -1380 970 -1380 1120 {}
N -1380 1120 -1380 1310 {}
N -1380 1310 -1370 1310 {}
N -1280 970 -1280 1010 {}
N -1280 1040 -1270 1040 {}
N -1270 1040 -1270 1080 {}
N -1280 1070 -1280 1090 {}
N -1280 1090 -1280 1110 {}
N -1280 1140 -1270 1140 {}
N -1270 1140 -1270 1170 {}
N -1270 1170 -1280 1170 {}
N -1280 1170 -1280 1190 {}
N -1330 1280 -1330 1260 {}
N -1330 1310 -1320 1310 {}
N -1320 1310 -1320 1350 {}
N -1330 1340 -1330 1410 {}
N -1180 860 -1180 940 {}
N -1180 970 -1170 970 {}
N -1170 970 -1170 1015 {}
N -1180 1000 -1180 1520 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 970 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1880 1200 0 0 {name=MC2 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1920 1470 0 0 {name=MB1_2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1880 970 0 1 {name=MB2_2 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1760 1090 0 1 {name=MB5_2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1350 1310 0 0 {name=MB4_2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1420 1120 0 1 {name=MB6_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1640 1150 0 0 {name=MB7_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1640 1060 0 0 {name=MB8_2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 1040 0 0 {name=MB3C_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 1140 0 0 {name=MB3_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1900 920 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1940 1470 0 0 {name=l202 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1900 1520 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1850 1250 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1660 1060 0 0 {name=l205 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -1620 1010 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1660 1150 0 0 {name=l207 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -1610 1190 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1450 1160 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 1040 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1270 1080 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1280 1090 0 0 {name=l215 sig_type=std_logic lab=mid2}
C {lab_pin.sym} -1320 1140 0 0 {name=l216 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1280 1190 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 1350 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1170 1015 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1860 1120 0 0 {name=l220 sig_type=std_logic lab=bt2}
C {lab_wire.sym} -1250 970 0 0 {name=l221 sig_type=std_logic lab=g2}
C {lab_wire.sym} -1475 1090 0 0 {name=l222 sig_type=std_logic lab=pg2}
C {lab_wire.sym} -1700 1410 0 1 {name=l223 sig_type=std_logic lab=bb2}
C {lab_pin.sym} -1330 1260 0 0 {name=l224 sig_type=std_logic lab=vcm}
B 4 1050 0 2000 760 {fill=false dash=6}
T {switch 3, rnt to vcm in ph1} 1065 10 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} 1885 90 0 1 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} 1770 185 0 1 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} 1845 470 0 1 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} 1800 660 0 1 0.2 0.2 {layer=13}
T {turns MB5 off} 1530 235 0 1 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} 1530 440 0 1 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} 1450 380 0 0 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} 1288 118 0 0 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} 1300 405 0 1 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} 1315 565 0 1 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} 1160 240 0 1 0.2 0.2 {layer=13}
N 1900 120 1900 140 {}
N 1900 170 1910 170 {}
N 1910 170 1910 220 {}
N 1910 220 1900 220 {}
N 1900 200 1900 220 {}
N 1900 220 1900 320 {}
N 1900 320 1900 400 {}
N 1900 320 1860 320 {}
N 1860 320 1790 320 {}
N 1790 320 1780 320 {}
N 1780 170 1780 260 {}
N 1780 290 1790 290 {}
N 1790 290 1790 320 {}
N 1860 170 1780 170 {}
N 1780 170 1380 170 {}
N 1380 170 1280 170 {}
N 1280 170 1250 170 {}
N 1250 170 1220 170 {}
N 1740 290 1620 290 {}
N 1620 290 1475 290 {}
N 1475 290 1440 290 {}
N 1620 210 1620 220 {}
N 1620 220 1620 230 {}
N 1620 260 1610 260 {}
N 1610 260 1610 220 {}
N 1610 220 1620 220 {}
N 1620 290 1620 320 {}
N 1620 350 1610 350 {}
N 1610 350 1610 390 {}
N 1620 380 1620 400 {}
N 1860 370 1860 350 {}
N 1860 350 1760 350 {}
N 1760 350 1760 610 {}
N 1860 400 1850 400 {}
N 1850 400 1850 450 {}
N 1860 430 1860 610 {}
N 1900 610 1860 610 {}
N 1860 610 1760 610 {}
N 1760 610 1700 610 {}
N 1440 610 1330 610 {}
N 1900 610 1900 640 {}
N 1900 670 1890 670 {}
N 1890 670 1890 700 {}
N 1890 700 1900 700 {}
N 1900 700 1900 720 {}
N 1440 350 1440 610 {}
N 1440 320 1450 320 {}
N 1450 320 1450 360 {}
N 1400 320 1380 320 {}
N 1380 170 1380 320 {}
N 1380 320 1380 510 {}
N 1380 510 1370 510 {}
N 1280 170 1280 210 {}
N 1280 240 1270 240 {}
N 1270 240 1270 280 {}
N 1280 270 1280 290 {}
N 1280 290 1280 310 {}
N 1280 340 1270 340 {}
N 1270 340 1270 370 {}
N 1270 370 1280 370 {}
N 1280 370 1280 390 {}
N 1330 480 1330 460 {}
N 1330 510 1320 510 {}
N 1320 510 1320 550 {}
N 1330 540 1330 610 {}
N 1180 60 1180 140 {}
N 1180 170 1170 170 {}
N 1170 170 1170 215 {}
N 1180 200 1180 460 {}
N 1330 460 1180 460 {}
N 1180 460 1180 720 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 170 0 1 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 1 {name=MC3 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 670 0 1 {name=MB1_3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 170 0 0 {name=MB2_3 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 290 0 0 {name=MB5_3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 510 0 1 {name=MB4_3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 320 0 0 {name=MB6_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 350 0 1 {name=MB7_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 260 0 1 {name=MB8_3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 240 0 1 {name=MB3C_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 1 {name=MB3_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 670 0 1 {name=l302 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1900 720 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 450 0 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 260 0 1 {name=l305 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1620 210 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 350 0 1 {name=l307 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1610 390 0 0 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 360 0 1 {name=l312 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 240 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 280 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 290 0 1 {name=l315 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1320 340 0 1 {name=l316 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1280 390 0 1 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 550 0 0 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 215 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1860 320 0 1 {name=l320 sig_type=std_logic lab=bt3}
C {lab_wire.sym} 1250 170 0 1 {name=l321 sig_type=std_logic lab=g3}
C {lab_wire.sym} 1475 290 0 1 {name=l322 sig_type=std_logic lab=pg3}
C {lab_wire.sym} 1700 610 0 0 {name=l323 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1180 720 0 1 {name=l324 sig_type=std_logic lab=vcm}
B 4 1050 800 2000 1560 {fill=false dash=6}
T {switch 4, rnb to pb_out in ph1} 1065 810 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} 1885 890 0 1 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} 1770 985 0 1 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} 1845 1270 0 1 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} 1800 1460 0 1 0.2 0.2 {layer=13}
T {turns MB5 off} 1530 1035 0 1 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} 1530 1240 0 1 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} 1450 1180 0 0 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} 1288 918 0 0 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} 1300 1205 0 1 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} 1315 1365 0 1 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} 1160 1040 0 1 0.2 0.2 {layer=13}
N 1900 920 1900 940 {}
N 1900 970 1910 970 {}
N 1910 970 1910 1020 {}
N 1910 1020 1900 1020 {}
N 1900 1000 1900 1020 {}
N 1900 1020 1900 1120 {}
N 1900 1120 1900 1200 {}
N 1900 1120 1860 1120 {}
N 1860 1120 1790 1120 {}
N 1790 1120 1780 1120 {}
N 1780 970 1780 1060 {}
N 1780 1090 1790 1090 {}
N 1790 1090 1790 1120 {}
N 1860 970 1780 970 {}
N 1780 970 1380 970 {}
N 1380 970 1280 970 {}
N 1280 970 1250 970 {}
N 1250 970 1220 970 {}
N 1740 1090 1620 1090 {}
N 1620 1090 1475 1090 {}
N 1475 1090 1440 1090 {}
N 1620 1010 1620 1020 {}
N 1620 1020 1620 1030 {}
N 1620 1060 1610 1060 {}
N 1610 1060 1610 1020 {}
N 1610 1020 1620 1020 {}
N 1620 1090 1620 1120 {}
N 1620 1150 1610 1150 {}
N 1610 1150 1610 1190 {}
N 1620 1180 1620 1200 {}
N 1860 1170 1860 1150 {}
N 1860 1150 1760 1150 {}
N 1760 1150 1760 1410 {}
N 1860 1200 1850 1200 {}
N 1850 1200 1850 1250 {}
N 1860 1230 1860 1410 {}
N 1900 1410 1860 1410 {}
N 1860 1410 1760 1410 {}
N 1760 1410 1700 1410 {}
N 1440 1410 1330 1410 {}
N 1900 1410 1900 1440 {}
N 1900 1470 1890 1470 {}
N 1890 1470 1890 1500 {}
N 1890 1500 1900 1500 {}
N 1900 1500 1900 1520 {}
N 1440 1150 1440 1410 {}
N 1440 1120 1450 1120 {}
N 1450 1120 1450 1160 {}
N 1400 1120 1380 1120 {}
N 1380 970 1380 1120 {}
N 1380 1120 1380 1310 {}
N 1380 1310 1370 1310 {}
N 1280 970 1280 1010 {}
N 1280 1040 1270 1040 {}
N 1270 1040 1270 1080 {}
N 1280 1070 1280 1090 {}
N 1280 1090 1280 1110 {}
N 1280 1140 1270 1140 {}
N 1270 1140 1270 1170 {}
N 1270 1170 1280 1170 {}
N 1280 1170 1280 1190 {}
N 1330 1280 1330 1260 {}
N 1330 1310 1320 1310 {}
N 1320 1310 1320 1350 {}
N 1330 1340 1330 1410 {}
N 1180 860 1180 940 {}
N 1180 970 1170 970 {}
N 1170 970 1170 1015 {}
N 1180 1000 1180 1520 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 970 0 1 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1200 0 1 {name=MC4 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1470 0 1 {name=MB1_4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 970 0 0 {name=MB2_4 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1090 0 0 {name=MB5_4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1310 0 1 {name=MB4_4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1120 0 0 {name=MB6_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1150 0 1 {name=MB7_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 1060 0 1 {name=MB8_4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1040 0 1 {name=MB3C_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1140 0 1 {name=MB3_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 920 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1470 0 1 {name=l402 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1900 1520 0 1 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 1250 0 0 {name=l404 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1060 0 1 {name=l405 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1620 1010 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1150 0 1 {name=l407 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1610 1190 0 0 {name=l408 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 1160 0 1 {name=l412 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1040 0 1 {name=l413 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 1080 0 0 {name=l414 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1090 0 1 {name=l415 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1320 1140 0 1 {name=l416 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1280 1190 0 1 {name=l417 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1350 0 0 {name=l418 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 1015 0 0 {name=l419 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1860 1120 0 1 {name=l420 sig_type=std_logic lab=bt4}
C {lab_wire.sym} 1250 970 0 1 {name=l421 sig_type=std_logic lab=g4}
C {lab_wire.sym} 1475 1090 0 1 {name=l422 sig_type=std_logic lab=pg4}
C {lab_wire.sym} 1700 1410 0 0 {name=l423 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 1330 1260 0 1 {name=l424 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 1520 0 1 {name=l425 sig_type=std_logic lab=pb_out}
B 4 -1000 0 -50 760 {fill=false dash=6}
T {switch 5, rpt to outp in ph2} -985 10 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} -885 90 0 0 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} -770 185 0 0 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} -845 470 0 0 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} -800 660 0 0 0.2 0.2 {layer=13}
T {turns MB5 off} -530 235 0 0 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} -530 440 0 0 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} -450 380 0 1 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} -288 118 0 1 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} -300 405 0 0 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} -315 565 0 0 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} -160 240 0 0 0.2 0.2 {layer=13}
N -900 120 -900 140 {}
N -900 170 -910 170 {}
N -910 170 -910 220 {}
N -910 220 -900 220 {}
N -900 200 -900 220 {}
N -900 220 -900 320 {}
N -900 320 -900 400 {}
N -900 320 -860 320 {}
N -860 320 -790 320 {}
N -790 320 -780 320 {}
N -780 170 -780 260 {}
N -780 290 -790 290 {}
N -790 290 -790 320 {}
N -860 170 -780 170 {}
N -780 170 -380 170 {}
N -380 170 -280 170 {}
N -280 170 -250 170 {}
N -250 170 -220 170 {}
N -740 290 -620 290 {}
N -620 290 -475 290 {}
N -475 290 -440 290 {}
N -620 210 -620 220 {}
N -620 220 -620 230 {}
N -620 260 -610 260 {}
N -610 260 -610 220 {}
N -610 220 -620 220 {}
N -620 290 -620 320 {}
N -620 350 -610 350 {}
N -610 350 -610 390 {}
N -620 380 -620 400 {}
N -860 370 -860 350 {}
N -860 350 -760 350 {}
N -760 350 -760 610 {}
N -860 400 -850 400 {}
N -850 400 -850 450 {}
N -860 430 -860 610 {}
N -900 610 -860 610 {}
N -860 610 -760 610 {}
N -760 610 -700 610 {}
N -440 610 -330 610 {}
N -900 610 -900 640 {}
N -900 670 -890 670 {}
N -890 670 -890 700 {}
N -890 700 -900 700 {}
N -900 700 -900 720 {}
N -440 350 -440 610 {}
N -440 320 -450 320 {}
N -450 320 -450 360 {}
N -400 320 -380 320 {}
N -380 170 -380 320 {}
N -380 320 -380 510 {}
N -380 510 -370 510 {}
N -280 170 -280 210 {}
N -280 240 -270 240 {}
N -270 240 -270 280 {}
N -280 270 -280 290 {}
N -280 290 -280 310 {}
N -280 340 -270 340 {}
N -270 340 -270 370 {}
N -270 370 -280 370 {}
N -280 370 -280 390 {}
N -330 480 -330 460 {}
N -330 510 -320 510 {}
N -320 510 -320 550 {}
N -330 540 -330 610 {}
N -180 60 -180 140 {}
N -180 170 -170 170 {}
N -170 170 -170 215 {}
N -180 200 -180 460 {}
N -180 460 -180 720 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 170 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 400 0 0 {name=MC5 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 670 0 0 {name=MB1_5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 170 0 1 {name=MB2_5 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 290 0 1 {name=MB5_5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 510 0 0 {name=MB4_5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 320 0 1 {name=MB6_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 350 0 0 {name=MB7_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 260 0 0 {name=MB8_5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 240 0 0 {name=MB3C_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 340 0 0 {name=MB3_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -900 120 0 0 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 670 0 0 {name=l502 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -900 720 0 0 {name=l503 sig_type=std_logic lab=vss}
C {lab_pin.sym} -850 450 0 1 {name=l504 sig_type=std_logic lab=vss}
C {lab_pin.sym} -660 260 0 0 {name=l505 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -620 210 0 0 {name=l506 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 350 0 0 {name=l507 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -610 390 0 1 {name=l508 sig_type=std_logic lab=vss}
C {lab_pin.sym} -450 360 0 0 {name=l512 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 240 0 0 {name=l513 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 280 0 1 {name=l514 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 290 0 0 {name=l515 sig_type=std_logic lab=mid5}
C {lab_pin.sym} -320 340 0 0 {name=l516 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -280 390 0 0 {name=l517 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 550 0 1 {name=l518 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 215 0 1 {name=l519 sig_type=std_logic lab=vss}
C {lab_wire.sym} -860 320 0 0 {name=l520 sig_type=std_logic lab=bt5}
C {lab_wire.sym} -250 170 0 0 {name=l521 sig_type=std_logic lab=g5}
C {lab_wire.sym} -475 290 0 0 {name=l522 sig_type=std_logic lab=pg5}
C {lab_wire.sym} -700 610 0 1 {name=l523 sig_type=std_logic lab=bb5}
B 4 -1000 800 -50 1560 {fill=false dash=6}
T {switch 6, rpb to cmc in ph2} -985 810 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} -885 890 0 0 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} -770 985 0 0 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} -845 1270 0 0 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} -800 1460 0 0 0.2 0.2 {layer=13}
T {turns MB5 off} -530 1035 0 0 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} -530 1240 0 0 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} -450 1180 0 1 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} -288 918 0 1 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} -300 1205 0 0 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} -315 1365 0 0 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} -160 1040 0 0 0.2 0.2 {layer=13}
N -900 920 -900 940 {}
N -900 970 -910 970 {}
N -910 970 -910 1020 {}
N -910 1020 -900 1020 {}
N -900 1000 -900 1020 {}
N -900 1020 -900 1120 {}
N -900 1120 -900 1200 {}
N -900 1120 -860 1120 {}
N -860 1120 -790 1120 {}
N -790 1120 -780 1120 {}
N -780 970 -780 1060 {}
N -780 1090 -790 1090 {}
N -790 1090 -790 1120 {}
N -860 970 -780 970 {}
N -780 970 -380 970 {}
N -380 970 -280 970 {}
N -280 970 -250 970 {}
N -250 970 -220 970 {}
N -740 1090 -620 1090 {}
N -620 1090 -475 1090 {}
N -475 1090 -440 1090 {}
N -620 1010 -620 1020 {}
N -620 1020 -620 1030 {}
N -620 1060 -610 1060 {}
N -610 1060 -610 1020 {}
N -610 1020 -620 1020 {}
N -620 1090 -620 1120 {}
N -620 1150 -610 1150 {}
N -610 1150 -610 1190 {}
N -620 1180 -620 1200 {}
N -860 1170 -860 1150 {}
N -860 1150 -760 1150 {}
N -760 1150 -760 1410 {}
N -860 1200 -850 1200 {}
N -850 1200 -850 1250 {}
N -860 1230 -860 1410 {}
N -900 1410 -860 1410 {}
N -860 1410 -760 1410 {}
N -760 1410 -700 1410 {}
N -440 1410 -330 1410 {}
N -900 1410 -900 1440 {}
N -900 1470 -890 1470 {}
N -890 1470 -890 1500 {}
N -890 1500 -900 1500 {}
N -900 1500 -900 1520 {}
N -440 1150 -440 1410 {}
N -440 1120 -450 1120 {}
N -450 1120 -450 1160 {}
N -400 1120 -380 1120 {}
N -380 970 -380 1120 {}
N -380 1120 -380 1310 {}
N -380 1310 -370 1310 {}
N -280 970 -280 1010 {}
N -280 1040 -270 1040 {}
N -270 1040 -270 1080 {}
N -280 1070 -280 1090 {}
N -280 1090 -280 1110 {}
N -280 1140 -270 1140 {}
N -270 1140 -270 1170 {}
N -270 1170 -280 1170 {}
N -280 1170 -280 1190 {}
N -330 1280 -330 1260 {}
N -330 1310 -320 1310 {}
N -320 1310 -320 1350 {}
N -330 1340 -330 1410 {}
N -180 860 -180 940 {}
N -180 970 -170 970 {}
N -170 970 -170 1015 {}
N -180 1000 -180 1530 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 970 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 1200 0 0 {name=MC6 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 1470 0 0 {name=MB1_6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 970 0 1 {name=MB2_6 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 1090 0 1 {name=MB5_6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 1310 0 0 {name=MB4_6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 1120 0 1 {name=MB6_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 1150 0 0 {name=MB7_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 1060 0 0 {name=MB8_6 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 1040 0 0 {name=MB3C_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 1140 0 0 {name=MB3_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -900 920 0 0 {name=l601 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 1470 0 0 {name=l602 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -900 1520 0 0 {name=l603 sig_type=std_logic lab=vss}
C {lab_pin.sym} -850 1250 0 1 {name=l604 sig_type=std_logic lab=vss}
C {lab_pin.sym} -660 1060 0 0 {name=l605 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -620 1010 0 0 {name=l606 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 1150 0 0 {name=l607 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -610 1190 0 1 {name=l608 sig_type=std_logic lab=vss}
C {lab_pin.sym} -450 1160 0 0 {name=l612 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1040 0 0 {name=l613 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 1080 0 1 {name=l614 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1090 0 0 {name=l615 sig_type=std_logic lab=mid6}
C {lab_pin.sym} -320 1140 0 0 {name=l616 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -280 1190 0 0 {name=l617 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1350 0 1 {name=l618 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 1015 0 1 {name=l619 sig_type=std_logic lab=vss}
C {lab_wire.sym} -860 1120 0 0 {name=l620 sig_type=std_logic lab=bt6}
C {lab_wire.sym} -250 970 0 0 {name=l621 sig_type=std_logic lab=g6}
C {lab_wire.sym} -475 1090 0 0 {name=l622 sig_type=std_logic lab=pg6}
C {lab_wire.sym} -700 1410 0 1 {name=l623 sig_type=std_logic lab=bb6}
C {lab_pin.sym} -330 1260 0 0 {name=l624 sig_type=std_logic lab=vcm}
B 4 50 0 1000 760 {fill=false dash=6}
T {switch 7, rnt to outn in ph2} 65 10 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} 885 90 0 1 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} 770 185 0 1 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} 845 470 0 1 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} 800 660 0 1 0.2 0.2 {layer=13}
T {turns MB5 off} 530 235 0 1 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} 530 440 0 1 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} 450 380 0 0 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} 288 118 0 0 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} 300 405 0 1 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} 315 565 0 1 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} 160 240 0 1 0.2 0.2 {layer=13}
N 900 120 900 140 {}
N 900 170 910 170 {}
N 910 170 910 220 {}
N 910 220 900 220 {}
N 900 200 900 220 {}
N 900 220 900 320 {}
N 900 320 900 400 {}
N 900 320 860 320 {}
N 860 320 790 320 {}
N 790 320 780 320 {}
N 780 170 780 260 {}
N 780 290 790 290 {}
N 790 290 790 320 {}
N 860 170 780 170 {}
N 780 170 380 170 {}
N 380 170 280 170 {}
N 280 170 250 170 {}
N 250 170 220 170 {}
N 740 290 620 290 {}
N 620 290 475 290 {}
N 475 290 440 290 {}
N 620 210 620 220 {}
N 620 220 620 230 {}
N 620 260 610 260 {}
N 610 260 610 220 {}
N 610 220 620 220 {}
N 620 290 620 320 {}
N 620 350 610 350 {}
N 610 350 610 390 {}
N 620 380 620 400 {}
N 860 370 860 350 {}
N 860 350 760 350 {}
N 760 350 760 610 {}
N 860 400 850 400 {}
N 850 400 850 450 {}
N 860 430 860 610 {}
N 900 610 860 610 {}
N 860 610 760 610 {}
N 760 610 700 610 {}
N 440 610 330 610 {}
N 900 610 900 640 {}
N 900 670 890 670 {}
N 890 670 890 700 {}
N 890 700 900 700 {}
N 900 700 900 720 {}
N 440 350 440 610 {}
N 440 320 450 320 {}
N 450 320 450 360 {}
N 400 320 380 320 {}
N 380 170 380 320 {}
N 380 320 380 510 {}
N 380 510 370 510 {}
N 280 170 280 210 {}
N 280 240 270 240 {}
N 270 240 270 280 {}
N 280 270 280 290 {}
N 280 290 280 310 {}
N 280 340 270 340 {}
N 270 340 270 370 {}
N 270 370 280 370 {}
N 280 370 280 390 {}
N 330 480 330 460 {}
N 330 510 320 510 {}
N 320 510 320 550 {}
N 330 540 330 610 {}
N 180 60 180 140 {}
N 180 170 170 170 {}
N 170 170 170 215 {}
N 180 200 180 460 {}
N 180 460 180 720 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 170 0 1 {name=MS7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 1 {name=MC7 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 670 0 1 {name=MB1_7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 170 0 0 {name=MB2_7 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 290 0 0 {name=MB5_7 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 510 0 1 {name=MB4_7 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=MB6_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 350 0 1 {name=MB7_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 260 0 1 {name=MB8_7 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 240 0 1 {name=MB3C_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 1 {name=MB3_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l701 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 670 0 1 {name=l702 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 900 720 0 1 {name=l703 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 450 0 0 {name=l704 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l705 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 620 210 0 1 {name=l706 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 350 0 1 {name=l707 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 610 390 0 0 {name=l708 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 360 0 1 {name=l712 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l713 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 280 0 0 {name=l714 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 290 0 1 {name=l715 sig_type=std_logic lab=mid7}
C {lab_pin.sym} 320 340 0 1 {name=l716 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 280 390 0 1 {name=l717 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 550 0 0 {name=l718 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 215 0 0 {name=l719 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 320 0 1 {name=l720 sig_type=std_logic lab=bt7}
C {lab_wire.sym} 250 170 0 1 {name=l721 sig_type=std_logic lab=g7}
C {lab_wire.sym} 475 290 0 1 {name=l722 sig_type=std_logic lab=pg7}
C {lab_wire.sym} 700 610 0 0 {name=l723 sig_type=std_logic lab=bb7}
B 4 50 800 1000 1560 {fill=false dash=6}
T {switch 8, rnb to cmc in ph2} 65 810 0 0 0.4 0.4 {}
T {recharges the capacitor to vdd,
long L, it leaks at VGS = 0} 885 890 0 1 0.2 0.2 {layer=13}
T {connects the top
plate to the gate} 770 985 0 1 0.2 0.2 {layer=13}
T {gate capacitor,
about 100 fF,
boosts the gate
by 0.85 vdd} 845 1270 0 1 0.2 0.2 {layer=13}
T {W 2 holds the bottom plate
while the gate charges} 800 1460 0 1 0.2 0.2 {layer=13}
T {turns MB5 off} 530 1035 0 1 0.2 0.2 {layer=13}
T {pulls pg to the
bottom plate, starts MB5} 530 1240 0 1 0.2 0.2 {layer=13}
T {ties pg to the bottom
plate, keeps MB5 on} 450 1180 0 0 0.2 0.2 {layer=13}
T {cascode, keeps
MB3 within vdd} 288 918 0 0 0.2 0.2 {layer=13}
T {discharges the gate
outside the phase} 300 1205 0 1 0.2 0.2 {layer=13}
T {lifts the bottom plate to
the reference, weak to
limit the kick on it} 315 1365 0 1 0.2 0.2 {layer=13}
T {least channel
charge; at vcm +
0.85 vdd its gate
still refreshes
at slow} 160 1040 0 1 0.2 0.2 {layer=13}
N 900 920 900 940 {}
N 900 970 910 970 {}
N 910 970 910 1020 {}
N 910 1020 900 1020 {}
N 900 1000 900 1020 {}
N 900 1020 900 1120 {}
N 900 1120 900 1200 {}
N 900 1120 860 1120 {}
N 860 1120 790 1120 {}
N 790 1120 780 1120 {}
N 780 970 780 1060 {}
N 780 1090 790 1090 {}
N 790 1090 790 1120 {}
N 860 970 780 970 {}
N 780 970 380 970 {}
N 380 970 280 970 {}
N 280 970 250 970 {}
N 250 970 220 970 {}
N 740 1090 620 1090 {}
N 620 1090 475 1090 {}
N 475 1090 440 1090 {}
N 620 1010 620 1020 {}
N 620 1020 620 1030 {}
N 620 1060 610 1060 {}
N 610 1060 610 1020 {}
N 610 1020 620 1020 {}
N 620 1090 620 1120 {}
N 620 1150 610 1150 {}
N 610 1150 610 1190 {}
N 620 1180 620 1200 {}
N 860 1170 860 1150 {}
N 860 1150 760 1150 {}
N 760 1150 760 1410 {}
N 860 1200 850 1200 {}
N 850 1200 850 1250 {}
N 860 1230 860 1410 {}
N 900 1410 860 1410 {}
N 860 1410 760 1410 {}
N 760 1410 700 1410 {}
N 440 1410 330 1410 {}
N 900 1410 900 1440 {}
N 900 1470 890 1470 {}
N 890 1470 890 1500 {}
N 890 1500 900 1500 {}
N 900 1500 900 1520 {}
N 440 1150 440 1410 {}
N 440 1120 450 1120 {}
N 450 1120 450 1160 {}
N 400 1120 380 1120 {}
N 380 970 380 1120 {}
N 380 1120 380 1310 {}
N 380 1310 370 1310 {}
N 280 970 280 1010 {}
N 280 1040 270 1040 {}
N 270 1040 270 1080 {}
N 280 1070 280 1090 {}
N 280 1090 280 1110 {}
N 280 1140 270 1140 {}
N 270 1140 270 1170 {}
N 270 1170 280 1170 {}
N 280 1170 280 1190 {}
N 330 1280 330 1260 {}
N 330 1310 320 1310 {}
N 320 1310 320 1350 {}
N 330 1340 330 1410 {}
N 180 860 180 940 {}
N 180 970 170 970 {}
N 170 970 170 1015 {}
N 180 1000 180 1530 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 970 0 1 {name=MS8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 1 {name=MC8 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 1470 0 1 {name=MB1_8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 970 0 0 {name=MB2_8 L=0.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1090 0 0 {name=MB5_8 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 1310 0 1 {name=MB4_8 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1120 0 0 {name=MB6_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1150 0 1 {name=MB7_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1060 0 1 {name=MB8_8 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1040 0 1 {name=MB3C_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1140 0 1 {name=MB3_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 920 0 1 {name=l801 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1470 0 1 {name=l802 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 900 1520 0 1 {name=l803 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 1250 0 0 {name=l804 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1060 0 1 {name=l805 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 620 1010 0 1 {name=l806 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1150 0 1 {name=l807 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 610 1190 0 0 {name=l808 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 1160 0 1 {name=l812 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1040 0 1 {name=l813 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 1080 0 0 {name=l814 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1090 0 1 {name=l815 sig_type=std_logic lab=mid8}
C {lab_pin.sym} 320 1140 0 1 {name=l816 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 280 1190 0 1 {name=l817 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1350 0 0 {name=l818 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1015 0 0 {name=l819 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 1120 0 1 {name=l820 sig_type=std_logic lab=bt8}
C {lab_wire.sym} 250 970 0 1 {name=l821 sig_type=std_logic lab=g8}
C {lab_wire.sym} 475 1090 0 1 {name=l822 sig_type=std_logic lab=pg8}
C {lab_wire.sym} 700 1410 0 0 {name=l823 sig_type=std_logic lab=bb8}
C {lab_pin.sym} 330 1260 0 1 {name=l824 sig_type=std_logic lab=vcm}

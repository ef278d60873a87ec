v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch   Constant-gm bias with feedback current replica
============================================================} -140 -380 0 0 0.4 0.4 {}
T {The loop through M5Y, M6Y, M6Z and M2Y sets pb_src so that M2Z carries the M0Z share plus the M3Z current.} -140 -270 0 0 0.3 0.3 {}
T {M2W to M6R copy one finger of the opamp half circuit, so pb_out is the gate level at which M6A and M7A carry exactly the M4A current and the CMFB settles with cmc at pb_out.} -140 -230 0 0 0.3 0.3 {}
C {iopin.sym} -60 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 460 0 1 {name=p2 lab=vss}
C {opin.sym} 980 170 0 0 {name=p3 lab=nb_tail}
C {opin.sym} 1840 870 0 0 {name=p4 lab=pb_src}
C {opin.sym} 1420 170 0 0 {name=p5 lab=nb_casc}
C {opin.sym} 1820 170 0 0 {name=p6 lab=pb_casc}
C {opin.sym} 1220 1740 0 0 {name=p7 lab=pb_out}
B 4 -140 -110 1060 530 {fill=false dash=6}
T {constant-gm core and start-up} -125 -100 0 0 0.4 0.4 {}
T {weak pull-up} 112 110 0 0 0.16 0.16 {}
T {holds MS1 off once the core runs} 112 300 0 0 0.16 0.16 {}
T {start-up kick} 332 300 0 0 0.16 0.16 {}
T {core mirror diode} 568 110 0 1 0.16 0.16 {}
T {K = 4} 568 300 0 1 0.16 0.16 {}
T {sets gm, high_po} 595 405 0 0 0.16 0.16 {}
T {core mirror, 10 uA} 832 110 0 0 0.16 0.16 {}
T {gm = 1/R, unit of M0 (1/20)} 832 300 0 0 0.16 0.16 {}
B 4 1100 -110 1960 530 {fill=false dash=6}
T {cascode bias levels} 1115 -100 0 0 0.4 0.4 {}
T {5 uA} 1292 110 0 0 0.16 0.16 {}
T {weak diode, M4A at Vdsat + 70 mV} 1292 300 0 0 0.16 0.16 {}
T {weak diode, M6A at Vdsat + 0.1 V} 1692 110 0 0 0.16 0.16 {}
T {20 uA, slews the M8 gates in 0.1 us} 1692 300 0 0 0.16 0.16 {}
B 4 -140 610 1960 1260 {fill=false dash=6}
T {opamp-half replica and pb_src loop} -125 620 0 0 0.4 0.4 {}
T {10 uA to the M3 reference} 152 820 0 0 0.16 0.16 {}
T {M3A at 1/10} 128 1140 0 1 0.16 0.16 {}
T {M2A at 1/10} 388 820 0 1 0.16 0.16 {}
T {M3A at 1/10} 412 1140 0 0 0.16 0.16 {}
T {test point of the loop bench} 572 865 0 0 0.16 0.16 {}
T {wide, puts tz near the opamp tail} 748 930 0 1 0.16 0.16 {}
T {half of M0 at 1/10} 772 1140 0 0 0.16 0.16 {}
T {loop dominant pole} 1012 1140 0 0 0.16 0.16 {}
T {sign reversal} 1228 820 0 1 0.16 0.16 {}
T {senses dz, 1/4 of M3Z} 1252 1140 0 0 0.16 0.16 {}
T {sign reversal} 1512 820 0 0 0.16 0.16 {}
T {pb_src diode} 1712 820 0 0 0.16 0.16 {}
T {sink shared by M2Y and M6Z} 1512 1140 0 0 0.16 0.16 {}
B 4 -140 1340 1320 2100 {fill=false dash=6}
T {output-branch replica for pb_out} -125 1350 0 0 0.4 0.4 {}
T {one finger of M2A, VDS as M2A} 152 1550 0 0 0.16 0.16 {}
T {one finger of M0C} 152 1860 0 0 0.16 0.16 {}
T {one finger of M0, the M1A share} 152 1985 0 0 0.16 0.16 {}
T {one finger of M3A, dw follows d1a} 472 1985 0 0 0.16 0.16 {}
T {half a finger of M6A plus 1.8%, centres the CM at slow and fast} 732 1550 0 0 0.16 0.16 {}
T {one finger of M8A, M6R VDS as M6A} 708 1710 0 1 0.16 0.16 {}
T {one finger of M5A} 732 1860 0 0 0.16 0.16 {}
T {one finger of M4A} 732 1985 0 0 0.16 0.16 {}
T {half a finger of M7A plus 1.8%} 1008 1635 0 1 0.16 0.16 {}
N -60 0 100 0 {}
N -60 460 100 460 {}
N 0 720 140 720 {}
N 0 1190 140 1190 {}
N 0 1450 140 1450 {}
N 0 2030 140 2030 {}
N 20 70 60 70 {}
N 20 260 60 260 {}
N 60 780 100 780 {}
N 60 1510 100 1510 {}
N 60 1820 100 1820 {}
N 60 1940 100 1940 {}
N 100 0 100 40 {}
N 100 0 580 0 {}
N 100 40 100 70 {}
N 100 100 100 170 {}
N 100 170 100 230 {}
N 100 170 160 170 {}
N 100 260 100 290 {}
N 100 290 100 460 {}
N 100 460 320 460 {}
N 140 720 140 750 {}
N 140 720 400 720 {}
N 140 750 140 780 {}
N 140 810 140 1040 {}
N 140 1040 140 1070 {}
N 140 1040 210 1040 {}
N 140 1100 140 1130 {}
N 140 1130 140 1190 {}
N 140 1190 400 1190 {}
N 140 1450 140 1480 {}
N 140 1450 720 1450 {}
N 140 1480 140 1510 {}
N 140 1540 140 1650 {}
N 140 1650 140 1790 {}
N 140 1650 160 1650 {}
N 140 1820 300 1820 {}
N 140 1850 140 1880 {}
N 140 1880 140 1910 {}
N 140 1940 140 1970 {}
N 140 1970 140 2030 {}
N 140 2030 300 2030 {}
N 160 170 260 170 {}
N 160 1650 460 1650 {}
N 180 1100 210 1100 {}
N 210 1040 210 1100 {}
N 210 1100 240 1100 {}
N 240 1100 360 1100 {}
N 260 170 260 260 {}
N 260 260 280 260 {}
N 300 1820 300 2030 {}
N 300 2030 460 2030 {}
N 320 150 320 230 {}
N 320 150 580 150 {}
N 320 260 320 290 {}
N 320 290 320 460 {}
N 320 460 500 460 {}
N 400 720 400 750 {}
N 400 720 1240 720 {}
N 400 750 400 780 {}
N 400 810 400 900 {}
N 400 900 400 1070 {}
N 400 900 420 900 {}
N 400 1100 400 1130 {}
N 400 1130 400 1190 {}
N 400 1190 760 1190 {}
N 420 900 760 900 {}
N 440 780 470 780 {}
N 460 1650 460 1880 {}
N 460 1880 460 1910 {}
N 460 1880 520 1880 {}
N 460 1940 460 1970 {}
N 460 1970 460 2030 {}
N 460 2030 720 2030 {}
N 470 780 560 780 {}
N 500 260 500 370 {}
N 500 260 580 260 {}
N 500 370 500 460 {}
N 500 370 560 370 {}
N 500 460 580 460 {}
N 500 1940 520 1940 {}
N 520 820 540 820 {}
N 520 1880 520 1940 {}
N 520 1940 680 1940 {}
N 540 1510 540 1740 {}
N 540 1510 680 1510 {}
N 540 1740 720 1740 {}
N 560 780 560 790 {}
N 560 850 1500 850 {}
N 580 0 580 40 {}
N 580 0 820 0 {}
N 580 40 580 70 {}
N 580 100 580 150 {}
N 580 150 580 230 {}
N 580 150 600 150 {}
N 580 290 580 320 {}
N 580 320 580 340 {}
N 580 400 580 460 {}
N 580 460 820 460 {}
N 600 150 680 150 {}
N 610 1670 720 1670 {}
N 620 70 680 70 {}
N 620 260 720 260 {}
N 640 1820 680 1820 {}
N 680 70 680 150 {}
N 680 70 780 70 {}
N 680 980 720 980 {}
N 680 1100 720 1100 {}
N 720 170 720 260 {}
N 720 170 820 170 {}
N 720 260 780 260 {}
N 720 1450 720 1480 {}
N 720 1450 1020 1450 {}
N 720 1480 720 1510 {}
N 720 1540 720 1600 {}
N 720 1600 720 1640 {}
N 720 1600 740 1600 {}
N 720 1700 720 1740 {}
N 720 1740 720 1790 {}
N 720 1740 1100 1740 {}
N 720 1820 870 1820 {}
N 720 1850 720 1880 {}
N 720 1880 720 1910 {}
N 720 1940 720 1970 {}
N 720 1970 720 2030 {}
N 720 2030 870 2030 {}
N 740 1600 1020 1600 {}
N 760 900 760 950 {}
N 760 900 940 900 {}
N 760 980 910 980 {}
N 760 1010 760 1040 {}
N 760 1040 760 1070 {}
N 760 1100 760 1130 {}
N 760 1130 760 1190 {}
N 760 1190 910 1190 {}
N 760 1670 800 1670 {}
N 820 0 820 40 {}
N 820 40 820 70 {}
N 820 100 820 170 {}
N 820 170 820 230 {}
N 820 170 980 170 {}
N 820 260 820 290 {}
N 820 290 820 460 {}
N 870 1820 870 2030 {}
N 910 980 910 1190 {}
N 910 1190 1000 1190 {}
N 940 900 940 1100 {}
N 940 900 1180 900 {}
N 940 1100 960 1100 {}
N 1000 1070 1000 1100 {}
N 1000 1100 1000 1130 {}
N 1000 1130 1000 1190 {}
N 1000 1190 1240 1190 {}
N 1020 1450 1020 1480 {}
N 1020 1480 1020 1510 {}
N 1020 1540 1020 1600 {}
N 1060 1510 1100 1510 {}
N 1100 1510 1100 1740 {}
N 1100 1740 1220 1740 {}
N 1180 0 1280 0 {}
N 1180 460 1280 460 {}
N 1180 900 1180 1100 {}
N 1180 1100 1200 1100 {}
N 1200 70 1240 70 {}
N 1220 170 1220 260 {}
N 1220 170 1280 170 {}
N 1220 260 1240 260 {}
N 1240 720 1240 750 {}
N 1240 720 1500 720 {}
N 1240 750 1240 780 {}
N 1240 810 1240 820 {}
N 1240 820 1240 1070 {}
N 1240 820 1300 820 {}
N 1240 1100 1240 1130 {}
N 1240 1130 1240 1190 {}
N 1240 1190 1500 1190 {}
N 1280 0 1280 40 {}
N 1280 0 1680 0 {}
N 1280 40 1280 70 {}
N 1280 100 1280 170 {}
N 1280 170 1280 230 {}
N 1280 170 1420 170 {}
N 1280 260 1280 290 {}
N 1280 290 1280 460 {}
N 1280 460 1680 460 {}
N 1280 780 1300 780 {}
N 1300 780 1300 820 {}
N 1300 780 1350 780 {}
N 1350 780 1460 780 {}
N 1420 1100 1460 1100 {}
N 1500 720 1500 750 {}
N 1500 720 1700 720 {}
N 1500 750 1500 780 {}
N 1500 810 1500 850 {}
N 1500 850 1500 870 {}
N 1500 870 1500 1070 {}
N 1500 870 1640 870 {}
N 1500 1100 1500 1130 {}
N 1500 1130 1500 1190 {}
N 1600 260 1640 260 {}
N 1620 70 1620 170 {}
N 1620 70 1640 70 {}
N 1620 170 1680 170 {}
N 1640 780 1640 870 {}
N 1640 780 1660 780 {}
N 1640 870 1700 870 {}
N 1680 0 1680 40 {}
N 1680 40 1680 70 {}
N 1680 100 1680 170 {}
N 1680 170 1680 230 {}
N 1680 170 1820 170 {}
N 1680 260 1680 290 {}
N 1680 290 1680 460 {}
N 1700 720 1700 750 {}
N 1700 750 1700 780 {}
N 1700 810 1700 870 {}
N 1700 870 1840 870 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 70 0 0 {name=MS3 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 260 0 0 {name=MS2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 70 0 1 {name=MP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 1 {name=MN2 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 370 0 0 {name=RC L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 70 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l2 sig_type=std_logic lab=nb_tail}
C {lab_wire.sym} 160 170 0 1 {name=l3 sig_type=std_logic lab=st}
C {lab_wire.sym} 580 320 0 0 {name=l4 sig_type=std_logic lab=rs}
C {lab_wire.sym} 600 150 0 1 {name=l5 sig_type=std_logic lab=pb_core}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 70 0 0 {name=MPN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 260 0 0 {name=MNC W=0.42 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 70 0 0 {name=MPC W=3.2 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 260 0 0 {name=MNP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 460 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 70 0 0 {name=l8 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 1600 260 0 0 {name=l9 sig_type=std_logic lab=nb_tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 780 0 0 {name=MP3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 1100 0 1 {name=M3Y W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 1 {name=M2Z W=2.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 1100 0 0 {name=M3Z W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 820 2 1 {name=RB L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 980 0 0 {name=M1Z W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1100 0 0 {name=M0Z W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1100 0 0 {name=MC1 W=30 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 780 0 1 {name=M6Y W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1100 0 0 {name=M5Y W=1.5 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 780 0 0 {name=M6Z W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1100 0 0 {name=MNA W=2.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 780 0 0 {name=M2Y W=1.4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1190 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 780 0 0 {name=l12 sig_type=std_logic lab=pb_core}
C {lab_wire.sym} 240 1100 0 1 {name=l13 sig_type=std_logic lab=vg3}
C {lab_wire.sym} 420 900 0 1 {name=l14 sig_type=std_logic lab=dz}
C {lab_wire.sym} 760 1040 0 0 {name=l15 sig_type=std_logic lab=tz}
C {lab_pin.sym} 680 980 0 0 {name=l16 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 680 1100 0 0 {name=l17 sig_type=std_logic lab=nb_tail}
C {lab_wire.sym} 1350 780 0 1 {name=l18 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1420 1100 0 0 {name=l19 sig_type=std_logic lab=nb_tail}
C {lab_wire.sym} 470 780 0 1 {name=l20 sig_type=std_logic lab=pb_rep}
C {lab_pin.sym} 520 820 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1510 0 0 {name=M2W W=2.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 1820 0 0 {name=M0WC W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 1940 0 0 {name=M0W W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1940 0 1 {name=M3W W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1510 0 0 {name=M6R W=14.25 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 1670 0 1 {name=M8R W=40 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1820 0 0 {name=M5R W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1940 0 0 {name=M4R W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1510 0 1 {name=M6S W=7.125 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 1450 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2030 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 1510 0 0 {name=l24 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 60 1820 0 0 {name=l25 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 60 1940 0 0 {name=l26 sig_type=std_logic lab=nb_tail}
C {lab_wire.sym} 140 1880 0 0 {name=l27 sig_type=std_logic lab=tw}
C {lab_wire.sym} 160 1650 0 1 {name=l28 sig_type=std_logic lab=dw}
C {lab_wire.sym} 720 1880 0 0 {name=l29 sig_type=std_logic lab=no1}
C {lab_wire.sym} 740 1600 0 1 {name=l30 sig_type=std_logic lab=s8r}
C {lab_pin.sym} 640 1820 0 0 {name=l31 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 800 1670 0 1 {name=l32 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 610 1670 0 0 {name=l33 sig_type=std_logic lab=vdd}

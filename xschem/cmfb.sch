v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cmfb.sch   Switched-capacitor common-mode feedback
============================================================} -1500 -900 0 0 0.4 0.4 {}
C {iopin.sym} -1500 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1500 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -60 0 1 {name=p3 lab=outp}
C {ipin.sym} 120 -60 0 0 {name=p4 lab=outn}
C {opin.sym} 40 400 0 0 {name=p5 lab=cmc}
C {ipin.sym} -1500 -60 0 0 {name=p6 lab=vcm}
C {ipin.sym} -1500 340 0 0 {name=p7 lab=pb_out}
C {ipin.sym} -1500 -560 0 0 {name=p8 lab=ph1}
C {ipin.sym} -1500 -520 0 0 {name=p9 lab=ph2}
C {ipin.sym} -1500 -480 0 0 {name=p10 lab=ph1b}
C {ipin.sym} -1500 -440 0 0 {name=p11 lab=ph2b}
C {iopin.sym} -1500 -300 0 1 {name=p12 lab=rpt}
C {iopin.sym} -1500 100 0 1 {name=p13 lab=rpb}
C {iopin.sym} 1500 -300 0 0 {name=p14 lab=rnt}
C {iopin.sym} 1500 100 0 0 {name=p15 lab=rnb}
T {cmc settles at pb_out + (output common mode - vcm).} -1500 -740 0 0 0.3 0.3 {}
B 4 -1410 -370 -850 420 {fill=false dash=6}
T {refresh in ph1, left} -1395 -360 0 0 0.4 0.4 {}
B 4 -810 -370 -250 420 {fill=false dash=6}
T {transfer in ph2, left} -795 -360 0 0 0.4 0.4 {}
B 4 250 -370 810 420 {fill=false dash=6}
T {transfer in ph2, right} 265 -360 0 0 0.4 0.4 {}
B 4 850 -370 1410 420 {fill=false dash=6}
T {refresh in ph1, right} 865 -360 0 0 0.4 0.4 {}
T {refresh to vcm} -1340 -125 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} -1110 -125 0 0 0.2 0.2 {}
T {onto the sense cap} -740 -125 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} -510 -125 0 0 0.2 0.2 {}
T {refresh to pb_out} -1340 275 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} -1110 275 0 0 0.2 0.2 {}
T {onto the sense cap} -740 275 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} -510 275 0 0 0.2 0.2 {}
T {refresh to vcm} 1150 -125 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} 920 -125 0 0 0.2 0.2 {}
T {onto the sense cap} 550 -125 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} 320 -125 0 0 0.2 0.2 {}
T {refresh to pb_out} 1150 275 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} 920 275 0 0 0.2 0.2 {}
T {onto the sense cap} 550 275 0 0 0.2 0.2 {}
T {lvt pair, wide for the refresh at slow} 320 275 0 0 0.2 0.2 {}
N -1500 -300 -1130 -300 {}
N -1500 -60 -1130 -60 {}
N -1500 100 -1130 100 {}
N -1500 340 -1130 340 {}
N -1340 -200 -1320 -200 {}
N -1340 200 -1320 200 {}
N -1280 -260 -1280 -230 {}
N -1280 -260 -1130 -260 {}
N -1280 -200 -1180 -200 {}
N -1280 -170 -1280 -140 {}
N -1280 -140 -1130 -140 {}
N -1280 140 -1280 170 {}
N -1280 140 -1130 140 {}
N -1280 200 -1180 200 {}
N -1280 230 -1280 260 {}
N -1280 260 -1130 260 {}
N -1130 -300 -1130 -260 {}
N -1130 -300 -530 -300 {}
N -1130 -260 -980 -260 {}
N -1130 -140 -1130 -60 {}
N -1130 -140 -980 -140 {}
N -1130 100 -1130 140 {}
N -1130 100 -530 100 {}
N -1130 140 -980 140 {}
N -1130 260 -1130 340 {}
N -1130 260 -980 260 {}
N -1080 -200 -980 -200 {}
N -1080 200 -980 200 {}
N -980 -260 -980 -230 {}
N -980 -170 -980 -140 {}
N -980 140 -980 170 {}
N -980 230 -980 260 {}
N -940 -200 -920 -200 {}
N -940 200 -920 200 {}
N -740 -200 -720 -200 {}
N -740 200 -720 200 {}
N -680 -260 -680 -230 {}
N -680 -260 -530 -260 {}
N -680 -200 -580 -200 {}
N -680 -170 -680 -140 {}
N -680 -140 -530 -140 {}
N -680 140 -680 170 {}
N -680 140 -530 140 {}
N -680 200 -580 200 {}
N -680 230 -680 260 {}
N -680 260 -530 260 {}
N -530 -300 -530 -260 {}
N -530 -260 -380 -260 {}
N -530 -140 -530 -60 {}
N -530 -140 -380 -140 {}
N -530 -60 -120 -60 {}
N -530 100 -530 140 {}
N -530 140 -380 140 {}
N -530 260 -530 340 {}
N -530 260 -380 260 {}
N -530 340 0 340 {}
N -480 -200 -380 -200 {}
N -480 200 -380 200 {}
N -380 -260 -380 -230 {}
N -380 -170 -380 -140 {}
N -380 140 -380 170 {}
N -380 230 -380 260 {}
N -340 -200 -320 -200 {}
N -340 200 -320 200 {}
N 0 340 0 400 {}
N 0 340 530 340 {}
N 0 400 40 400 {}
N 120 -60 530 -60 {}
N 320 -200 340 -200 {}
N 320 200 340 200 {}
N 380 -260 380 -230 {}
N 380 -260 530 -260 {}
N 380 -200 480 -200 {}
N 380 -170 380 -140 {}
N 380 -140 530 -140 {}
N 380 140 380 170 {}
N 380 140 530 140 {}
N 380 200 480 200 {}
N 380 230 380 260 {}
N 380 260 530 260 {}
N 530 -300 530 -260 {}
N 530 -300 1130 -300 {}
N 530 -260 680 -260 {}
N 530 -140 530 -60 {}
N 530 -140 680 -140 {}
N 530 100 530 140 {}
N 530 100 1130 100 {}
N 530 140 680 140 {}
N 530 260 530 340 {}
N 530 260 680 260 {}
N 580 -200 680 -200 {}
N 580 200 680 200 {}
N 680 -260 680 -230 {}
N 680 -170 680 -140 {}
N 680 140 680 170 {}
N 680 230 680 260 {}
N 720 -200 740 -200 {}
N 720 200 740 200 {}
N 920 -200 940 -200 {}
N 920 200 940 200 {}
N 980 -260 980 -230 {}
N 980 -260 1130 -260 {}
N 980 -200 1080 -200 {}
N 980 -170 980 -140 {}
N 980 -140 1130 -140 {}
N 980 140 980 170 {}
N 980 140 1130 140 {}
N 980 200 1080 200 {}
N 980 230 980 260 {}
N 980 260 1130 260 {}
N 1130 -300 1130 -260 {}
N 1130 -300 1500 -300 {}
N 1130 -260 1280 -260 {}
N 1130 -140 1130 -60 {}
N 1130 -140 1280 -140 {}
N 1130 -60 1500 -60 {}
N 1130 100 1130 140 {}
N 1130 100 1500 100 {}
N 1130 140 1280 140 {}
N 1130 260 1130 340 {}
N 1130 260 1280 260 {}
N 1130 340 1500 340 {}
N 1180 -200 1280 -200 {}
N 1180 200 1280 200 {}
N 1280 -260 1280 -230 {}
N 1280 -170 1280 -140 {}
N 1280 140 1280 170 {}
N 1280 230 1280 260 {}
N 1320 -200 1340 -200 {}
N 1320 200 1340 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 -200 0 0 {name=MN1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 -200 0 1 {name=MP1 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 200 0 0 {name=MN2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 200 0 1 {name=MP2 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 1 {name=MN3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -200 0 0 {name=MP3 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 1 {name=MN4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 200 0 0 {name=MP4 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -200 0 0 {name=MN5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -200 0 1 {name=MP5 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 200 0 0 {name=MN6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 200 0 1 {name=MP6 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 1 {name=MN7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -200 0 0 {name=MP7 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 1 {name=MN8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MP8 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1180 -200 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1340 -200 0 0 {name=l3 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -920 -200 0 1 {name=l4 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -580 -200 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 -200 0 0 {name=l7 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -320 -200 0 1 {name=l8 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -1180 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1340 200 0 0 {name=l11 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -920 200 0 1 {name=l12 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -580 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 200 0 0 {name=l15 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -320 200 0 1 {name=l16 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1180 -200 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -200 0 1 {name=l19 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 920 -200 0 0 {name=l20 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 580 -200 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -200 0 1 {name=l23 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 320 -200 0 0 {name=l24 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1180 200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 200 0 1 {name=l27 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 920 200 0 0 {name=l28 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l31 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1500 -60 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 340 0 1 {name=l34 sig_type=std_logic lab=pb_out}

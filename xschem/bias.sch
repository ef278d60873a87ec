v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core mirror, 10 uA} 260 240 0 0 0.2 0.2 {}
T {core mirror diode} 680 240 0 0 0.2 0.2 {}
T {gm = 1/R, unit of M0 (1/20)} 1100 240 0 0 0.2 0.2 {}
T {K = 4} 1520 240 0 0 0.2 0.2 {}
T {sets gm, high_po} 1940 240 0 0 0.2 0.2 {}
T {weak pull-up} 2360 240 0 0 0.2 0.2 {}
T {holds MS1 off once the core runs} 260 540 0 0 0.2 0.2 {}
T {start-up kick} 680 540 0 0 0.2 0.2 {}
T {10 uA to the M3 reference} 1100 540 0 0 0.2 0.2 {}
T {M3A at 1/10} 1520 540 0 0 0.2 0.2 {}
T {M3A at 1/10} 1940 540 0 0 0.2 0.2 {}
T {M2A at 1/10} 2360 540 0 0 0.2 0.2 {}
T {test point of the loop bench} 260 840 0 0 0.2 0.2 {}
T {wide, puts tz near the opamp tail} 680 840 0 0 0.2 0.2 {}
T {half of M0 at 1/10} 1100 840 0 0 0.2 0.2 {}
T {loop dominant pole} 1520 840 0 0 0.2 0.2 {}
T {senses dz, 1/4 of M3Z} 1940 840 0 0 0.2 0.2 {}
T {sign reversal} 2360 840 0 0 0.2 0.2 {}
T {sign reversal} 260 1140 0 0 0.2 0.2 {}
T {pb_src diode} 680 1140 0 0 0.2 0.2 {}
T {sink shared by M2Y and M6Z} 1100 1140 0 0 0.2 0.2 {}
T {one finger of M2A, VDS as M2A} 1520 1140 0 0 0.2 0.2 {}
T {one finger of M3A, dw follows d1a} 1940 1140 0 0 0.2 0.2 {}
T {one finger of M0C} 2360 1140 0 0 0.2 0.2 {}
T {one finger of M0, the M1A share} 260 1440 0 0 0.2 0.2 {}
T {one finger of M4A} 680 1440 0 0 0.2 0.2 {}
T {one finger of M5A} 1100 1440 0 0 0.2 0.2 {}
T {one finger of M8A, M6R VDS as M6A} 1520 1440 0 0 0.2 0.2 {}
T {one finger of M6A or M7A plus 1.8%, centres the CM at slow and fast} 1940 1440 0 0 0.2 0.2 {}
T {5 uA} 2360 1440 0 0 0.2 0.2 {}
T {weak diode, M4A at Vdsat + 70 mV} 260 1740 0 0 0.2 0.2 {}
T {5 uA} 680 1740 0 0 0.2 0.2 {}
T {weak diode, M6A at Vdsat + 0.1 V} 1100 1740 0 0 0.2 0.2 {}
T {5 uA} 1520 1740 0 0 0.2 0.2 {}
T {2.6 uA per um of W at L 0.5, tt} 1940 1740 0 0 0.2 0.2 {}
T {============================================================
bias.sch   Constant-gm bias with feedback current replica
============================================================} -300 -260 0 0 0.4 0.4 {}
T {The loop through M5Y, M6Y, M6Z and M2Y sets pb_src so that M2Z carries the M0Z share plus the M3Z current.} -300 -140 0 0 0.3 0.3 {}
T {M2W to M6R copy one finger of the opamp half circuit, so pb_out is the gate level at which M6A and M7A carry exactly the M4A current and the CMFB settles with cmc at pb_out.} -300 -100 0 0 0.3 0.3 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {opin.sym} -300 180 0 0 {name=p3 lab=nb_tail}
C {opin.sym} -300 220 0 0 {name=p4 lab=pb_src}
C {opin.sym} -300 260 0 0 {name=p5 lab=nb_casc}
C {opin.sym} -300 300 0 0 {name=p6 lab=pb_casc}
C {opin.sym} -300 340 0 0 {name=p7 lab=pb_out}
C {opin.sym} -300 380 0 0 {name=p8 lab=nb_comp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l10 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 180 200 0 0 {name=l11 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 220 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 230 0 1 {name=l15 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 600 200 0 0 {name=l16 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 640 200 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l19 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 1060 230 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l21 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 1060 200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MN2 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l24 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 1480 230 0 1 {name=l25 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1440 200 0 0 {name=l26 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 1480 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 200 0 0 {name=RC L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 170 0 1 {name=l29 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1880 230 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=MS3 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 230 0 1 {name=l34 sig_type=std_logic lab=st}
C {lab_pin.sym} 2280 200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MS2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l38 sig_type=std_logic lab=st}
C {lab_pin.sym} 220 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l40 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 220 500 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l43 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 640 530 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 500 0 0 {name=l45 sig_type=std_logic lab=st}
C {lab_pin.sym} 640 500 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 500 0 0 {name=MP3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 530 0 1 {name=l49 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1020 500 0 0 {name=l50 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 1060 500 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 500 0 0 {name=M3Y W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 470 0 1 {name=l53 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1480 530 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 500 0 0 {name=l55 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1480 500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 500 0 0 {name=M3Z W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l58 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1900 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 500 0 0 {name=l60 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1900 500 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 500 0 0 {name=M2Z W=2.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 530 0 1 {name=l64 sig_type=std_logic lab=dz}
C {lab_pin.sym} 2280 500 0 0 {name=l65 sig_type=std_logic lab=pb_rep}
C {lab_pin.sym} 2320 500 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=RB L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l68 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 200 830 0 1 {name=l69 sig_type=std_logic lab=pb_rep}
C {lab_pin.sym} 180 800 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 800 0 0 {name=M1Z W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l72 sig_type=std_logic lab=dz}
C {lab_pin.sym} 640 830 0 1 {name=l73 sig_type=std_logic lab=tz}
C {lab_pin.sym} 600 800 0 0 {name=l74 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 640 800 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M0Z W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l77 sig_type=std_logic lab=tz}
C {lab_pin.sym} 1060 830 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l79 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 1060 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 800 0 0 {name=MC1 W=30 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 800 0 0 {name=l84 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1480 800 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=M5Y W=1.5 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l87 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1900 830 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 800 0 0 {name=l89 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1900 800 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 800 0 0 {name=M6Y W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 830 0 1 {name=l93 sig_type=std_logic lab=g6}
C {lab_pin.sym} 2280 800 0 0 {name=l94 sig_type=std_logic lab=g6}
C {lab_pin.sym} 2320 800 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=M6Z W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1130 0 1 {name=l98 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 180 1100 0 0 {name=l99 sig_type=std_logic lab=g6}
C {lab_pin.sym} 220 1100 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1100 0 0 {name=M2Y W=1.4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1130 0 1 {name=l103 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 600 1100 0 0 {name=l104 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 640 1100 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MNA W=2.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l107 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 1060 1130 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1100 0 0 {name=l109 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 1060 1100 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1100 0 0 {name=M2W W=2.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1130 0 1 {name=l113 sig_type=std_logic lab=dw}
C {lab_pin.sym} 1440 1100 0 0 {name=l114 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 1480 1100 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1100 0 0 {name=M3W W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l117 sig_type=std_logic lab=dw}
C {lab_pin.sym} 1900 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1100 0 0 {name=l119 sig_type=std_logic lab=dw}
C {lab_pin.sym} 1900 1100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1100 0 0 {name=M0WC W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l122 sig_type=std_logic lab=dw}
C {lab_pin.sym} 2320 1130 0 1 {name=l123 sig_type=std_logic lab=tw}
C {lab_pin.sym} 2280 1100 0 0 {name=l124 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 2320 1100 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M0W W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l127 sig_type=std_logic lab=tw}
C {lab_pin.sym} 220 1430 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1400 0 0 {name=l129 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 220 1400 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=M4R W=6 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l132 sig_type=std_logic lab=no1}
C {lab_pin.sym} 640 1430 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1400 0 0 {name=l134 sig_type=std_logic lab=dw}
C {lab_pin.sym} 640 1400 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1400 0 0 {name=M5R W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l137 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 1060 1430 0 1 {name=l138 sig_type=std_logic lab=no1}
C {lab_pin.sym} 1020 1400 0 0 {name=l139 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 1060 1400 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1400 0 0 {name=M8R W=40 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 1 {name=l142 sig_type=std_logic lab=s8r}
C {lab_pin.sym} 1480 1430 0 1 {name=l143 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 1440 1400 0 0 {name=l144 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 1480 1400 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1400 0 0 {name=M6R W=28.5 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1430 0 1 {name=l148 sig_type=std_logic lab=s8r}
C {lab_pin.sym} 1860 1400 0 0 {name=l149 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 1900 1400 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1400 0 0 {name=MPN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1430 0 1 {name=l153 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 2280 1400 0 0 {name=l154 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 2320 1400 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1700 0 0 {name=MNC W=0.42 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l157 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 220 1730 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1700 0 0 {name=l159 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 220 1700 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1700 0 0 {name=MNP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1670 0 1 {name=l162 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 640 1730 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1700 0 0 {name=l164 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 640 1700 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1700 0 0 {name=MPC W=0.8 L=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1730 0 1 {name=l168 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 1020 1700 0 0 {name=l169 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 1060 1700 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1700 0 0 {name=MPK W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1670 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1730 0 1 {name=l173 sig_type=std_logic lab=nb_comp}
C {lab_pin.sym} 1440 1700 0 0 {name=l174 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 1480 1700 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1700 0 0 {name=MNK W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1670 0 1 {name=l177 sig_type=std_logic lab=nb_comp}
C {lab_pin.sym} 1900 1730 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1700 0 0 {name=l179 sig_type=std_logic lab=nb_comp}
C {lab_pin.sym} 1900 1700 0 1 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 200 2300 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2270 0 1 {name=l182 sig_type=std_logic lab=pb_core}
C {lab_pin.sym} 200 2330 0 1 {name=l183 sig_type=std_logic lab=vss}
C {capa.sym} 400 2300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2270 0 1 {name=l185 sig_type=std_logic lab=rs}
C {lab_pin.sym} 400 2330 0 1 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 600 2300 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2270 0 1 {name=l188 sig_type=std_logic lab=st}
C {lab_pin.sym} 600 2330 0 1 {name=l189 sig_type=std_logic lab=vss}
C {capa.sym} 800 2300 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2270 0 1 {name=l191 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 800 2330 0 1 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2300 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 2270 0 1 {name=l194 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1000 2330 0 1 {name=l195 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2300 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2270 0 1 {name=l197 sig_type=std_logic lab=pb_rep}
C {lab_pin.sym} 1200 2330 0 1 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2300 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 2270 0 1 {name=l200 sig_type=std_logic lab=tz}
C {lab_pin.sym} 1400 2330 0 1 {name=l201 sig_type=std_logic lab=vss}
C {capa.sym} 1600 2300 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 2270 0 1 {name=l203 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1600 2330 0 1 {name=l204 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2300 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2270 0 1 {name=l206 sig_type=std_logic lab=no1}
C {lab_pin.sym} 1800 2330 0 1 {name=l207 sig_type=std_logic lab=vss}
C {capa.sym} 2000 2300 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 2270 0 1 {name=l209 sig_type=std_logic lab=dw}
C {lab_pin.sym} 2000 2330 0 1 {name=l210 sig_type=std_logic lab=vss}
C {capa.sym} 2200 2300 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 2270 0 1 {name=l212 sig_type=std_logic lab=tw}
C {lab_pin.sym} 2200 2330 0 1 {name=l213 sig_type=std_logic lab=vss}
C {capa.sym} 2400 2300 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 2270 0 1 {name=l215 sig_type=std_logic lab=s8r}
C {lab_pin.sym} 2400 2330 0 1 {name=l216 sig_type=std_logic lab=vss}

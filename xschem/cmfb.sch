v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense, 50 fF, with CRP keeps 150 fF on each output} 260 240 0 0 0.2 0.2 {}
T {sense, 50 fF} 680 240 0 0 0.2 0.2 {}
T {refresh, 100 fF, twice the sense cap for a fast prelude} 1100 240 0 0 0.2 0.2 {}
T {refresh, 100 fF} 1520 240 0 0 0.2 0.2 {}
T {refresh to vcm} 1940 240 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 2360 240 0 0 0.2 0.2 {}
T {refresh to pb_out} 260 540 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 680 540 0 0 0.2 0.2 {}
T {refresh to vcm} 1100 540 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 1520 540 0 0 0.2 0.2 {}
T {refresh to pb_out} 1940 540 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 2360 540 0 0 0.2 0.2 {}
T {onto the sense cap} 260 840 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 680 840 0 0 0.2 0.2 {}
T {onto the sense cap} 1100 840 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 1520 840 0 0 0.2 0.2 {}
T {onto the sense cap} 1940 840 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 2360 840 0 0 0.2 0.2 {}
T {onto the sense cap} 260 1140 0 0 0.2 0.2 {}
T {lvt pair, no overdrive at slow} 680 1140 0 0 0.2 0.2 {}
T {============================================================
cmfb.sch   Switched-capacitor common-mode feedback
============================================================} -300 -260 0 0 0.4 0.4 {}
T {cmc settles at pb_out + (output common mode - vcm).} -300 -140 0 0 0.3 0.3 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 220 0 0 {name=p4 lab=outn}
C {opin.sym} -300 260 0 0 {name=p5 lab=cmc}
C {ipin.sym} -300 300 0 0 {name=p6 lab=vcm}
C {ipin.sym} -300 340 0 0 {name=p7 lab=pb_out}
C {ipin.sym} -300 380 0 0 {name=p8 lab=ph1}
C {ipin.sym} -300 420 0 0 {name=p9 lab=ph2}
C {ipin.sym} -300 460 0 0 {name=p10 lab=ph1b}
C {ipin.sym} -300 500 0 0 {name=p11 lab=ph2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 230 0 1 {name=l13 sig_type=std_logic lab=cmc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 230 0 1 {name=l16 sig_type=std_logic lab=cmc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CRP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l18 sig_type=std_logic lab=rpt}
C {lab_pin.sym} 1040 230 0 1 {name=l19 sig_type=std_logic lab=rpb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 200 0 0 {name=CRN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l21 sig_type=std_logic lab=rnt}
C {lab_pin.sym} 1460 230 0 1 {name=l22 sig_type=std_logic lab=rnb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 200 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l24 sig_type=std_logic lab=rpt}
C {lab_pin.sym} 1900 230 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1860 200 0 0 {name=l26 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1900 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=MP1 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l29 sig_type=std_logic lab=rpt}
C {lab_pin.sym} 2320 230 0 1 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2280 200 0 0 {name=l31 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 2320 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l34 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 220 530 0 1 {name=l35 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 180 500 0 0 {name=l36 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 220 500 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 500 0 0 {name=MP2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l39 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 640 530 0 1 {name=l40 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 600 500 0 0 {name=l41 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 640 500 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 500 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l44 sig_type=std_logic lab=rnt}
C {lab_pin.sym} 1060 530 0 1 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 500 0 0 {name=l46 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 500 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 500 0 0 {name=MP3 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 470 0 1 {name=l49 sig_type=std_logic lab=rnt}
C {lab_pin.sym} 1480 530 0 1 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1440 500 0 0 {name=l51 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1480 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 500 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l54 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 1900 530 0 1 {name=l55 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 1860 500 0 0 {name=l56 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1900 500 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 500 0 0 {name=MP4 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l59 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 2320 530 0 1 {name=l60 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 2280 500 0 0 {name=l61 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 2320 500 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l64 sig_type=std_logic lab=rpt}
C {lab_pin.sym} 220 830 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 800 0 0 {name=l66 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 220 800 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 800 0 0 {name=MP5 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l69 sig_type=std_logic lab=rpt}
C {lab_pin.sym} 640 830 0 1 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 800 0 0 {name=l71 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 640 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l74 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 1060 830 0 1 {name=l75 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 800 0 0 {name=l76 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1060 800 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 800 0 0 {name=MP6 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l79 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 1480 830 0 1 {name=l80 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1440 800 0 0 {name=l81 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1480 800 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 800 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l84 sig_type=std_logic lab=rnt}
C {lab_pin.sym} 1900 830 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1860 800 0 0 {name=l86 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1900 800 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 800 0 0 {name=MP7 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l89 sig_type=std_logic lab=rnt}
C {lab_pin.sym} 2320 830 0 1 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2280 800 0 0 {name=l91 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 2320 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1100 0 0 {name=MN8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l94 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 220 1130 0 1 {name=l95 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 180 1100 0 0 {name=l96 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 220 1100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1100 0 0 {name=MP8 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l99 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 640 1130 0 1 {name=l100 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 600 1100 0 0 {name=l101 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 640 1100 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {capa.sym} 200 1700 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1670 0 1 {name=l104 sig_type=std_logic lab=rpt}
C {lab_pin.sym} 200 1730 0 1 {name=l105 sig_type=std_logic lab=vss}
C {capa.sym} 400 1700 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1670 0 1 {name=l107 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 400 1730 0 1 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 600 1700 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1670 0 1 {name=l110 sig_type=std_logic lab=rnt}
C {lab_pin.sym} 600 1730 0 1 {name=l111 sig_type=std_logic lab=vss}
C {capa.sym} 800 1700 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1670 0 1 {name=l113 sig_type=std_logic lab=rnb}
C {lab_pin.sym} 800 1730 0 1 {name=l114 sig_type=std_logic lab=vss}

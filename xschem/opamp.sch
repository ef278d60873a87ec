v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail 200 uA, 20 fingers of core MN1} 260 240 0 0 0.2 0.2 {}
T {tail cascode on nb_casc, M0 VDS as M4A, holds the pair current against input common mode} 680 240 0 0 0.2 0.2 {}
T {wide for low VGS, tail cascode headroom, gm1 2 mS at tt} 1100 240 0 0 0.2 0.2 {}
T {matched to M1A} 1520 240 0 0 0.2 0.2 {}
T {Vdsat 0.25 V keeps gm2 low, M2Z is one finger} 1940 240 0 0 0.2 0.2 {}
T {matched to M2A} 2360 240 0 0 0.2 0.2 {}
T {100 uA diode, L 1 for mirror gds} 260 540 0 0 0.2 0.2 {}
T {matched to M3A} 680 540 0 0 0.2 0.2 {}
T {B = 2, Vdsat 0.17 V at fast} 1100 540 0 0 0.2 0.2 {}
T {B = 2} 1520 540 0 0 0.2 0.2 {}
T {low-voltage cascode, Vdsat 0.13 V at fast} 1940 540 0 0 0.2 0.2 {}
T {low-voltage cascode} 2360 540 0 0 0.2 0.2 {}
T {fixed half of the source, L 1 for gain} 260 840 0 0 0.2 0.2 {}
T {fixed half} 680 840 0 0 0.2 0.2 {}
T {CMFB half, equals M6A at cmc = pb_out} 1100 840 0 0 0.2 0.2 {}
T {CMFB half} 1520 840 0 0 0.2 0.2 {}
T {PMOS cascode, Vdsat 0.15 V at ff 1.35 V} 1940 840 0 0 0.2 0.2 {}
T {PMOS cascode} 2360 840 0 0 0.2 0.2 {}
T {============================================================
opamp.sch   Current-mirror OTA, NMOS input, B = 2
============================================================} -300 -260 0 0 0.4 0.4 {}
T {inp is non-inverting to outp. Close the loop with Cf from outp to inn and from outn to inp.} -300 -100 0 0 0.3 0.3 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 220 0 0 {name=p4 lab=inn}
C {opin.sym} -300 260 0 0 {name=p5 lab=outp}
C {opin.sym} -300 300 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 340 0 0 {name=p7 lab=cmc}
C {ipin.sym} -300 380 0 0 {name=p8 lab=nb_tail}
C {ipin.sym} -300 420 0 0 {name=p9 lab=pb_src}
C {ipin.sym} -300 460 0 0 {name=p10 lab=nb_casc}
C {ipin.sym} -300 500 0 0 {name=p11 lab=pb_casc}
C {ipin.sym} -300 540 0 0 {name=p12 lab=pb_out}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M0 W=2 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=t0}
C {lab_pin.sym} 220 230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l15 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 200 0 0 {name=M0C W=6 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 230 0 1 {name=l19 sig_type=std_logic lab=t0}
C {lab_pin.sym} 600 200 0 0 {name=l20 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 640 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=M1A W=80 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l23 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1060 230 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 200 0 0 {name=M1B W=80 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l28 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1480 230 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1440 200 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=M2A W=2.8 L=0.35 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 230 0 1 {name=l34 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1860 200 0 0 {name=l35 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 1900 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=M2B W=2.8 L=0.35 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 230 0 1 {name=l39 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2280 200 0 0 {name=l40 sig_type=std_logic lab=pb_src}
C {lab_pin.sym} 2320 200 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M3A W=6 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l43 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 220 530 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l45 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 220 500 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=M3B W=6 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l48 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 640 530 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 500 0 0 {name=l50 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 640 500 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=M4A W=6 L=1.0 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l53 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 1060 530 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l55 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1060 500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 500 0 0 {name=M4B W=6 L=1.0 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 470 0 1 {name=l58 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 1480 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 500 0 0 {name=l60 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1480 500 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 500 0 0 {name=M5A W=6 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 530 0 1 {name=l64 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 1860 500 0 0 {name=l65 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 1900 500 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=M5B W=6 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l68 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2320 530 0 1 {name=l69 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 2280 500 0 0 {name=l70 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 2320 500 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=M6A W=28 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=l74 sig_type=std_logic lab=s8p}
C {lab_pin.sym} 180 800 0 0 {name=l75 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 220 800 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 800 0 0 {name=M6B W=28 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 830 0 1 {name=l79 sig_type=std_logic lab=s8n}
C {lab_pin.sym} 600 800 0 0 {name=l80 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 640 800 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 800 0 0 {name=M7A W=28 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 830 0 1 {name=l84 sig_type=std_logic lab=s8p}
C {lab_pin.sym} 1020 800 0 0 {name=l85 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1060 800 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 800 0 0 {name=M7B W=28 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 830 0 1 {name=l89 sig_type=std_logic lab=s8n}
C {lab_pin.sym} 1440 800 0 0 {name=l90 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1480 800 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 800 0 0 {name=M8A W=800 L=1.0 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l93 sig_type=std_logic lab=s8p}
C {lab_pin.sym} 1900 830 0 1 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1860 800 0 0 {name=l95 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 1900 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 800 0 0 {name=M8B W=800 L=1.0 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l98 sig_type=std_logic lab=s8n}
C {lab_pin.sym} 2320 830 0 1 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2280 800 0 0 {name=l100 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 2320 800 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {capa.sym} 200 1700 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1670 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 1730 0 1 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 400 1700 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1670 0 1 {name=l106 sig_type=std_logic lab=t0}
C {lab_pin.sym} 400 1730 0 1 {name=l107 sig_type=std_logic lab=vss}
C {capa.sym} 600 1700 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1670 0 1 {name=l109 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 600 1730 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 800 1700 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1670 0 1 {name=l112 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 800 1730 0 1 {name=l113 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1700 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1670 0 1 {name=l115 sig_type=std_logic lab=s4p}
C {lab_pin.sym} 1000 1730 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1700 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1670 0 1 {name=l118 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 1200 1730 0 1 {name=l119 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1700 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1670 0 1 {name=l121 sig_type=std_logic lab=s8p}
C {lab_pin.sym} 1400 1730 0 1 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1700 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1670 0 1 {name=l124 sig_type=std_logic lab=s8n}
C {lab_pin.sym} 1600 1730 0 1 {name=l125 sig_type=std_logic lab=vss}

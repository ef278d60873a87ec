v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
opamp.sch   Current-mirror OTA, NMOS input, B = 2
============================================================} -1500 -860 0 0 0.4 0.4 {}
C {iopin.sym} -1500 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -360 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} 360 -80 0 1 {name=p4 lab=inn}
C {opin.sym} -1500 -60 0 1 {name=p5 lab=outp}
C {opin.sym} 1500 -60 0 0 {name=p6 lab=outn}
C {ipin.sym} -1440 -600 0 0 {name=p7 lab=cmc}
C {ipin.sym} -1240 -600 0 0 {name=p8 lab=nb_tail}
C {ipin.sym} -1040 -600 0 0 {name=p9 lab=pb_src}
C {ipin.sym} -840 -600 0 0 {name=p10 lab=nb_casc}
C {ipin.sym} -640 -600 0 0 {name=p11 lab=pb_casc}
C {ipin.sym} -440 -600 0 0 {name=p12 lab=pb_out}
T {inp is non-inverting to outp. Close the loop with Cf from outp to inn and from outn to inp.} -1500 -700 0 0 0.3 0.3 {}
B 4 -1450 -500 -850 360 {fill=false dash=6}
T {output stage, left half} -1435 -490 0 0 0.4 0.4 {}
B 4 -840 -500 -450 360 {fill=false dash=6}
T {adders and mirror diodes, left} -825 -490 0 0 0.4 0.4 {}
B 4 -440 -280 440 -28 {fill=false dash=6}
T {input pair} -425 -270 0 0 0.4 0.4 {}
B 4 -440 -18 440 360 {fill=false dash=6}
T {tail} -425 -8 0 0 0.4 0.4 {}
B 4 450 -500 840 360 {fill=false dash=6}
T {adders and mirror diodes, right} 465 -490 0 0 0.4 0.4 {}
B 4 850 -500 1450 360 {fill=false dash=6}
T {output stage, right half} 865 -490 0 0 0.4 0.4 {}
T {wide for low VGS, tail cascode headroom, gm1 2 mS at tt} -250 -48 0 0 0.16 0.16 {}
T {Vdsat 0.25 V keeps gm2 low, M2Z is one finger} -670 -292 0 0 0.16 0.16 {}
T {100 uA diode, L 1 for mirror gds} -670 238 0 0 0.16 0.16 {}
T {B = 2, Vdsat 0.17 V at fast} -1070 238 0 1 0.16 0.16 {}
T {low-voltage cascode, Vdsat 0.13 V at fast} -1070 78 0 1 0.16 0.16 {}
T {PMOS cascode, Vdsat 0.15 V at ff 1.35 V} -1070 -122 0 1 0.16 0.16 {}
T {fixed half of the source, L 1 for gain} -1010 -300 0 0 0.16 0.16 {}
T {CMFB half, L 0.5 keeps the cmc gate load small} -1290 -292 0 0 0.16 0.16 {}
T {matched to M1A} 250 -48 0 1 0.16 0.16 {}
T {matched to M2A} 670 -292 0 1 0.16 0.16 {}
T {matched to M3A} 670 238 0 1 0.16 0.16 {}
T {B = 2} 1070 238 0 0 0.16 0.16 {}
T {low-voltage cascode} 1070 78 0 0 0.16 0.16 {}
T {PMOS cascode} 1070 -122 0 0 0.16 0.16 {}
T {fixed half} 1010 -300 0 1 0.16 0.16 {}
T {CMFB half} 1290 -292 0 1 0.16 0.16 {}
T {tail cascode on nb_casc, M0 VDS as M4A, holds the pair current against input common mode} 10 118 0 0 0.16 0.16 {}
T {tail 200 uA, 20 fingers of core MN1} 10 238 0 0 0.16 0.16 {}
N -1500 -420 -1300 -420 {}
N -1500 -60 -1060 -60 {}
N -1500 300 -1060 300 {}
N -1370 -330 -1340 -330 {}
N -1300 -420 -1300 -360 {}
N -1300 -420 -1060 -420 {}
N -1300 -360 -1300 -330 {}
N -1300 -300 -1300 -240 {}
N -1300 -240 -1240 -240 {}
N -1240 -240 -1060 -240 {}
N -1180 -160 -1060 -160 {}
N -1180 40 -1060 40 {}
N -1060 -420 -1060 -360 {}
N -1060 -420 -680 -420 {}
N -1060 -360 -1060 -330 {}
N -1060 -300 -1060 -240 {}
N -1060 -240 -1060 -190 {}
N -1060 -130 -1060 -60 {}
N -1060 -60 -1060 10 {}
N -1060 70 -1060 120 {}
N -1060 120 -1060 170 {}
N -1060 200 -1060 230 {}
N -1060 230 -1060 300 {}
N -1060 300 -680 300 {}
N -1020 -330 -990 -330 {}
N -1020 -160 -990 -160 {}
N -1020 40 -990 40 {}
N -1020 200 -720 200 {}
N -740 -330 -720 -330 {}
N -720 140 -720 200 {}
N -720 140 -680 140 {}
N -680 -420 -680 -360 {}
N -680 -420 680 -420 {}
N -680 -360 -680 -330 {}
N -680 -300 -680 -200 {}
N -680 -200 -680 140 {}
N -680 -200 -600 -200 {}
N -680 140 -680 170 {}
N -680 200 -680 230 {}
N -680 230 -680 300 {}
N -680 300 0 300 {}
N -600 -200 -260 -200 {}
N -360 -80 -300 -80 {}
N -260 -200 -260 -110 {}
N -260 -80 -140 -80 {}
N -260 -50 -260 0 {}
N -260 0 -60 0 {}
N -60 0 0 0 {}
N -60 80 -40 80 {}
N -60 200 -40 200 {}
N 0 0 0 50 {}
N 0 0 260 0 {}
N 0 80 120 80 {}
N 0 110 0 140 {}
N 0 140 0 170 {}
N 0 200 0 230 {}
N 0 230 0 300 {}
N 0 300 680 300 {}
N 140 -80 260 -80 {}
N 260 -200 260 -110 {}
N 260 -200 600 -200 {}
N 260 -50 260 0 {}
N 300 -80 360 -80 {}
N 600 -200 680 -200 {}
N 680 -420 680 -360 {}
N 680 -420 1060 -420 {}
N 680 -360 680 -330 {}
N 680 -300 680 -200 {}
N 680 -200 680 140 {}
N 680 140 680 170 {}
N 680 140 720 140 {}
N 680 200 680 230 {}
N 680 230 680 300 {}
N 680 300 1060 300 {}
N 720 -330 740 -330 {}
N 720 140 720 200 {}
N 720 200 1020 200 {}
N 990 -330 1020 -330 {}
N 990 -160 1020 -160 {}
N 990 40 1020 40 {}
N 1060 -420 1060 -360 {}
N 1060 -420 1300 -420 {}
N 1060 -360 1060 -330 {}
N 1060 -300 1060 -240 {}
N 1060 -240 1060 -190 {}
N 1060 -240 1240 -240 {}
N 1060 -160 1180 -160 {}
N 1060 -130 1060 -60 {}
N 1060 -60 1060 10 {}
N 1060 -60 1500 -60 {}
N 1060 40 1180 40 {}
N 1060 70 1060 120 {}
N 1060 120 1060 170 {}
N 1060 200 1060 230 {}
N 1060 230 1060 300 {}
N 1060 300 1500 300 {}
N 1240 -240 1300 -240 {}
N 1300 -420 1300 -360 {}
N 1300 -420 1500 -420 {}
N 1300 -360 1300 -330 {}
N 1300 -300 1300 -240 {}
N 1340 -330 1370 -330 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=M0 W=2 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 80 0 0 {name=M0C W=6 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 -80 0 0 {name=M1A W=80 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -80 0 1 {name=M1B W=80 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -330 0 0 {name=M2A W=2.8 L=0.35 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -330 0 1 {name=M2B W=2.8 L=0.35 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 200 0 0 {name=M3A W=6 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 1 {name=M3B W=6 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1040 200 0 1 {name=M4A W=6 L=1.0 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M4B W=6 L=1.0 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1040 40 0 1 {name=M5A W=6 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 40 0 0 {name=M5B W=6 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1040 -330 0 1 {name=M6A W=28 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -330 0 0 {name=M6B W=28 L=1.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1320 -330 0 0 {name=M7A W=14 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -330 0 1 {name=M7B W=14 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1040 -160 0 1 {name=M8A W=800 L=1.0 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -160 0 0 {name=M8B W=800 L=1.0 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -420 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 300 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 -330 0 0 {name=l4 sig_type=std_logic lab=pb_src}
C {lab_wire.sym} -600 -200 0 1 {name=l5 sig_type=std_logic lab=d1a}
C {lab_pin.sym} -990 40 0 1 {name=l6 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} -1180 40 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1060 120 0 1 {name=l8 sig_type=std_logic lab=s4p}
C {lab_pin.sym} -990 -160 0 1 {name=l9 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} -1180 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -990 -330 0 1 {name=l11 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} -1370 -330 0 0 {name=l12 sig_type=std_logic lab=cmc}
C {lab_wire.sym} -1240 -240 0 1 {name=l13 sig_type=std_logic lab=s8p}
C {lab_pin.sym} 140 -80 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -330 0 1 {name=l15 sig_type=std_logic lab=pb_src}
C {lab_wire.sym} 600 -200 0 0 {name=l16 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 990 40 0 0 {name=l17 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 1180 40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1060 120 0 0 {name=l19 sig_type=std_logic lab=s4n}
C {lab_pin.sym} 990 -160 0 0 {name=l20 sig_type=std_logic lab=pb_casc}
C {lab_pin.sym} 1180 -160 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 990 -330 0 0 {name=l22 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 1370 -330 0 1 {name=l23 sig_type=std_logic lab=cmc}
C {lab_wire.sym} 1240 -240 0 0 {name=l24 sig_type=std_logic lab=s8n}
C {lab_pin.sym} -60 80 0 0 {name=l25 sig_type=std_logic lab=nb_casc}
C {lab_pin.sym} 120 80 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 200 0 0 {name=l27 sig_type=std_logic lab=nb_tail}
C {lab_wire.sym} -60 0 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_wire.sym} 0 140 0 0 {name=l29 sig_type=std_logic lab=t0}

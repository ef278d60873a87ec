* model_sampler.spice: cut-down sampler for the model's capacitor reading
.subckt sampler vdd vss inp inn xp xn outp outn refp refn vcmx vcm ph1 ph2 sel1 sel0 selb1 selb0
XCSA_p xp bpa_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCSB_p xp bpb_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCF1_p xp bf_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCF2_p xp bf_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=1
XCSA_n xn bpa_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCSB_n xn bpb_n sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XCF1_n xn bf_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMFL_p outp gflip_p bf_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XMFL_n bf_n gflip_n outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1
XMRPA_p bpa_p sel0_b refp refp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
XMRNA_p bpa_p selb0 refn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XMRPB_p bpb_p sel1_b refp refp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
XMRNB_p bpb_p selb1 refn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XMRPA_n bpa_n selb0_b refp refp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
XMRNA_n refn sel0 bpa_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XMRPB_n bpb_n selb1_b refp refp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
XMRNB_n bpb_n sel1 refn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
Cw1 bpa_p vss 5f m=1
.ends sampler
.subckt cmfb_caps outp outn cmc rpt rpb rnt rnb
XCSP outp cmc sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCSN outn cmc sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCRP rpt rpb sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends cmfb_caps

* stress.sp: voltages across every sampler and CMFB device over the staircase
* ==============================================================================
* stress.sp                   Sampler and CMFB device voltages, staircase
* ==============================================================================

.param rail_start = {vdd}
.include benches/stage_bench.spice
.include benches/staircase.spice

* ------------------------------------------------------------------------------
* CMFB preset
* ------------------------------------------------------------------------------
.ic v(xdut.cmc)={vdd - 0.57}

.control
set num_threads=1
save vdd vinp vinn xdut.xp xdut.xn voutp voutn vrefp vrefn vcmx vcm ph1 ph2
+ xdut.sel1 xdut.sel0 xdut.selb1 xdut.selb0 xdut.xsamp.gin_p xdut.xsamp.bpa_p
+ xdut.xsamp.bpb_p xdut.xsamp.bf_p xdut.xsamp.gflip_p xdut.xsamp.ph1_b
+ xdut.xsamp.gin_n xdut.xsamp.bpa_n xdut.xsamp.bpb_n xdut.xsamp.bf_n
+ xdut.xsamp.gflip_n xdut.xsamp.sel0_b xdut.xsamp.sel1_b xdut.xsamp.selb0_b
+ xdut.xsamp.selb1_b xdut.xsamp.bb_in_p xdut.xsamp.ph1_gnd xdut.xsamp.bt_in_p
+ xdut.xsamp.pg_in_p xdut.xsamp.ph1_on xdut.xsamp.m7_in_p xdut.xsamp.mid_in_p
+ xdut.xsamp.ph1_dis xdut.xsamp.bb_in_n xdut.xsamp.bt_in_n xdut.xsamp.pg_in_n
+ xdut.xsamp.m7_in_n xdut.xsamp.mid_in_n xdut.xsamp.bb_fl_p xdut.xsamp.ph2_gnd
+ xdut.xsamp.bt_fl_p xdut.xsamp.pg_fl_p xdut.xsamp.ph2_on xdut.xsamp.m7_fl_p
+ xdut.xsamp.mid_fl_p xdut.xsamp.ph2_dis xdut.xsamp.bb_fl_n xdut.xsamp.bt_fl_n
+ xdut.xsamp.pg_fl_n xdut.xsamp.m7_fl_n xdut.xsamp.mid_fl_n xdut.xsamp.ph1_f
+ xdut.xsamp.ph1_s1 xdut.xsamp.ph1_s2 xdut.xsamp.ph1d_b xdut.xsamp.ph1d
+ xdut.xsamp.ph2_b xdut.xsamp.ph2_f xdut.xsamp.ph2_d xdut.xsamp.sel0_f
+ xdut.xsamp.sel1_f xdut.xsamp.selb0_f xdut.xsamp.selb1_f xdut.xsamp.ph2e_b
+ xdut.xsamp.ph2e xdut.xsamp.ph1e_b xdut.xsamp.g1_m xdut.xsamp.g2_m
+ xdut.xsamp.g3_m xdut.xsamp.ph2f_b xdut.xsamp.g4_m xdut.xsamp.g5_m
+ xdut.xsamp.g6_m
+ xdut.cmc xdut.pb_out xdut.ph1b xdut.ph2b xdut.rpt xdut.rpb xdut.rnt xdut.rnb
+ xdut.xcmfb.g1 xdut.xcmfb.bt1 xdut.xcmfb.bb1 xdut.xcmfb.pg1 xdut.xcmfb.mid1
+ xdut.xcmfb.g2 xdut.xcmfb.bt2 xdut.xcmfb.bb2 xdut.xcmfb.pg2 xdut.xcmfb.mid2
+ xdut.xcmfb.g3 xdut.xcmfb.bt3 xdut.xcmfb.bb3 xdut.xcmfb.pg3 xdut.xcmfb.mid3
+ xdut.xcmfb.g4 xdut.xcmfb.bt4 xdut.xcmfb.bb4 xdut.xcmfb.pg4 xdut.xcmfb.mid4
+ xdut.xcmfb.g5 xdut.xcmfb.bt5 xdut.xcmfb.bb5 xdut.xcmfb.pg5 xdut.xcmfb.mid5
+ xdut.xcmfb.g6 xdut.xcmfb.bt6 xdut.xcmfb.bb6 xdut.xcmfb.pg6 xdut.xcmfb.mid6
+ xdut.xcmfb.g7 xdut.xcmfb.bt7 xdut.xcmfb.bb7 xdut.xcmfb.pg7 xdut.xcmfb.mid7
+ xdut.xcmfb.g8 xdut.xcmfb.bt8 xdut.xcmfb.bb8 xdut.xcmfb.pg8 xdut.xcmfb.mid8
tran 0.25n 2.1u

* Every net of the sampler under its own name in the cell
let vdd = v(vdd)
let vss = v(vdd) * 0
let inp = v(vinp)
let inn = v(vinn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let outp = v(voutp)
let outn = v(voutn)
let refp = v(vrefp)
let refn = v(vrefn)
let vcmx = v(vcmx)
let vcm = v(vcm)
let ph1 = v(ph1)
let ph2 = v(ph2)
let sel1 = v(xdut.sel1)
let sel0 = v(xdut.sel0)
let selb1 = v(xdut.selb1)
let selb0 = v(xdut.selb0)
let gin_p = v(xdut.xsamp.gin_p)
let bpa_p = v(xdut.xsamp.bpa_p)
let bpb_p = v(xdut.xsamp.bpb_p)
let bf_p = v(xdut.xsamp.bf_p)
let gflip_p = v(xdut.xsamp.gflip_p)
let ph1_b = v(xdut.xsamp.ph1_b)
let gin_n = v(xdut.xsamp.gin_n)
let bpa_n = v(xdut.xsamp.bpa_n)
let bpb_n = v(xdut.xsamp.bpb_n)
let bf_n = v(xdut.xsamp.bf_n)
let gflip_n = v(xdut.xsamp.gflip_n)
let sel0_b = v(xdut.xsamp.sel0_b)
let sel1_b = v(xdut.xsamp.sel1_b)
let selb0_b = v(xdut.xsamp.selb0_b)
let selb1_b = v(xdut.xsamp.selb1_b)
let bb_in_p = v(xdut.xsamp.bb_in_p)
let ph1_gnd = v(xdut.xsamp.ph1_gnd)
let bt_in_p = v(xdut.xsamp.bt_in_p)
let pg_in_p = v(xdut.xsamp.pg_in_p)
let ph1_on = v(xdut.xsamp.ph1_on)
let m7_in_p = v(xdut.xsamp.m7_in_p)
let mid_in_p = v(xdut.xsamp.mid_in_p)
let ph1_dis = v(xdut.xsamp.ph1_dis)
let bb_in_n = v(xdut.xsamp.bb_in_n)
let bt_in_n = v(xdut.xsamp.bt_in_n)
let pg_in_n = v(xdut.xsamp.pg_in_n)
let m7_in_n = v(xdut.xsamp.m7_in_n)
let mid_in_n = v(xdut.xsamp.mid_in_n)
let bb_fl_p = v(xdut.xsamp.bb_fl_p)
let ph2_gnd = v(xdut.xsamp.ph2_gnd)
let bt_fl_p = v(xdut.xsamp.bt_fl_p)
let pg_fl_p = v(xdut.xsamp.pg_fl_p)
let ph2_on = v(xdut.xsamp.ph2_on)
let m7_fl_p = v(xdut.xsamp.m7_fl_p)
let mid_fl_p = v(xdut.xsamp.mid_fl_p)
let ph2_dis = v(xdut.xsamp.ph2_dis)
let bb_fl_n = v(xdut.xsamp.bb_fl_n)
let bt_fl_n = v(xdut.xsamp.bt_fl_n)
let pg_fl_n = v(xdut.xsamp.pg_fl_n)
let m7_fl_n = v(xdut.xsamp.m7_fl_n)
let mid_fl_n = v(xdut.xsamp.mid_fl_n)
let ph1_f = v(xdut.xsamp.ph1_f)
let ph1_s1 = v(xdut.xsamp.ph1_s1)
let ph1_s2 = v(xdut.xsamp.ph1_s2)
let ph1d_b = v(xdut.xsamp.ph1d_b)
let ph1d = v(xdut.xsamp.ph1d)
let ph2_b = v(xdut.xsamp.ph2_b)
let ph2_f = v(xdut.xsamp.ph2_f)
let ph2_d = v(xdut.xsamp.ph2_d)
let sel0_f = v(xdut.xsamp.sel0_f)
let sel1_f = v(xdut.xsamp.sel1_f)
let selb0_f = v(xdut.xsamp.selb0_f)
let selb1_f = v(xdut.xsamp.selb1_f)
let ph2e_b = v(xdut.xsamp.ph2e_b)
let ph2e = v(xdut.xsamp.ph2e)
let ph1e_b = v(xdut.xsamp.ph1e_b)
let g1_m = v(xdut.xsamp.g1_m)
let g2_m = v(xdut.xsamp.g2_m)
let g3_m = v(xdut.xsamp.g3_m)
let ph2f_b = v(xdut.xsamp.ph2f_b)
let g4_m = v(xdut.xsamp.g4_m)
let g5_m = v(xdut.xsamp.g5_m)
let g6_m = v(xdut.xsamp.g6_m)
set wr_singlescale
set wr_vecnames
wrdata stress.dat vdd vss inp inn xp xn outp outn refp refn vcmx vcm ph1 ph2
+ sel1 sel0 selb1 selb0 gin_p bpa_p bpb_p bf_p gflip_p ph1_b gin_n bpa_n bpb_n
+ bf_n gflip_n sel0_b sel1_b selb0_b selb1_b bb_in_p ph1_gnd bt_in_p pg_in_p
+ ph1_on m7_in_p mid_in_p ph1_dis bb_in_n bt_in_n pg_in_n m7_in_n mid_in_n
+ bb_fl_p ph2_gnd bt_fl_p pg_fl_p ph2_on m7_fl_p mid_fl_p ph2_dis bb_fl_n
+ bt_fl_n pg_fl_n m7_fl_n mid_fl_n ph1_f ph1_s1 ph1_s2 ph1d_b ph1d ph2_b ph2_f
+ ph2_d sel0_f sel1_f selb0_f selb1_f ph2e_b ph2e ph1e_b g1_m g2_m g3_m ph2f_b
+ g4_m g5_m g6_m

* Every net of the CMFB under its own name in the cell
let cmc = v(xdut.cmc)
let pb_out = v(xdut.pb_out)
let ph1b = v(xdut.ph1b)
let ph2b = v(xdut.ph2b)
let rpt = v(xdut.rpt)
let rpb = v(xdut.rpb)
let rnt = v(xdut.rnt)
let rnb = v(xdut.rnb)
foreach k 1 2 3 4 5 6 7 8
  let g$k = v(xdut.xcmfb.g$k)
  let bt$k = v(xdut.xcmfb.bt$k)
  let bb$k = v(xdut.xcmfb.bb$k)
  let pg$k = v(xdut.xcmfb.pg$k)
  let mid$k = v(xdut.xcmfb.mid$k)
end
wrdata cmfb_stress.dat vdd vss outp outn cmc vcm pb_out ph1 ph2 ph1b ph2b
+ rpt rpb rnt rnb
+ g1 bt1 bb1 pg1 mid1
+ g2 bt2 bb2 pg2 mid2
+ g3 bt3 bb3 pg3 mid3
+ g4 bt4 bb4 pg4 mid4
+ g5 bt5 bb5 pg5 mid5
+ g6 bt6 bb6 pg6 mid6
+ g7 bt7 bb7 pg7 mid7
+ g8 bt8 bb8 pg8 mid8
.endc
.end

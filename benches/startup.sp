* startup.sp   Bias start-up on a 1 us rail ramp
.option num_threads=1

* ------------------------------------------------------------------------------
* Rail, bias and opamp load
* ------------------------------------------------------------------------------
Vdd    vdd    0     dc {vdd} pwl(0 0 1u {vdd})
Xbias  vdd 0 nb_tail pb_src nb_casc pb_casc pb_out bias
Xop    vdd 0 xp xn outp outn pb_out nb_tail pb_src nb_casc pb_casc pb_out opamp
Vcmx   cmx    0     dc 1.0 pwl(0 0 1u 1.0)
Rxp    cmx    xp    50
Rxn    cmx    xn    50
Clp    outp   0     1.8p
Cln    outn   0     1.8p

* ------------------------------------------------------------------------------
* Current sense
* ------------------------------------------------------------------------------
* One finger of the tail M0 on nb_tail, so the sensed current is the core
* current seen by every nb_tail mirror.
Vsense vdd    sd    0
Xsense sd nb_tail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* The operating point holds nb_tail at the running level before it is released,
* which gives the core current without help from the start-up.
.nodeset v(nb_tail)=0.75

.control
set num_threads=1

* Forced-on reference
op
let forced_ua = i(vsense)*1e6
print forced_ua

* Rail ramp
tran 2n 6u uic
let isense = i(vsense)*1e6

* Waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata startup.dat isense v(vdd)

let final_ua = isense[length(isense)-1]
print final_ua
let rail_v = v(vdd)[length(isense)-1]
let t_rail = 1e-6*1.35/rail_v

* Settling, judged only when the core runs
if final_ua > 0.5*op1.forced_ua
  let band = abs(isense - final_ua) - 0.02*abs(final_ua)
  meas tran t_last when band=0 cross=last
  let settle_us = (t_last - t_rail)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
end
.endc
.end

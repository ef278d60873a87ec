* biasloop.sp   Loop gain of the feedback current bias
.option num_threads=1

* ------------------------------------------------------------------------------
* Supply, bias and opamp load
* ------------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Xbias  vdd 0 nb_tail pb_src nb_casc pb_casc pb_out bias
Xop    vdd 0 xp xn outp outn pb_out nb_tail pb_src nb_casc pb_casc pb_out opamp
Vcmx   cmx    0     1.0
Rxp    cmx    xp    50
Rxn    cmx    xn    50
Clp    outp   0     1.8p
Cln    outn   0     1.8p

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
* The test current crosses RB, the gate resistor of M2Z, so it acts as a voltage
* source in series with the loop. The gate draws no DC current, so the DC point
* is the one of the closed loop.
Iinj   pb_src xbias.pb_rep dc 0 ac 1u

.control
set num_threads=1
op
ac dec 40 1k 10g
let gain = -v(pb_src)/v(xbias.pb_rep)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
let dc_gain_db = gain_db[0]
print dc_gain_db

* Unity gain
let ugf = -1
meas ac ugf when gain_db=0 cross=1
if ugf > 0
  meas ac phase_at_ugf find gain_deg at=ugf
  * Phase taken from the low-frequency branch, so an unwrapped start of +360
  * reads the same as zero and a start at 180 (positive feedback) fails.
  let phase_start = 360 * floor((gain_deg[0] + 180) / 360)
  let phase_margin_deg = 180 + phase_at_ugf - phase_start
  let ugf_mhz = ugf/1e6
  print phase_margin_deg
  print ugf_mhz
end
.endc
.end

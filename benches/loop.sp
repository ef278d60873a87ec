* loop.sp: differential loop gain of the amplification phase
* ==============================================================================
* loop.sp                     Differential loop gain in amplification
* ==============================================================================

.include spice/nextstage.spice
.include benches/phase2.spice

* ------------------------------------------------------------------------------
* Break at the amplifier gates
* ------------------------------------------------------------------------------
vgatep   gate_p    0        dc 1.0 ac 0.5 180
vgaten   gate_n    0        dc 1.0 ac 0.5
vcmcloop cmc       cmc_fb   0

.control
set num_threads=1
set loop_break = 1
.endc

.include benches/phase2_search.spice

.control
* The flip switch must be on, or Cf is out of the loop and another circuit is
* measured.
if $centred eq 1
  ac dec 50 10k 10g
  let gain = (v(xp) - v(xn)) / (v(gate_n) - v(gate_p))
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  let dc_gain_db = gain_db[0]
  print dc_gain_db
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_at_ugf find gain_deg at=ugf
  let ugf_mhz = ugf / 1e6
  * Phase taken from the low-frequency branch, so an unwrapped start of +360
  * reads the same as zero and a start at 180 (positive feedback) fails.
  let phase_start = 360 * floor((gain_deg[0] + 180) / 360)
  let phase_margin_deg = 180 + phase_at_ugf - phase_start
  print ugf_mhz
  print phase_margin_deg
end
.endc
.end

* noise.sp: output noise of the amplification phase, for the input estimate
* ==============================================================================
* noise.sp                    Output noise of the static amplification phase
* ==============================================================================

.include spice/nextstage.spice
.include benches/phase2.spice

* ------------------------------------------------------------------------------
* Both loops closed
* ------------------------------------------------------------------------------
vgatep   gate_p    xp       0
vgaten   gate_n    xn       0
vcmcloop cmc       cmc_fb   0

.control
set num_threads=1
set loop_break = 0
.endc

.include benches/phase2_search.spice

.control
* Flicker noise below 100 kHz is left out, because the output is reset every
* 50 ns period.
if $centred eq 1
  noise v(voutp, voutn) vinp dec 20 100k 10g
  setplot noise2
  let amp_output_vrms = onoise_total
  print amp_output_vrms
end
.endc
.end

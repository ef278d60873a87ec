* noise.sp: output noise of the amplification phase, for the input estimate
* ==============================================================================
* noise.sp                    Output noise of the static amplification phase
* ==============================================================================

.include spice/nextstage.spice
.include benches/phase2.spice

* ------------------------------------------------------------------------------
* Both loops closed for signals, driven at DC
* ------------------------------------------------------------------------------
* Each gate and cmc takes its DC level from a source through a large inductor
* and its signal from X or the CMFB through a large capacitor. The operating
* point is then that of the loop bench, while every noise frequency sees both
* loops closed.
vgatep    gate_p_dc 0         dc 1.0
lgatep    gate_p_dc gate_p    1meg
cgatep    gate_p    xp        1
vgaten    gate_n_dc 0         dc 1.0
lgaten    gate_n_dc gate_n    1meg
cgaten    gate_n    xn        1
vcmcdrive cmc_dc    0         dc 1.0
lcmc      cmc_dc    cmc       1meg
ccmc      cmc       cmc_fb    1

* ngspice's .noise needs an input source with an AC value, though only the
* output noise is used. This one is apart from the circuit.
vnoiseref noiseref  0         dc 0 ac 1
rnoiseref noiseref  0         1k noisy=0

.control
set num_threads=1
set loop_break = 3

* The search's phase-2 edge cannot step through 1 MH and 1 F, so the loop
* closing elements are made small for it and restored before .noise.
alter lgatep = 1n
alter lgaten = 1n
alter lcmc = 1n
alter cgatep = 1f
alter cgaten = 1f
alter ccmc = 1f
.endc

.include benches/phase2_search.spice

.control
alter lgatep = 1meg
alter lgaten = 1meg
alter lcmc = 1meg
alter cgatep = 1
alter cgaten = 1
alter ccmc = 1

* Flicker noise below 100 kHz is left out, because the output is reset every
* 50 ns period.
if $centred eq 1
  noise v(voutp, voutn) vnoiseref dec 20 100k 10g
  let amp_output_vrms = onoise_total
  print amp_output_vrms
end
.endc
.end

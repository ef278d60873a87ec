* model.sp: amplification-phase parameters for the error and noise model
* ==============================================================================
* model.sp                    Loop, noise and step of the amplification phase
* ==============================================================================
* Run by model/bench.py after the corner's header and cells. It writes
* model_loop.dat (loop gain and feedback factor), model_noise.dat (output noise
* with the loop broken) and model_step.dat (differential output after a large
* gate step), all from one centred operating point.

.include spice/nextstage.spice
.include benches/phase2.spice

* ------------------------------------------------------------------------------
* Break at the amplifier gates, with a step source on each side
* ------------------------------------------------------------------------------
* The steps come at 40 ns, after the 30 ns transient of the search.
vgatep   gate_p    step_p   dc 1.0 ac 0.5 180
vgaten   gate_n    step_n   dc 1.0 ac 0.5
vstepp   step_p    0        dc 0 pwl(0 0 40n 0 40.1n  0.15)
vstepn   step_n    0        dc 0 pwl(0 0 40n 0 40.1n -0.15)
vcmcloop cmc       cmc_fb   0

.control
set num_threads=1
set loop_break = 1
.endc

.include benches/phase2_search.spice

.control
if $centred eq 1
  set wr_singlescale
  set wr_vecnames

  * Loop gain, amplifier gain and feedback factor
  ac dec 50 10k 10g
  let drive = v(gate_n) - v(gate_p)
  let loop = (v(xp) - v(xn)) / drive
  let amp = (v(voutp) - v(voutn)) / drive
  let loop_re = real(loop)
  let loop_im = imag(loop)
  let amp_re = real(amp)
  let amp_im = imag(amp)
  wrdata model_loop.dat loop_re loop_im amp_re amp_im

  * Output noise of the open loop. Flicker noise below 100 kHz is left out,
  * because the output is reset every period.
  noise v(voutp, voutn) vgatep dec 20 100k 10g
  setplot previous
  wrdata model_noise.dat onoise_spectrum

  * Large gate step, read for the output slew rate
  tran 0.02n 60n 30n
  let vod = v(voutp) - v(voutn)
  wrdata model_step.dat vod
  echo "model_deck_done"
else
  echo "model: operating point not centred"
end
.endc
.end

* ==============================================================================
* phase2_search.spice         DC search that centres the static phase-2 circuit
* ==============================================================================
* Bisects the cmc level, and for each level the X difference, until the
* outputs sit at zero difference and at vcm, and moves the bootstrap ties
* until each held gate sits at its output plus the boost that its bootstrap
* gives through one phase-2 edge. The deck sets loop_break beforehand: 1 where
* it drives the gates, 2 where it drives cmc, 3 where it drives both at DC
* alone.

.control
* Boost of each held gate over its switched node, 20 ns after ph2 rises
tran 0.05n 30n
let last = length(time) - 1
let boost_fp = v(xsamp.gflip_p)[last] - v(voutp)[last]
let boost_fn = v(xsamp.gflip_n)[last] - v(voutn)[last]
let boost_lp = v(xload.xsamp.gin_p)[last] - v(voutp)[last]
let boost_ln = v(xload.xsamp.gin_n)[last] - v(voutn)[last]
set boost_fp_level = $&boost_fp
set boost_fn_level = $&boost_fn
set boost_lp_level = $&boost_lp
set boost_ln_level = $&boost_ln

op
let first_supply = v(vdd)
let first_target = v(vcm_src)
let first_centre = v(vcmx)
let first_source = v(pb_out)
set supply_level = $&first_supply
set source_level = $&first_source
set target_level = $&first_target
set centre_level = $&first_centre

* Loop state lives in the const plot, which every later op plot still sees.
setplot const
let supply = $supply_level
let target = $target_level
let centre = $centre_level
let cmc_low = $source_level - 0.15
let cmc_high = $source_level + 0.15
let diff_window = 0.1
let diff_steps = 20
let diff = 0
let level = 0
let gate_p = 0
let gate_n = 0
let boost = vector(4)
let boost[0] = $boost_fp_level
let boost[1] = $boost_fn_level
let boost[2] = $boost_lp_level
let boost[3] = $boost_ln_level
let tie_level = vector(4) * 0 + supply + target
let tie_last = tie_level - 0.1
let gate_last = tie_level * 0
let tie_step = tie_level * 0
let tie_value = 0
let outer = 0
let inner = 0

* The difference is settled for every trial cmc, because a clipped output
* would mislead the common-mode decision. After the first level it is searched
* in a narrow window about its last value, which moves little with cmc.
while outer < 18
  let level = (cmc_low + cmc_high) / 2
  alter vtcmc dc = $&level
  if $loop_break = 2 | $loop_break = 3
    alter vcmcdrive dc = $&level
  end
  let diff_low = diff - diff_window
  let diff_high = diff + diff_window
  let inner = 0
  while inner < diff_steps
    let diff = (diff_low + diff_high) / 2
    let gate_p = centre - diff / 2
    let gate_n = centre + diff / 2
    alter vtxp dc = $&gate_p
    alter vtxn dc = $&gate_n
    if $loop_break = 1 | $loop_break = 3
      alter vgatep dc = $&gate_p
      alter vgaten dc = $&gate_n
    end
    op
    if v(voutp) - v(voutn) > 0
      let diff_high = diff
    else
      let diff_low = diff
    end
    let inner = inner + 1
  end
  let diff_window = 0.002
  let diff_steps = 12

  if (v(voutp) + v(voutn)) / 2 > target
    let cmc_low = level
  else
    let cmc_high = level
  end

  * Bootstrap ties move until each held gate sits at its source plus its boost. A
  * secant step on each tie makes up for leakage that a 1 GOhm tie at the bare
  * target would lose, with the slope kept between 0.02 and 1 and the step
  * within 5 V.
  compose gate_now values v(xsamp.gflip_p) v(xsamp.gflip_n) v(xload.xsamp.gin_p) v(xload.xsamp.gin_n)
  compose gate_aim values v(voutp) v(voutn) v(voutp) v(voutn)
  let gate_aim = gate_aim + boost
  let tie_slope = (gate_now - gate_last) / (tie_level - tie_last + 1e-9)
  let tie_slope = tie_slope * (tie_slope gt 0.02) + 0.02 * (tie_slope le 0.02)
  let tie_slope = tie_slope * (tie_slope lt 1) + (tie_slope ge 1)
  let tie_step = (gate_aim - gate_now) / tie_slope
  let tie_step = tie_step * (abs(tie_step) le 5) + 5 * (tie_step gt 5) - 5 * (tie_step lt -5)
  let tie_last = tie_level
  let gate_last = gate_now
  let tie_level = tie_level + tie_step
  let tie_value = tie_level[0]
  alter vtflp dc = $&tie_value
  let tie_value = tie_level[1]
  alter vtfln dc = $&tie_value
  let tie_value = tie_level[2]
  alter vtldp dc = $&tie_value
  let tie_value = tie_level[3]
  alter vtldn dc = $&tie_value
  let outer = outer + 1
end

* Final point and its checks
op
let out_diff_mv = (v(voutp) - v(voutn)) * 1e3
let out_cm_mv = ((v(voutp) + v(voutn)) / 2 - target) * 1e3
let flip_gate_p = v(xsamp.gflip_p) / (v(voutp) + boost[0]) - 1
let flip_gate_n = v(xsamp.gflip_n) / (v(voutn) + boost[1]) - 1
let flip_boost_p = boost[0] / supply
let flip_boost_n = boost[1] / supply
* Volts across the 1 GOhm flip tie, read as the nA that the tie supplies
let flip_tie_na = tie_level[0] - v(xsamp.gflip_p)
print out_diff_mv out_cm_mv flip_gate_p flip_gate_n flip_boost_p flip_boost_n flip_tie_na
set centred = 0
* A flip gate boosted by less than 0.6 vdd leaves Cf out of the loop.
if abs(flip_gate_p) < 0.1 & abs(flip_gate_n) < 0.1 & flip_boost_p > 0.6 & flip_boost_n > 0.6 & abs(out_diff_mv) < 5 & abs(out_cm_mv) < 5
  set centred = 1
else
  echo "phase2: operating point not centred or flip switch off"
end
.endc

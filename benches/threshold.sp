Comparator pair threshold search
* =============================================================================
* threshold.sp   Comparator trip points by binary search
* =============================================================================

.option num_threads=1

* -----------------------------------------------------------------------------
* Supplies, references and input
* -----------------------------------------------------------------------------
vvdd   vdd      0  {vdd}
vinp   inp_s    0  0.675
vinn   inn_s    0  0.675
rinp   inp_s    inp   100
rinn   inn_s    inn   100
vrefp  refp_s   0  0.925
vrefn  refn_s   0  0.425
rrefp  refp_s   refp  50
rrefn  refn_s   refn  50

* -----------------------------------------------------------------------------
* Clock: track in the operating point, latch at 1 ns, read 3 ns later
* -----------------------------------------------------------------------------
vclk   clk      0  pwl(0 {vdd} 1n {vdd} 1.1n 0)
xclk1  clk      0  0  vdd  vdd  ph1b  sky130_fd_sc_hd__inv_2
xclk2  ph1b     0  0  vdd  vdd  ph1   sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Comparator pair and its gate loads
* -----------------------------------------------------------------------------
xdut   vdd 0 inp inn refp refn ph1 q1 q0 qb1 qb0  comparators

xl1    q1   0 0 vdd vdd  l1   sky130_fd_sc_hd__inv_2
xl2    q1   0 0 vdd vdd  l2   sky130_fd_sc_hd__inv_2
xl3    qb1  0 0 vdd vdd  l3   sky130_fd_sc_hd__inv_2
xl4    qb1  0 0 vdd vdd  l4   sky130_fd_sc_hd__inv_2
xl5    q0   0 0 vdd vdd  l5   sky130_fd_sc_hd__inv_2
xl6    q0   0 0 vdd vdd  l6   sky130_fd_sc_hd__inv_2
xl7    qb0  0 0 vdd vdd  l7   sky130_fd_sc_hd__inv_2
xl8    qb0  0 0 vdd vdd  l8   sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save vdd ph1 q1 qb1 q0 qb0
setplot new
set store = $curplot

* -----------------------------------------------------------------------------
* Searches
* -----------------------------------------------------------------------------
* Each step alters only the input sources, so every step of a run sees the
* same circuit without a reset between steps.
let vcm = 0.675
let middle = vector(2)
let trip   = vector(2)
let found  = vector(2)
let middle[0] = 125
let middle[1] = -125
let below = -200
let above = 200

let s = 0
while s lt 2
  let upper = 1 - (s % 2)
  let lo = middle[s] + below
  let hi = middle[s] + above
  let ok = 1
  let k = 0
  let going = 1
  while going
    if k = 0
      let vin = lo
    end
    if k = 1
      let vin = hi
    end
    if k gt 1
      let vin = (lo + hi) / 2
    end
    alter vinp dc = vcm + vin / 2000
    alter vinn dc = vcm - vin / 2000
    tran 20p 4.1n
    set run = $curplot
    let n = length(time) - 1
    let high = v(vdd)[n] / 2
    let upper_state = (v(q1)[n] gt high and v(qb1)[n] lt high) - (v(q1)[n] lt high and v(qb1)[n] gt high)
    let lower_state = (v(q0)[n] gt high and v(qb0)[n] lt high) - (v(q0)[n] lt high and v(qb0)[n] gt high)
    set upper_result = "$&upper_state"
    set lower_result = "$&lower_state"
    setplot $store
    destroy $run
    let decided = $lower_result
    if upper
      let decided = $upper_result
    end

*   the ends must bracket the trip point, and every step must decide
    if (k = 0 and decided ne -1) or (k = 1 and decided ne 1) or decided = 0
      let ok = 0
    end
    if k gt 1 and decided = 1
      let hi = vin
    end
    if k gt 1 and decided = -1
      let lo = vin
    end
    let k = k + 1
    let going = ok and k lt 40 and (k lt 2 or hi - lo gt 0.45)
  end

  if ok and lo gt middle[s] + below and hi lt middle[s] + above
    let trip[s]  = (lo + hi) / 2
    let found[s] = 1
  end
  let s = s + 1
end

* -----------------------------------------------------------------------------
* Decision time 1 mV either side of each trip point
* -----------------------------------------------------------------------------
let delay = vector(2)
let delay = delay - 1
let s = 0
while s lt 2
  if found[s]
    let worst = 0
    let side = -1
    while side lt 2
      let vin = trip[s] + side
      alter vinp dc = vcm + vin / 2000
      alter vinn dc = vcm - vin / 2000
      tran 20p 4.1n
      set run = $curplot
      let high = v(vdd)[length(time) - 1] / 2
      set level = "$&high"
      let upper_sum = v(q1) + v(qb1)
      let lower_sum = v(q0) + v(qb0)
*     A missed crossing leaves 1 s in place, and that delay is not printed.
      let tclock = 1
      let tupper = 1
      let tlower = 1
      meas tran tclock when v(ph1)=$level fall=1
      meas tran tupper when upper_sum=$level rise=1
      meas tran tlower when lower_sum=$level rise=1
      let upper_time = 1e9 * (tupper - tclock)
      let lower_time = 1e9 * (tlower - tclock)
      set upper_result = "$&upper_time"
      set lower_result = "$&lower_time"
      setplot $store
      destroy $run
      let taken = $lower_result
      if s = 0
        let taken = $upper_result
      end
      if taken gt worst
        let worst = taken
      end
      let side = side + 2
    end
    let delay[s] = worst
  end
  let s = s + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
if found[0]
  let high_error = trip[0] - 125
  echo "high_error_mv = $&high_error"
end
if found[1]
  let low_error = trip[1] + 125
  echo "low_error_mv = $&low_error"
end
if delay[0] gt 0 and delay[0] lt 4
  let delay_high = delay[0]
  echo "delay_high_ns = $&delay_high"
end
if delay[1] gt 0 and delay[1] lt 4
  let delay_low = delay[1]
  echo "delay_low_ns = $&delay_low"
end
.endc

.end

* cmstart.sp: output common mode from empty CMFB caps on a rail ramp
* ==============================================================================
* cmstart.sp                  Common-mode start-up of the whole stage
* ==============================================================================

.param rail_start = 0
.include benches/stage_bench.spice

* ------------------------------------------------------------------------------
* Zero input
* ------------------------------------------------------------------------------
vdiff    vdiff 0 0

.control
set num_threads=1

* Every node starts at 0 V with the rail, so each CMFB capacitor starts empty.
save vdiff voutp voutn vcm vrefp vrefn code1 code0 vdd#branch
tran 0.25n 3.2u uic
linearize vdiff voutp voutn vcm vrefp vrefn code1 code0 vdd#branch
let vin = v(vdiff)
let vres = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn)) / 2
let vcm = v(vcm)
let vref = v(vrefp) - v(vrefn)
let code1 = v(code1)
let code0 = v(code0)
let ivdd = vdd#branch
set wr_singlescale
set wr_vecnames
wrdata cmstart.dat vin vres vocm vcm vref code1 code0 ivdd
.endc
.end

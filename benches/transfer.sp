* transfer.sp: whole stage at 20 MS/s with the next stage as load
* ==============================================================================
* transfer.sp                 Residue staircase of the whole stage
* ==============================================================================

.param rail_start = {vdd}
.include benches/stage_bench.spice
.include benches/staircase.spice

* ------------------------------------------------------------------------------
* CMFB preset
* ------------------------------------------------------------------------------
* The sense capacitors start near their settled charge (cmc a PMOS gate drop
* below the rail), so a short prelude brings the output common mode to vcm.
.ic v(xdut.cmc)={vdd - 0.57}

.control
set num_threads=1
save vdiff voutp voutn vcm vrefp vrefn code1 code0 vdd#branch
tran 0.25n 4.35u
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
wrdata transfer.dat vin vres vocm vcm vref code1 code0 ivdd
.endc
.end

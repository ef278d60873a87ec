* transfer.sp: whole stage at 20 MS/s with the next stage as load
* ==============================================================================
* transfer.sp                 Residue staircase of the whole stage
* ==============================================================================

.param rail_start = {vdd}
.include benches/stage_bench.spice

* ------------------------------------------------------------------------------
* Input staircase
* ------------------------------------------------------------------------------
* Sixteen prelude periods at zero input, then one level a period, changed 20 ns
* before the period starts, while the input switches are open.
.param p0 = {16 * period - 20n}
vdiff    vdiff 0 pwl(0 0 {p0} 0
+ {p0 +  0*period + 1n} -0.480 {p0 +  1*period} -0.480 {p0 +  1*period + 1n} -0.420
+ {p0 +  2*period}      -0.420 {p0 +  2*period + 1n} -0.360 {p0 +  3*period} -0.360
+ {p0 +  3*period + 1n} -0.300 {p0 +  4*period} -0.300 {p0 +  4*period + 1n} -0.240
+ {p0 +  5*period}      -0.240 {p0 +  5*period + 1n} -0.180 {p0 +  6*period} -0.180
+ {p0 +  6*period + 1n} -0.145 {p0 +  7*period} -0.145 {p0 +  7*period + 1n} -0.127
+ {p0 +  8*period}      -0.127 {p0 +  8*period + 1n} -0.123 {p0 +  9*period} -0.123
+ {p0 +  9*period + 1n} -0.105 {p0 + 10*period} -0.105 {p0 + 10*period + 1n} -0.080
+ {p0 + 11*period}      -0.080 {p0 + 11*period + 1n} -0.040 {p0 + 12*period} -0.040
+ {p0 + 12*period + 1n}  0.000 {p0 + 13*period}  0.000 {p0 + 13*period + 1n}  0.040
+ {p0 + 14*period}       0.040 {p0 + 14*period + 1n}  0.080 {p0 + 15*period}  0.080
+ {p0 + 15*period + 1n}  0.105 {p0 + 16*period}  0.105 {p0 + 16*period + 1n}  0.123
+ {p0 + 17*period}       0.123 {p0 + 17*period + 1n}  0.127 {p0 + 18*period}  0.127
+ {p0 + 18*period + 1n}  0.145 {p0 + 19*period}  0.145 {p0 + 19*period + 1n}  0.180
+ {p0 + 20*period}       0.180 {p0 + 20*period + 1n}  0.240 {p0 + 21*period}  0.240
+ {p0 + 21*period + 1n}  0.300 {p0 + 22*period}  0.300 {p0 + 22*period + 1n}  0.360
+ {p0 + 23*period}       0.360 {p0 + 23*period + 1n}  0.420 {p0 + 24*period}  0.420
+ {p0 + 24*period + 1n}  0.480)

* ------------------------------------------------------------------------------
* CMFB preset
* ------------------------------------------------------------------------------
* The sense capacitors start near their settled charge (cmc a PMOS gate drop
* below the rail), so a short prelude brings the output common mode to vcm.
.ic v(xdut.cmc)={vdd - 0.57}

.control
set num_threads=1
save vdiff voutp voutn vcm vrefp vrefn code1 code0 vdd#branch
tran 0.25n 2.1u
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

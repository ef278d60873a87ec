* ==============================================================================
* staircase_interleaved.spice Input levels alternating in sign
* ==============================================================================

* The 25 levels of staircase.spice, ordered so that each level follows one
* of the opposite sign. Sixteen prelude periods at zero input, then one level
* a period, changed 20 ns before the period starts.
.param p0 = {16 * period - 20n}
vdiff    vdiff 0 pwl(0 0 {p0} 0
+ {p0 +  0*period + 1n} -0.480 {p0 +  1*period} -0.480
+ {p0 +  1*period + 1n}  0.480 {p0 +  2*period}  0.480
+ {p0 +  2*period + 1n} -0.420 {p0 +  3*period} -0.420
+ {p0 +  3*period + 1n}  0.420 {p0 +  4*period}  0.420
+ {p0 +  4*period + 1n} -0.360 {p0 +  5*period} -0.360
+ {p0 +  5*period + 1n}  0.360 {p0 +  6*period}  0.360
+ {p0 +  6*period + 1n} -0.300 {p0 +  7*period} -0.300
+ {p0 +  7*period + 1n}  0.300 {p0 +  8*period}  0.300
+ {p0 +  8*period + 1n} -0.240 {p0 +  9*period} -0.240
+ {p0 +  9*period + 1n}  0.240 {p0 + 10*period}  0.240
+ {p0 + 10*period + 1n} -0.180 {p0 + 11*period} -0.180
+ {p0 + 11*period + 1n}  0.180 {p0 + 12*period}  0.180
+ {p0 + 12*period + 1n} -0.145 {p0 + 13*period} -0.145
+ {p0 + 13*period + 1n}  0.145 {p0 + 14*period}  0.145
+ {p0 + 14*period + 1n} -0.127 {p0 + 15*period} -0.127
+ {p0 + 15*period + 1n}  0.127 {p0 + 16*period}  0.127
+ {p0 + 16*period + 1n} -0.123 {p0 + 17*period} -0.123
+ {p0 + 17*period + 1n}  0.123 {p0 + 18*period}  0.123
+ {p0 + 18*period + 1n} -0.105 {p0 + 19*period} -0.105
+ {p0 + 19*period + 1n}  0.105 {p0 + 20*period}  0.105
+ {p0 + 20*period + 1n} -0.080 {p0 + 21*period} -0.080
+ {p0 + 21*period + 1n}  0.080 {p0 + 22*period}  0.080
+ {p0 + 22*period + 1n} -0.040 {p0 + 23*period} -0.040
+ {p0 + 23*period + 1n}  0.040 {p0 + 24*period}  0.040
+ {p0 + 24*period + 1n}  0.000)

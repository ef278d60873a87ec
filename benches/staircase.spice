* ==============================================================================
* staircase.spice             Input staircase and memory block
* ==============================================================================

* Sixteen prelude periods at zero input, then one level a period, changed 20 ns
* before the period starts, while the input switches are open.
*
* Levels 0 to 24 climb across full scale. Levels 25 to 69 form the memory
* block: each test level (0, +/-90, +/-200, +/-360 and +/-480 mV) follows
* +480 mV, 0 and -480 mV exactly once. Each of the three predecessors is
* visited in turn, and every test level other than a predecessor is followed
* by a return to it:
*   +480: -360 +480 -200 +480 -90 +480 +90 +480 +200 +480 +360 +480 +480
*   0:    0 -360 0 -200 0 -90 0 +90 0 +200 0 +360 0 0
*   -480: -480 -360 -480 -200 -480 -90 -480 +90 -480 +200 -480 +360 -480 -480
*   then +480 -480 0 +480, which closes the pairs between predecessors.
.param p0 = {16 * period - 20n}
vdiff    vdiff 0 pwl(0 0 {p0} 0
+ {p0 +  0*period + 1n}  -0.480 {p0 +  1*period}  -0.480
+ {p0 +  1*period + 1n}  -0.420 {p0 +  2*period}  -0.420
+ {p0 +  2*period + 1n}  -0.360 {p0 +  3*period}  -0.360
+ {p0 +  3*period + 1n}  -0.300 {p0 +  4*period}  -0.300
+ {p0 +  4*period + 1n}  -0.240 {p0 +  5*period}  -0.240
+ {p0 +  5*period + 1n}  -0.180 {p0 +  6*period}  -0.180
+ {p0 +  6*period + 1n}  -0.145 {p0 +  7*period}  -0.145
+ {p0 +  7*period + 1n}  -0.127 {p0 +  8*period}  -0.127
+ {p0 +  8*period + 1n}  -0.123 {p0 +  9*period}  -0.123
+ {p0 +  9*period + 1n}  -0.105 {p0 + 10*period}  -0.105
+ {p0 + 10*period + 1n}  -0.080 {p0 + 11*period}  -0.080
+ {p0 + 11*period + 1n}  -0.040 {p0 + 12*period}  -0.040
+ {p0 + 12*period + 1n}   0.000 {p0 + 13*period}   0.000
+ {p0 + 13*period + 1n}   0.040 {p0 + 14*period}   0.040
+ {p0 + 14*period + 1n}   0.080 {p0 + 15*period}   0.080
+ {p0 + 15*period + 1n}   0.105 {p0 + 16*period}   0.105
+ {p0 + 16*period + 1n}   0.123 {p0 + 17*period}   0.123
+ {p0 + 17*period + 1n}   0.127 {p0 + 18*period}   0.127
+ {p0 + 18*period + 1n}   0.145 {p0 + 19*period}   0.145
+ {p0 + 19*period + 1n}   0.180 {p0 + 20*period}   0.180
+ {p0 + 20*period + 1n}   0.240 {p0 + 21*period}   0.240
+ {p0 + 21*period + 1n}   0.300 {p0 + 22*period}   0.300
+ {p0 + 22*period + 1n}   0.360 {p0 + 23*period}   0.360
+ {p0 + 23*period + 1n}   0.420 {p0 + 24*period}   0.420
+ {p0 + 24*period + 1n}   0.480 {p0 + 25*period}   0.480
* memory block
+ {p0 + 25*period + 1n}  -0.360 {p0 + 26*period}  -0.360
+ {p0 + 26*period + 1n}   0.480 {p0 + 27*period}   0.480
+ {p0 + 27*period + 1n}  -0.200 {p0 + 28*period}  -0.200
+ {p0 + 28*period + 1n}   0.480 {p0 + 29*period}   0.480
+ {p0 + 29*period + 1n}  -0.090 {p0 + 30*period}  -0.090
+ {p0 + 30*period + 1n}   0.480 {p0 + 31*period}   0.480
+ {p0 + 31*period + 1n}   0.090 {p0 + 32*period}   0.090
+ {p0 + 32*period + 1n}   0.480 {p0 + 33*period}   0.480
+ {p0 + 33*period + 1n}   0.200 {p0 + 34*period}   0.200
+ {p0 + 34*period + 1n}   0.480 {p0 + 35*period}   0.480
+ {p0 + 35*period + 1n}   0.360 {p0 + 36*period}   0.360
+ {p0 + 36*period + 1n}   0.480 {p0 + 37*period}   0.480
+ {p0 + 37*period + 1n}   0.480 {p0 + 38*period}   0.480
+ {p0 + 38*period + 1n}   0.000 {p0 + 39*period}   0.000
+ {p0 + 39*period + 1n}  -0.360 {p0 + 40*period}  -0.360
+ {p0 + 40*period + 1n}   0.000 {p0 + 41*period}   0.000
+ {p0 + 41*period + 1n}  -0.200 {p0 + 42*period}  -0.200
+ {p0 + 42*period + 1n}   0.000 {p0 + 43*period}   0.000
+ {p0 + 43*period + 1n}  -0.090 {p0 + 44*period}  -0.090
+ {p0 + 44*period + 1n}   0.000 {p0 + 45*period}   0.000
+ {p0 + 45*period + 1n}   0.090 {p0 + 46*period}   0.090
+ {p0 + 46*period + 1n}   0.000 {p0 + 47*period}   0.000
+ {p0 + 47*period + 1n}   0.200 {p0 + 48*period}   0.200
+ {p0 + 48*period + 1n}   0.000 {p0 + 49*period}   0.000
+ {p0 + 49*period + 1n}   0.360 {p0 + 50*period}   0.360
+ {p0 + 50*period + 1n}   0.000 {p0 + 51*period}   0.000
+ {p0 + 51*period + 1n}   0.000 {p0 + 52*period}   0.000
+ {p0 + 52*period + 1n}  -0.480 {p0 + 53*period}  -0.480
+ {p0 + 53*period + 1n}  -0.360 {p0 + 54*period}  -0.360
+ {p0 + 54*period + 1n}  -0.480 {p0 + 55*period}  -0.480
+ {p0 + 55*period + 1n}  -0.200 {p0 + 56*period}  -0.200
+ {p0 + 56*period + 1n}  -0.480 {p0 + 57*period}  -0.480
+ {p0 + 57*period + 1n}  -0.090 {p0 + 58*period}  -0.090
+ {p0 + 58*period + 1n}  -0.480 {p0 + 59*period}  -0.480
+ {p0 + 59*period + 1n}   0.090 {p0 + 60*period}   0.090
+ {p0 + 60*period + 1n}  -0.480 {p0 + 61*period}  -0.480
+ {p0 + 61*period + 1n}   0.200 {p0 + 62*period}   0.200
+ {p0 + 62*period + 1n}  -0.480 {p0 + 63*period}  -0.480
+ {p0 + 63*period + 1n}   0.360 {p0 + 64*period}   0.360
+ {p0 + 64*period + 1n}  -0.480 {p0 + 65*period}  -0.480
+ {p0 + 65*period + 1n}  -0.480 {p0 + 66*period}  -0.480
+ {p0 + 66*period + 1n}   0.480 {p0 + 67*period}   0.480
+ {p0 + 67*period + 1n}  -0.480 {p0 + 68*period}  -0.480
+ {p0 + 68*period + 1n}   0.000 {p0 + 69*period}   0.000
+ {p0 + 69*period + 1n}   0.480)

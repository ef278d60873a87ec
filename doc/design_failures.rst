.. ==============================================================================
.. design_failures.rst         Design failures met and their fixes
.. ==============================================================================

====================================
1.5-bit Front Stage: Design Failures
====================================

1. Failures
===========

Each entry gives what failed, its cause and the fix that was kept. Figures are
from the schematic.

1.1 Low opamp gain in the first cut
-----------------------------------

The first opamp reached 37 dB of DC gain at tt, far below the 62 dB target,
because the output mirrors and sources ran at minimum length. All output-stack
devices were lengthened to L = 1 um, which gave 54.5 dB at tt and 50.4 dB at
slow. The remaining shortfall is open (section 2).

1.2 Residue driven to the rail
------------------------------

The first whole-stage transfer run drove the residue to about +1.5 V in every
amplification phase, whatever the input. The stage netlist tied the opamp's
non-inverting input to xp, while Cf of the xp side flips to voutp, so the loop
was positive. The opamp's non-inverting input now connects to xn and its
inverting input to xp.

1.3 Positive common-mode loop through X
---------------------------------------

The cmloop bench read a low-frequency loop phase of 180 deg at tt. In
amplification X is charge-held and follows the output common mode through Cf,
a higher X raises the tail current through the output conductance of M0, the
M3 currents fall and the output common mode rises. That inner loop had a gain
of about 8, larger than the CMFB loop. A cascode (M0C, on nb_casc) was added to
the tail, and the input pair was widened to 80/0.3 um so that its lower VGS
leaves the cascode room. The CM loop then read 93 deg at tt and 87 deg at slow.

1.4 Bootstrap recharge leakage
------------------------------

At fast the recharge PMOS of each bootstrap, with its gate at its source,
leaked 0.54 uA at minimum length and the switch gate drooped 36 mV in one
phase. It was lengthened to 0.8 um, which left 1.4 mV of droop.

1.5 AC-bench search trapped by clipped outputs
----------------------------------------------

The first DC search of the static phase-2 circuit stepped the X difference and
the cmc level together. Early coarse steps clipped one output, so the
common-mode decision was wrong and the search excluded the true cmc level for
good (output common mode 470 mV off at fast). The search now settles the X
difference for every trial cmc level before it judges the common mode.

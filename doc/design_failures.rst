.. ==============================================================================
.. design_failures.rst         Design failures met and their fixes
.. ==============================================================================

====================================
1.5-bit Front Stage: Design Failures
====================================

1. Failures
===========

Each entry gives what failed, its cause and the fix that was kept. Every
figure is from the schematic, in `signoff sim` runs of the bench named in the
entry, or in design runs of single blocks that were made in private run
folders and are not committed.

1.1 Low opamp gain in the first cut
-----------------------------------

The first opamp reached 37 dB of DC gain at tt in the open-loop design runs,
far below the 62 dB target, because the output mirrors and sources ran at
minimum length. All output-stack devices were lengthened to L = 1 um, which
gave 54.5 dB at tt and 50.4 dB at slow in the same runs. The shortfall against
62 dB is still open, while gain_error is met at every corner.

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
leaves the cascode room. The cmloop bench then read 93 deg of phase margin at
tt and 87 deg at slow.

1.4 Bootstrap recharge leakage
------------------------------

At fast the recharge PMOS of each bootstrap, with its gate at its source,
leaked 0.54 uA at minimum length and the switch gate drooped 36 mV in one
phase, in the sampler's design runs. It was lengthened to 0.8 um, which left
1.4 mV of droop there.

1.5 AC-bench search trapped by clipped outputs
----------------------------------------------

The first DC search of the static phase-2 circuit stepped the X difference and
the cmc level together. Early coarse steps clipped one output, so the
common-mode decision was wrong and the search excluded the true cmc level for
good (output common mode 470 mV off at fast). The search now settles the X
difference for every trial cmc level before it judges the common mode.

1.6 Output common mode settled off vcm
--------------------------------------

The transfer bench's prelude settled 7.7 mV above vcm at tt, and a design run
with the cmc loop of the static phase-2 circuit broken put the balance 27 mV
off at fast. The switched-capacitor CMFB settles with cmc minus the output common mode
equal to pb_out minus vcm, while the opamp holds cmc at its own balance level,
so any offset between that level and pb_out appears one for one at the output.
pb_out came from a PMOS diode fed by a scaled mirror current, which tracked the
output sink current only at tt. pb_out is now made by a one-finger replica of
the opamp half and its output branch, whose PMOS source is the diode, so it is
the gate level at which the output sources carry exactly the sink current. The
replica source is 1.8% wider than one output finger to centre the slow and fast
corners, and the CMFB sense and refresh capacitors became 50 fF and 100 fF for
faster settling.

1.7 Flip gate not held in the fast loop bench
---------------------------------------------

At fast the static phase-2 circuit left the flip-switch gate 15% below its
output plus vdd, so the loop bench refused to measure. The bootstrap's devices
leak about 14 nA at 105 C (the loop bench's flip_tie_na at fast), which a 1 GOhm tie at the bare target level cannot
supply. The bench now moves each bootstrap tie by a secant step until the held
gate sits at its output plus vdd, and prints the voltage across the flip tie.

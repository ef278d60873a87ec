.. ==============================================================================
.. design_review.rst           Review findings on the stage plan
.. ==============================================================================

=======================================
1.5-bit Front Stage: Design Review
=======================================

1. Result
=========

The plan was reviewed before any circuit existed, by reviewers who had only the
requirements and the plan. Each finding below comes with a failing case worked by
hand, and the plan was changed as the fix column says. No limit was eased. A second
reading of the plan added DR-10 to DR-12, each checked again against the circuit
as it was built.

The table lists each finding, its severity, the fix and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Headroom sized at slow. The gm-holding bias roughly doubles every
       saturation voltage at ff, 105 C, so an NMOS mirror and cascode that needs
       0.35 V at slow needs 0.65 V at fast against 0.45 V of room, and the PMOS
       stack at ff, 105 C, 1.35 V needs 0.75 V against 0.40 V.
     - blocker
     - Every output-stack device at most 0.18 V of saturation voltage at fast,
       a headroom table at tt, slow, fast and the crossing, vcmx raised to
       1.00 V, vcm chosen in 0.65 to 0.70 V, one long-L PMOS source where the
       crossing leaves no room for a cascode.
     - transfer bench at every corner (gain_error, function_corners), crossing
       run outside CI
   * - DR-2
     - Comparator references on MOS gates at vrefp and vrefn have no operating
       point at slow, and a fully steered reference pair makes the threshold
       I/(4 gm), which the bias moves by -40 and +55 mV.
     - blocker
     - A high_po ladder across vrefp and vrefn gives taps at vcm +/- Vref/8,
       compared on devices identical to the input devices, so the trip point is
       +/- Vref/4 whatever gm does.
     - threshold bench at three corners (threshold_high, threshold_low)
   * - DR-3
     - Gain-error split does not close at slow. Slew at 0.6x current and a
       60 MHz, 55 deg loop leave 1.2% against 1.0%.
     - major
     - Design targets of 70 MHz and 60 deg at slow, 56 dB of gain at fast, a
       1.6 pF load per output, and 0.8% of design budget at every corner.
     - transfer bench (gain_error), loop bench (loop_ugf, phase_margin)
   * - DR-4
     - The threshold budget equals the limit, while a 30-sample estimate of
       mean plus 3 sigma spreads by about 9 mV.
     - major
     - Designed to 60 mV (20 mV systematic, 13 mV sigma).
     - threshold bench, 30 samples at each corner
   * - DR-5
     - AC benches have charge-held nodes with no DC path, so the flip switch can
       sit off and the loop bench measures another circuit. Breaking the loop
       at the gates also drops their load from X.
     - major
     - Each charge-held node is tied through 1 GOhm or more to a level that the
       same deck finds first, the deck fails unless the flip gate is within 10%
       of output plus vdd, and the break keeps the gate load on X.
     - loop, cmloop and noise benches (flip gate check); the planted fault
       that leaves the flip switch off is not built yet and is listed in
       signoff/pending
   * - DR-6
     - Measurements that pass a dead circuit: a stuck bias settles at once, a
       search that never trips returns its interval end, a transfer run that
       starts the CMFB caps empty begins far from vcm.
     - major
     - startup fails below half of its own forced operating current, the
       threshold search fails on an interval end or a missing reading, the
       transfer prelude must end within 5 mV of vcm.
     - unit tests of each measurement, startup bench
   * - DR-7
     - DAC and code can disagree after a late decision, and a mid-level bit
       half-closes both reference switches of a half.
     - major
     - Decision latched at ph1 fall and held to the next ph1, sel and code from
       the same held bits, no state closes both switches of a half, staircase
       levels at +/-2 mV of each threshold.
     - transfer bench (function_typical, function_corners)
   * - DR-8
     - The noise budget left out the current-mirror factor, so the opamp share
       is 140 to 200 uVrms at the input, not 75.
     - minor
     - Budget with B F, M2A at its largest saturation voltage, estimate recorded.
     - noise bench (stretch row, printed)
   * - DR-9
     - CI time understated at about 33 minutes of wall time.
     - minor
     - Layouts built in parallel, transfer prelude started near the settled
       CMFB charge, faults aimed at short benches.
     - CI log time, recorded in the README
   * - DR-10
     - At slow a tailed comparator pair is fully steered at 125 mV, so it
       compares two tail currents, and a 3% tail mismatch stops the upper
       comparator from tripping at any input.
     - major
     - No tails. Grounded-source devices on inp, inn and both taps, and each
       comparator weighs I(inp) + I(tap low) against I(inn) + I(tap high).
     - threshold bench at every corner with mismatch
   * - DR-11
     - Preset CMFB charge hides a common-mode loop that cannot start, because
       the transfer prelude ends at once and the cmloop bench ties cmc.
     - major
     - A start-up run of the whole stage with the CMFB caps empty and the rail
       ramped, failing unless the output common mode reaches vcm within a
       stated number of periods.
     - cmstart bench, row cm_startup at every corner
   * - DR-12
     - A binary search that steps the input with alterparam and reset can redraw
       the mismatch at each step, and a repeat search from the same seed would
       not notice.
     - major
     - The input is stepped with alter on its sources, which keeps the drawn
       devices, and the repeat search runs over a different interval. A run
       under signoff was also seen to keep its mismatch across alterparam and
       reset (the same device current before and after, in three samples).
     - threshold bench, rows threshold_repeat_high and threshold_repeat_low

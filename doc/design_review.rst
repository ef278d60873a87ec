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
     - loop, cmloop and noise benches (flip gate check); planted fault
       flip_bootstrap_on_ph1 (the flip bootstrap wired to the input phase),
       which fails loop_ugf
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
     - threshold bench; the repeat rows that first covered it could not fail
       and were removed (DR-17)

2. Second round
===============

The first cut's netlists and runs were read, and the revisions that followed
were given to one reviewer with only the requirements and the revised plan.
The repairs made for those findings changed the plan again (the CMFB sizing,
the bootstrap sequencing, the pb_casc current), so the changed plan was given
to a further reviewer in the same way. DR-21 to DR-23 are that reviewer's
findings, DR-23 one that it checked and found harmless. The table lists every
finding with the failing case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The common-mode loop ran at 9 to 15 MHz against 80 to 175 MHz for the
       differential loop, because cmc carried about 3 pF of M7 gate against
       about 0.3 pF of sense and refresh capacitance. A larger sense and
       refresh pair alone (0.2 and 0.4 pF a side) reached only 16.4 MHz at
       slow in a design run, because at slow the refresh gates barely conduct
       at the loop's frequencies and the larger load cancels the larger
       divider.
     - major
     - M7A/B at L 0.5 um and half the width, a quarter of the gate load, with
       the pb_out replica split into half a finger at L 1 and half a finger at
       L 0.5; sense capacitors 0.1 pF and refresh capacitors 0.2 pF a side in
       their own leaf (cmfb_caps); refresh gates four times wider.
     - project rows cm_ugf (at least 25 MHz) and cm_startup (at most 15
       periods) at every corner; cm_phase_margin
   * - DR-14
     - A Cf slip that a netlist-reading model also predicts cannot both move
       the model's figure and fail a row.
     - major
     - The model bench prints its own gain error as a project row, which the
       model fault is aimed at.
     - not built yet: the model and its fault are listed in signoff/pending
   * - DR-15
     - Layouts drawn on netlists that the repairs still change lose their LVS
       match.
     - major
     - Repairs, crossings and readable schematics first; the opamp, CMFB and
       bias netlists are frozen before any layout.
     - the order of work; lvs in signoff/opamp.toml, cmfb.toml and bias.toml
   * - DR-16
     - Two logic rows read one bench, so a reset test run as a second bench
       leaves logic_reset without a figure.
     - minor
     - One command bench named logic runs both.
     - not built yet: listed in signoff/pending
   * - DR-17
     - The threshold repeat rows could not fail: the search alters only its
       sources and stops within 0.45 mV, so two searches of one sample always
       agreed (every corner printed the same -0.195 mV grid value).
     - minor
     - Both rows removed.
     - threshold rows with their 30 samples at each corner
   * - DR-18
     - The comparators never used nb_comp, while the bias spent a branch on it,
       the stage exported it and the threshold bench fed it from an ideal
       20 uA source.
     - minor
     - Branch, port and stand-in removed; the comparators take their current
       from grounded-source devices at vcm.
     - threshold bench without the stand-in
   * - DR-19
     - The bootstrap rule was shown only on an uncommitted bench with an ideal
       opamp. The whole-stage bench found 349 mV above the rail at tt, and a
       single-cell run 440 mV at slow: the boost capacitor's bottom plate
       fell 0.35 V below ground when the boost started, the discharge
       cascode held the boosted gate against a grounded node, and fast clock
       edges pushed chain nodes 0.1 to 0.23 V past the rails.
     - major
     - Each bootstrap is sequenced by three gates so that the bottom plate is
       grounded before the boost switch opens and released after it closes,
       the boost switch's gate discharges to ground, and the gate discharge
       starts only outside the on window; boost capacitor 0.17 pF; a weak
       bottom-plate switch (MB4) and a wider boost switch (MB5) so the gate
       follows the falling plate; clock and select inputs through RC filters;
       minimum-size delay stages with MIM loads.
     - stress bench, project row sampler_stress (at most 50 mV) at every
       corner
   * - DR-20
     - The leaf schematics placed each device alone, joined only by labels.
     - minor
     - Redrawn with wires, in signal-flow order, with titled groups and
       mirrored halves; each netlist proven unchanged with netgen.
     - netgen runs recorded with the work; ``doc/plots/*_sch.png``
   * - DR-21
     - The reviewer modelled one half of the stage and found that the four
       times wider CMFB refresh gates, opening 0.3 to 0.6 ns before the next
       stage samples, would add +0.43% of gain error at tt and +1.02% at
       ff, 105 C, 1.35 V, which the model would not predict.
     - major (raised)
     - No change. Their charge lands equally on both outputs, so the
       differential residue does not see it: the whole-stage transfer bench
       gave 0.234 / 0.246 / 0.450% at tt, fast and ff, 105 C, 1.35 V with the
       4 / 8 um gates against 0.233 / 0.246 / 0.440% with 1 / 2 um gates.
     - transfer bench at every corner and at the crossings (gain_error)
   * - DR-22
     - The loop benches held each bootstrapped gate at its output plus vdd,
       while the repaired bootstraps boost by about 0.8 vdd, so the benches
       measured a stronger flip switch than the real one (1.7 times less
       resistance at slow) and an optimistic phase margin.
     - major
     - The static phase-2 search first runs one phase-2 edge and aims each
       bootstrap tie at the boost that edge gives (0.81, 0.89 and 0.77 vdd
       at tt, slow and fast, against 0.84, 0.87 and 0.81 vdd in the
       whole-stage transient); the bench refuses to measure when a flip gate
       is boosted by less than 0.6 vdd.
     - loop, cmloop and noise benches (flip_boost_p, flip_boost_n printed);
       planted fault flip_bootstrap_on_ph1
   * - DR-23
     - With the sequenced bootstraps the input switches open 2.2 ns after ph1
       falls at slow, 0.2 ns after ph2 rises, where the plan asked for
       before ph2.
     - minor
     - None needed: the DAC switches close 1.3 ns later (the select path
       goes through the logic and the RC filters), and the sample was taken
       at the bottom plate when ph1 fell, so no input reaches a reference.
     - transfer bench at every corner and crossing (function_corners)

3. Third round
==============

The model, the logic's code rule and the flow of the logic changed the plan
(the model's settling, the code of an undecided comparator, the select
budget and the clock tree), so those changes were given to one reviewer with
only the requirements and the changed plan. The table lists its findings
with the failing case, the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - The model's step response is an integral of Re{H} sin(wt)/w over a
       table of 50 points a decade. Taken straight on the table points at
       23 ns it reads 0.58% where the exact answer is 0.30%, and leaving out
       the band below 10 kHz drops 0.09%.
     - major
     - The integral runs on 50001 points spaced evenly in log frequency
       between the table's ends and adds (2/pi) Si(w0 t) for the band below
       the table. Against the exact step response of two poles and a
       pole-zero pair it is within 0.001 percentage points at 21.6 and 23 ns.
     - tests/test_stage_model.py (doublet and single-pole known answers,
       garbled loop tables)
   * - DR-25
     - The model starts amplification at the ph2 edge, while the DAC and
       flip switches close later (the select path through the logic, the
       bootstrap of the flip switch), and the analog benches simulate
       yosys' mapping of the logic, not the routed netlist that the flow
       times.
     - major
     - Not changed in the model, which stays within 0.3 pp of the stage at
       every corner (section 5 of the datasheet). The select budget in the
       flow is the real one, 2.0 ns after each ph2 edge, and the flow's
       hook keeps the select gates off the clock tree. The difference
       between the simulated and the routed logic is written down in the
       datasheet.
     - model bench at every corner (model_agreement); flow bench
       (flow_setup_slack)
   * - DR-26
     - With one p-side Cf unit floating, the stage's own gain error is about
       20%, so model_agreement fails whatever the model predicts, and a
       model that ignored the netlist would still be "caught".
     - major
     - The planted fault is aimed at the model's own row
       (model_gain_error), and its run records the model agreement under
       the fault, which stays within 0.3 pp because the model reads the
       capacitor from the netlist. The slip kept is one p-side Cf unit at
       the boost capacitors' 9 x 9 um: a floating plate left the static
       phase-2 search without an operating point (design failure 1.25). The
       capacitor reader has unit tests on a netlist with a unit open and
       with units of other sizes.
     - planted fault flip_unit_small; tests/test_model_bench.py
   * - DR-27
     - The model settles every level from rest, but slow pole-zero pairs can
       carry part of the previous level's settling into the next. In a
       synthetic loop of the same shape the settling error moves by 0.10 pp
       between a monotonic and an alternating order.
     - major
     - The transfer is run outside CI with the same levels interleaved in
       sign (`make transfer-order`, benches/records.toml). It confirmed the
       case on the stage itself: at slow the gain error reads 1.023%
       interleaved against 0.719% ascending, over the 1.0% limit. Not
       repaired then (design failure 1.26). The memory block of DR-31 has
       since replaced the interleaved order and its make target.
     - transfer bench memory block (DR-31)
   * - DR-28
     - A comparator left with both rails high counted as low in the code but
       opened both reference switches of its half, so for Vin = 125 mV the
       rebuilt input was 156 mV off.
     - minor
     - A comparator counts as high only while q = 1 and qb = 0, and every
       other state counts as low for the selects and the code alike: selb
       closes whenever sel does not in ph2. The residue and the code then
       agree in every state.
     - logic bench (reference model); planted fault
       select_ignores_complement
   * - DR-29
     - The plan gave the reset release no upper bound before the
       registering edge.
     - minor
     - None needed: the SDC already bounds it to 5 ns to 23 ns after ph1
       rises (input delay -20 ns and -2 ns against ph2's rise), and the
       stage bench releases it 10 ns after ph1 rises.
     - flow bench (flow_setup_slack, flow_hold_slack)
   * - DR-30
     - Model agreement had been shown only at tt and slow, while fast has
       the least output headroom.
     - minor
     - The model bench runs at every corner in CI.
     - model bench at fast (model_agreement)

4. Fourth round
===============

The memory of the residue changed the transfer bench, the model and the CMFB.
The bench and model changes, with the measured state of the stage, were
reviewed as DR-31 and DR-32 before work began. The CMFB change that followed
was given to one reviewer with only the requirements and the changed plan,
whose findings are DR-36 to DR-41. The table lists each finding with the
failing case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - In the ascending and the sign-interleaved orders each residue's size
       is within about 0.12 V of the one before, and no residue near zero
       follows one of +/-0.46 V. Memory carried by a node that both halves
       share (pb_casc, pb_out, pb_src, nb_casc, cmc) is even in the residue,
       so it reads the same in both orders.
     - major
     - The transfer bench adds a memory block after its ascending staircase:
       each test level (0, +/-90, +/-200, +/-360, +/-480 mV) follows
       -480 mV, 0 and +480 mV exactly once. gain_error reads the worst slope
       over the ascending block and the three predecessor classes, and the
       project row residue_memory (at most 1.0 mV) the largest spread of one
       level's residue over its predecessors. On the unchanged stage it read
       0.937% and 2.13 mV at slow (design failure 1.27).
     - transfer bench at every corner (gain_error, residue_memory);
       tests/test_transfer_post.py (odd and even memory of known size,
       worst class in both orders, a missing or repeated pair)
   * - DR-32
     - The model started every ph2 from rest and read the 25 ascending levels
       only, so at slow it agreed with the benign order (0.05 pp) while the
       stage's worst order was 0.35 pp away.
     - major
     - The model takes a ph2 starting state, held_fraction, the least-squares
       slope of the output at the ph2 edge against the previous residue,
       read from the transfer record that the model bench simulates at the
       same corner, and runs the bench's whole sequence in order.
       model_agreement is taken on the worst class.
     - model bench at every corner (model_agreement);
       tests/test_stage_model.py and tests/test_model_bench.py (settling from
       a held start of either sign, the fit of a known slope)
   * - DR-36
     - With the refresh capacitors moved to ph1 (tried to remove the tail of
       design failure 1.28), the common-mode loop equalises in ph1 and the
       ph2 output common mode follows from cmc through the sense capacitors
       alone, so every charge that reaches cmc at the phase edge appears
       3.5 times larger at the outputs.
     - major
     - Confirmed: the output common mode ended the prelude 12.6 mV and
       48.0 mV from vcm at tt and fast (14.1 and 58.8 mV with a differential
       output reset), against the bench's 5 mV. The refresh stays in ph2 and
       the tail is cut by smaller refresh capacitors instead (design
       failures 1.29 and 1.30).
     - transfer bench prelude check and cmstart bench at every corner
   * - DR-37
     - The common-mode loop in the phase in which the refresh capacitors
       join it had no stability run once they moved to ph1.
     - major
     - Moot after DR-36: the refresh capacitors stay across the sense
       capacitors in ph2, where the cmloop bench measures the loop. In ph1
       the loop carries the sense capacitors alone and is shown by the
       transient benches only (cmstart, the transfer prelude), as before.
     - cmloop bench at every corner (cm_phase_margin, cm_ugf); cmstart
   * - DR-38
     - held_fraction is read from the stage's own transfer record, and with
       a single-pole loop settling in about 2 ns a held start decays to
       microvolts, so the model's classes cannot differ much and part of the
       stage's worst class goes unmodelled.
     - major
     - Kept and written down. The record gives the model a starting state,
       not the stage's gain error, and the model is held to the stage on the
       worst class within the 0.3 pp of model_agreement. The model follows
       the measured loop, whose slow pairs carry the start, so its classes
       move with held_fraction. A block bench for the ph1 reset was not
       built.
     - model bench at every corner (model_agreement, held_fraction printed)
   * - DR-39
     - The transfer runs 4.35 us instead of 2.1 us, and the model bench
       simulates it again beside its own decks, which lengthens CI.
     - major
     - The transfer at slow took 3.7 minutes alone before the change and
       9.5 minutes after it with eight runs sharing the 8 cores. The
       clean-clone CI run of ac153df took 82 minutes while a schematic run
       and the crossings shared the machine; the model fault's three
       corners, one after another, were the longest part. CI now gives the
       stage every core, so each fault runs with two jobs, and the
       clean-clone CI run of 77080d8 took 46.8 minutes.
     - the clean-clone CI run (README, section 2)
   * - DR-40
     - The predecessors of the memory block set the previous input, decision
       and residue together, a class's test levels always follow one another
       in the same order, and the bench has no mismatch, so memory that
       follows the previous decision alone, memory two levels back, and
       common-mode history turned differential by mismatch can hide.
     - minor
     - Not covered. Written down as a limitation of the bench.
     - none
   * - DR-41
     - The +/-90 mV test levels sit 35 mV inside the thresholds, within the
       80 mV that the threshold rows allow, so a shifted threshold would move
       a level into another region.
     - minor
     - The slope fit groups levels by the decided code, not by the applied
       level, and fails with fewer than three levels in a region of any
       class. The transfer bench has no mismatch, so at its nominal
       thresholds every test level is at least 35 mV from a threshold.
     - tests/test_transfer_post.py (missing region fails)

5. Fifth round
==============

The output common mode's offset comes from the charge of the CMFB's
transmission gates (design failure 1.32). The plan put to review replaces
each of the eight gates by a single nfet_01v8_lvt of W 0.42 um, L 0.15 um
with a bootstrapped gate, a booster of the sampler's kind for each switch,
the CMFB capacitors as landed and the boost capacitors in cmfb_caps. Its only
support is a schematic run with ideal gate sources (design failure 1.32).
One reviewer had only the requirements and that plan. Nothing of it is
built, so every finding below is open; the figures in the failing cases are
the reviewer's hand estimates. DR-42 and DR-43 were then run with
transistor-level boosters on the schematic and confirmed. The bootstrapped
CMFB was then built in a changed form (sixth round), and the last column
gives each finding's state after it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - DR-42
     - Each booster draws the charge of its boosted gate net from the node
       its bottom plate joins, and none returns. On cmc, which only the
       refresh restores, an estimated 7 to 18 fC a switch a cycle at fast
       would move the common mode by tens of millivolts. The ideal gate
       sources draw nothing, so the run of design failure 1.32 cannot show
       it.
     - major
     - Reference the cmc-side boosters to pb_out; integrate the current into
       cmc over a cycle with transistor-level boosters.
     - Confirmed with boosters on cmc (911 mV of common-mode error at tt,
       private run, design failure 1.32). Fixed by taking every booster's
       reference from vcm; the transfer bench on the drawn cell (CI)
   * - DR-43
     - The same charge loads pb_out (a replica line, undecoupled) at each ph1
       start and the outputs at each ph2 start; a pb_out that has not
       settled in 23 ns refreshes Cr to a wrong level, and unequal boosters
       give a differential kick.
     - major
     - The same run with pb_out's own source impedance.
     - Confirmed on pb_out (80 mV dips, 61 mV of common-mode error at tt,
       private run). No booster loads pb_out or an output in the built
       cell; the 6.9 mV left with every booster on vcm came from the
       sampler's late clocks (design failure 1.33)
   * - DR-44
     - A gate at node + vdd on a node near vdd - 0.55 V reaches about
       3.55 V at fast. The rule that a boosted gate never exceeds its source
       by more than vdd does not bound Vgd at closing (the Cr plate still at
       the last residue), gate-to-bulk, the discharge device's Vds, or the
       booster PMOS's Vsg; a booster n-well tied to vdd would forward-bias.
     - major
     - Extend the stress bench to every terminal pair and junction of each
       booster device at every corner and during start-up.
     - The stress bench reads every CMFB device's gate-source, gate-drain
       and drain-source voltage after settling (project row cmfb_stress,
       138, 159 and 142 mV at tt, slow and fast on the drawn cell, missed
       and pending, design failure 1.34). Junctions, gate to bulk and
       start-up are not read
   * - DR-45
     - At power-up cmc is undefined, gates can reach 2 vdd on outputs driven
       to the rail, cmc can be coupled past a rail, both phases' switches
       can be on before the clocks run, and boost capacitors start empty.
     - major
     - Power-up transients at both extreme corners with 1 and 10 us ramps,
       clocks early and late, cmc from 0 and from vdd.
     - The cmstart bench (1 us ramp, empty CMFB capacitors) at the three
       corners in CI. A start-up lock at fast with a weak boost was found
       and fixed (design failure 1.34). The 10 us ramp, clock timing and
       cmc from vdd are not run
   * - DR-46
     - A real booster gives about (Cb vdd - Cg Vn)/(Cb + Cg) of gate drive,
       body effect at a 0.78 V source lowers the overdrive further, and the
       0.06 pp that extraction added before would take 0.381% towards the
       0.5% goal.
     - major
     - Transistor-level boosters with bottom-plate and routing parasitics,
       read at slow on the transfer bench.
     - The transfer bench on the drawn cell at every corner: 0.4411% at
       slow (private run, design failure 1.34; CI). The boost measured on
       the schematic with the extracted loads is 0.85 vdd
   * - DR-47
     - The cmc-side boosters' bottom-plate NMOS leaks from cmc in ph1 at ff,
       105 C (an estimated 10 to 100 nA, 1 to 15 mV of common mode).
     - major
     - An operating point in the ph1 state at fast, current into cmc.
     - Not run. The refresh restores cmc every period, and the transfer
       bench at fast holds the common mode (CI), which bounds the effect
       but does not measure the leakage
   * - DR-48
     - The 2 ns non-overlap must hold through corner-dependent booster
       delays; the CMFB's ph2 switches opening before the next stage samples
       put their charge and feedthrough on the held residue; the cmc side
       should open before the output side.
     - major
     - Every gate edge against the next-stage sampler's at each corner,
       with a skew sweep of +/-0.5 ns.
     - The boosters now follow the cell's own ph and phb, so each switch
       opens within its own phase (design failure 1.33). The edges were
       not compared with the next stage's and no skew sweep was run
   * - DR-49
     - Eight nets swinging to 3.55 V beside cmc and the Cr plates couple
       about 2 mV a 0.1 fF; the boost capacitors' parasitics stay outside
       extraction in the schematic leaf; each booster needs its own n-well,
       and the device count goes from 16 to about 72.
     - minor
     - Layout with shields and mirrored halves; the extraction read with
       the boosters drawn.
     - Drawn: halves mirrored, g and bt kept above a vss track that
       shields the signal tracks, one n-well per booster. The extraction
       is simulated in CI; the coupling capacitances were not listed
   * - DR-50
     - Booster power (an estimated 10 to 20 uW) and the added load on the
       shared clock edges.
     - minor
     - Power row and clock edge rates read on the changed stage.
     - Power row on the transfer bench (CI). Clock edge rates not read
   * - DR-51
     - Threshold spread of a 0.42 um device gives unequal on-resistance
       between the halves, on the doublet the change aims at.
     - minor
     - A mismatch run of the loop bench on the changed CMFB.
     - Not run

The reviewer's advice was to run transistor-level boosters (with the
cmc-side ones referenced to pb_out as a variant) and the power-up
transients before any layout. The boosters were run first; the power-up
transients were not, beyond the cmstart bench.

6. Sixth round
==============

Transistor-level runs showed that the sampler's late clocks, not the
boosters' charge, set the common mode (design failure 1.33). The changed
plan put to review clocks each booster from the cell's own ph and phb,
takes the ph1 and cmc-side boosters' reference from vcm and the output-side
ones from their outputs, and uses nfet gate capacitors of W 3 um, L 2 um as
boost capacitors inside the cell. One reviewer had only the requirements and
that plan; the failing cases give the reviewer's hand estimates. The table
lists each finding with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - DR-52
     - Boosters referenced to the outputs push current into them from
       the ph2 falling edge, through MB8, MB6 and MB4, and then pull it to
       vss through MB4 and MB1, as the next stage samples; the charge
       follows the output level, so part of it is differential (an estimated
       10 to 30 fC).
     - major
     - Reference the output-side boosters to vcm; shorten the turn-off.
     - Every booster takes vcm, so no booster current reaches an output
       (design failure 1.33). The kick was not measured
   * - DR-53
     - pg falls only while ph and phb overlap (one inverter delay), so a
       booster may not start; too long an overlap drains the boost.
     - major
     - Pull pg to the bottom plate through MB7 instead of to vss.
     - Confirmed on the first drawn cell at slow and fast and fixed as
       proposed (design failure 1.34); the transfer bench on the drawn
       cell at every corner (CI). The edge-rate sweep was not run
   * - DR-54
     - vcm then carries six boosters' charge at each edge, and the
       vcm-side refresh switches sample it.
     - major
     - A local, filtered copy of vcm for the boosters.
     - Not built. With the sampler's clocks an ideal copy of vcm moved the
       common mode by 0.23 mV at tt (design failure 1.33); the source
       resistance sweep was not run
   * - DR-55
     - The gate capacitor was not simulated at tt, and the gate and
       bottom-plate loads are under-counted, so the boost is lower than
       assumed.
     - major
     - Simulate it and size it for a boost of at least 0.9 vdd at slow.
     - Run at three corners (design failure 1.33). The extracted loads
       gave 0.74 vdd, and the capacitor was doubled to W 3 um, L 4 um for
       0.85 vdd (design failure 1.34)
   * - DR-56
     - The fast corner sits near the 5 mV check of the transfer bench, and
       coupling from the boosted nets adds to it.
     - major
     - Shield and mirror the layout; centre the fast offset.
     - The transfer bench on the drawn cell at fast: 3.16 mV at the end of
       the prelude, 3.33 mV over every level (private run, design failure
       1.34; CI prints both)
   * - DR-57
     - With vcm as reference, the pb_out- and cmc-side switches lose
       overdrive as the rail rises: about 0.15 V at ss, -40 C, 1.95 V.
     - minor
     - Reference them to pb_out, or raise the boost.
     - Confirmed at fast during start-up (a 0.55 V drive did not close the
       cmc-side switch) and fixed by raising the boost to 0.85 vdd (design
       failure 1.34). The ss, 1.95 V crossing was not run
   * - DR-58
     - At power-up, with the outputs near a rail, a gate can reach about
       2.9 V across a switch.
     - minor
     - A local reference; a preset for cmc.
     - Not run: the stress bench reads from 780 ns, after start-up
   * - DR-59
     - bt can fall below vdd - 0.6 V when the gate discharges, forward
       biasing MB2's drain into the booster's n-well.
     - minor
     - Guard rings; a stronger recharge.
     - Read from the stress bench's record on the drawn cell (private run,
       2026-12-22): bt stays within 0.28, 0.23 and 0.36 V below vdd at tt,
       slow and fast. No guard rings were drawn; latch-up rules were not
       run

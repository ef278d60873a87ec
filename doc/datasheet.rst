.. ==============================================================================
.. datasheet.rst               Datasheet of the 1.5-bit front MDAC stage
.. ==============================================================================

==========================================
1.5-bit Front MDAC Stage: Datasheet
==========================================

1. Description
==============

The stage is the front 1.5-bit stage of a pipelined ADC on SKY130. It samples
a differential input of 1 Vpp full scale at 20 MS/s, resolves it with a
current-mode sub-ADC into D = -1, 0 or +1, and amplifies the residue

    Vres = 2 Vin - D Vref,   Vref = Vrefp - Vrefn = 0.5 V

for the next stage. It runs from a core rail of 1.35 V to 1.95 V between
-40 C and 105 C and holds a residue gain of two within 1% at every corner
without trim.

The residue amplifier is a fully differential flip-around MDAC. In phase 1
(ph1) the input is sampled on Cs and Cf by bootstrapped NMOS switches, with
the amplifier's inputs X held at vcmx by PMOS bottom-plate switches, which
open first and fix the sampled charge. The comparators track the input in
ph1 and latch when ph1 falls. In phase 2 (ph2) Cf flips round the amplifier
through a bootstrapped switch and the two halves of Cs go to vrefp or vrefn
as the held decisions select, so the amplifier settles the residue by the
end of ph2, when the next stage samples it and the code is registered. The
outputs are reset to vcm in ph1.

The amplifier is a current-mirror OTA with an NMOS input pair, NMOS mirrors of
ratio B = 2 and low-voltage cascoded outputs, biased by feedback current
biasing. A replica of one amplifier half sets the current of the PMOS adders
so that the input pair and the mirror diodes track over process without
cascodes in the bias (*A 1-V 10b 40MS/s Pipelined ADC with Low-Voltage
Circuit Techniques in 0.18 um CMOS*, Section II). A switched-capacitor CMFB
acts on part of the PMOS output sources; its eight switches are single NMOS
whose gates are bootstrapped by boosters on the cell's own clocks. The sub-ADC is two current-mode
comparators sharing one input mirror (the same paper, Section III); each
weighs the currents of its input devices against those of a pair on a
resistor ladder between the references, so it trips where Vinp - Vinn
equals the tap difference of plus or minus Vref/4.

2. Block Diagram
================

The blocks and their connections are shown below.

::

   vinp/vinn --+----------------> sampler (bottom plate, split Cs, Cf) --X--> opamp --> voutp/voutn --> next stage
               |                       ^ sel/selb    ^ ph1/ph2              ^ cmc    ^
               +--> comparators --q,qb--> stage_logic                       cmfb ----+
   vrefp/vrefn --+-- ladder taps             |
                 +-- sampler DAC             +--> code[1:0]
   vdd --> bias (constant-gm core, replica loop, start-up) --> nb_*/pb_* to every block

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 24 62

   * - Block
     - Source
     - Content
   * - bias
     - xschem/bias.sch, layout/bias.tcl
     - constant-gm core on a high_po resistor, replica of one opamp half with
       its feedback loop, start-up that turns itself off
   * - opamp
     - xschem/opamp.sch, layout/opamp.tcl
     - current-mirror OTA, NMOS pair on a cascoded tail, B = 2, low-voltage
       cascoded outputs
   * - cmfb
     - xschem/cmfb.sch, layout/cmfb.tcl
     - bootstrapped switches of the switched-capacitor CMFB, with their
       boosters
   * - cmfb_caps
     - xschem/cmfb_caps.sch
     - CMFB sense and refresh MIM capacitors
   * - comparators
     - xschem/comparators.sch
     - two current-mode comparators on one mirror, high_po threshold ladder
   * - sampler
     - xschem/sampler.sch
     - MIM capacitors (Cs = 2 x 0.25 pF and Cf = 0.5 pF a side), bootstrapped
       input and flip switches with their sequencing, DAC and reset switches
   * - stage_logic
     - rtl/stage_logic.sv
     - reference selects from the held decisions, registered code
   * - stage
     - spice/stage.spice
     - the stage above its leaf cells

3. Ports
========

The stage subcircuit has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - core rail, 1.35 V to 1.95 V
   * - vinp, vinn
     - in
     - differential input, common mode vcm, full scale 1 Vpp differential
   * - vrefp, vrefn
     - in
     - references, vcm + 0.25 V and vcm - 0.25 V
   * - vcm
     - in
     - input and output common mode, 0.675 V
   * - vcmx
     - in
     - amplifier input common mode, 1.00 V
   * - ph1, ph2
     - in
     - non-overlapping phases at 20 MHz, 23 ns high with 2 ns gaps
   * - rst_n
     - in
     - asynchronous reset of the code register, active low, released 5 ns
       to 23 ns after ph1 rises
   * - voutp, voutn
     - out
     - residue, valid at the end of ph2
   * - code1, code0
     - out
     - D + 1, registered when ph2 falls

The logic's own ports and function are given in section 8.

4. Operating Conditions
=======================

The stage is specified under the following conditions. The bench drives every
level through the source impedance given, and loads the output with one more
sampler and comparator pair clocked in antiphase.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Condition
     - Value
     - Bench source
   * - Supply vdd
     - 1.35 V to 1.95 V
     - 0.2 ohm
   * - Temperature
     - -40 C to 105 C
     -
   * - Sample rate
     - 20 MS/s
     - ideal pulses into kit inverter buffers (inv_2, inv_8)
   * - Input vinp, vinn
     - vcm +/- Vin/2, abs(Vin) <= 0.5 V
     - 100 ohm a side
   * - References vrefp, vrefn
     - vcm +/- 0.25 V
     - 50 ohm each
   * - vcm, vcmx
     - 0.675 V, 1.00 V
     - 50 ohm each
   * - Load
     - next stage's sampler, comparators and logic, its DAC driven from its
       own decision
     - in antiphase

The sign-off corners are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.65 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.35 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.95 V
     - 105 C
     - low

Each block's shortest bench was also run at seven crossings of process, rail,
temperature and passives on the drawn opamp, CMFB and bias (doc/crossings.rst),
before the CMFB's switches were bootstrapped. Every figure there met its row;
the tightest was the transfer's output common mode at ff, -40 C, 1.95 V,
4.9 mV from vcm at the end of the prelude against the bench's 5 mV. The
crossings were not run again on the bootstrapped CMFB.

5. Electrical Characteristics
=============================

Every row of the specification and of the project is given at every corner
in three columns. The extracted column comes from the `signoff run
signoff/stage.toml` of a clean-clone CI run of 2026-12-21 (section 11), in
which the opamp, CMFB and bias are simulated from Magic's C-only extraction
of their layouts with parallel fingers merged, while the sampler,
comparators, CMFB capacitors and logic stay schematic. The schematic column
comes from `make schematic-values` of the same commit on 2026-12-21
(`signoff run -j 2 --only spec`), the same rows with every block from its
schematic and no wiring capacitance. The model column holds the model's own figure (section 9) from
the model bench of the extracted run, for the rows that the model predicts.
The transfer bench runs a 25-level ascending staircase and then a memory
block, in which each test level (0, +/-90, +/-200, +/-360 and +/-480 mV)
follows -480 mV, 0 and +480 mV once. gain_error is the worst slope error over
the staircase and the three predecessor classes, and residue_memory is the
largest spread of one test level's residue over its predecessors.
The threshold rows give the mean minus and plus 3 sigma of the trip-point
error over 30 fixed-seed mismatch samples, and the logic and flow rows are
read once, at tt. The noise row is an estimate, because ngspice has no
periodic noise analysis.

.. include:: datasheet_tables.rst

The tables are written by scripts/datasheet_tables.py from the values.csv of
the two runs (`make datasheet-tables`). They were taken before the CMFB's
switches were bootstrapped. The clean-clone CI run of a5e85f2 (2026-12-22),
on the drawn, bootstrapped CMFB, read the extracted figures in the
following table; the schematic column was not taken again.

=================  ==========  ==========  ==========  ===========
row                tt          slow        fast        limit
=================  ==========  ==========  ==========  ===========
gain_error         0.2426      0.4411      0.2585      1 %
residue_memory     0.0071      0.6317      0.0096      1 mV
loop_ugf           117.7       80.1        165.3       45 MHz
phase_margin       73.7        78.2        68.6        55 deg
cm_phase_margin    93.2        96.7        99.2        45 deg
cm_ugf             60.8        59.7        34.1        25 MHz
cm_startup         5           7           7           15 periods
model_agreement    0.004       0.094       0.011       0.3 pp
sampler_stress     37.2        33.4        46.8        50 mV
cmfb_stress        137.7       158.9       142.0       50 mV
noise (stretch)    221.7       178.0       279.8       200 uVrms
model_noise        198.0       162.7       245.9       200 uVrms
power              1.934                               4 mW
=================  ==========  ==========  ==========  ===========

cmfb_stress is missed and stands in signoff/pending (section 12).

6. Typical Characteristics
==========================

The residue transfer of the extracted stage at tt is shown below, from the
transfer bench of the extracted run.

.. image:: plots/transfer_tt.png

The loop gain of the amplification phase, broken at the amplifier gates with
the phase-2 circuit held static and every load kept, is shown below at the
three corners, from the model bench of the extracted run.

.. image:: plots/loop_gain.png

The bias start-up current after a 1 us rail ramp is shown below at the three
corners, from the startup bench of the extracted run.

.. image:: plots/bias_startup.png

The trip points of both comparators over the 30 mismatch samples are shown
below at the three corners, from the threshold bench of the extracted run.

.. image:: plots/threshold_spread.png

The model's residue over 4096 levels at tt is shown below (section 9).

.. image:: plots/model_residue_tt.png

7. Layout
=========

The opamp, CMFB and bias are drawn by one Magic Tcl script each. Every other
block stays schematic, with MIM capacitors. Each drawn block holds zero DRC
errors in the KLayout deck and Magic's full rules and an LVS match in its own
configuration, which also judges one row on the extracted block. The drawn
blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 12 48

   * - Block
     - Script
     - Size (um)
     - Wiring
     - Matching
   * - opamp
     - layout/opamp.tcl
     - 91.4 x 81.3
     - 1542 fF
     - input pair common-centroid (ABBA) with dummies, M3 and M4 interdigitated
       1:2 with dummies, halves mirrored
   * - cmfb
     - layout/cmfb.tcl
     - 51.0 x 20.7
     - 194 fF
     - p and n halves mirrored about the centre, each booster beside its
       switch in a tile of its own with its own n-well, boosted nets kept
       above a vss track
   * - bias
     - layout/bias.tcl
     - 55.2 x 48.4
     - 226 fF
     - MN1 and MN2 common-centroid (B B A B B) with dummies, replica devices
       together

The three layouts are shown below (opamp, CMFB, bias).

.. image:: plots/opamp_layout.png
.. image:: plots/cmfb_layout.png
.. image:: plots/bias_layout.png

The leaf schematics are shown below (bias, opamp, CMFB, CMFB capacitors,
comparators, sampler).

.. image:: plots/bias_sch.png
.. image:: plots/opamp_sch.png
.. image:: plots/cmfb_sch.png
.. image:: plots/cmfb_caps_sch.png
.. image:: plots/comparators_sch.png
.. image:: plots/sampler_sch.png

8. Logic
========

The logic turns the held comparator decisions into the DAC's reference
selects and the registered code. A comparator counts as high only while its
rails read q = 1 and qb = 0. Every other state, an undecided or reset one
included, counts as low for the selects and the code alike, so the residue
and the code always agree and no half ever has both reference switches
closed. The function is given in the following table, for each comparator k.

.. list-table::
   :header-rows: 1

   * - ph2
     - qk, qbk
     - selk
     - selbk
     - counts in code
   * - 0
     - any
     - 0
     - 0
     - as last registered
   * - 1
     - 1, 0
     - 1
     - 0
     - 1
   * - 1
     - 0, 1 or 0, 0 or 1, 1
     - 0
     - 1
     - 0

code = {high1 & high0, high1 ^ high0} is registered when ph2 falls and cleared
at once by rst_n low. The RTL is synthesised by yosys to sky130_fd_sc_hd cells
(flow/synth.ys), and that netlist is the one the analog benches simulate.

The logic bench (rtl/tb/stage_logic_tb.sv, run by rtl/tb/run_logic.py) checks
the RTL and the synthesised netlist against a reference model: every ordered
pair of the 16 comparator states through both ph2 levels and edges, reset
asserted in mid-run in four patterns, 11820 checks on each. Its reset test
starts with every input unknown and counts every unknown output once reset
is asserted (88 checks on each). Both read 0 failures and 0 unknown outputs.

The flow script (flow/run) runs the kit's stock OpenROAD flow on sky130hd
with the project's SDC (flow/constraint.sdc), routes the block and times it at
the slow (ss, -40 C, 1.35 V) and fast (ff, -40 C, 1.95 V) Liberty corners,
one at a time, with a 5% derate and the flow's extracted parasitics. Its
constraints are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Constraint
   * - ph2
     - clock of 50 ns, rising at 25 ns and falling at 48 ns
   * - q1, q0, qb1, qb0
     - valid from 0.5 ns before ph2 rises until ph1 rises
   * - rst_n
     - released 5 ns to 23 ns after ph1 rises
   * - sel1, sel0, selb1, selb0
     - settled 2.0 ns after either ph2 edge, so they have fallen before ph1
       rises, 20 fF load
   * - code[1:0]
     - valid 25 ns after ph2 falls
   * - derate
     - 0.95 early, 1.05 late

The clock-tree step of the stock flow puts two levels of buffers between the
ph2 port and the select gates, about 0.85 ns at the slow corner, which the
2.0 ns select budget cannot carry. A hook after that step (flow/post_cts.tcl)
removes those buffers, so the gates take ph2 from the port, and repairs and
legalises the placement. The two code registers keep their own tree. The
routed block has no routing, DRC or antenna violation, and its worst slack
is +0.51 ns for setup (sel0 at slow) and +0.27 ns for hold (the code outputs
at fast), in the extracted run. The analog benches simulate yosys' own
mapping of the RTL (flow/synth.ys), which has no clock tree and no repair
buffers, not the routed netlist.

9. Error and Noise Model
========================

The model (model/stage_model.py) predicts the residue gain error and the
input noise from block figures that the model bench (model/bench.py) takes
at the same corner on the same netlists. It has three parts.

The static residue is the charge balance of both X nodes. In phase 1 each
side samples its input on Cs and Cf. In phase 2 the DAC halves go to the
references, Cf closes round the amplifier, the amplifier sets
vop - von = A (vxn - vxp) with A = T0 / beta, and the CMFB holds the mean of
the outputs. The capacitors are read from the sampler's netlist by what each
plate switches to (the output for Cf, a reference for a DAC half) and valued
by the kit at the corner. The loop gain T0 and beta come from the loop's AC
response, so the parasitic capacitance on X is beta's remainder. With equal
sides this gives the familiar loss of 1/(1 + T0).

The output slews at the rate measured after a 0.3 V differential step on the
amplifier gates until its error falls to the loop's linear range
Vlin = SR / (2 pi UGF). The rest settles as the closed loop's unit step
response over the amplification time, which is half the period less the 2 ns
non-overlap (23 ns). The step response is taken from the measured loop gain
itself, as s(t) = (2/pi) times the integral of Re{H(w)} sin(wt)/w over w,
with H = T/(1 + T) normalised to DC, because the loop at slow is not a
two-pole loop. With the refresh capacitors of the first design, the
amplifier's gain-bandwidth product at slow rose from 157 MHz at 1 MHz to
179 MHz at 30 MHz, because the refresh capacitors sit on the outputs behind
subthreshold switches, and left a slow tail of 0.42% at 23 ns where two poles
placed by the same T0, UGF and phase margin settle completely (design failure
1.28). Smaller refresh capacitors shrink that tail but do not remove it.

The noise is the sampled kT/C of phase 1, 2kT/(Cs + Cf) at the input, plus the
amplifier's input noise density times the measured closed loop's noise
bandwidth over beta squared, referred to the input by the gain. The
amplifier's density is its open-loop output noise (.noise) over the squared
gain, averaged from UGF/30 to UGF/3.

The model bench prints the model's gain error (row model_gain_error, at most
1.0%), the stage's own gain error from the transfer deck on the same
netlists, their difference (row model_agreement, at most 0.3 pp) and the
model's noise (a stretch row of 200 uVrms). The model's records too long for
the benches, from the parameters of the extracted run (`make model-records`),
are given in the following table: the gain error and the largest residue error
of a 4096-level transfer, and the noise estimate against the stretch row.

.. include:: model_records_table.rst

The amplification starts from the part of the previous residue that the
output still holds at the ph2 edge. The model bench reads that fraction
(held_fraction) from the transfer record at the same corner as the
least-squares slope of the output at the ph2 edge against the previous
residue, and the model settles each level from held_fraction times the
previous level's residue. It runs the transfer bench's whole sequence in
order, the ascending staircase and the memory block, and model_agreement is
taken on the worst predecessor class. The model leaves out the delay of the
select path and of the flip switch's bootstrap (about 3 ns at slow).

10. Port Record
===============

The stage ports the low-voltage circuit techniques of *A 1-V 10b 40MS/s
Pipelined ADC with Low-Voltage Circuit Techniques in 0.18 um CMOS* from a
1 V rail in 0.18 um CMOS to a 1.35 V to 1.95 V rail in SKY130. The changes that
the new thresholds, supply and kit forced are listed below with their reasons.

Thresholds from a ladder on the references
    The paper derives the comparator thresholds from the supply rails, where
    plus and minus VDD/8 equals Vref/4 because Vref is VDD/2 at 1 V. Here Vref
    stays 0.5 V while the rail moves from 1.35 V to 1.95 V, so a supply-derived
    threshold would move from 169 mV to 244 mV. The thresholds come from a
    high_po ladder across vrefp and vrefn, with taps at vcm plus and minus
    Vref/8, so each comparator trips at Vref/4 whatever the rail does.

Low-threshold PMOS
    The kit's pfet_01v8 needs a gate voltage of 0.95 V at tt and 1.10 V at
    ss, -40 C for 100 nA a square, which leaves no room on a 1.35 V rail. Every
    PMOS in an analog path is pfet_01v8_lvt (0.61 V at ss, -40 C).

Bootstrapped floating switches at a 1.35 V rail
    The paper avoids floating switches with reset-opamp techniques. Here an
    NMOS and a PMOS threshold with body effect add to about 1.35 V at slow, so
    no transmission gate conducts between 0.45 V and 0.9 V there. The input
    and flip switches are NMOS with bootstrapped gates, sequenced so that no
    device sees more than its rail (the project's sampler_stress row), and
    the bottom-plate switches are PMOS at vcmx = 1.00 V. The CMFB's switches
    are bootstrapped too, which keeps their channel charge small enough to
    hold the output common mode within a few millivolts of vcm (design
    failures 1.32 to 1.34).

Constant-gm core with its replica loop
    Feedback current biasing is kept as the paper draws it: a replica of one
    amplifier half, whose loop (M6Y, M6Z and MC1) makes the replica adder's
    drain equal the amplifier's. The currents come from a constant-gm core on
    a high_po resistor without cascodes, so gm holds over process while the
    currents move from about 0.6 times the tt value at slow to 1.7 times at
    fast. Every output-stack device was sized at fast and at ff, 105 C,
    1.35 V, and slewing at slow.

Grounded-source comparator devices
    The paper's comparators take the input through resistors into the
    current mirrors. Such resistors load the residue node that drives the
    stage, and would have to be 2 MOhm or more a side to cost less than
    0.06% of gain. Tailed pairs were tried first, but a fully steered tailed
    pair at slow compares two tail currents rather than two voltages. Each
    comparator uses grounded-source nfet_01v8_lvt devices on inp, inn and
    both ladder taps without a tail, weighing I(inp) + I(tap low) against
    I(inn) + I(tap high).

Common-mode levels
    vcm = 0.675 V keeps the output swing of plus and minus 0.25 V a side
    inside both output stacks at every corner and at the crossings, and
    vcmx = 1.00 V gives the NMOS pair's cascoded tail its headroom with PMOS
    bottom-plate switches that still have about 0.3 V of overdrive.

11. Verification
================

CI (.ci/run) builds the netlists, the logic and the layouts from source, runs
the project's tests, and runs `signoff run` on signoff/opamp.toml,
signoff/cmfb.toml, signoff/bias.toml and signoff/stage.toml. In the stage
run of section 5 every row was met and three of the four faults were caught:
with the CMFB's transmission gates the fault with the DAC halves swapped
moved the output common mode 7.9 mV from vcm at tt, so the transfer bench
refused its record (design failures 1.31 and 1.32). In the clean-clone CI
run of a5e85f2, on the bootstrapped CMFB, all four were caught and every row
but cmfb_stress was met. The
planted faults, each a patch applied to a copy of the project, are listed in
the following table with the check that catches each.

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - Patch
     - Slip
     - Fails
   * - tests/faults/dac_half_swapped.patch
     - the two DAC halves on swapped selects
     - function_typical
   * - tests/faults/flip_bootstrap_on_ph1.patch
     - the flip bootstraps take their switch-on net from the input bootstraps
     - loop_ugf
   * - tests/faults/flip_unit_small.patch
     - one flip capacitor unit of the p side placed at the boost capacitors'
       size (9 x 9 um instead of 11 x 11 um)
     - model_gain_error
   * - tests/faults/mirror_gate_via_missing.patch
     - a via left out between each mirror's gate bar and its drain stub
     - lvs (signoff/opamp.toml)
   * - tests/faults/select_ignores_complement.patch
     - the vrefn select of comparator 1 taken from one rail
     - logic_bench

Under the small flip unit the model reads 4.35%, 4.14% and 4.39% at tt, slow
and fast and the stage's own transfer 4.39%, 4.17% and 4.41%, so the model
follows the netlist
and the fault is caught on the model's own row. The logic
fault gives 592 mismatches over the RTL and the netlist.

12. Limitations
===============

The findings below are open, and each is written down in
doc/design_failures.rst or signoff/pending.

CMFB device stress
    The project's cmfb_stress row is missed: the largest voltage across a
    CMFB device reads 138, 159 and 142 mV above the rail at tt, slow and fast
    on the drawn cell, against 50 mV (private run of the stress bench,
    extracted, 2026-12-22). Each booster's bottom plate dips about 0.13 V
    below vss as it is released, the rising clock pushes pg about 0.1 V above
    vdd, and at slow an output switch's gate stands 0.85 vdd + 0.25 V above
    its output at full swing. ph1b and ph2b, from the kit inverters beside
    the cell, already rise up to 93 mV above vdd at fast. The row stands in
    signoff/pending with the attempts of design failure 1.34.

Memory block
    The memory block's predecessors set the previous input, decision and
    residue together, its test levels follow one another in a fixed order
    within a class, and the transfer bench has no mismatch. Memory that
    follows the previous decision alone, memory from two levels back, and
    common-mode history turned differential by mismatch are not measured.
    The model's held_fraction is read from the stage's own transfer record
    at the same corner, not from a block bench.

Noise
    The noise rows are stretch rows and estimates. In the extracted run of
    section 5 the noise bench reads 217, 180 and 267 uVrms and the model 196,
    165 and 237 uVrms at tt, slow and fast, against 200 uVrms.

Checks not made
    The crossings ran each bench once at nominal devices, without mismatch
    (doc/crossings.rst).
    Antenna, density, wire resistance and current density of the analog
    layouts are not checked. The sampler, comparators and CMFB capacitors are
    not drawn.

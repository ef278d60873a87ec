<!-- ========================================================================== -->
<!-- README.md                  1.5-bit front MDAC stage on SKY130              -->
<!-- ========================================================================== -->

# 1.5-bit Front MDAC Stage

This IP is the front 1.5-bit stage of a pipelined supply-droop monitor ADC on
SKY130. It samples a 1 Vpp differential input at 20 MS/s, resolves it with a
current-mode sub-ADC into D = -1, 0 or +1, and amplifies the residue
Vres = 2 Vin - D Vref (Vref = 0.5 V) for the next stage. It runs from a core
rail of 1.35 V to 1.95 V between -40 C and 105 C, and holds a residue gain of
two within 1% without trim.

The opamp is biased by feedback current biasing, ported from *A 1-V 10b
40MS/s Pipelined ADC with Low-Voltage Circuit Techniques in 0.18 um CMOS*
(Sin, U and Martins), Section II. A replica of one opamp half sets the PMOS
adder current so that the input pair and the current-mirror diodes track
over process without cascodes in the bias. The sub-ADC follows Section III of
the same paper, with its two comparators sharing one input mirror, but with
grounded-source input and threshold devices instead of tailed pairs.

## 1. Block diagram

```
 vinp/vinn ──┬──────────────► sampler (bottom plate, split Cs, Cf) ──x──► opamp ──► voutp/voutn ─► next stage
             │                    ▲ sel     ▲ ph1/ph2                ▲cmc  ▲
             └─► comparators ─q,qb─► stage_logic ─┘                  cmfb ─┘
 vrefp/vrefn ─┬── ladder taps              │
              └── sampler DAC              └─► code[1:0]
 vdd ─► bias (gm-holding core, opamp-half replica loop, start-up) ─► nb_*/pb_* to every block
```

The blocks are listed in the following table.

| block       | source                    | content |
|-------------|---------------------------|---------|
| bias        | xschem/bias.sch           | constant-gm core on a high_po resistor, replica half and feedback loop, start-up |
| opamp       | xschem/opamp.sch          | current-mirror OTA, NMOS pair with cascoded tail, B = 2, low-voltage cascoded outputs |
| cmfb        | xschem/cmfb.sch           | bootstrapped switches and their boosters, of the switched-capacitor CMFB on part of the PMOS output sources |
| cmfb_caps   | xschem/cmfb_caps.sch      | CMFB sense and refresh MIM capacitors |
| comparators | xschem/comparators.sch    | two current-mode comparators on one mirror, high_po threshold ladder |
| sampler     | xschem/sampler.sch        | MIM capacitors, bootstrapped input and flip switches with their sequencing, DAC and reset switches |
| stage_logic | rtl/stage_logic.sv        | DAC selects from the held decision, registered code |
| stage       | spice/stage.spice         | the stage above the leaf cells |
| nextstage   | spice/nextstage.spice     | output load: one more sampler, comparator pair and logic, clocked in antiphase |

The stage subcircuit (spice/stage.spice) has the following ports.

| port         | direction | function |
|--------------|-----------|----------|
| vdd, vss     | supply    | core rail, 1.35 V to 1.95 V |
| vinp, vinn   | in        | differential input, common mode vcm |
| vrefp, vrefn | in        | references, vcm + 0.25 V and vcm - 0.25 V |
| vcm          | in        | common-mode level, 0.675 V |
| vcmx         | in        | opamp input common mode, 1.00 V |
| ph1, ph2     | in        | non-overlapping phases, 20 MHz (sample, amplify) |
| rst_n        | in        | asynchronous reset of the code register, active low |
| voutp, voutn | out       | residue, valid at the end of ph2 |
| code1, code0 | out       | D + 1, registered at ph2 fall |

## 2. Results

The full characteristics, with the curves, the layouts, the logic, the model
and the record of the port, are in doc/datasheet.rst. The table gives each
row of the specification, and the project's own rows, at the three sign-off
corners, in three columns a corner. It is written by
scripts/datasheet_tables.py (`make datasheet-tables`) from the values.csv of
two runs of 2026-12-21 on commit ac153df, before the CMFB's switches were
bootstrapped; the figures of the CI run of a5e85f2 follow the tables.

- ext: the `signoff run signoff/stage.toml` of a clean-clone CI run, on the
  drawn opamp, CMFB and bias, each simulated from Magic's C-only extraction
  with its parallel fingers merged, while the sampler, comparators, CMFB
  capacitors and logic stay schematic.
- sch: `make schematic-values` (`signoff run -j 2 --only spec`), the same
  rows with every block from its schematic and no wiring capacitance.
- model: the model's own figure, from the model bench of the ext run, for the
  rows that the model predicts (gain error and noise).

| row | limit | tt sch | tt ext | tt model | slow sch | slow ext | slow model | fast sch | fast ext | fast model |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_error | <= 1 % | 0.2364 | 0.2454 | 0.2386 | 0.4559 | 0.5165 | 0.4287 | 0.2482 | 0.255 | 0.2407 |
| loop_ugf | >= 45 MHz | 124.2 | 114.9 |  | 94.15 | 83.23 |  | 162.8 | 152.9 |  |
| phase_margin | >= 55 deg | 74.45 | 73.03 |  | 79.54 | 78.27 |  | 71.37 | 69.59 |  |
| threshold_high | >= -80 and <= 80 mV | -30.05 / 28.07 | -30.05 / 28.07 |  | -26.59 / 24.3 | -26.59 / 24.3 |  | -35.14 / 33.11 | -35.14 / 33.11 |  |
| threshold_low | >= -80 and <= 80 mV | -22.38 / 20.45 | -22.38 / 20.45 |  | -20.34 / 19.61 | -20.34 / 19.61 |  | -26.72 / 23.7 | -26.72 / 23.7 |  |
| bias_startup | <= 2 us | 0.1475 | 0.1409 |  | 0 | 0 |  | 0.2686 | 0.2616 |  |
| power | <= 4 mW | 1.909 | 1.903 |  |  |  |  |  |  |  |
| model_agreement | <= 0.3 pp | 0.0057 | 0.0068 |  | 0.0631 | 0.0879 |  | 0.0122 | 0.0143 |  |
| function_typical | <= 5 mV | 0.5586 | 0.5789 |  |  |  |  |  |  |  |
| function_corners | <= 5 mV | 0.5586 | 0.5789 |  | 1.029 | 1.185 |  | 0.6097 | 0.6374 |  |
| cm_phase_margin | >= 45 deg | 96.71 | 96.88 |  | 94.42 | 93.27 |  | 94.23 | 94.3 |  |
| bias_phase_margin | >= 45 deg | 90.99 | 88.32 |  | 96.68 | 95.2 |  | 91.5 | 89.99 |  |
| logic_bench | <= 0 | 0 | 0 |  |  |  |  |  |  |  |
| logic_reset | <= 0 | 0 | 0 |  |  |  |  |  |  |  |
| flow_violations | <= 0 | 0 | 0 |  |  |  |  |  |  |  |
| flow_setup_slack | >= 0 ns | 0.51 | 0.51 |  |  |  |  |  |  |  |
| flow_hold_slack | >= 0 ns | 0.267 | 0.267 |  |  |  |  |  |  |  |
| noise (stretch) | <= 200 uVrms | 225.9 | 217.3 | 195.6 | 187.6 | 180.1 | 165.1 | 278.7 | 266.5 | 236.6 |
| cm_startup | <= 15 periods | 4 | 4 |  | 7 | 8 |  | 7 | 7 |  |
| cm_ugf | >= 25 MHz | 61.25 | 52.46 |  | 47.87 | 39.88 |  | 57.5 | 50.7 |  |
| sampler_stress | <= 50 mV | 40.21 | 39.71 |  | 33.43 | 33.4 |  | 47.02 | 46.84 |  |
| residue_memory | <= 1 mV | 0.0063 | 0.0074 |  | 0.7268 | 0.8752 |  | 0.0099 | 0.009 |  |

Units are those of the limit column. Threshold rows give the mean minus and
plus 3 sigma of the trip-point error over 30 fixed-seed mismatch samples.
The logic and flow rows are read once, at tt. model_agreement is the
difference between the model's gain error and the stage's own on the same
netlists, taken on the worst predecessor class. cm_ugf, cm_startup,
sampler_stress, residue_memory, model_gain_error and model_noise are rows of
the project. gain_error is the worst slope error over the ascending staircase
and the three predecessor classes of the transfer bench's memory block, in
which each test level follows -480 mV, 0 and +480 mV once, and
residue_memory is the largest spread of one test level's residue over its
three predecessors. cm_startup is the number of periods
after a 1 us rail ramp until the output common mode stays within 5 mV of
vcm, starting from empty CMFB capacitors. sampler_stress is the largest
gate-source, gate-drain or drain-source voltage of any sampler device above
the corner rail over the full-scale staircase. The noise figures are
estimates, because ngspice has no periodic noise analysis, and the noise
rows are stretch rows, printed and gating nothing.

The drawn blocks are listed in the following table. Each has its own
configuration, which holds zero DRC errors in the KLayout deck and Magic's
full rules, an LVS match and one row on the extracted block, and CI runs
them beside the stage. The opamp's and bias's figures are those of the block
runs in the clean-clone CI run of commit ac153df (2026-12-21), the cmfb's
those of its block run in the clean-clone CI run of a5e85f2 (2026-12-22).

| block | script          | size (um)     | wiring | matching | row on the extracted block (tt / slow / fast) |
|-------|-----------------|---------------|--------|----------|------------------------------------------------|
| opamp | layout/opamp.tcl | 91.4 x 81.3  | 1542 fF | input pair common-centroid (ABBA) with dummies, M3:M4 interdigitated 1:2 with dummies, halves mirrored | phase_margin 73.2 / 78.5 / 69.8 deg |
| cmfb  | layout/cmfb.tcl  | 51.0 x 20.7  | 194 fF | p and n halves mirrored about the centre, each booster beside its switch with its own n-well, boosted nets above a vss track | cm_phase_margin 92.6 / 95.5 / 99.2 deg |
| bias  | layout/bias.tcl  | 55.2 x 48.4  | 226 fF | MN1 and MN2 common-centroid (B B A B B) with dummies, replica devices together | bias_startup 0.14 / 0 / 0.26 us |

Every drawn device keeps its schematic finger width, or for M6 and M8 of the
opamp a width in the same model bin, because the kit's models are binned by
finger width (design failure 1.18). The wiring column is Magic's total
wiring capacitance.

The planted faults are each a patch that sign-off applies to a copy of the
project. All five were caught in the clean-clone CI run of a5e85f2
(2026-12-22): the two DAC halves on swapped selects (function_typical), the
flip bootstraps switched on from the input bootstraps' net (loop_ugf), one
flip capacitor unit at the boost capacitors' size (model_gain_error), a via
left out of each opamp mirror's gate (lvs, in signoff/opamp.toml) and a vrefn
select taken from one comparator rail (logic_bench). Under the small flip
unit the model reads 4.35%, 4.14% and 4.39% at tt, slow and fast and the
stage 4.39%, 4.17% and 4.41% (clean-clone CI run of ac153df), so the model
follows the netlist and the fault is caught on the model's own row.

.ci/run on a clean clone of a5e85f2, with shared/ beside it, an empty HOME
and CI=true, exited 0 after 79.2 minutes on 8 cores, while a private
schematic run of three jobs shared the machine throughout. The 205 tests
passed; opamp, cmfb and bias each ended SIGNOFF PASS, the layout fault
caught. In signoff/stage.toml 22 of 23 rows passed (spec in 47.9 minutes)
and all four faults were caught (30.9 minutes); cmfb_stress is missed and
listed in signoff/pending, so the stage ended SIGNOFF OPEN. A second
clean-clone run, of 49d10d1 (documents and pending reasons only) with the
machine to itself, exited 0 after 61.7 minutes with the same verdicts (spec
in 38.7 minutes, faults in 22.6 minutes), against 44.0 minutes for d1d4876:
the bootstrapped CMFB's edges lengthen each transfer run to 22 to 23
minutes a corner, so CI now misses its aim of 60 minutes.

The CMFB's switches are now single NMOS with bootstrapped gates (design
failures 1.32 to 1.34), drawn in layout/cmfb.tcl. The rows table at the top of this section is of
ac153df, before that change. The CI run of a5e85f2 (extracted) read
gain_error 0.2426%, 0.4411% and 0.2585%, residue_memory 0.0071, 0.6317 and
0.0096 mV, loop_ugf 117.7, 80.1 and 165.3 MHz, phase_margin 73.7, 78.2 and
68.6 deg, cm_ugf 60.8, 59.7 and 34.1 MHz, cm_startup 5, 7 and 7 periods,
sampler_stress 37.2, 33.4 and 46.8 mV and noise 221.7, 178.0 and 279.8 uVrms
at tt, slow and fast, power 1.934 mW at tt and model_agreement at most
0.094 pp. The output common mode stays within 3.4 mV of vcm over every level
(cm_worst_mv in the transfer bench's log), and the project's goal of 0.5%
gain error on the worst predecessor class is met at every corner.

Every row of the specification is met at every corner on its bench, and
every part of the specification is built. The project's cmfb_stress row is
missed (138, 159 and 142 mV above the rail against 50 mV) and stands in
signoff/pending with its attempts (design failure 1.34). The noise rows are
stretch rows and miss 200 uVrms at tt and fast on the noise bench and at
fast in the model.

## 3. Use

The tools are the ones installed on the chip machine: ngspice, xschem, Magic,
Netgen, KLayout, yosys with read_slang, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), the sky130A PDK
under `$PDK_ROOT` and the project's sign-off command `signoff`. Python 3 needs numpy, scipy, matplotlib,
pillow and pytest (requirements.txt).

Run the transfer bench at the typical corner, which prints the stage's
figures (gain error, input error, power):

    make transfer

Build everything and run the tests (CI runs this, then `signoff run` on every
configuration in signoff/):

    make test

Run the logic's bench and reset test on the RTL and the synthesised netlist,
and the kit's OpenROAD flow on the logic, each printing its figures:

    make logic-bench
    make flow

After a sign-off run of signoff/stage.toml, the model's 4096-level transfer
and noise records (doc/model_records_table.rst and the residue plot), the
datasheet's curves from that run's folders, the schematic run and the
datasheet's tables:

    make model-records
    make datasheet-plots
    make schematic-values
    make datasheet-tables

Run each block's shortest bench at the crossings of process, rail,
temperature and passives (outside CI, about half an hour on 8 cores), which
also writes doc/crossings_table.rst:

    make crossings

Render the leaf schematics to doc/plots/ (needs rsvg-convert, from Debian's
librsvg2-bin), and the three layouts from their GDS (needs KLayout's Python
module, which `$PYTHON_EXE` has on the chip machine):

    make schematic-plots
    make layout-plots PYTHON_EXE=$PYTHON_EXE

`make layouts` runs the three Magic scripts into build/gds/, and `make merged`
extracts them (`signoff extract`) and merges their parallel fingers into the
netlists that the benches simulate (build/merged/).

`signoff` is a tool the project needs and does not contain. Only a run whose
last line reads SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN.

## 4. Documents

| document                 | content |
|--------------------------|---------|
| doc/datasheet.rst        | the stage's datasheet: function, ports, conditions, characteristics, curves, layout, logic, model, port record |
| doc/design_review.rst    | review findings, their fixes and the run that covers each |
| doc/design_failures.rst  | design failures met, with cause and fix |
| doc/crossings.rst        | block benches at the crossing corners, drawn blocks extracted, `make crossings` |
| doc/plots/transfer_tt.png | residue against input at tt, extracted run, transfer bench |
| doc/plots/loop_gain.png, bias_startup.png, threshold_spread.png | datasheet curves from the extracted run, `make datasheet-plots` |
| doc/plots/model_residue_tt.png | model residue over 4096 levels at tt, `make model-records` |
| doc/plots/*_sch.png      | leaf schematics, rendered by `make schematic-plots` |
| doc/plots/*_layout.png   | drawn opamp, CMFB and bias, rendered by `make layout-plots` |

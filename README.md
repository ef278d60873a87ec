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
| cmfb        | xschem/cmfb.sch           | switches of the switched-capacitor CMFB on part of the PMOS output sources |
| cmfb_caps   | xschem/cmfb_caps.sch      | CMFB sense and refresh MIM capacitors |
| comparators | xschem/comparators.sch    | two current-mode comparators on one mirror, high_po threshold ladder |
| sampler     | xschem/sampler.sch        | MIM capacitors, bootstrapped input and flip switches with their sequencing, DAC and reset switches |
| stage_logic | rtl/stage_logic.sv        | DAC selects from the held decision, registered code |
| stage       | spice/stage.spice         | the stage above the leaf cells |
| nextstage   | spice/nextstage.spice     | output load: one more sampler and comparator pair, clocked in antiphase |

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

The table gives each row of the specification, and the project's own rows, at
the three sign-off corners, in two columns a corner.

The schematic (sch) columns come from the schematic netlists with estimated
wire loads, in the `signoff run -j 4 signoff/stage.toml` of 2026-12-21 made
before the layouts, while the crossing run shared the machine. The extracted
(ext) columns come from `signoff run -j 6 signoff/stage.toml` of 2026-12-21 on
the drawn opamp, CMFB and bias, each simulated from Magic's C-only extraction
with its parallel fingers merged, while the sampler, comparators and CMFB
capacitors stay schematic. The threshold rows give mean minus and mean plus
3 sigma over 30 fixed-seed mismatch samples; they simulate the comparators
alone and are the same in both runs.

| row               | limit           | tt sch   | tt ext   | slow sch | slow ext | fast sch | fast ext |
|-------------------|-----------------|----------|----------|----------|----------|----------|----------|
| gain_error        | <= 1.0 %        | 0.234    | 0.243    | 0.567    | 0.624    | 0.246    | 0.252    |
| function_typical  | <= 5 mV         | 0.55     | 0.57     |          |          |          |          |
| function_corners  | <= 5 mV         | 0.55     | 0.57     | 1.32     | 1.47     | 0.61     | 0.64     |
| loop_ugf          | >= 45 MHz       | 115.5    | 107.6    | 94.3     | 83.4     | 151.5    | 143.3    |
| phase_margin      | >= 55 deg       | 76.0     | 74.5     | 79.5     | 78.3     | 72.7     | 70.9     |
| threshold_high    | within +/-80 mV | -30.0 / +28.1 | -30.0 / +28.1 | -26.6 / +24.3 | -26.6 / +24.3 | -35.1 / +33.1 | -35.1 / +33.1 |
| threshold_low     | within +/-80 mV | -22.4 / +20.5 | -22.4 / +20.5 | -20.3 / +19.6 | -20.3 / +19.6 | -26.7 / +23.7 | -26.7 / +23.7 |
| bias_startup      | <= 2 us         | 0.15     | 0.14     | 0        | 0        | 0.27     | 0.26     |
| power             | <= 4 mW         | 1.89     | 1.88     |          |          |          |          |
| cm_phase_margin   | >= 45 deg       | 88.0     | 89.3     | 91.0     | 88.8     | 85.9     | 87.0     |
| bias_phase_margin | >= 45 deg       | 90.8     | 88.3     | 96.5     | 95.2     | 91.4     | 90.0     |
| cm_ugf            | >= 25 MHz       | 84.5     | 73.3     | 45.9     | 39.1     | 82.9     | 73.0     |
| cm_startup        | <= 15 periods   | 2        | 2        | 4        | 6        | 3        | 3        |
| sampler_stress    | <= 50 mV        | 40.3     | 39.9     | 33.4     | 33.4     | 46.9     | 46.8     |
| noise (stretch)   | <= 200 uVrms    | 220      | 211      | 187      | 180      | 269      | 258      |
| model_agreement   | <= 0.3 pp       | not built | not built | not built | not built | not built | not built |

Units are those of the limit column. cm_ugf, cm_startup and sampler_stress
are rows of the project. cm_startup is the number of periods after a 1 us
rail ramp until the output common mode stays within 5 mV of vcm, starting
from empty CMFB capacitors. sampler_stress is the largest gate-source,
gate-drain or drain-source voltage of any sampler device above the corner
rail over the full-scale staircase (from the end of the 16-period prelude,
whose operating point leaves X without a DC path). The noise figure is an
estimate, because ngspice has no periodic noise analysis: the .noise output
of the static amplification circuit from 100 kHz to 10 GHz, referred to the
input by the gain of two, summed in power with the sampled kT/C of 1 pF a
side. The planted faults were caught in both runs.

Each block's shortest bench was also run outside CI at seven crossings of
process, rail, temperature and passives (`make crossings`), where every row
was met on the schematic; doc/crossings.rst gives the figures. The crossings
were not run again on the drawn blocks.

The drawn blocks are listed in the following table. Each has its own
configuration, which holds zero DRC errors in the KLayout deck and Magic's
full rules, an LVS match and one row on the extracted block. Each ended
SIGNOFF PASS in `signoff run -j 2 signoff/NAME.toml` of 2026-12-21, run beside
the extracted stage run, and the row figures below come from those runs.

| block | script          | size (um)     | wiring | matching | row on the extracted block (tt / slow / fast) |
|-------|-----------------|---------------|--------|----------|------------------------------------------------|
| opamp | layout/opamp.tcl | 91.4 x 81.3  | 1542 fF | input pair common-centroid (ABBA) with dummies, M3:M4 interdigitated 1:2 with dummies, halves mirrored | phase_margin 74.7 / 78.5 / 71.2 deg |
| cmfb  | layout/cmfb.tcl  | 10.6 x 17.2  | 50 fF | p and n halves mirrored about the centre, clocks on full-width rails | cm_phase_margin 88.4 / 91.1 / 86.4 deg |
| bias  | layout/bias.tcl  | 55.2 x 48.4  | 226 fF | MN1 and MN2 common-centroid (B B A B B) with dummies, replica devices together | bias_startup 0.14 / 0 / 0.26 us |

Every drawn device keeps its schematic finger width, or for M6 and M8 of the
opamp a width in the same model bin, because the kit's models are binned by
finger width (design failure 1.18). The wiring column is Magic's total
wiring capacitance. The layout fault (tests/faults/mirror_gate_via_missing.patch,
a via left out between each mirror's gate bar and its d1 stub) fails lvs in
signoff/opamp.toml. Pictures of the three cells are in doc/plots/*_layout.png.

.ci/run on a clean clone of a539b4f, alone on 8 cores with an empty HOME,
exited 0 in 29.9 minutes with the same figures: 69 tests passed, the three
block configurations ran one after another in about 13 minutes, and the
stage took 15 minutes for its rows and 5 for its faults. .ci/run now runs the
three block configurations side by side before the stage.

Rows that are not met, and parts of the specification that are not built yet,
are listed in signoff/pending with their reasons.

## 3. Use

The tools are the ones installed on the chip machine: ngspice, xschem, Magic,
Netgen, KLayout, yosys with read_slang, Icarus Verilog, the sky130A PDK under
`$PDK_ROOT` and the project's sign-off command `signoff`. Python 3 needs numpy, scipy, matplotlib,
pillow and pytest (requirements.txt).

Run the transfer bench at the typical corner, which prints the stage's
figures (gain error, input error, power):

    make transfer

Build everything and run the tests (CI runs this, then `signoff run` on every
configuration in signoff/):

    make test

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
| doc/design_review.rst    | review findings, their fixes and the run that covers each |
| doc/design_failures.rst  | design failures met, with cause and fix |
| doc/crossings.rst        | block benches at the crossing corners, schematic, `make crossings` |
| doc/plots/transfer_tt.png | residue against input at tt, schematic, transfer bench |
| doc/plots/*_sch.png      | leaf schematics, rendered by `make schematic-plots` |
| doc/plots/*_layout.png   | drawn opamp, CMFB and bias, rendered by `make layout-plots` |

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
the three sign-off corners.

All figures below come from the schematic netlists (no layout is extracted
yet), in one `signoff run -j 4 signoff/stage.toml` of 2026-12-21 on 8 cores,
made while the crossing run shared the machine. The threshold rows give mean
minus and mean plus 3 sigma over 30 fixed-seed mismatch samples.

| row               | limit            | tt            | slow          | fast          |
|-------------------|------------------|---------------|---------------|---------------|
| gain_error        | <= 1.0 %         | 0.234 %       | 0.567 %       | 0.246 %       |
| function_typical  | <= 5 mV          | 0.55 mV       |               |               |
| function_corners  | <= 5 mV          | 0.55 mV       | 1.32 mV       | 0.61 mV       |
| loop_ugf          | >= 45 MHz        | 115.5 MHz     | 94.3 MHz      | 151.5 MHz     |
| phase_margin      | >= 55 deg        | 76.0 deg      | 79.5 deg      | 72.7 deg      |
| threshold_high    | within +/-80 mV  | -30.0 / +28.1 | -26.6 / +24.3 | -35.1 / +33.1 |
| threshold_low     | within +/-80 mV  | -22.4 / +20.5 | -20.3 / +19.6 | -26.7 / +23.7 |
| bias_startup      | <= 2 us          | 0.15 us       | 0 us          | 0.27 us       |
| power             | <= 4 mW          | 1.89 mW       |               |               |
| cm_phase_margin   | >= 45 deg        | 88.0 deg      | 91.0 deg      | 85.9 deg      |
| bias_phase_margin | >= 45 deg        | 90.8 deg      | 96.5 deg      | 91.4 deg      |
| cm_ugf            | >= 25 MHz        | 84.5 MHz      | 45.9 MHz      | 82.9 MHz      |
| cm_startup        | <= 15 periods    | 2             | 4             | 3             |
| sampler_stress    | <= 50 mV         | 40.3 mV       | 33.4 mV       | 46.9 mV       |
| noise (stretch)   | <= 200 uVrms     | 220 uVrms     | 187 uVrms     | 269 uVrms     |
| model_agreement   | <= 0.3 pp        | not built     | not built     | not built     |

cm_ugf, cm_startup and sampler_stress are rows of the project. cm_startup is
the number of periods after a 1 us rail ramp until the output common mode
stays within 5 mV of vcm, starting from empty CMFB capacitors. sampler_stress
is the largest gate-source, gate-drain or drain-source voltage of any sampler
device above the corner rail over the full-scale staircase (from the end of
the 16-period prelude, whose operating point leaves X without a DC path). The
noise figure is an estimate, because ngspice has no periodic noise analysis:
the .noise output of the static amplification circuit from 100 kHz to 10 GHz,
referred to the input by the gain of two, summed in power with the sampled
kT/C of 1 pF a side. Both planted faults were caught in the same run.

Each block's shortest bench was also run outside CI at seven crossings of
process, rail, temperature and passives (`make crossings`), where every row
was met on the schematic; doc/crossings.rst gives the figures.

The sign-off run took 32 minutes for the specification rows and 6 minutes for
the faults while the crossing run shared the machine. .ci/run on a clean
clone, alone on 8 cores, took 18.5 and 22.2 minutes in two runs (13 and 16
minutes of specification rows, 5 and 6 of faults) and gave the same figures.

Rows that are not met, and parts of the specification that are not built yet,
are listed in signoff/pending with their reasons.

## 3. Use

The tools are the ones installed on the chip machine: ngspice, xschem, yosys
with read_slang, Icarus Verilog, the sky130A PDK under `$PDK_ROOT` and the
project's sign-off command `signoff`. Python 3 needs numpy, scipy, matplotlib,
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
librsvg2-bin):

    make schematic-plots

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

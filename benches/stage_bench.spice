* ==============================================================================
* stage_bench.spice           Bench around the whole stage and its load
* ==============================================================================
* The including deck sets rail_start (the supply at time zero, which ramps to
* vdd in 1 us) and drives node vdiff with the differential input.

.include spice/stage.spice
.include spice/nextstage.spice

.param vcmlevel  = 0.675
.param vcmxlevel = 1.0
.param period    = 50n

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
* The next stage runs from its own source, so the supply current is the
* stage's alone.
vdd      vdd_src   0        pwl(0 {rail_start} 1u {vdd})
rvdd     vdd_src   vdd      0.2
vddload  vddl_src  0        pwl(0 {rail_start} 1u {vdd})
rvddload vddl_src  vddl     0.2
vcm      vcm_src   0        {vcmlevel}
rvcm     vcm_src   vcm      50
vcmx     vcmx_src  0        {vcmxlevel}
rvcmx    vcmx_src  vcmx     50
vrefp    vrefp_src 0        {vcmlevel + 0.25}
rvrefp   vrefp_src vrefp    50
vrefn    vrefn_src 0        {vcmlevel - 0.25}
rvrefn   vrefn_src vrefn    50

* ------------------------------------------------------------------------------
* Two-phase clock through kit buffers
* ------------------------------------------------------------------------------
vph1     ph1_ideal 0 pulse(0 {vdd} 0    100p 100p 22.9n {period})
vph2     ph2_ideal 0 pulse(0 {vdd} 25n  100p 100p 22.9n {period})
xph1a    ph1_ideal 0 0 vdd vdd ph1_mid sky130_fd_sc_hd__inv_2
xph1b    ph1_mid   0 0 vdd vdd ph1     sky130_fd_sc_hd__inv_8
xph2a    ph2_ideal 0 0 vdd vdd ph2_mid sky130_fd_sc_hd__inv_2
xph2b    ph2_mid   0 0 vdd vdd ph2     sky130_fd_sc_hd__inv_8
vrst     rst_n     0 pwl(0 0 60n 0 60.2n {vdd})

* ------------------------------------------------------------------------------
* Input drive
* ------------------------------------------------------------------------------
vcmin    cmin      0        {vcmlevel}
einp     vinp_src  cmin     vdiff 0  0.5
einn     vinn_src  cmin     vdiff 0 -0.5
rinp     vinp_src  vinp     100
rinn     vinn_src  vinn     100

* ------------------------------------------------------------------------------
* Stage and its load
* ------------------------------------------------------------------------------
xdut     vdd 0 vinp vinn vrefp vrefn vcm vcmx ph1 ph2 rst_n voutp voutn
+ code1 code0 stage
xload    vddl 0 voutp voutn vrefp vrefn vcm vcmx ph2 ph1 nextstage
xcode1   code1 0 0 vdd vdd code1_out sky130_fd_sc_hd__inv_1
xcode0   code0 0 0 vdd vdd code0_out sky130_fd_sc_hd__inv_1

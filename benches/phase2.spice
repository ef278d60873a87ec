* ==============================================================================
* phase2.spice                Amplification phase held static, for AC benches
* ==============================================================================
* The decks that include this close or break two pairs of nodes with their own
* sources: the amplifier gates (gate_p, gate_n) against X (xp, xn), and the
* amplifier's cmc against the CMFB output (cmc_fb). Every charge-held node is
* tied through 1 GOhm to a level source that phase2_search.spice sets. The ties
* are noiseless, so .noise sees only the circuit.

.param vcmlevel  = 0.675
.param vcmxlevel = 1.0

* ------------------------------------------------------------------------------
* Bench levels
* ------------------------------------------------------------------------------
vdd      vdd_src   0        {vdd}
rvdd     vdd_src   vdd      0.2
vcm      vcm_src   0        {vcmlevel}
rvcm     vcm_src   vcm      50
vcmx     vcmx_src  0        {vcmxlevel}
rvcmx    vcmx_src  vcmx     50
vrefp    vrefp_src 0        {vcmlevel + 0.25}
rvrefp   vrefp_src vrefp    50
vrefn    vrefn_src 0        {vcmlevel - 0.25}
rvrefn   vrefn_src vrefn    50
vinp     vinp_src  0        {vcmlevel}
rinp     vinp_src  vinp     100
vinn     vinn_src  0        {vcmlevel}
rinn     vinn_src  vinn     100

* ph2 held high, decision D = 0 (half a on q0 high, half b on q1 low). The
* transient values give the search one phase-2 edge to read the boosts from.
vph1     ph1       0        0
vph2     ph2       0        dc {vdd} pwl(0 0 10n 0 10.2n {vdd})
vph1b    ph1b      0        {vdd}
vph2b    ph2b      0        dc 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vsel1    sel1      0        0
vsel0    sel0      0        {vdd}
vselb1   selb1     0        {vdd}
vselb0   selb0     0        0

* ------------------------------------------------------------------------------
* Amplifier, its gate load on X, CMFB, capacitors and the next stage
* ------------------------------------------------------------------------------
* The dummy copy hangs its gates on X so that X keeps the amplifier's gate load
* while the real gates are driven. Its outputs sit on vcm.
xbias    vdd 0 nb_tail pb_src nb_casc pb_casc pb_out bias
xamp     vdd 0 gate_n gate_p voutp voutn cmc nb_tail pb_src nb_casc pb_casc pb_out opamp
xdummy   vdd 0 xn xp dummy_p dummy_n cmc_fb nb_tail pb_src nb_casc pb_casc pb_out opamp
vdummyp  dummy_p vcm_src 0
vdummyn  dummy_n vcm_src 0
xcmfb    vdd 0 voutp voutn cmc_fb vcm pb_out ph1 ph2 ph1b ph2b rpt rpb rnt rnb cmfb
xcmfbc   voutp voutn cmc_fb rpt rpb rnt rnb cmfb_caps
xsamp    vdd 0 vinp vinn xp xn voutp voutn vrefp vrefn vcmx vcm ph1 ph2
+ sel1 sel0 selb1 selb0 sampler
xload    vdd 0 voutp voutn vrefp vrefn vcm vcmx ph2 ph1 nextstage

* ------------------------------------------------------------------------------
* Ties of charge-held nodes
* ------------------------------------------------------------------------------
rtxp     xp               level_xp    1g noisy=0
vtxp     level_xp         0           {vcmxlevel}
rtxn     xn               level_xn    1g noisy=0
vtxn     level_xn         0           {vcmxlevel}
rtcmc    cmc_fb           level_cmc   1g noisy=0
vtcmc    level_cmc        0           1.0
rtflp    xsamp.bt_fl_p    level_flp   1g noisy=0
vtflp    level_flp        0           {vdd + vcmlevel}
rtfln    xsamp.bt_fl_n    level_fln   1g noisy=0
vtfln    level_fln        0           {vdd + vcmlevel}
rtldp    xload.xsamp.bt_in_p level_ldp 1g noisy=0
vtldp    level_ldp        0           {vdd + vcmlevel}
rtldn    xload.xsamp.bt_in_n level_ldn 1g noisy=0
vtldn    level_ldn        0           {vdd + vcmlevel}

* The CMFB's phase-2 boosters hold their capacitors' top plates at the
* reference plus vdd, the level that each reaches in the phase (outputs and
* vcm sit together here).
rtcb5    xcmfb.bt5        level_cb    1g noisy=0
rtcb6    xcmfb.bt6        level_cb    1g noisy=0
rtcb7    xcmfb.bt7        level_cb    1g noisy=0
rtcb8    xcmfb.bt8        level_cb    1g noisy=0
vtcb     level_cb         0           {vdd + vcmlevel}

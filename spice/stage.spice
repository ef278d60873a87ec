* ==============================================================================
* stage.spice                 1.5-bit front MDAC stage, top level
* ==============================================================================
* Leaf cells come from the xschem netlists and the synthesised logic. The
* complementary clocks for the CMFB switches come from kit inverters beside it.

.subckt stage vdd vss vinp vinn vrefp vrefn vcm vcmx ph1 ph2 rst_n voutp voutn
+ code1 code0

* bias
xbias  vdd vss nb_tail pb_src nb_casc pb_casc pb_out bias

* amplifier and its common-mode loop
* Cf of the xp side flips to voutp, so xp drives the inverting input.
xamp   vdd vss xn xp voutp voutn cmc nb_tail pb_src nb_casc pb_casc pb_out opamp
xcmfb  vdd vss voutp voutn cmc vcm pb_out ph1 ph2 ph1b ph2b rpt rpb rnt rnb cmfb
xcmfbc voutp voutn cmc rpt rpb rnt rnb cmfb_caps
xph1b  ph1 vss vss vdd vdd ph1b sky130_fd_sc_hd__inv_2
xph2b  ph2 vss vss vdd vdd ph2b sky130_fd_sc_hd__inv_2

* sub-ADC and decision logic
xcomp  vdd vss vinp vinn vrefp vrefn ph1 q1 q0 qb1 qb0 comparators
xlogic vdd vss ph2 rst_n q1 q0 qb1 qb0 sel1 sel0 selb1 selb0 code1 code0 stage_logic

* switched-capacitor network
xsamp  vdd vss vinp vinn xp xn voutp voutn vrefp vrefn vcmx vcm ph1 ph2
+ sel1 sel0 selb1 selb0 sampler

.ends stage

* cmfb_cmloop.sp: the cmloop bench on the drawn cmfb; the leaves around it stay schematic
* ==============================================================================
* The cmfb is the one listed cell of signoff/cmfb.toml and comes extracted from its
* layout. The other leaves that the bench holds are included here as schematics.
* ==============================================================================
.include build/xschem/bias.spice
.include build/xschem/opamp.spice
.include build/xschem/cmfb_caps.spice
.include build/xschem/sampler.spice
.include build/xschem/comparators.spice
.include build/logic/stage_logic.spice
.include benches/cmloop.sp

* opamp_loop.sp: the loop bench on the drawn opamp; the leaves around it stay schematic
* ==============================================================================
* The opamp is the one listed cell of signoff/opamp.toml and comes extracted from its
* layout. The other leaves that the bench holds are included here as schematics.
* ==============================================================================
.include build/xschem/bias.spice
.include build/xschem/cmfb.spice
.include build/xschem/cmfb_caps.spice
.include build/xschem/sampler.spice
.include build/xschem/comparators.spice
.include build/logic/stage_logic.spice
.include benches/loop.sp

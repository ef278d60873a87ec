* bias_startup.sp: the startup bench on the drawn bias; the leaves around it stay schematic
* ==============================================================================
* The bias is the one listed cell of signoff/bias.toml and comes extracted from its
* layout. The other leaves that the bench holds are included here as schematics.
* ==============================================================================
.include build/xschem/opamp.spice
.include benches/startup.sp

* ==============================================================================
* gainstage_drawn.sp  drawn gain_stage: ratio error with its converter neighbours
* ==============================================================================

.include $ROOT/cells/gain_stage.spice

* The bias, the phase generator and the CDAC load stay schematic, so they come in
* here rather than as cells of the configuration, whose rows must be extracted.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clkgen.spice
.include $ROOT/cells/cdac.spice

.include $ROOT/benches/gainstage.inc
.end

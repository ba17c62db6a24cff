* ==============================================================================
* gainstage.sp  gain_stage: gain and ratio error of the four gains
* ==============================================================================

.include $ROOT/cells/gain_stage.spice

.include $ROOT/benches/gainstage.inc
.end

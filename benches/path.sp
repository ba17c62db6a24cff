Dapra path bench: whole converter at 500 kS/s, DC inputs either side of each boundary
* ==============================================================================
* path.sp  Whole converter, 500 kS/s, twelve DC inputs
* ==============================================================================

.param speed_pin = {vdd}
.include $ROOT/benches/converter.inc

.include $ROOT/benches/path_inputs.inc

* Steps of at most 0.5 ns through every SAR decision window: a longer step
* across a regenerating comparator set a flip-flop with its clock idle
* (doc/failures.md, entries 30 and 33).
.include $ROOT/benches/sar_guards.inc

.control
set wr_vecnames
set wr_singlescale
save xp xn drdy d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vrefp vrefn vcm vvdd#branch vvrefp#branch vvrefn#branch vvcm#branch
tran 2n 28.3u 0 20n
wrdata path.txt v(xp) v(xn) v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(vcm) i(vvcm)
.endc
.end

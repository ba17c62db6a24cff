Dapra monitor bench: whole converter at 100 kS/s, two of the four DC inputs a run
* ==============================================================================
* monitor.sp  Whole converter, 100 kS/s, two DC inputs a run
* ==============================================================================

.param speed_pin = 0
.include $ROOT/benches/converter.inc

* ---- speed pin ---------------------------------------------------------------
Vspeed  speed_s 0 pwl(0 0 1u {speed_pin})

* ---- test inputs, one in each exponent range, both signs --------------------
* group 1 takes E = 0 and E = 1, group 2 takes E = 2 and E = 3
.param x1 = {group == 1 ?  0.030 :  0.180}
.param x2 = {group == 1 ? -0.090 : -0.400}

* ---- differential input ------------------------------------------------------
* frame k samples at 2.1 + 10k us; its input is set 4.9 us earlier, as tracking starts
Vxp xp 0 pwl(0 0 1u {vcm+x1/2} 17.20u {vcm+x1/2} 17.21u {vcm+x2/2})
Vxn xn 0 pwl(0 0 1u {vcm-x1/2} 17.20u {vcm-x1/2} 17.21u {vcm-x2/2})

.control
set wr_vecnames
set wr_singlescale
save xp xn drdy d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vrefp vrefn vcm vvdd#branch vvrefp#branch vvrefn#branch vvcm#branch
tran 2n 28.3u 0 20n
wrdata monitor.txt v(xp) v(xn) v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(vcm) i(vvcm)
.endc
.end

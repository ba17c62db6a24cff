Dapra edges bench: whole converter at overrange inputs and across SPEED changes
* ==============================================================================
* edges.sp  Whole converter, overrange inputs and speed changes
* ==============================================================================

.include $ROOT/benches/converter.inc

* ---- speed pin ---------------------------------------------------------------
* Frames 0 to 8 sample at 2.1 + 2k us at 500 kS/s. SPEED falls 1 ns before the
* clock edge that samples frame 8, and rises inside the SAR of frame 10, the
* second frame at 100 kS/s (30.1 us). dapra/edges.py holds the same two times.
Vspeed  speed_s 0 pwl(0 0 1u {vdd} 18.099u {vdd} 18.1u 0 35.43u 0 35.431u {vdd})

* ---- test inputs, each overrange input followed by 20 mV ---------------------
* x8 is held across both speed changes
.param x1 =  0.60   x2 =  0.020   x3 = -0.60   x4 = -0.020
.param x5 =  0.75   x6 = -0.020   x7 = -0.75   x8 =  0.020

* ---- differential input ------------------------------------------------------
* frame k samples at 2.1 + 2k us; its input is set 0.9 us earlier, as tracking starts
Vxp xp 0 pwl(0 0 1u {vcm+x1/2}
+  5.20u {vcm+x1/2}   5.21u {vcm+x2/2}   7.20u {vcm+x2/2}   7.21u {vcm+x3/2}
+  9.20u {vcm+x3/2}   9.21u {vcm+x4/2}  11.20u {vcm+x4/2}  11.21u {vcm+x5/2}
+ 13.20u {vcm+x5/2}  13.21u {vcm+x6/2}  15.20u {vcm+x6/2}  15.21u {vcm+x7/2}
+ 17.20u {vcm+x7/2}  17.21u {vcm+x8/2})
Vxn xn 0 pwl(0 0 1u {vcm-x1/2}
+  5.20u {vcm-x1/2}   5.21u {vcm-x2/2}   7.20u {vcm-x2/2}   7.21u {vcm-x3/2}
+  9.20u {vcm-x3/2}   9.21u {vcm-x4/2}  11.20u {vcm-x4/2}  11.21u {vcm-x5/2}
+ 13.20u {vcm-x5/2}  13.21u {vcm-x6/2}  15.20u {vcm-x6/2}  15.21u {vcm-x7/2}
+ 17.20u {vcm-x7/2}  17.21u {vcm-x8/2})

.control
set wr_vecnames
set wr_singlescale
save xp xn drdy d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vrefp vrefn vcm vvdd#branch vvrefp#branch vvrefn#branch vvcm#branch
tran 2n 44.2u 0 20n
wrdata edges.txt v(xp) v(xn) v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(vcm) i(vvcm)
.endc
.end

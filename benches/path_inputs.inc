* ==============================================================================
* path_inputs.inc  Speed pin and the twelve DC inputs of path and path_cosim
* ==============================================================================

* ---- speed pin ---------------------------------------------------------------
Vspeed  speed_s 0 pwl(0 0 1u {speed_pin})

* ---- test inputs, 5 mV either side of each exponent boundary -----------------
.param x1  = -0.255   x2  = -0.245   x3  = -0.130   x4  = -0.120
.param x5  = -0.0675  x6  = -0.0575  x7  =  0.0575  x8  =  0.0675
.param x9  =  0.120   x10 =  0.130   x11 =  0.245   x12 =  0.255

* ---- differential input ------------------------------------------------------
* frame k samples at 2.1 + 2k us; its input is set 0.9 us earlier, as tracking starts
Vxp xp 0 pwl(0 0 1u {vcm+x1/2}
+  5.20u {vcm+x1/2}   5.21u {vcm+x2/2}   7.20u {vcm+x2/2}   7.21u {vcm+x3/2}
+  9.20u {vcm+x3/2}   9.21u {vcm+x4/2}  11.20u {vcm+x4/2}  11.21u {vcm+x5/2}
+ 13.20u {vcm+x5/2}  13.21u {vcm+x6/2}  15.20u {vcm+x6/2}  15.21u {vcm+x7/2}
+ 17.20u {vcm+x7/2}  17.21u {vcm+x8/2}  19.20u {vcm+x8/2}  19.21u {vcm+x9/2}
+ 21.20u {vcm+x9/2}  21.21u {vcm+x10/2} 23.20u {vcm+x10/2} 23.21u {vcm+x11/2}
+ 25.20u {vcm+x11/2} 25.21u {vcm+x12/2})
Vxn xn 0 pwl(0 0 1u {vcm-x1/2}
+  5.20u {vcm-x1/2}   5.21u {vcm-x2/2}   7.20u {vcm-x2/2}   7.21u {vcm-x3/2}
+  9.20u {vcm-x3/2}   9.21u {vcm-x4/2}  11.20u {vcm-x4/2}  11.21u {vcm-x5/2}
+ 13.20u {vcm-x5/2}  13.21u {vcm-x6/2}  15.20u {vcm-x6/2}  15.21u {vcm-x7/2}
+ 17.20u {vcm-x7/2}  17.21u {vcm-x8/2}  19.20u {vcm-x8/2}  19.21u {vcm-x9/2}
+ 21.20u {vcm-x9/2}  21.21u {vcm-x10/2} 23.20u {vcm-x10/2} 23.21u {vcm-x11/2}
+ 25.20u {vcm-x11/2} 25.21u {vcm-x12/2})


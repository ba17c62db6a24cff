Dapra monitor bench: whole converter at 100 kS/s, two of the four DC inputs a run
* ==============================================================================
* monitor.sp  Whole converter, 100 kS/s, two DC inputs a run
* ==============================================================================

.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/dapra.spice

* ---- test inputs, one in each exponent range, both signs --------------------
* group 1 takes E = 0 and E = 1, group 2 takes E = 2 and E = 3
.param x1 = {group == 1 ?  0.030 :  0.180}
.param x2 = {group == 1 ? -0.090 : -0.400}

* ---- supply and references, ramped together ---------------------------------
Vvdd    vdd_s   0 pwl(0 0 1u {vdd})
Rvdd    vdd_s   vdd 0.2
Vvrefp  vrefp_s 0 pwl(0 0 1u {vrefp})
Rrefp   vrefp_s vrefp 10
Vvrefn  vrefn_s 0 pwl(0 0 1u {vrefn})
Rrefn   vrefn_s vrefn 10
Vvcm    vcm_s   0 pwl(0 0 1u {vcm})
Rvcm    vcm_s   vcm 10

* ---- clock, reset and speed --------------------------------------------------
* Reset is released in a low half of the clock, away from either edge, and the
* first rising edge at 2.1 us samples frame 0, which is discarded.
Vclk    clk_s   0 pulse(0 {vdd} 1.5u 1n 1n 49n 100n)
Rclk    clk_s   clk 50
Vrst    rst_s   0 pwl(0 0 2.07u 0 2.071u {vdd})
Rrst    rst_s   rst_n 50
Rspeed  speed   0 50

* ---- step guards, bench only ---------------------------------------------------
* Breakpoints every 0.1 ns for 1.6 ns from each clock edge. Without them the
* solver crossed the flip-flops' clock edge in 0.4 ns steps and settled on the
* old state of some of them, so the counter skipped states.
Vgd0    gd0     0 pulse(0 1 1.5000u 0.1n 0.1n 49.8n 100n)
Rgd0    gd0     0 1k
Vgd1    gd1     0 pulse(0 1 1.5002u 0.1n 0.1n 49.8n 100n)
Rgd1    gd1     0 1k
Vgd2    gd2     0 pulse(0 1 1.5004u 0.1n 0.1n 49.8n 100n)
Rgd2    gd2     0 1k
Vgd3    gd3     0 pulse(0 1 1.5006u 0.1n 0.1n 49.8n 100n)
Rgd3    gd3     0 1k
Vgd4    gd4     0 pulse(0 1 1.5008u 0.1n 0.1n 49.8n 100n)
Rgd4    gd4     0 1k
Vgd5    gd5     0 pulse(0 1 1.5010u 0.1n 0.1n 49.8n 100n)
Rgd5    gd5     0 1k
Vgd6    gd6     0 pulse(0 1 1.5012u 0.1n 0.1n 49.8n 100n)
Rgd6    gd6     0 1k
Vgd7    gd7     0 pulse(0 1 1.5014u 0.1n 0.1n 49.8n 100n)
Rgd7    gd7     0 1k

* ---- differential input from 1 kOhm per leg ----------------------------------
* frame k samples at 2.1 + 10k us; its input is set 4.9 us earlier, as tracking starts
Vxp xp 0 pwl(0 0 1u {vcm+x1/2} 17.20u {vcm+x1/2} 17.21u {vcm+x2/2})
Vxn xn 0 pwl(0 0 1u {vcm-x1/2} 17.20u {vcm-x1/2} 17.21u {vcm-x2/2})
Rxp xp vinp 1k
Rxn xn vinn 1k

* ---- converter ---------------------------------------------------------------
XDUT vdd 0 vinp vinn vrefp vrefn vcm clk rst_n speed
+    d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy dapra

* ---- output load: one flip-flop input and a short route each ------------------
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cd4 d4 0 10f
Cd5 d5 0 10f
Cd6 d6 0 10f
Cd7 d7 0 10f
Cd8 d8 0 10f
Cd9 d9 0 10f
Cdrdy drdy 0 10f

* KLU halves the CPU time. The step guards bound the steps at the clock edges,
* so the largest step elsewhere can be 20 ns.
.option method=gear reltol=1e-3 klu
.control
set wr_vecnames
set wr_singlescale
save xp xn drdy d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vrefp vrefn vcm vvdd#branch vvrefp#branch vvrefn#branch vvcm#branch
tran 2n 28.3u 0 20n
wrdata monitor.txt v(xp) v(xn) v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(vcm) i(vvcm)
.endc
.end

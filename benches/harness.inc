* ==============================================================================
* harness.inc  Supply, clock, reset, sources and loads of the whole converter
* ==============================================================================
* Shared by converter.inc (path, monitor, edges) and path_cosim.sp. The deck
* instantiates the converter as XDUT and drives speed_s, xp and xn.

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
Rspeed  speed_s speed 50

* ---- step guards, bench only ---------------------------------------------------
* Breakpoints every 0.2 ns from 0.2 to 1.6 ns after the start of each clock
* edge at the pin, rising and falling (the clock source adds 0 and 1 ns), so the
* buffered clock (CLKL, about 0.5 ns behind the pin) is covered at both edges
* (design review, finding 26). Without guards the solver crossed the flip-flops'
* clock edge in 0.4 ns steps and settled on the old state of some of them, so
* the counter skipped states (doc/failures.md, entry 13).
Vgd0    gd0     0 pulse(0 1 1.5002u 0.2n 0.2n 49.8n 100n)
Rgd0    gd0     0 1k
Vgd1    gd1     0 pulse(0 1 1.5006u 0.2n 0.2n 49.8n 100n)
Rgd1    gd1     0 1k
Vgd2    gd2     0 pulse(0 1 1.5010u 0.2n 0.2n 49.8n 100n)
Rgd2    gd2     0 1k
Vgd3    gd3     0 pulse(0 1 1.5014u 0.2n 0.2n 49.8n 100n)
Rgd3    gd3     0 1k

* ---- input legs, 1 kOhm each ----------------------------------------------------
Rxp     xp      vinp 1k
Rxn     xn      vinn 1k

* ---- output load: one flip-flop input and a short route each ------------------
Cd0   d0   0 10f
Cd1   d1   0 10f
Cd2   d2   0 10f
Cd3   d3   0 10f
Cd4   d4   0 10f
Cd5   d5   0 10f
Cd6   d6   0 10f
Cd7   d7   0 10f
Cd8   d8   0 10f
Cd9   d9   0 10f
Cdrdy drdy 0 10f

* ---- solver ------------------------------------------------------------------
* KLU halves the CPU time. The step guards bound the steps at the clock edges,
* so the largest step elsewhere can be 20 ns. Keep vntol and abstol at their
* defaults (entry 27 of doc/failures.md). Device bypass stays off: with it, a SAR
* flip-flop at ss_cold took the other state in one 1.5 ns step with its clock
* idle, and one word read 7 LSB low (entry 30).
.option method=gear reltol=1e-3 klu bypass=0

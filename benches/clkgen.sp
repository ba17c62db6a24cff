* clkgen edge order over one 500 kS/s frame
* ==============================================================================
* clkgen.sp  Edge order of the clock generator, one 500 kS/s frame
* ==============================================================================

.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/flash.spice

* ---- supply and clock ----------------------------------------------------------

vdd  vdd  0 {vdd}
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50

* ---- enables from flip-flops clocked by CLK -------------------------------------

* Sampling edge at 250 ns (cycle 0), amplify cycles 1 to 10, end at 1350 ns
vdtr dtrs 0 pwl(0 {vdd} 200n {vdd} 201n 0 1300n 0 1301n {vdd})
vdam dams 0 pwl(0 0 300n 0 301n {vdd} 1300n {vdd} 1301n 0)
rdtr dtrs dtr 1k
rdam dams dam 1k
xftr clk dtr  0 0 vdd vdd track sky130_fd_sc_hd__dfxtp_1
xfam clk dam  0 0 vdd vdd amp   sky130_fd_sc_hd__dfxtp_1
xfsa clk dam  0 0 vdd vdd samp  sky130_fd_sc_hd__dfxtp_1

* ---- device under test -------------------------------------------------------

xdut vdd 0 clk track amp samp ph1e ph1 ph2 fclk sars sclk clkgen

* ---- loads: the blocks each phase drives ---------------------------------------

vrp  vrps 0 {vrefp}
vrn  vrns 0 {vrefn}
vcms vcms 0 {vcm}
rrp  vrps vrefp 10
rrn  vrns vrefn 10
rcm  vcms vcm   10
rinp vcm  vinp  1k
rinn vcm  vinn  1k

xbias vdd 0 vdd vbn vbnc vbp vbpc vbcm bias
xgain vdd 0 vinp vinn outp outn vcm vbn vbnc vbp vbpc vbcm ph1e ph1 ph2 vdd vdd vdd gain_stage
xdac  vdd 0 outp outn topp topn vrefp vrefn vcm sars
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
xcmp  vdd 0 topp topn sclk cmp cmpb sar_comp
xflash vdd 0 vinp vinn vrefp vrefn fclk f0 f1 f2 f3 f4 f5 flash

* top-level routes, as in the converter
cwph1e ph1e 0 20f
cwph1  ph1  0 20f
cwph2  ph2  0 20f
cwsars sars 0 20f
cwfclk fclk 0 20f
cwsclk sclk 0 10f

.control
save vdd clk track amp samp ph1e ph1 ph2 fclk sars sclk
tran 0.1n 1460n
let half = 0.5*v(vdd)[0]

* sampling instant
meas tran tph1e_f when v(ph1e)=$&half fall=1 td=200n
meas tran tfclk_r when v(fclk)=$&half rise=1 td=200n
meas tran tph1_f  when v(ph1)=$&half  fall=1 td=200n

* end of amplify
meas tran tsars_f when v(sars)=$&half fall=1 td=1300n
meas tran tph2_f  when v(ph2)=$&half  fall=1 td=1300n
meas tran tph1e_r when v(ph1e)=$&half rise=1 td=1300n
meas tran tph1_r  when v(ph1)=$&half  rise=1 td=1300n

* SCLK may not rise at all between the sampling instant and the fall of SARS
meas tran tsclk_r when v(sclk)=$&half rise=1 td=$&tph1_f

let ph2_after_sars = 1e9*(tph2_f - tsars_f)
let ph1_after_ph2  = 1e9*(min(tph1e_r, tph1_r) - tph2_f)
let fclk_skew      = 1e9*abs(tfclk_r - tph1e_f)
let sclk_after_sars = 1e9*(tsclk_r - tsars_f)
let ph1_after_ph1e = 1e9*(tph1_f - tph1e_f)
echo "ph2_after_sars_ns = $&ph2_after_sars"
echo "ph1_after_ph2_ns = $&ph1_after_ph2"
echo "fclk_skew_ns = $&fclk_skew"
echo "sclk_after_sars_ns = $&sclk_after_sars"
echo "ph1_after_ph1e_ns = $&ph1_after_ph1e"
.endc
.end

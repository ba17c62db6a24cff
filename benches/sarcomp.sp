* sar_comp offset, decision time and power from the CDAC top plates
* ==============================================================================
* sarcomp.sp  sar_comp trip point by binary search
* ==============================================================================

.param x = 0
.param xfirst = 0

* ---- supplies: comparator and load apart, for the comparator's current -------

vdd   vdd   0 {vdd}
vdl   vddl  0 {vdd}

* ---- top plates: 1 pF MIM a side driven through 3 kOhm, common mode VCM ------

* The first cycle decides xfirst, the second x.
vip   inps  0 pwl(0 {vcm + xfirst/2} 100n {vcm + xfirst/2} 101n {vcm + x/2})
vin   inns  0 pwl(0 {vcm - xfirst/2} 100n {vcm - xfirst/2} 101n {vcm - x/2})
rip   inps  inp 3k
rin   inns  inn 3k
xctp  inp   0   sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xctn  inn   0   sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* ---- SCLK: high from 50 ns in each 100 ns cycle, 1 ns edges through 50 Ohm ----

vclk  clks  0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk  clks  clk 50

* ---- device under test and its load ---------------------------------------------

xdut  vdd 0 inp inn clk outp outn sar_comp
xld   0 outp vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1

.control
save vdd outp clk vdd#branch
let half = 0.9
let low = -0.02
let high = 0.02
let step = 0

* trip point: each step decides once from reset, OUTP high means x above it
while step < 13
  let mid = 0.5*(low + high)
  alterparam x = $&mid
  alterparam xfirst = $&mid
  reset
  tran 0.2n 99n
  meas tran vdec find v(outp) at=98n
  if vdec > half
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let xtrip = 0.5*(low + high)
let offset = 1e3*xtrip
let offset_abs = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"

* decision time: 1.2 mV below the trip point, then 1.2 mV above it
let xbelow = xtrip - 0.0012
let xabove = xtrip + 0.0012
alterparam xfirst = $&xbelow
alterparam x = $&xabove
reset
tran 0.1n 200n
meas tran tclk when v(clk)=0.9 rise=2
meas tran tout when v(outp)=0.9 rise=1 td=100n
meas tran vheld find v(outp) at=149n
meas tran qcycle integ vdd#branch from=0 to=200n
meas tran vsup find v(vdd) at=10n
let resolve = 1e9*(tout - tclk)
let held = vheld
let power = -1e6*vsup*qcycle/200n
echo "resolve_ns = $&resolve"
echo "held_low_v = $&held"
echo "power_uw = $&power"
.endc
.end

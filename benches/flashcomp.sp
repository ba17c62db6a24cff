* flash_comp offset at the 0.125 V threshold
* ==============================================================================
* flashcomp.sp  flash_comp threshold error by binary search
* ==============================================================================

.param xin = 0.125

* ---- supply, references, ladder --------------------------------------------------

vdd   vdd   0 {vdd}
vrp   refps 0 {vrefp}
vrn   refns 0 {vrefn}
rrp   refps vrefp 10
rrn   refns vrefn 10
xlad  vrefp vrefn t2p t2n t4p t4n t8p t8n 0 ladder

* ---- input through 1 kOhm a leg ---------------------------------------------------

vip   inps  0 {vcm + xin/2}
vin   inns  0 {vcm - xin/2}
rip   inps  inp 1k
rin   inns  inn 1k

* ---- clock: FCLK at 10 MHz, 1 ns edges through 50 Ohm ----------------------------

vclk  clks  0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk  clks  clk 50

* ---- device under test and its load ---------------------------------------------

xdut  vdd 0 inp inn t4p t4n clk outp outn flash_comp
xld   0 outp vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.control
save vdd outp t4p t4n xdut.xn
let half = 0.9
let low = -0.03
let high = 0.03
let step = 0
* Each step fires once from reset; OUTP high means x was above the trip point.
while step < 13
  let mid = 0.5*(low + high)
  let xv = 0.125 + mid
  alterparam xin = $&xv
  reset
  tran 0.2n 70n
  meas tran vdec find v(outp) at=68n
  meas tran vtapp find v(t4p) at=19n
  meas tran vtapn find v(t4n) at=19n
  let vtap = vtapp - vtapn
  if vdec > half
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let xtrip = 0.125 + 0.5*(low + high)
let offset = 1e3*(xtrip - vtap)
let threshold = 1e3*vtap
echo "offset_mv = $&offset"
echo "threshold_mv = $&threshold"

* decision time 1 mV above the trip point
let xv = xtrip + 0.001
alterparam xin = $&xv
reset
tran 0.2n 70n
meas tran tdecide when v(xdut.xn)=0.9 fall=1 td=20n
let resolve = 1e9*(tdecide - 20.5e-9)
echo "resolve_ns = $&resolve"
.endc
.end

* flash_comp offset and common-mode shift at the 0.125 V threshold
* ==============================================================================
* flashcomp.sp  flash_comp threshold error by binary search
* ==============================================================================

.param xin = 0.125
.param xcm = 0

* ---- supply, references, ladder --------------------------------------------------

vdd   vdd   0 {vdd}
vrp   refps 0 {vrefp}
vrn   refns 0 {vrefn}
rrp   refps vrefp 10
rrn   refns vrefn 10
xlad  vrefp vrefn t2p t2n t4p t4n t8p t8n 0 ladder

* ---- input through 1 kOhm a leg ---------------------------------------------------

vip   inps  0 {vcm + xcm + xin/2}
vin   inns  0 {vcm + xcm - xin/2}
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

* The trip point is found with the pins at the taps' common mode, then with the
* pins 20 mV above and below it.
let shift = vector(3)
let shift[0] = 0
let shift[1] = 0.02
let shift[2] = -0.02
let trip = vector(3)
let j = 0
while j < 3
  let cmv = shift[j]
  alterparam xcm = $&cmv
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
  let trip[j] = 0.125 + 0.5*(low + high)
  let j = j + 1
end
let xtrip = trip[0]
let offset = 1e3*(xtrip - vtap)
let threshold = 1e3*vtap
let cm_up = 1e3*(trip[1] - trip[0])
let cm_down = 1e3*(trip[2] - trip[0])
let cm_shift = abs(cm_up)
if abs(cm_down) > cm_shift
  let cm_shift = abs(cm_down)
end
echo "offset_mv = $&offset"
echo "threshold_mv = $&threshold"
echo "cm_up_mv = $&cm_up"
echo "cm_down_mv = $&cm_down"
echo "cm_shift_mv = $&cm_shift"

* decision time 1 mV above the trip point
alterparam xcm = 0
let xv = xtrip + 0.001
alterparam xin = $&xv
reset
tran 0.2n 70n
meas tran tdecide when v(xdut.xn)=0.9 fall=1 td=20n
let resolve = 1e9*(tdecide - 20.5e-9)
echo "resolve_ns = $&resolve"
.endc
.end

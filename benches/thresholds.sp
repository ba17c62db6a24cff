Dapra thresholds bench: the six flash thresholds in situ, by bisection
* ==============================================================================
* thresholds.sp  Flash thresholds at the pins, as the converter drives them
* ==============================================================================

.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/flash.spice

.param xin = 0

* ---- supply and references -----------------------------------------------------
* The bias comes up in the operating point, where its start-up leg rules out the
* zero-current state. The pins carry the converter's own 10 pF decoupling.
VDD   vdd   0     {vdd}
VSPD  spds  0     {speed*vdd}
RSPD  spds  spd   50
VRP   vrpi  0     {vrefp}
VRN   vrni  0     {vrefn}
VCMS  vcmi  0     {vcm}
RRP   vrpi  vrefp 10
RRN   vrni  vrefn 10
RCM   vcmi  vcm   10
XCDRP vrefp 0     sky130_fd_pr__cap_mim_m3_1 W=50 L=100
XCDRN vrefn 0     sky130_fd_pr__cap_mim_m3_1 W=50 L=100
XCDCM vcm   0     sky130_fd_pr__cap_mim_m3_1 W=50 L=100

* ---- clock and enables, 1 ns edges through 50 Ohm ----------------------------------
* Track is held from the operating point, so the stage and the pins have settled
* on the DC input as after a whole track phase. TRACK falls 0.3 ns after the
* clock edge at 5 ns, as from the sequencer's flip-flop, and the exponent latch
* reads the flash at the falling clock edge, 50 ns later.
VCLK  clkd  0     pulse(0 {vdd} 5n 1n 1n 49n 100n)
RCLK  clkd  clk   50
VTRK  trkd  0     pwl(0 {vdd} 5.3n {vdd} 6.3n 0)
RTRK  trkd  track 50
RAMP  0     amp   50
RSMP  0     samp  50
RFB   0     fb    50

* ---- differential input from 1 kOhm per leg --------------------------------------
VXP   xp    vcmi  {xin/2}
VXN   xn    vcmi  {-xin/2}
RINP  xp    vinp  1k
RINN  xn    vinn  1k

* ---- blocks ----------------------------------------------------------------------
XBIAS vdd 0 spd vbn vbnc vbp vbpc vbcm bias
XCLK  vdd 0 clk track amp samp ph1e ph1 ph2 fclk sars sclk clkgen
XGS   vdd 0 vinp vinn goutp goutn vcm vbn vbnc vbp vbpc vbcm ph1e ph1 ph2 fb fb fb gain_stage
XDAC  vdd 0 goutp goutn topp topn vrefp vrefn vcm sars
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
XCMP  vdd 0 topp topn sclk cmp cmpb sar_comp
XFL   vdd 0 vinp vinn vrefp vrefn fclk f0 f1 f2 f3 f4 f5 flash

* ---- flash outputs into the exponent latch -----------------------------------------
* One inverter stands for each latch input and its route. The flip-flops
* themselves took 40% of the run time and load the outputs no more.
XL0   f0 0 0 vdd vdd q0 sky130_fd_sc_hd__inv_1
XL1   f1 0 0 vdd vdd q1 sky130_fd_sc_hd__inv_1
XL2   f2 0 0 vdd vdd q2 sky130_fd_sc_hd__inv_1
XL3   f3 0 0 vdd vdd q3 sky130_fd_sc_hd__inv_1
XL4   f4 0 0 vdd vdd q4 sky130_fd_sc_hd__inv_1
XL5   f5 0 0 vdd vdd q5 sky130_fd_sc_hd__inv_1
Cf0   f0 0 5f
Cf1   f1 0 5f
Cf2   f2 0 5f
Cf3   f3 0 5f
Cf4   f4 0 5f
Cf5   f5 0 5f

* ---- top-level routes, as in the converter -----------------------------------------
CwGP  goutp 0 15f
CwGN  goutn 0 15f
CwTP  topp  0 5f
CwTN  topn  0 5f
CwFK  fclk  0 20f
CwSR  sars  0 20f
CwSK  sclk  0 10f
CwPE  ph1e  0 20f
CwP1  ph1   0 20f
CwP2  ph2   0 20f

.option method=gear klu

.control
save vdd vinp vinn f0 f1 f2 f3 f4 f5
let tedge = 5n
let tread = 54n

* Comparators 0 to 2 fire above +1/8, +1/4 and +1/2 of full scale, 3 to 5 below
* the negative thresholds. Each search starts at the nominal threshold, steps
* outward or inward by 1, 2, 4 ... mV until the decision changes, and then
* halves the bracket down to 0.25 mV.
let nominal = vector(6)
let nominal[0] = 0.0625
let nominal[1] = 0.125
let nominal[2] = 0.25
let nominal[3] = -0.0625
let nominal[4] = -0.125
let nominal[5] = -0.25
let found = vector(6)
let kickdm = 0
let kickcm = 0
let runs = 0

let k = 0
while k < 6
  let t = abs(nominal[k])
  let sign = nominal[k]/t
  let low = -1
  let high = -1
  let x = t
  let step = 1m
  let count = 0
  let searching = 1
  while searching > 0
    let xv = sign*x
    alterparam xin = $&xv
    reset
    tran 0.1n 55n 0 1n
    let runs = runs + 1
    let count = count + 1
    let half = 0.5*v(vdd)[0]
    meas tran d0 find v(f0) at=$&tread
    meas tran d1 find v(f1) at=$&tread
    meas tran d2 find v(f2) at=$&tread
    meas tran d3 find v(f3) at=$&tread
    meas tran d4 find v(f4) at=$&tread
    meas tran d5 find v(f5) at=$&tread
    let decision = vector(6)
    let decision[0] = d0
    let decision[1] = d1
    let decision[2] = d2
    let decision[3] = d3
    let decision[4] = d4
    let decision[5] = d5

*   pins against their level before the edge, over 20 ns of decision
    let vd = v(vinp) - v(vinn)
    let vc = 0.5*(v(vinp) + v(vinn))
    meas tran vd0 find vd at=$&tedge
    meas tran vc0 find vc at=$&tedge
    meas tran vdmax max vd from=5n to=25n
    meas tran vdmin min vd from=5n to=25n
    meas tran vcmax max vc from=5n to=25n
    meas tran vcmin min vc from=5n to=25n
    let dm = 1e3*abs(vdmin - vd0)
    if vdmax - vd0 > vd0 - vdmin
      let dm = 1e3*abs(vdmax - vd0)
    end
    let cm = 1e3*abs(vcmin - vc0)
    if vcmax - vc0 > vc0 - vcmin
      let cm = 1e3*abs(vcmax - vc0)
    end

    if decision[k] > half
      let high = x
    else
      let low = x
    end
    if low < 0
      let x = high - step
      let step = 2*step
      if x < 0
        let x = 0
      end
    else
      if high < 0
        let x = low + step
        let step = 2*step
      else
        if high - low > 0.25m
          let x = 0.5*(low + high)
        else
          let searching = 0
        end
      end
    end
    if count > 30
      let searching = 0
    end
  end
  if dm > kickdm
    let kickdm = dm
  end
  if cm > kickcm
    let kickcm = cm
  end
  let found[k] = sign*0.5*(low + high)
  let k = k + 1
end

let err = 1e3*(found - nominal)
let thr_p2_err_mv = err[2]
let thr_p4_err_mv = err[1]
let thr_p8_err_mv = err[0]
let thr_n2_err_mv = err[5]
let thr_n4_err_mv = err[4]
let thr_n8_err_mv = err[3]
let thr_err_max_mv = vecmax(abs(err))
print found
echo "thr_p2_err_mv = $&thr_p2_err_mv"
echo "thr_p4_err_mv = $&thr_p4_err_mv"
echo "thr_p8_err_mv = $&thr_p8_err_mv"
echo "thr_n2_err_mv = $&thr_n2_err_mv"
echo "thr_n4_err_mv = $&thr_n4_err_mv"
echo "thr_n8_err_mv = $&thr_n8_err_mv"
echo "thr_err_max_mv = $&thr_err_max_mv"
echo "kick_dm_mv = $&kickdm"
echo "kick_cm_mv = $&kickcm"
echo "runs = $&runs"
.endc
.end

* ==============================================================================
* track.sp  gain_stage in held track: sample lag and reset common mode
* ==============================================================================

.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/flash.spice

* ---- timing -------------------------------------------------------------------
* Held track from the start, with CMC released from the upper rail, then a
* full-scale sine from tsine. The lag is read over the second period of the sine.
.param fin    = {50k + 200k*speed}
.param period = {1/fin}
.param tsine  = 6u
.param tstop  = {tsine + 1.75*period}

* ---- supplies and references ----------------------------------------------------
* The supply is up from the start so that only CMC starts away from its level.
* The bias comes up in the operating point, where its start-up leg rules out the
* zero-current state.
VDD   vdd   0     {vdd}
VSPD  spd   0     {speed*vdd}
VRP   vrpi  0     {vrefp}
VRN   vrni  0     {vrefn}
VCMS  vcmi  0     {vcm}
RRP   vrpi  vrefp 10
RRN   vrni  vrefn 10
RCM   vcmi  vcm   10

* ---- phases held in track, 50 Ohm drivers ----------------------------------------
VPE   ph1ed 0     {vdd}
VP1   ph1d  0     {vdd}
RPE   ph1ed ph1e  50
RP1   ph1d  ph1   50
RP2   0     ph2   50
RSRS  0     sars  50
RFB   0     fb    50

* ---- input: 1 V pp differential from 1 kOhm per leg --------------------------------
VSP   srcp  vcmi  sin(0  0.25 {fin} {tsine})
VSN   srcn  vcmi  sin(0 -0.25 {fin} {tsine})
RINP  srcp  vinp  1k
RINN  srcn  vinn  1k

* ---- blocks --------------------------------------------------------------------------
XBIAS vdd 0 spd vbn vbnc vbp vbpc vbcm bias
XGAIN vdd 0 vinp vinn outp outn vcm vbn vbnc vbp vbpc vbcm ph1e ph1 ph2 fb fb fb gain_stage
XDAC  vdd 0 outp outn topp topn vrefp vrefn vcm sars
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* the flash shares the input pins and waits in reset
RFCK  0     fclk  50
XFL   vdd 0 vinp vinn vrefp vrefn fclk f0 f1 f2 f3 f4 f5 flash

* ---- held reset: CMC starts at the upper rail ----------------------------------------
.ic v(xgain.cmc) = {vdd}

.tran 1n {tstop} 0 4n
.save v(vdd) i(VDD) v(vcm) v(srcp) v(srcn) v(vinp) v(vinn) v(outp) v(outn) v(xgain.cmc) v(xgain.sump) v(xgain.sumn)
+ v(xgain.xcore.b0p) v(xgain.xcore.b1p) v(xgain.xcore.b2p) v(xgain.xcore.b3p)
+ v(xgain.xcore.b0n) v(xgain.xcore.b1n) v(xgain.xcore.b2n) v(xgain.xcore.b3n)

.control
run

* reset case: output common mode after 5 us of held track
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran i_start find i(VDD) at = 0
meas tran cm_1us find ocm at = 1u
meas tran cm_5us find ocm at = 5u
let reset_cm = abs(cm_5us) * 1000
let k = 0
let settled = 0
while time[k] < 5u
  if abs(ocm[k]) > 20m
    let settled = time[k] * 1e6
  end
  let k = k + 1
end
let supply_ua = -i_start * 1e6
echo "held track: supply current $&supply_ua uA at the start, output common mode from VCM $&cm_1us V at 1 us and $&cm_5us V at 5 us, last outside 20 mV at $&settled us"

* Charge on the sampling capacitors, unit-weighted, against the input pins,
* which the flash compares directly. The source leads the pins by the 1 kOhm
* legs' own RC, which delays the flash and the sample alike.
let source = v(vinp) - v(vinn)
let generator = v(srcp) - v(srcn)
let bottom_p = (v(xgain.xcore.b0p) + v(xgain.xcore.b1p) + 2*v(xgain.xcore.b2p) + 4*v(xgain.xcore.b3p))/8
let bottom_n = (v(xgain.xcore.b0n) + v(xgain.xcore.b1n) + 2*v(xgain.xcore.b2n) + 4*v(xgain.xcore.b3n))/8
let stored = (bottom_p - v(xgain.sump)) - (bottom_n - v(xgain.sumn))

* rising and falling zero crossings of the second period; their mean cancels an offset
let tend = time[length(time)-1]
let from = 6u + 0.5*(tend - 6u)
meas tran src_rise when source = 0 rise = 1 td = $&from
meas tran cap_rise when stored = 0 rise = 1 td = $&from
meas tran src_fall when source = 0 fall = 1 td = $&from
meas tran cap_fall when stored = 0 fall = 1 td = $&from
let bottom = bottom_p - bottom_n
meas tran bot_rise when bottom = 0 rise = 1 td = $&from
meas tran bot_fall when bottom = 0 fall = 1 td = $&from
meas tran gen_rise when generator = 0 rise = 1 td = $&from
meas tran gen_fall when generator = 0 fall = 1 td = $&from
meas tran amp_src max source from = $&from to = $&tend
meas tran amp_cap max stored from = $&from to = $&tend
let lag_rise = (cap_rise - src_rise) * 1e9
let lag_fall = (cap_fall - src_fall) * 1e9
let lag = (lag_rise + lag_fall) / 2
let pin_lag = (src_rise - gen_rise + src_fall - gen_fall) * 0.5e9
echo "sample lag: $&lag_rise ns at the rising crossing, $&lag_fall ns at the falling; amplitude $&amp_cap V of $&amp_src V"
let bottom_lag = (bot_rise - src_rise + bot_fall - src_fall) * 0.5e9
echo "of which the bottom plates lag the pins by $&bottom_lag ns and the summing nodes add the rest"
echo "source_lag_ns = $&pin_lag"

echo "reset_cm_offset_mv = $&reset_cm"
echo "lag_ns = $&lag"
.endc
.end

* ==============================================================================
* startup.sp  bias start-up after a supply ramp of {ramp_us} us
* ==============================================================================

* ---- supply ramp ------------------------------------------------------------------
.param tramp = {ramp_us*1u}
.param tstop = {ramp_us*1u + 40u}
VDD   vdd   0  pwl(0 0 {tramp} {vdd})
VCMS  vcmi  0  pwl(0 0 {tramp} {vcm})
RCM   vcmi  vcm 10

* ---- bias with the OTA as its load -------------------------------------------------
XBIAS vdd 0 vdd vbn vbnc vbp vbpc vbcm bias
XOTA  vdd 0 vcm vcm outp outn vbn vbn vbnc vbp vbpc ota_fc

* replica of the OTA tail, the current that is judged
VTAIL vdd tail 0
XREP  tail vbn 0 0 sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24 AD=6.96 AS=6.96 PD=48.58 PS=48.58

.tran 20n {tstop}
.save v(vdd) i(VTAIL)

.control
run
let itail = i(VTAIL)
let supply = v(vdd)
let npts = length(itail)
let ifinal = itail[npts-1]
let tend = time[npts-1]
let vfinal = supply[npts-1]

* time the supply reaches 90 %
let k = 0
while supply[k] < 0.9*vfinal
  let k = k + 1
end
let t90 = time[k]

* last time the current lies outside 5 % of its final value
let tlast = t90
let k = npts - 1
while k > 0
  if abs(itail[k] - ifinal) > 0.05*abs(ifinal)
    let tlast = time[k]
    break
  end
  let k = k - 1
end

* A bias that never starts counts as unsettled for the whole run. A dead core
* can still leak about 2 uA into the mirror, so the bar is a tenth of the
* 94 uA tail and not zero.
if abs(ifinal) < 10e-6
  let tlast = tend
end
let settle = (tlast - t90) * 1e6
if settle < 0
  let settle = 0
end
let ifinal_ua = ifinal * 1e6
echo "tail_final_ua = $&ifinal_ua"
echo "settle_us = $&settle"
.endc
.end

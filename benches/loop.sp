* ==============================================================================
* loop.sp  Differential and common-mode loop gain of the gain stage
* ==============================================================================

* ---- supplies, references and phases ------------------------------------------------
.param tamp = 3u
.param tstop = 5u
VDD   vdd   0     pwl(0 0 1u {vdd})
VSPD  spd   0     pwl(0 0 1u {speed*vdd})
VRP   vrpi  0     {vrefp}
VRN   vrni  0     {vrefn}
VCMS  vcmi  0     {vcm}
RRP   vrpi  vrefp 10
RRN   vrni  vrefn 10
RCM   vcmi  vcm   10
* track until tamp, then amplify at gain 1; the state is chosen by stopping the run
VPE   ph1ed 0     pwl(0 0 1u {vdd} {tamp} {vdd} {tamp+1n} 0)
VP1   ph1d  0     pwl(0 0 1u {vdd} {tamp+2n} {vdd} {tamp+3n} 0)
VP2   ph2d  0     pwl(0 0 {tamp+100n} 0 {tamp+101n} {vdd})
VSRS  sarsd 0     pwl(0 0 {tamp+100n} 0 {tamp+101n} {vdd})
VFB   fbd   0     pwl(0 0 1u {vdd})
RPE   ph1ed ph1e  50
RP1   ph1d  ph1   50
RP2   ph2d  ph2   50
RSRS  sarsd sars  50
RFB   fbd   fb    50

* ---- input at VCM from 1 kOhm per leg -------------------------------------------------
RINP  vcm   vinp  1k
RINN  vcm   vinn  1k

* ---- blocks, the loops broken at the OTA inputs ---------------------------------------
XBIAS vdd 0 spd vbn vbnc vbp vbpc vbcm bias
XOTA  vdd 0 bn bp outp outn bc vbn vbnc vbp vbpc ota_fc
XCORE vdd 0 vinp vinn sump sumn outp outn vcm cmc vbcm ph1e ph1 ph2 fb fb fb gs_core
XDAC  vdd 0 outp outn topp topn vrefp vrefn vcm sars
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* voltage and current injection for the two runs of Middlebrook's method
VBRP  bp    sump  dc 0 ac 0
VBRN  bn    sumn  dc 0 ac 0
VBRC  bc    cmc   dc 0 ac 0
IINP  0     bp    dc 0 ac 0
IINN  0     bn    dc 0 ac 0
IINC  0     bc    dc 0 ac 0

* ---- bench-only DC holds --------------------------------------------------------------
* The capacitive loops have no DC path, so the summing nodes and CMC are held at the
* settled transient values through inductors that are open in the AC run. The series
* resistors keep the holds out of the transient.
VHP   hp    0     0.9
VHN   hn    0     0.9
VHC   hc    0     0.6
RHP   sump  hp1   1e12
RHN   sumn  hn1   1e12
RHC   cmc   hc1   1e12
LHP   hp1   hp    1e9
LHN   hn1   hn    1e9
LHC   hc1   hc    1e9

.save v(outp) v(outn) v(sump) v(sumn) v(cmc) v(bp) v(bn) v(bc) i(VBRP) i(VBRN) i(VBRC)

.control
let pm_min = 1000
let cmpm_min = 1000
let cmoff_max = 0
let sat_min = 1000
let vcm0 = 0

foreach state track amplify
  reset
  alter RHP = 1e12
  alter RHN = 1e12
  alter RHC = 1e12
  if $state = track
    tran 1n 2.9u
  else
    tran 1n 5u
  end
  let npts = length(v(outp))
  let vop = v(outp)[npts-1]
  let von = v(outn)[npts-1]
  let vsp = v(sump)[npts-1]
  let vsn = v(sumn)[npts-1]
  let vcc = v(cmc)[npts-1]
  let vref = v(vcm)[npts-1]
  let cmoff = abs((vop + von)/2 - vref) * 1000
  echo "$state: outp $&vop outn $&von sump $&vsp sumn $&vsn cmc $&vcc cm offset $&cmoff mV"
  if cmoff > cmoff_max
    let cmoff_max = cmoff
  end

  * hold the settled state: phases static, nodes held
  if $state = track
    alter VPE dc = $&vref
  end
  alter VHP dc = $&vsp
  alter VHN dc = $&vsn
  alter VHC dc = $&vcc
  alter RHP = 1m
  alter RHN = 1m
  alter RHC = 1m

  * differential loop: voltage run, then current run
  alter @VBRP[acmag] = 0.5
  alter @VBRN[acmag] = 0.5
  alter @VBRN[acphase] = 180
  ac dec 20 1k 1g
  let tv = -(v(sump) - v(sumn)) / (v(bp) - v(bn))
  let tvd = tv
  alter @VBRP[acmag] = 0
  alter @VBRN[acmag] = 0
  alter @IINP[acmag] = 0.5
  alter @IINN[acmag] = 0.5
  alter @IINN[acphase] = 180
  ac dec 20 1k 1g
  let iab = i(VBRP) - i(VBRN)
  let ti = iab / (1 - iab)
  let tdm = (ac1.tvd * ti - 1) / (ac1.tvd + ti + 2)
  alter @IINP[acmag] = 0
  alter @IINN[acmag] = 0
  let mag = db(tdm)
  let ph = cph(tdm) * 180 / pi
  meas ac fu_dm when mag = 0 fall = 1
  meas ac ph_dm find ph at = fu_dm
  let pm = 180 + ph_dm
  echo "$state: differential unity gain $&fu_dm Hz, margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
  end

  * common-mode loop
  alter @VBRC[acmag] = 1
  ac dec 20 1k 1g
  let tvc = -v(cmc) / v(bc)
  alter @VBRC[acmag] = 0
  alter @IINC[acmag] = 1
  ac dec 20 1k 1g
  let iabc = i(VBRC)
  let tic = iabc / (1 - iabc)
  let tcm = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
  alter @IINC[acmag] = 0
  let magc = db(tcm)
  let phc = cph(tcm) * 180 / pi
  meas ac fu_cm when magc = 0 fall = 1
  meas ac ph_cm find phc at = fu_cm
  let cmpm = 180 + ph_cm
  echo "$state: common-mode unity gain $&fu_cm Hz, margin $&cmpm deg"
  if cmpm < cmpm_min
    let cmpm_min = cmpm
  end

  * saturation margin of the OTA at the held point
  op
  foreach d xm5 xm8 xm9 xm10 xm11 xm12 xm13
    let m = (@m.xota.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.xota.{$d}.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
    if m < sat_min
      let sat_min = m
    end
  end
  foreach d xm1 xm2
    let m = (@m.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
    if m < sat_min
      let sat_min = m
    end
  end
  foreach d xm3 xm4 xm6 xm7
    let m = (abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
    if m < sat_min
      let sat_min = m
    end
  end
  echo "$state: least saturation margin so far $&sat_min mV"
  destroy all
end

echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cmpm_min"
echo "cm_offset_mv = $&cmoff_max"
echo "sat_margin_mv = $&sat_min"
.endc
.end

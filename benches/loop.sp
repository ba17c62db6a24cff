Dapra loop bench: differential and common-mode loop gain of the gain stage
* ==============================================================================
* loop.sp  Differential and common-mode loop gain of the gain stage
* ==============================================================================
* Run by dapra/loop_bench.py, which writes gain_stage_cut: the netlist's
* gain_stage with the gates of the OTA's input pair on GATEP and GATEN and the
* gates of its CMC sinks on GATEC, and SUMP, SUMN and CMC brought out.

.include $ROOT/cells/flash.spice

* ---- supplies, references and phases --------------------------------------------
* Each source carries a DC value for the operating points of the AC runs and a PWL
* for the transient. The transient tracks until ttrk and then amplifies at gain 1.
* The monitor mode gets 4 us more, as its cascode bias lines charge at one fifth
* of the current after the 1 us supply ramp.
.param ttrk = {4u + 4u*(1-speed)}
.param tend = {ttrk + 2u}
.csparam tend_s = {tend}
.csparam trk_at = {ttrk - 10n}
VDD   vdd   0     dc {vdd} pwl(0 0 1u {vdd})
VSPD  spd   0     dc {speed*vdd} pwl(0 0 1u {speed*vdd})
VRP   vrpi  0     {vrefp}
VRN   vrni  0     {vrefn}
VCMS  vcmi  0     {vcm}
RRP   vrpi  vrefp 10
RRN   vrni  vrefn 10
RCM   vcmi  vcm   10
XCDRP vrefp 0     sky130_fd_pr__cap_mim_m3_1 W=50 L=100
XCDRN vrefn 0     sky130_fd_pr__cap_mim_m3_1 W=50 L=100
XCDCM vcm   0     sky130_fd_pr__cap_mim_m3_1 W=50 L=100
VPE   ph1ed 0     dc {vdd} pwl(0 0 1u {vdd} {ttrk} {vdd} {ttrk+1n} 0)
VP1   ph1d  0     dc {vdd} pwl(0 0 1u {vdd} {ttrk+2n} {vdd} {ttrk+3n} 0)
VP2   ph2d  0     dc 0 pwl(0 0 {ttrk+100n} 0 {ttrk+101n} {vdd})
VSRS  sarsd 0     dc 0 pwl(0 0 {ttrk+100n} 0 {ttrk+101n} {vdd})
VFB   fbd   0     dc {vdd} pwl(0 0 1u {vdd})
RPE   ph1ed ph1e  50
RP1   ph1d  ph1   50
RP2   ph2d  ph2   50
RSRS  sarsd sars  50
RFB   fbd   fb    50
RFCK  0     fclk  50
RSCK  0     sclk  50

* ---- input at VCM from 1 kOhm per leg -----------------------------------------------
RINP  vcm   vinp  1k
RINN  vcm   vinn  1k

* ---- blocks, both loops broken inside the gain stage ----------------------------------
* The flash waits in reset on the input pins and the SAR comparator on the CDAC.
XBIAS vdd 0 spd vbn vbnc vbp vbpc vbcm bias
XGAIN vdd 0 vinp vinn outp outn vcm vbn vbnc vbp vbpc vbcm ph1e ph1 ph2 fb fb fb
+     sump sumn cmc bp bn bc gain_stage_cut
XDAC  vdd 0 outp outn topp topn vrefp vrefn vcm sars
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
XCMP  vdd 0 topp topn sclk cmp cmpb sar_comp
XFL   vdd 0 vinp vinn vrefp vrefn fclk f0 f1 f2 f3 f4 f5 flash

* ---- top-level routes, as in the converter -----------------------------------------
CwGP  outp  0 15f
CwGN  outn  0 15f
CwTP  topp  0 5f
CwTN  topn  0 5f
CwFK  fclk  0 20f
CwSR  sars  0 20f
CwSK  sclk  0 10f
CwPE  ph1e  0 20f
CwP1  ph1   0 20f
CwP2  ph2   0 20f

* voltage and current injection for the two runs of Middlebrook's method
VBRP  bp    sump  dc 0 ac 0
VBRN  bn    sumn  dc 0 ac 0
VBRC  bc    cmc   dc 0 ac 0
IINP  0     bp    dc 0 ac 0
IINN  0     bn    dc 0 ac 0
IINC  0     bc    dc 0 ac 0

* ---- bench-only DC holds --------------------------------------------------------------
* In amplify the summing nodes and CMC see only capacitors, so the operating point
* of the AC run holds them at the settled transient values through inductors that
* are open above 1 kHz. The series resistors keep the holds out of the transient
* and out of the track state, which has DC paths of its own.
VHP   hp    0     0.9
VHN   hn    0     0.9
VHC   hc    0     0.6
RHP   sump  hp1   1e12
RHN   sumn  hn1   1e12
RHC   cmc   hc1   1e12
LHP   hp1   hp    1e9
LHN   hn1   hn    1e9
LHC   hc1   hc    1e9

.save v(vdd) v(outp) v(outn) v(sump) v(sumn) v(cmc) v(vcm) v(bp) v(bn) v(bc) i(VBRP) i(VBRN) i(VBRC)

.control
* Every scalar kept across analyses is made here, in the constant plot, so that
* later plots can read and write it.
let pm_min = 1000
let cmpm_min = 1000
let pm_state = vector(2)
let cmpm_state = vector(2)
let cmoff_max = 0
let sat_min = 1000
let supply = 0
let npts = 0
let trk_op = 0
let trk_on = 0
let trk_ref = 0
let amp_op = 0
let amp_on = 0
let amp_sp = 0
let amp_sn = 0
let amp_cc = 0
let amp_ref = 0
let off_t = 0
let off_a = 0
let off = 0
let vref = 0
let hold_p = 0
let hold_n = 0
let hold_c = 0
let target_d = 0
let target_c = 0
let d0 = 0
let c0 = 0
let ed = 0
let ec = 0
let gain_d = 0
let gain_c = 0
let half_step = 0
let moved = 0
let least = 0
let pm = 0
let cmpm = 0
let a_low = 0
let margin = vector(11)

* ---- settle by transient ------------------------------------------------------------
* A 5 ns step limit: the transient only sets the operating points, and it gave
* the same margins as 1 ns at ff_cold in half the time.
tran 1n $&tend_s 0 5n
let npts = length(v(outp))
let supply = v(vdd)[npts-1]
meas tran t_op find v(outp) at = $&trk_at
meas tran t_on find v(outn) at = $&trk_at
meas tran t_ref find v(vcm) at = $&trk_at
let trk_op = t_op
let trk_on = t_on
let trk_ref = t_ref
let amp_op = v(outp)[npts-1]
let amp_on = v(outn)[npts-1]
let amp_sp = v(sump)[npts-1]
let amp_sn = v(sumn)[npts-1]
let amp_cc = v(cmc)[npts-1]
let amp_ref = v(vcm)[npts-1]
let off_t = abs((trk_op + trk_on)/2 - trk_ref) * 1000
let off_a = abs((amp_op + amp_on)/2 - amp_ref) * 1000
echo "transient track: outp $&trk_op outn $&trk_on cm offset $&off_t mV"
echo "transient amplify: outp $&amp_op outn $&amp_on sump $&amp_sp sumn $&amp_sn cmc $&amp_cc cm offset $&off_a mV"
let cmoff_max = off_t
if off_a > cmoff_max
  let cmoff_max = off_a
end

* ---- states: 0 track (unity feedback), 1 amplify at gain 1 ------------------------
foreach state 0 1
  if $state = 0
    alter VPE dc = supply
    alter VP1 dc = supply
    alter VP2 dc = 0
    alter VSRS dc = 0
    alter RHP = 1e12
    alter RHN = 1e12
    alter RHC = 1e12
    let target_d = trk_op - trk_on
    let target_c = (trk_op + trk_on)/2
    op
  else
    alter VPE dc = 0
    alter VP1 dc = 0
    alter VP2 dc = supply
    alter VSRS dc = supply
    alter RHP = 1m
    alter RHN = 1m
    alter RHC = 1m
    let target_d = amp_op - amp_on
    let target_c = (amp_op + amp_on)/2
    let hold_p = amp_sp
    let hold_n = amp_sn
    let hold_c = amp_cc

    * The held point must give the transient's outputs. Newton steps on the held
    * difference and on CMC absorb the microvolts that the transient leaves.
    repeat 3
      alter VHP dc = hold_p
      alter VHN dc = hold_n
      alter VHC dc = hold_c
      op
      let d0 = v(outp) - v(outn)
      let c0 = (v(outp) + v(outn))/2
      alter VHP dc = hold_p + 50u
      alter VHN dc = hold_n - 50u
      op
      let gain_d = (v(outp) - v(outn) - d0) / 100u
      alter VHP dc = hold_p
      alter VHN dc = hold_n
      alter VHC dc = hold_c + 100u
      op
      let gain_c = ((v(outp) + v(outn))/2 - c0) / 100u
      let half_step = (target_d - d0) / gain_d / 2
      let hold_p = hold_p + half_step
      let hold_n = hold_n - half_step
      let hold_c = hold_c + (target_c - c0) / gain_c
    end
    alter VHP dc = hold_p
    alter VHN dc = hold_n
    alter VHC dc = hold_c
    op
    let moved = (abs(hold_p - amp_sp) + abs(hold_n - amp_sn) + abs(hold_c - amp_cc)) * 1e6
    echo "amplify hold: sump $&hold_p sumn $&hold_n cmc $&hold_c, moved $&moved uV in all from the transient"
  end

  * operating point of the AC runs against the transient
  let ed = (v(outp) - v(outn) - target_d) * 1000
  let ec = ((v(outp) + v(outn))/2 - target_c) * 1000
  let vref = v(vcm)
  let off = abs((v(outp) + v(outn))/2 - vref) * 1000
  echo "state $state: outp $&v(outp) outn $&v(outn) cmc $&v(cmc), off the transient by $&ed mV (diff) $&ec mV (cm)"
  if off > cmoff_max
    let cmoff_max = off
  end

  * saturation of every OTA device at that point, one finger of each
* @saturation
  let least = vecmin(margin)
  echo "state $state: VDS - VDSAT of M1 to M11 in mV"
  print margin
  if least < sat_min
    let sat_min = least
  end

  * differential loop: voltage run, then current run
  alter @VBRP[acmag] = 0.5
  alter @VBRN[acmag] = 0.5
  alter @VBRN[acphase] = 180
  ac dec 100 1k 1g
  set vplot = $curplot
  let tv = -(v(sump) - v(sumn)) / (v(bp) - v(bn))
  alter @VBRP[acmag] = 0
  alter @VBRN[acmag] = 0
  alter @IINP[acmag] = 0.5
  alter @IINN[acmag] = 0.5
  alter @IINN[acphase] = 180
  ac dec 100 1k 1g
  let iy = i(VBRP) - i(VBRN)
  let ti = iy / (1 - iy)
  let tdm = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  alter @IINP[acmag] = 0
  alter @IINN[acmag] = 0
  let mag = db(tdm)
  let ph = cph(tdm) * 180 / pi
  let a_low = mag[0]
  meas ac fu_dm when mag = 0 fall = 1
  meas ac ph_dm find ph at = fu_dm
  let pm = 180 + ph_dm
  echo "state $state: differential loop $&a_low dB at 1 kHz, unity gain $&fu_dm Hz, margin $&pm deg"
  let pm_state[$state] = pm
  if pm < pm_min
    let pm_min = pm
  end

  * common-mode loop
  alter @VBRC[acmag] = 1
  ac dec 100 1k 1g
  set vplot = $curplot
  let tv = -v(cmc) / v(bc)
  alter @VBRC[acmag] = 0
  alter @IINC[acmag] = 1
  ac dec 100 1k 1g
  let iy = i(VBRC)
  let ti = iy / (1 - iy)
  let tcm = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  alter @IINC[acmag] = 0
  let magc = db(tcm)
  let phc = cph(tcm) * 180 / pi
  let a_low = magc[0]
  meas ac fu_cm when magc = 0 fall = 1
  meas ac ph_cm find phc at = fu_cm
  let cmpm = 180 + ph_cm
  echo "state $state: common-mode loop $&a_low dB at 1 kHz, unity gain $&fu_cm Hz, margin $&cmpm deg"
  let cmpm_state[$state] = cmpm
  if cmpm < cmpm_min
    let cmpm_min = cmpm
  end
end

* A margin measured at a wrong operating point is void. The raw figures are
* printed under their own names, so that a voided margin can still be read.
let pm_raw = pm_min
let cmpm_raw = cmpm_min
echo "pm_raw_deg = $&pm_raw"
let pm_track = pm_state[0]
let pm_amplify = pm_state[1]
let cmpm_track = cmpm_state[0]
let cmpm_amplify = cmpm_state[1]
echo "pm_track_deg = $&pm_track"
echo "pm_amplify_deg = $&pm_amplify"
echo "cm_pm_track_deg = $&cmpm_track"
echo "cm_pm_amplify_deg = $&cmpm_amplify"
echo "cm_pm_raw_deg = $&cmpm_raw"
if cmoff_max > 20
  echo "output common mode more than 20 mV from VCM: margins void"
  let pm_min = 0
  let cmpm_min = 0
end
if sat_min < 0
  echo "an OTA device out of saturation: margins void"
  let pm_min = 0
  let cmpm_min = 0
end

echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cmpm_min"
echo "cm_offset_mv = $&cmoff_max"
echo "sat_margin_mv = $&sat_min"
.endc
.end

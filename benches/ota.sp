* ==============================================================================
* ota.sp  ota_fc open-loop gain and GBW, DC point held
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
VDD   vdd   0  {vdd}
VCM   vcm   0  {vcm}
VSPD  speed 0  {vdd}
XBIAS vdd 0 speed vbn vbnc vbp vbpc vbcm bias

* ---- device under test -------------------------------------------------------
VDDO  vdd   vddo 0
XDUT  vddo 0 inp inn outp outn cmc vbn vbnc vbp vbpc ota_fc
XCLP  outp 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XCLN  outn 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29

* ---- differential DC loop --------------------------------------------------------
* The inductors close the loop at DC only; the offset sources put the outputs at
* VCM plus and minus the swing under test.
VSWP  outp  fbp  0
VSWN  fbn   outn 0
LFBP  fbp   inn  1e12
LFBN  fbn   inp  1e12
CINP  inp   acp  1
CINN  inn   acn  1
VACP  acp   vcm  dc 0 ac  0.5
VACN  acn   vcm  dc 0 ac -0.5

* ---- common-mode DC loop ------------------------------------------------------
RCMP  outp  cms  1e12
RCMN  outn  cms  1e12
VLVL  cms   cmc  0.3

.control
set noaskquit
let a0_min = 1e3
let gbw = -1
foreach swing -0.31 0 0.31
  alter VSWP dc = $swing
  alter VSWN dc = $swing
  let shift = 0.3
  repeat 4
    alter VLVL dc = shift
    op
    echo "   ocm $&v(outp) $&v(outn) cmc $&v(cmc) shift $&shift"
    let shift = shift + (v(vcm) - (v(outp) + v(outn))/2)
  end
  alter VLVL dc = shift
  op
  print v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbcm) v(xdut.tail) v(xdut.foldp) v(xdut.sinkp)
  echo "swing $swing: outp $&v(outp) outn $&v(outn) cmc $&v(cmc) idd $&i(VDD)"
  ac dec 20 1 1e9
  let gain = vdb(outp,outn) - vdb(inp,inn)
  let a0 = gain[1]
  echo "  a0 $&a0"
  if a0 < a0_min
    let a0_min = a0
  end
  if $swing = 0
    meas ac fu when gain = 0 fall = 1
    let gbw = fu / 1e6
  end
end
echo "a0_db = $&a0_min"
echo "gbw_mhz = $&gbw"

* supply current of the OTA alone, held at mid swing, in both speed modes
alter VSWP dc = 0
alter VSWN dc = 0
foreach mode 1 0
  alter VSPD dc = $mode * v(vdd)
  let shift = 0.3
  repeat 5
    alter VLVL dc = shift
    op
    let shift = shift + (v(vcm) - (v(outp) + v(outn))/2)
  end
  alter VLVL dc = shift
  op
  let iota = i(VDDO) * 1e6
  if $mode = 1
    echo "ota_ua = $&iota"
  else
    echo "ota_monitor_ua = $&iota"
  end
end
.endc
.end

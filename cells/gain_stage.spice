* ==============================================================================
* gain_stage.spice  Switched-capacitor gain stage: ota_fc with gs_core
* ==============================================================================

* SUMP carries the units sampled from VINP and drives the inverting input of the
* OTA, so OUTP - OUTN = +G (VINP - VINN).
.subckt gain_stage VDD VSS VINP VINN OUTP OUTN VCM VBN VBNC VBP VBPC VBCM PH1E PH1 PH2
+ FB1 FB2 FB3
XOTA  VDD VSS SUMN SUMP OUTP OUTN CMC VBN VBNC VBP VBPC ota_fc
XCORE VDD VSS VINP VINN SUMP SUMN OUTP OUTN VCM CMC VBCM VBNC VBP VBPC PH1E PH1 PH2 FB1 FB2 FB3 gs_core
.ends gain_stage

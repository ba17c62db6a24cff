* ==============================================================================
* gain_stage_flat.spice  Flat gain stage in the extractor's naming
* ==============================================================================
* One finger of each ota_fc device, with the nets that Magic gives them; some
* fingers list their source first, as extracted fingers do.

.subckt gain_stage VDD VSS VINP VINN OUTP OUTN VCM VBN VBNC VBP VBPC VBCM PH1E PH1 PH2
+ FB1 FB2 FB3
X0 xota_foldn sumn xota_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.05 pd=5.42 as=1.05 ps=5.42 w=5 l=1
X1 xota_tail sump xota_foldp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.05 pd=5.42 as=1.05 ps=5.42 w=5 l=1
X2 VDD VBP xota_foldn VDD sky130_fd_pr__pfet_01v8 ad=0.672 pd=3.62 as=0.672 ps=3.62 w=3.2 l=1
X3 xota_foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.672 pd=3.62 as=0.672 ps=3.62 w=3.2 l=1
X4 xota_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=1
X5 OUTN VBPC xota_foldn VDD sky130_fd_pr__pfet_01v8 ad=4.2 pd=20.8 as=4.2 ps=20.8 w=20 l=1.5
X6 OUTP VBPC xota_foldp VDD sky130_fd_pr__pfet_01v8 ad=4.2 pd=20.8 as=4.2 ps=20.8 w=20 l=1.5
X7 OUTN VBNC xota_sinkn VSS sky130_fd_pr__nfet_01v8 ad=3.78 pd=18.8 as=3.78 ps=18.8 w=18 l=3
X8 xota_sinkp VBNC OUTP VSS sky130_fd_pr__nfet_01v8 ad=3.78 pd=18.8 as=3.78 ps=18.8 w=18 l=3
X9 xota_sinkn cmc VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=2
X10 VSS cmc xota_sinkp VSS sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.42 as=0.21 ps=1.42 w=1 l=2
X11 OUTP PH1E sump VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X12 xcore_cmx PH1 cmc VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X13 OUTP cmc sky130_fd_pr__cap_mim_m3_1 l=6.92 w=13.84
Cw1 VSS cmc 1.5e-13
Cw2 VSS sump 7.8e-14
.ends

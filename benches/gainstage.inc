* ==============================================================================
* gainstage.inc  gain_stage harness shared by gainstage.sp and gainstage_drawn.sp
* ==============================================================================
* The deck includes gain_stage and, where they are not cells of its
* configuration, bias, clkgen and cdac before this file.

* ---- supplies and references --------------------------------------------------
VDD   vdd   0     pwl(0 0 1u {vdd})
VSPD  spd   0     pwl(0 0 1u {vdd})
VRP   vrpi  0     {vrefp}
VRN   vrni  0     {vrefn}
VCMS  vcmi  0     {vcm}
RRP   vrpi  vrefp 10
RRN   vrni  vrefn 10
RCM   vcmi  vcm   10

* ---- logic enables and clock, 1 ns edges through 50 Ohm -------------------------
VCLK  clkd  0     pulse(0 {vdd} 0 1n 1n 49n 100n)
RCLK  clkd  clk   50
RTRK  trkd  track 50
RAMP  ampd  amp   50
RSMP  ampd  samp  50
RFB1  fb1d  fb1   50
RFB2  fb2d  fb2   50
RFB3  fb3d  fb3   50
VTRK  trkd  0 pwl(0.00n {vdd} 4000.30n {vdd} 4001.30n 0 5100.30n 0 5101.30n {vdd} 6000.30n {vdd} 6001.30n 0
+ 7100.30n 0 7101.30n {vdd} 8000.30n {vdd} 8001.30n 0 9100.30n 0 9101.30n {vdd} 10000.30n {vdd}
+ 10001.30n 0 11100.30n 0 11101.30n {vdd} 12000.30n {vdd} 12001.30n 0 13100.30n 0 13101.30n {vdd}
+ 14000.30n {vdd} 14001.30n 0 15100.30n 0 15101.30n {vdd} 16000.30n {vdd} 16001.30n 0 17100.30n 0
+ 17101.30n {vdd} 18000.30n {vdd} 18001.30n 0 19100.30n 0 19101.30n {vdd} 20000.30n {vdd} 20001.30n 0
+ 21100.30n 0 21101.30n {vdd})
VAMP  ampd  0 pwl(0.00n 0 4100.30n 0 4101.30n {vdd} 5100.30n {vdd} 5101.30n 0 6100.30n 0 6101.30n {vdd} 7100.30n
+ {vdd} 7101.30n 0 8100.30n 0 8101.30n {vdd} 9100.30n {vdd} 9101.30n 0 10100.30n 0 10101.30n {vdd}
+ 11100.30n {vdd} 11101.30n 0 12100.30n 0 12101.30n {vdd} 13100.30n {vdd} 13101.30n 0 14100.30n 0
+ 14101.30n {vdd} 15100.30n {vdd} 15101.30n 0 16100.30n 0 16101.30n {vdd} 17100.30n {vdd} 17101.30n 0
+ 18100.30n 0 18101.30n {vdd} 19100.30n {vdd} 19101.30n 0 20100.30n 0 20101.30n {vdd} 21100.30n {vdd}
+ 21101.30n 0)
VFB1  fb1d 0 pwl(0.00n {vdd} 4050.30n {vdd} 4051.30n {vdd} 6050.30n {vdd} 6051.30n {vdd} 8050.30n {vdd} 8051.30n
+ {vdd} 10050.30n {vdd} 10051.30n {vdd} 12050.30n {vdd} 12051.30n {vdd} 14050.30n {vdd} 14051.30n
+ {vdd} 16050.30n {vdd} 16051.30n {vdd} 18050.30n {vdd} 18051.30n 0 20050.30n 0 20051.30n 0)
VFB2  fb2d 0 pwl(0.00n {vdd} 4050.30n {vdd} 4051.30n {vdd} 6050.30n {vdd} 6051.30n {vdd} 8050.30n {vdd} 8051.30n
+ {vdd} 10050.30n {vdd} 10051.30n {vdd} 12050.30n {vdd} 12051.30n {vdd} 14050.30n {vdd} 14051.30n 0
+ 16050.30n 0 16051.30n 0 18050.30n 0 18051.30n 0 20050.30n 0 20051.30n 0)
VFB3  fb3d 0 pwl(0.00n {vdd} 4050.30n {vdd} 4051.30n {vdd} 6050.30n {vdd} 6051.30n {vdd} 8050.30n {vdd} 8051.30n
+ {vdd} 10050.30n {vdd} 10051.30n 0 12050.30n 0 12051.30n 0 14050.30n 0 14051.30n 0 16050.30n 0
+ 16051.30n 0 18050.30n 0 18051.30n 0 20050.30n 0 20051.30n 0)
VXP   xp    vcmi pwl(0.00n 0.000000 3400.00n 0.000000 3410.00n 0.000000 5400.00n 0.000000 5410.00n 0.075000 7400.00n
+ 0.075000 7410.00n 0.225000 9400.00n 0.225000 9410.00n 0.037500 11400.00n 0.037500 11410.00n 0.112500
+ 13400.00n 0.112500 13410.00n 0.018750 15400.00n 0.018750 15410.00n 0.056250 17400.00n 0.056250
+ 17410.00n 0.009375 19400.00n 0.009375 19410.00n 0.028125)
VXN   xn    vcmi pwl(0.00n 0.000000 3400.00n 0.000000 3410.00n -0.000000 5400.00n -0.000000 5410.00n -0.075000
+ 7400.00n -0.075000 7410.00n -0.225000 9400.00n -0.225000 9410.00n -0.037500 11400.00n -0.037500
+ 11410.00n -0.112500 13400.00n -0.112500 13410.00n -0.018750 15400.00n -0.018750 15410.00n -0.056250
+ 17400.00n -0.056250 17410.00n -0.009375 19400.00n -0.009375 19410.00n -0.028125)

* ---- differential input from 1 kOhm per leg ------------------------------------
RINP  xp    vinp  1k
RINN  xn    vinn  1k

* ---- blocks ---------------------------------------------------------------------
XBIAS vdd 0 spd vbn vbnc vbp vbpc vbcm bias
XCLK  vdd 0 clk track amp samp ph1e ph1 ph2 fclk sars sclk clkgen
XGS   vdd 0 vinp vinn outp outn vcm vbn vbnc vbp vbpc vbcm ph1e ph1 ph2 fb1 fb2 fb3 gain_stage
XDAC  vdd 0 outp outn topp topn vrefp vrefn vcm sars
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* A step limit of 2 ns, as in the model's stage transient (doc/failures.md,
* entries 32 and 34): it halves the run and moved the ratio error by 3e-5 pp.
.tran 0.5n 21.2u 0 2n
.save v(vdd) v(xp) v(xn) v(outp) v(outn) v(ph1e) v(sars)

.control
run
* The input is read at the source, before the 1 kOhm legs. At the fall of PH1E the
* switch side of the legs bounces by 0.3 to 0.6 mV, growing with the input, while
* the bottom plates stay with the source. Reading there took the bounce for input
* and 0.4% off gain8.
let xd = v(xp) - v(xn)
let yd = v(outp) - v(outn)
let supply = v(vdd)
let half = supply[length(supply)-1]/2
* The first frame settles the stage and is not read. Edges are counted from 3 us
* because PH1E can fall once during the supply ramp (seen at ff_hot).
let x = vector(8)
let y = vector(8)
let k = 0
while k < 8
  let n = k + 2
  meas tran xs find xd when v(ph1e)=$&half fall=$&n td=3u
  meas tran ys find yd when v(sars)=$&half fall=$&n td=3u
  let x[k] = xs
  let y[k] = ys
  let xs = 0
  let ys = 0
  let k = k + 1
end
let g = vector(4)
let j = 0
while j < 4
  let a = 2*j
  let b = 2*j + 1
  let g[j] = (y[b] - y[a]) / (x[b] - x[a])
  let j = j + 1
end
let gerr = 0
let nominal = 1
let j = 0
while j < 4
  let e = abs(g[j]/nominal - 1) * 100
  if e > gerr
    let gerr = e
  end
  let nominal = nominal * 2
  let j = j + 1
end
let rerr = 0
let j = 0
while j < 3
  let e = abs((g[j+1]/g[j])/2 - 1) * 100
  if e > rerr
    let rerr = e
  end
  let j = j + 1
end
print x y
let gain1 = g[0]
let gain2 = g[1]
let gain4 = g[2]
let gain8 = g[3]
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain4 = $&gain4"
echo "gain8 = $&gain8"
echo "gain_error_pct = $&gerr"
echo "ratio_error_pct = $&rerr"
.endc

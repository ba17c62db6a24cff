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
VTRK  trkd  0 pwl(0.00n {vdd} 1500.30n {vdd} 1501.30n 0 1800.30n 0 1801.30n {vdd} 2700.30n {vdd} 2701.30n 0
+ 3800.30n 0 3801.30n {vdd} 4700.30n {vdd} 4701.30n 0 5800.30n 0 5801.30n {vdd} 6700.30n {vdd} 6701.30n 0
+ 7800.30n 0 7801.30n {vdd} 8700.30n {vdd} 8701.30n 0 9800.30n 0 9801.30n {vdd} 10700.30n {vdd} 10701.30n 0
+ 11800.30n 0 11801.30n {vdd} 12700.30n {vdd} 12701.30n 0 13800.30n 0 13801.30n {vdd} 14700.30n {vdd}
+ 14701.30n 0 15800.30n 0 15801.30n {vdd} 16700.30n {vdd} 16701.30n 0 17800.30n 0 17801.30n {vdd})
* The first frame starts at 1.5 us and amplifies for 200 ns only, since it just
* settles the stage. The bias settles within the 1 us supply ramp. Against a 4 us
* lead-in and a whole first frame, no gain moved by more than 0.0005 %.
VAMP  ampd  0 pwl(0.00n 0 1600.30n 0 1601.30n {vdd} 1800.30n {vdd} 1801.30n 0 2800.30n 0 2801.30n {vdd}
+ 3800.30n {vdd} 3801.30n 0 4800.30n 0 4801.30n {vdd} 5800.30n {vdd} 5801.30n 0 6800.30n 0 6801.30n {vdd}
+ 7800.30n {vdd} 7801.30n 0 8800.30n 0 8801.30n {vdd} 9800.30n {vdd} 9801.30n 0 10800.30n 0 10801.30n {vdd}
+ 11800.30n {vdd} 11801.30n 0 12800.30n 0 12801.30n {vdd} 13800.30n {vdd} 13801.30n 0 14800.30n 0
+ 14801.30n {vdd} 15800.30n {vdd} 15801.30n 0 16800.30n 0 16801.30n {vdd} 17800.30n {vdd} 17801.30n 0)
VFB1  fb1d 0 pwl(0.00n {vdd} 14750.30n {vdd} 14751.30n 0)
VFB2  fb2d 0 pwl(0.00n {vdd} 10750.30n {vdd} 10751.30n 0)
VFB3  fb3d 0 pwl(0.00n {vdd} 6750.30n {vdd} 6751.30n 0)
VXP   xp    vcmi pwl(0.00n 0.000000 2100.00n 0.000000 2110.00n 0.075000 4100.00n 0.075000 4110.00n 0.225000
+ 6100.00n 0.225000 6110.00n 0.037500 8100.00n 0.037500 8110.00n 0.112500 10100.00n 0.112500
+ 10110.00n 0.018750 12100.00n 0.018750 12110.00n 0.056250 14100.00n 0.056250 14110.00n 0.009375
+ 16100.00n 0.009375 16110.00n 0.028125)
VXN   xn    vcmi pwl(0.00n 0.000000 2100.00n 0.000000 2110.00n -0.075000 4100.00n -0.075000
+ 4110.00n -0.225000 6100.00n -0.225000 6110.00n -0.037500 8100.00n -0.037500 8110.00n -0.112500
+ 10100.00n -0.112500 10110.00n -0.018750 12100.00n -0.018750 12110.00n -0.056250 14100.00n -0.056250
+ 14110.00n -0.009375 16100.00n -0.009375 16110.00n -0.028125)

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
.tran 0.5n 17.85u 0 2n
.save v(vdd) v(xp) v(xn) v(outp) v(outn) v(ph1e) v(sars)

.control
* ---- clock near the frame edges -------------------------------------------------
* CLK reaches only SCLK, which this bench leaves open, but the free-running clock's
* edges took a third of the time points. It runs here for the cycle before and the
* cycle after each fall of TRACK and for the cycle before each fall of AMP, and is
* held high otherwise, as it is at those edges. Held high throughout, it moved gain8
* by 0.011 % through the time grid at those edges. With these cycles gain1 moved by
* up to 0.0044 %, inside the 2 ns step's own error, and the others by 0.0006 %.
* The netlist keeps the free-running clock for the model's stage transient, which
* shares this harness.
let high = @vdd[pwl][3]
compose sampled values 1.5u 2.7u 4.7u 6.7u 8.7u 10.7u 12.7u 14.7u 16.7u
compose held    values 1.8u 3.8u 5.8u 7.8u 9.8u 11.8u 13.8u 15.8u 17.8u
set clock = ( 0 0 1n $&high )
let k = 0
while k < length(sampled)
  let cycles = vector(3)
  let cycles[0] = sampled[k] - 100n
  let cycles[1] = sampled[k]
  let cycles[2] = held[k] - 100n
  let j = 0
  while j < 3
    let falls  = cycles[j] + 50n
    let fallen = cycles[j] + 51n
    let rises  = cycles[j] + 100n
    let risen  = cycles[j] + 101n
    set clock = ( $clock $&falls $&high $&fallen 0 $&rises 0 $&risen $&high )
    let j = j + 1
  end
  let k = k + 1
end
alter @vclk[pwl] = [ $clock ]

run
* The input is read at the source, before the 1 kOhm legs. At the fall of PH1E the
* switch side of the legs bounces by 0.3 to 0.6 mV, growing with the input, while
* the bottom plates stay with the source. Reading there took the bounce for input
* and 0.4% off gain8.
let xd = v(xp) - v(xn)
let yd = v(outp) - v(outn)
let supply = v(vdd)
let half = supply[length(supply)-1]/2
* The first frame settles the stage and is not read. Edges are counted from 1 us
* because PH1E can fall once during the supply ramp (seen at ff_hot).
let x = vector(8)
let y = vector(8)
let k = 0
while k < 8
  let n = k + 2
  meas tran xs find xd when v(ph1e)=$&half fall=$&n td=1u
  meas tran ys find yd when v(sars)=$&half fall=$&n td=1u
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

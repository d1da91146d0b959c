* sg13g2_dfrbp_1 CLK to Q and setup time at ss_0p30V_25C
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 25

.param vdd=0.30 ramp=1u first=10u edge=60u
.param tsr=20u tsf=20u

* SUPPLY, RESET AND CLOCK
VDD vdd 0 {vdd}
VRST rst 0 PWL(0 0 0.5u 0 {0.5u+ramp} {vdd})
VCLK clk 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {first+15u} {vdd} {first+15u+ramp} 0 {edge} 0 {edge+ramp} {vdd})

* DATA
* Flip-flop r captures a rising D at the second clock edge, f captures a falling D there after it stored a one at the first edge.
VDR dr 0 PWL(0 0 {edge-tsr} 0 {edge-tsr+ramp} {vdd})
VDF df 0 PWL(0 {vdd} {edge-tsf} {vdd} {edge-tsf+ramp} 0)

* FLIP-FLOPS
Xr qr qnr clk dr rst vdd 0 sg13g2_dfrbp_1
Xf qf qnf clk df rst vdd 0 sg13g2_dfrbp_1

* LOADS AT FANOUT 3
Xr1 lr1 qr vdd vdd 0 sg13g2_nand2_1
Xr2 lr2 qr vdd vdd 0 sg13g2_nand2_1
Xr3 lr3 qr vdd vdd 0 sg13g2_nand2_1
Xf1 lf1 qf vdd vdd 0 sg13g2_nand2_1
Xf2 lf2 qf vdd vdd 0 sg13g2_nand2_1
Xf3 lf3 qf vdd vdd 0 sg13g2_nand2_1

.control
set num_threads=1

* VECTORS KEPT ACROSS RUNS
* Vectors made after an analysis belong to its plot and vanish at the next run, so every vector that a later run reads is made here first.
let half = 0.15
let before = 60e-6
let settled = 99e-6
let relaxed = 0 * vector(2)
let low = 0 * vector(2) - 20e-6
let high = 0 * vector(2) + 20e-6
let middle = 0 * vector(2)
let delay = 0 * vector(2)
let try0 = 0
let try1 = 0
let k = 0
let open = 1

* RELAXED CAPTURE
tran 1n 100u 0 10n
meas tran qr0 find v(qr) at=$&before
meas tran qf0 find v(qf) at=$&before
meas tran tcqr trig v(clk) val=$&half rise=2 targ v(qr) val=$&half rise=1
meas tran tcqf trig v(clk) val=$&half rise=2 targ v(qf) val=$&half fall=1
let relaxed[0] = tcqr
let relaxed[1] = tcqf
let delay = relaxed
echo "result state $&qr0 $&qf0"
echo "result relaxed 20e-6 $&tcqr $&tcqf"

* LOWER END OF THE BRACKET
alterparam tsr = -20e-6
alterparam tsf = -20e-6
reset
tran 1n 100u 0 10n
meas tran qr1 find v(qr) at=$&settled
meas tran qf1 find v(qf) at=$&settled
echo "result lower -20e-6 $&qr1 $&qf1"

* BISECTION
* A capture counts only when Q has reached its new value with CLK to Q within 10% of the relaxed value.
* Bracket 0 is the rising D and bracket 1 the falling D, and both stop at 5% of the passing end or 100 ns, whichever is larger.
let k = 0
while k lt 12
  let width = high - low
  let step = 0.05 * abs(high)
  let step = step + (100e-9 - step) * (step lt 100e-9)
  let done = width le step
  let done0 = done[0]
  let done1 = done[1]
  if done0 and done1
    let open = 0
    break
  end
  let middle = done * high + (1 - done) * (low + high) / 2
  let try0 = middle[0]
  let try1 = middle[1]
  alterparam tsr = $&try0
  alterparam tsf = $&try1
  reset
  tran 1n 100u 0 10n
  meas tran qr1 find v(qr) at=$&settled
  meas tran qf1 find v(qf) at=$&settled
  let pass = 0 * vector(2)
  let tcq0 = 0
  let tcq1 = 0
  if qr1 gt half
    meas tran tcqr trig v(clk) val=$&half rise=2 targ v(qr) val=$&half rise=1
    let tcq0 = tcqr
    if tcqr le 1.1 * relaxed[0]
      let pass[0] = 1
    end
  end
  if qf1 lt half
    meas tran tcqf trig v(clk) val=$&half rise=2 targ v(qf) val=$&half fall=1
    let tcq1 = tcqf
    if tcqf le 1.1 * relaxed[1]
      let pass[1] = 1
    end
  end
  let pass0 = pass[0]
  let pass1 = pass[1]
  echo "result bisect $&k $&try0 $&pass0 $&tcq0 $&try1 $&pass1 $&tcq1"
  let delay[0] = pass0 * tcq0 + (1 - pass0) * delay[0]
  let delay[1] = pass1 * tcq1 + (1 - pass1) * delay[1]
  let high = pass * middle + (1 - pass) * high
  let low = pass * low + (1 - pass) * middle
  let k = k + 1
end
let end0 = high[0]
let end1 = high[1]
let delay0 = delay[0]
let delay1 = delay[1]
echo "result setup $&open $&end0 $&delay0 $&end1 $&delay1"
.endc
.end

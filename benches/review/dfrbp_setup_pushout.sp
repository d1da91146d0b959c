* sg13g2_dfrbp_1 CLK to Q against setup time at tt_0p30V_25C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param vdd=0.30 ramp=100n edge=2.5u
.param tsa=2u tsb=2u

* SUPPLY, RESET AND CLOCK
VDD vdd 0 {vdd}
VRST rst 0 PWL(0 0 50n 0 {50n+ramp} {vdd})
VCLK clk 0 PWL(0 0 {edge} 0 {edge+ramp} {vdd})

* DATA
VDA da 0 PWL(0 0 {edge-tsa} 0 {edge-tsa+ramp} {vdd})
VDB db 0 PWL(0 0 {edge-tsb} 0 {edge-tsb+ramp} {vdd})

* FLIP-FLOPS
Xa qa qna clk da rst vdd 0 sg13g2_dfrbp_1
Xb qb qnb clk db rst vdd 0 sg13g2_dfrbp_1

* LOADS
Xa1 la1 qa vdd 0 sg13g2_inv_1
Xa2 la2 qa vdd 0 sg13g2_inv_1
Xa3 la3 qa vdd 0 sg13g2_inv_1
Xa4 la4 qa vdd 0 sg13g2_inv_1
Xb1 lb1 qb vdd 0 sg13g2_inv_1
Xb2 lb2 qb vdd 0 sg13g2_inv_1
Xb3 lb3 qb vdd 0 sg13g2_inv_1
Xb4 lb4 qb vdd 0 sg13g2_inv_1

.control
set num_threads=1

* VECTORS KEPT ACROSS RUNS
* Vectors made after an analysis belong to its plot and vanish at the next run, so every vector that a later run reads is made here first.
let half = 0.15
let before = 2.5e-6
let settled = 6.4e-6
let relaxed = 0
let top = 0
let k = 0
let setup = 0
let low = 0 * vector(2) + 250e-9
let high = 0 * vector(2) + 1e-6
let middle = 0 * vector(2)
let delay = 0 * vector(2)
let try0 = 0
let try1 = 0
let open = 1

* RELAXED CAPTURE
tran 0.1n 6.5u 0 1n
meas tran qa0 find v(qa) at=$&before
meas tran qb0 find v(qb) at=$&before
meas tran tcqa trig v(clk) val=$&half rise=1 targ v(qa) val=$&half rise=1
let relaxed = tcqa
echo "result state $&qa0 $&qb0"
echo "result relaxed 2e-6 $&relaxed"

* SWEEP
let k = 0
while k lt 16
  let setup = 1e-6 - k * 50e-9
  alterparam tsa = $&setup
  reset
  tran 0.1n 6.5u 0 1n
  meas tran qa1 find v(qa) at=$&settled
  if qa1 gt half
    meas tran tcqa trig v(clk) val=$&half rise=1 targ v(qa) val=$&half rise=1
    echo "result sweep $&setup $&tcqa"
    if k eq 0
      let top = tcqa
    end
  else
    echo "result sweep $&setup none"
  end
  let k = k + 1
end

* BISECTION
* Bracket 0 counts a capture when Q has risen by the end of the run, as the plan's characteriser does.
* Bracket 1 counts it only when CLK to Q stays within 10% of the relaxed value.
* Both start from the ends of the sweep and stop at 5% of the passing end or 10 ns, whichever is larger.
let delay = delay + top
let k = 0
while k lt 12
  let width = high - low
  let step = 0.05 * high
  let step = step + (10e-9 - step) * (step lt 10e-9)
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
  alterparam tsa = $&try0
  alterparam tsb = $&try1
  reset
  tran 0.1n 6.5u 0 1n
  meas tran qa1 find v(qa) at=$&settled
  meas tran qb1 find v(qb) at=$&settled
  let pass = 0 * vector(2)
  let tcq0 = 0
  let tcq1 = 0
  if qa1 gt half
    meas tran tcqa trig v(clk) val=$&half rise=1 targ v(qa) val=$&half rise=1
    let pass[0] = 1
    let tcq0 = tcqa
  end
  if qb1 gt half
    meas tran tcqb trig v(clk) val=$&half rise=1 targ v(qb) val=$&half rise=1
    let tcq1 = tcqb
    if tcqb le 1.1 * relaxed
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

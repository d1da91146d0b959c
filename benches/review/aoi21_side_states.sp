* sg13g2_a21oi_1 B1 to Y in each side-input state at tt_0p30V_25C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param vdd=0.30 ramp=100n a1=1 a2=0

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VA1 a1 0 {a1*vdd}
VA2 a2 0 {a2*vdd}
VIN in 0 PWL(0 0 1u 0 {1u+ramp} {vdd} 3u {vdd} {3u+ramp} 0)

* DRIVER, CELL AND LOAD
Xdrv b1 in vdd 0 sg13g2_inv_1
Xdut y a1 a2 b1 vdd 0 sg13g2_a21oi_1
Xl1 l1 y vdd 0 sg13g2_inv_1
Xl2 l2 y vdd 0 sg13g2_inv_1
Xl3 l3 y vdd 0 sg13g2_inv_1
Xl4 l4 y vdd 0 sg13g2_inv_1

.control
set num_threads=1

* A1 HIGH, A2 LOW
alterparam a1 = 1
alterparam a2 = 0
reset
tran 0.1n 5u 0 1n
meas tran rise trig v(b1) val=0.15 fall=1 targ v(y) val=0.15 rise=1
meas tran fall trig v(b1) val=0.15 rise=1 targ v(y) val=0.15 fall=1
echo "result state 1 0 $&rise $&fall"

* A1 LOW, A2 HIGH
alterparam a1 = 0
alterparam a2 = 1
reset
tran 0.1n 5u 0 1n
meas tran rise trig v(b1) val=0.15 fall=1 targ v(y) val=0.15 rise=1
meas tran fall trig v(b1) val=0.15 rise=1 targ v(y) val=0.15 fall=1
echo "result state 0 1 $&rise $&fall"

* BOTH LOW
alterparam a1 = 0
alterparam a2 = 0
reset
tran 0.1n 5u 0 1n
meas tran rise trig v(b1) val=0.15 fall=1 targ v(y) val=0.15 rise=1
meas tran fall trig v(b1) val=0.15 rise=1 targ v(y) val=0.15 fall=1
echo "result state 0 0 $&rise $&fall"
.endc
.end

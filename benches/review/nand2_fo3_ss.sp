* sg13g2_nand2_1 at fanout 3 at ss_0p30V_25C
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 25

.param vdd=0.30 ramp=1u

* SUPPLY AND INPUT
VDD vdd 0 {vdd}
VIN in 0 PWL(0 0 10u 0 {10u+ramp} {vdd} 40u {vdd} {40u+ramp} 0)

* ARC THROUGH PIN A
* Each stage drives three nand2_1 inputs, so the cell under test sees the slew of a gate at fanout 3.
Xsa na in vdd vdd 0 sg13g2_nand2_1
Xsa1 sa1 na vdd vdd 0 sg13g2_nand2_1
Xsa2 sa2 na vdd vdd 0 sg13g2_nand2_1
Xda ya na vdd vdd 0 sg13g2_nand2_1
Xla1 la1 ya vdd vdd 0 sg13g2_nand2_1
Xla2 la2 ya vdd vdd 0 sg13g2_nand2_1
Xla3 la3 ya vdd vdd 0 sg13g2_nand2_1

* ARC THROUGH PIN B
Xsb nb in vdd vdd 0 sg13g2_nand2_1
Xsb1 sb1 nb vdd vdd 0 sg13g2_nand2_1
Xsb2 sb2 nb vdd vdd 0 sg13g2_nand2_1
Xdb yb vdd nb vdd 0 sg13g2_nand2_1
Xlb1 lb1 yb vdd vdd 0 sg13g2_nand2_1
Xlb2 lb2 yb vdd vdd 0 sg13g2_nand2_1
Xlb3 lb3 yb vdd vdd 0 sg13g2_nand2_1

.control
set num_threads=1
tran 1n 70u 0 10n
meas tran arise trig v(na) val=0.15 fall=1 targ v(ya) val=0.15 rise=1
meas tran afall trig v(na) val=0.15 rise=1 targ v(ya) val=0.15 fall=1
meas tran brise trig v(nb) val=0.15 fall=1 targ v(yb) val=0.15 rise=1
meas tran bfall trig v(nb) val=0.15 rise=1 targ v(yb) val=0.15 fall=1
echo "result arc A $&arise $&afall"
echo "result arc B $&brise $&bfall"
.endc
.end

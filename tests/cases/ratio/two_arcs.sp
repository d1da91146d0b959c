* zt_inv_1 on the ratio bench, with a second arc B_Y whose measures never cross

* SUPPLIES AND INPUT
* A shaping inverter turns the sharp source edge into a gate's own slew at either corner.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vsource source 0 pwl(0 0 1u 0 1.001u {vdd} 21u {vdd} 21.001u 0)
Xshape drive_a source vdd vss zt_inv_1
Xdrive dut_a drive_a vdd vss zt_inv_1

* CELL UNDER TEST AND ITS LOADS
Xdut dut_y dut_a vdd vss zt_inv_1
Xload1 load_y1 dut_y vdd vss zt_inv_1
Xload2 load_y2 dut_y vdd vss zt_inv_1
Xload3 load_y3 dut_y vdd vss zt_inv_1
Xload4 load_y4 dut_y vdd vss zt_inv_1

* ARC A TO Y
.tran 1n 41u 0 1n
.meas tran delay_rise_A_Y trig v(dut_a) val={vdd/2} fall=1 targ v(dut_y) val={vdd/2} rise=1
.meas tran delay_fall_A_Y trig v(dut_a) val={vdd/2} rise=1 targ v(dut_y) val={vdd/2} fall=1

* INPUT SLEWS FROM THE DRIVER
.meas tran slew_rise_A trig v(dut_a) val={0.2*vdd} rise=1 targ v(dut_a) val={0.8*vdd} rise=1
.meas tran slew_fall_A trig v(dut_a) val={0.8*vdd} fall=1 targ v(dut_a) val={0.2*vdd} fall=1
* TWO MEASURES THAT NEVER CROSS
.meas tran delay_rise_B_Y trig v(dut_a) val={vdd/2} fall=1 targ v(dut_y) val={2*vdd} rise=1
.meas tran delay_fall_B_Y trig v(dut_a) val={2*vdd} rise=1 targ v(dut_y) val={vdd/2} fall=1
.end

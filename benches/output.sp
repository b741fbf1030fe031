* output : ovoid_out restores DOUT to full swing and clamps it in standby

* A moves between VGND and VPWR while STBY is low, and DOUT into 10 fF must follow it to within
* 10 % of each rail. In standby A sits at a reduced high level, the register's planned VL of
* VPWR - 0.5 V, and DOUT must stay at VGND.

* ---------------------------------------------------------------- timing (s)
.param t_edge = 50p
.param vl     = {vdd - 0.5}
.param t_up   = 1n
.param t_down = 3n
.param t_stby = 5n
.param t_vl   = 6n
.param t_end  = 9n

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Va    A    0 PWL(0 0 {t_up} 0 {t_up + t_edge} {vdd} {t_down} {vdd} {t_down + t_edge} 0
+                {t_vl} 0 {t_vl + t_edge} {vl})
Vstby STBY 0 PWL(0 0 {t_stby} 0 {t_stby + t_edge} {vdd})
Cdout DOUT 0 10f

Xdut A STBY DOUT VPWR VGND ovoid_out

.option method=gear
.tran 10p {t_end}

* ---------------------------------------------------------------- figures
* ok is 1 when DOUT follows A to full swing and rests at VGND in standby with A at VL;
* rise_ns and fall_ns are A to DOUT at half VPWR
.meas tran out_high  find v(dout) at={t_down - 0.1n}
.meas tran out_low   find v(dout) at={t_stby - 0.1n}
.meas tran out_stby  find v(dout) at={t_end - 0.1n}
.meas tran ok        param='(out_high > 0.9 * vdd) && (out_low < 0.1 * vdd) && (out_stby < 0.1 * vdd) ? 1 : 0'
.meas tran rise_s    trig v(a) val={vdd / 2} rise=1 targ v(dout) val={vdd / 2} rise=1
.meas tran fall_s    trig v(a) val={vdd / 2} fall=1 targ v(dout) val={vdd / 2} fall=1
.meas tran rise_ns   param='rise_s * 1e9'
.meas tran fall_ns   param='fall_s * 1e9'

.end

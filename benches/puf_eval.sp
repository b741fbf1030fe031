* puf_eval : one evaluation of ovoid_bit_tg from a DC point

* ---------------------------------------------------------------- timing (s)
.param t_eq    = 6n
.param t_rise  = 1n
.param t_edge  = 50p
.param t_fall  = {t_rise + t_edge + t_eq}
.param t_end   = {t_fall + 55n}

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vbl   BL   0 {vdd}
Vblb  BLB  0 {vdd}
Vrwl  RWL  0 0
Veq   EQ   0 PWL(0 0 {t_rise} 0 {t_rise + t_edge} {vdd} {t_fall} {vdd} {t_fall + t_edge} 0)
Veqb  EQB  0 PWL(0 {vdd} {t_rise} {vdd} {t_rise + t_edge} 0 {t_fall} 0 {t_fall + t_edge} {vdd})

* An unresolved sample reaches the resolve threshold only through this ramp at the very end,
* so its resolve time exceeds every limit instead of being dropped.
Vlate LATE 0 PWL(0 0 {t_end - 0.2n} 0 {t_end - 0.1n} {2 * vdd})

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_tg

* ---------------------------------------------------------------- start
* the cell starts resolved with Q high; EQ then equalises it
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.tran 10p {t_end}

* ---------------------------------------------------------------- figures
.meas tran difference find par('v(xdut.q) - v(xdut.qb)') at={t_end - 0.5n}
.meas tran bit        param='difference > 0 ? 1 : 0'
.meas tran swing_v    param='abs(difference)'
.meas tran resolve_s  trig v(eq) val={vdd / 2} fall=1
+                     targ par('abs(v(xdut.q) - v(xdut.qb)) + v(late)') val={0.8 * vdd} rise=1 td={t_fall + t_edge}
.meas tran resolve_ns param='resolve_s * 1e9'
.meas tran energy_j   integ par('-i(vvpwr) * vdd') from={t_rise} to={t_end - 0.5n}
.meas tran energy_fj  param='energy_j * 1e15'
.meas tran eq_power_w avg par('-i(vvpwr) * vdd') from={t_fall - 0.5n} to={t_fall}
.meas tran eq_power_uw param='eq_power_w * 1e6'

.end

* two_start : the same evaluation of ovoid_bit_tg from Q = 1 and from Q = 0

* ---------------------------------------------------------------- timing (s)
.param t_eq    = 6n
.param t_rise  = 0.5n
.param t_edge  = 50p
.param t_fall  = {t_rise + t_edge + t_eq}
.param t_end   = {t_fall + 55n}
.param q_start = 1

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vbl   BL   0 {vdd}
Vblb  BLB  0 {vdd}
Vrwl  RWL  0 0
Veq   EQ   0 PWL(0 0 {t_rise} 0 {t_rise + t_edge} {vdd} {t_fall} {vdd} {t_fall + t_edge} 0)
Veqb  EQB  0 PWL(0 {vdd} {t_rise} {vdd} {t_rise + t_edge} 0 {t_fall} 0 {t_fall + t_edge} {vdd})

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_tg

* ---------------------------------------------------------------- start held by the DC point
.ic v(xdut.q)={q_start * vdd} v(xdut.qb)={(1 - q_start) * vdd}

.tran 10p {t_end}

* The decision is the sign of Q - QB at the end; it counts only once |Q - QB| exceeds
* 80 % of the supply, so an unresolved evaluation never agrees.
.control
alterparam q_start = 1
reset
run
let held = v(xdut.q) - v(xdut.qb)
let from_one = held[length(held) - 1]
set first = "$&from_one"
alterparam q_start = 0
reset
run
let held = v(xdut.q) - v(xdut.qb)
let from_zero = held[length(held) - 1]
let vdd_level = v(vpwr)[length(held) - 1]
let settled = (abs($first) gt 0.8 * vdd_level) * (abs(from_zero) gt 0.8 * vdd_level)
let agree = settled * (($first gt 0) eq (from_zero gt 0))
echo "from_one = $first"
print from_zero
print agree
.endc

.end

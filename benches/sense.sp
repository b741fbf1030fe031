* sense : ovoid_sense resolves a small differential of each sign and keeps it

* Each bitline carries 10 fF. After the precharge, equal sinks of 10 uA pull both bitlines down
* and one of them 1 uA more, so the two start apart by only their slopes' difference (about
* 60 mV where the restore pfets turn on) and the cross-coupled stage must decide. The first read
* pulls BLB harder (D must rise), the second BL (D must fall). Between them the precharge brings
* both bitlines back to VPWR and a standby interval forces D to VGND; the keeper must hold D
* through the precharge and return it after the standby.

* ---------------------------------------------------------------- timing (s) and sinks (A)
.param t_edge  = 50p
.param common  = 10u
.param diff    = 1u
.param t_one   = 1n
.param t_pre1  = 7n
.param t_stby  = 9n
.param t_wake  = 11n
.param t_two   = 13n
.param t_pre2  = 19n
.param t_end   = 21n

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vpch  PCH  0 PWL(0 {vdd} {t_one} {vdd} {t_one + t_edge} 0 {t_pre1} 0 {t_pre1 + t_edge} {vdd}
+                {t_two} {vdd} {t_two + t_edge} 0 {t_pre2} 0 {t_pre2 + t_edge} {vdd})
Vstby STBY 0 PWL(0 0 {t_stby} 0 {t_stby + t_edge} {vdd} {t_wake} {vdd} {t_wake + t_edge} 0)
Vone  ONE  0 PWL(0 0 {t_one} 0 {t_one + t_edge} 1 {t_pre1} 1 {t_pre1 + t_edge} 0)
Vtwo  TWO  0 PWL(0 0 {t_two} 0 {t_two + t_edge} 1 {t_pre2} 1 {t_pre2 + t_edge} 0)
Cbl   BL   0 10f
Cblb  BLB  0 10f

* The sinks fade out over the last 50 mV above VGND, as a read stack does, so that they cannot
* pull a bitline below VGND.
Bbl   BL   0 I = (common - diff / 2 * (v(one) - v(two))) * (v(one) + v(two)) * min(max(v(bl) / 0.05, 0), 1)
Bblb  BLB  0 I = (common + diff / 2 * (v(one) - v(two))) * (v(one) + v(two)) * min(max(v(blb) / 0.05, 0), 1)

Xdut BL BLB PCH STBY D VPWR VGND ovoid_sense

* the keeper starts holding D at VGND, so that the first read must move it
.ic v(xdut.r)={vdd}

.option method=gear
.tran 10p {t_end}

* ---------------------------------------------------------------- figures
* ok is 1 when D follows the differential, holds through the precharge, rests at VGND in
* standby and returns after it, and the precharge restores both bitlines; resolve_ns is the
* longer time from the precharge turning off to D at full rail
.meas tran d_one    find v(d)   at={t_pre1 - 0.1n}
.meas tran d_kept   find v(d)   at={t_stby - 0.1n}
.meas tran d_stby   find v(d)   at={t_wake - 0.1n}
.meas tran d_woken  find v(d)   at={t_two - 0.1n}
.meas tran d_two    find v(d)   at={t_pre2 - 0.1n}
.meas tran d_held   find v(d)   at={t_end - 0.1n}
.meas tran bl_pre   find v(bl)  at={t_stby - 0.1n}
.meas tran blb_pre  find v(blb) at={t_stby - 0.1n}
.meas tran high_ok  param='(d_one > 0.9 * vdd) && (d_kept > 0.9 * vdd) && (d_woken > 0.9 * vdd) ? 1 : 0'
.meas tran low_ok   param='(d_stby < 0.1 * vdd) && (d_two < 0.1 * vdd) && (d_held < 0.1 * vdd) ? 1 : 0'
.meas tran pre_ok   param='(bl_pre > 0.9 * vdd) && (blb_pre > 0.9 * vdd) ? 1 : 0'
.meas tran ok       param='high_ok * low_ok * pre_ok'
.meas tran rise_s   trig v(pch) val={vdd / 2} fall=1 targ v(d) val={0.9 * vdd} rise=1 td={t_one}
.meas tran fall_s   trig v(pch) val={vdd / 2} fall=2 targ v(d) val={0.1 * vdd} fall=1 td={t_two}
.meas tran resolve_ns param='max(rise_s, fall_s) * 1e9'

.end

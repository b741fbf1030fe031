* retention : ovoid_dff_tg_stack on its SAL block keeps its word through standby

* The register runs from VL, which ovoid_sal ties to VPWR while STBY is low and holds at VPWR less
* its chain's drop while STBY is high; the register's pfet wells stay on VPWR. The register stores
* 1, D falls to VGND, and STBY is high for 1 ms with CLK and D at VGND. After the wake Q must
* still be 1. A clock pulse stores 0 and a second standby follows, after which Q must be 0.
* Throughout, VL carries a load of 40 pA, at least twice the column's standby current at its
* worst corner, so that VL is set by the chain and an open chain lets VL fall.

* ---------------------------------------------------------------- timing (s)
.param load     = 40p
.param t_edge   = 100p
.param t_hold   = 1m
.param t_store  = 1u
.param t_sleep  = 5u
.param t_wake   = {t_sleep + t_hold}
.param t_check  = {t_wake + 2u}
.param t_clear  = {t_wake + 3u}
.param t_again  = {t_wake + 6u}
.param t_rewake = {t_again + t_hold}
.param t_end    = {t_rewake + 3u}

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vd    D    0 PWL(0 {vdd} {t_store + 1u} {vdd} {t_store + 1u + t_edge} 0)
Vclk  CLK  0 PWL(0 0 {t_store} 0 {t_store + t_edge} {vdd} {t_store + 0.5u} {vdd} {t_store + 0.5u + t_edge} 0
+                {t_clear} 0 {t_clear + t_edge} {vdd} {t_clear + 0.5u} {vdd} {t_clear + 0.5u + t_edge} 0)
Vstby STBY 0 PWL(0 0 {t_sleep} 0 {t_sleep + t_edge} {vdd} {t_wake} {vdd} {t_wake + t_edge} 0
+                {t_again} 0 {t_again + t_edge} {vdd} {t_rewake} {vdd} {t_rewake + t_edge} 0)
Iload VL   0 {load}

Xsal STBY VL VPWR VGND ovoid_sal
Xreg CLK D Q VL VGND VPWR ovoid_dff_tg_stack

.tran 10n {t_end} 0 20u

* ---------------------------------------------------------------- figures
* kept is 1 when Q holds 1 after the first standby and 0 after the second; vl_v is the lower VL
* at the end of the two standbys; wake_ns the longer time from STBY falling to VL within 5 % of VPWR
.meas tran kept_one  find v(q)  at={t_check}
.meas tran kept_zero find v(q)  at={t_end - 0.5u}
.meas tran kept      param='(kept_one > 0.9 * vdd) && (kept_zero < 0.1 * vdd) ? 1 : 0'
.meas tran vl_first  find v(vl) at={t_wake - 1n}
.meas tran vl_second find v(vl) at={t_rewake - 1n}
.meas tran vl_v      param='min(vl_first, vl_second)'
.meas tran wake_first  trig v(stby) val={vdd / 2} fall=1 targ v(vl) val={0.95 * vdd} rise=1 td={t_wake - 1n}
.meas tran wake_second trig v(stby) val={vdd / 2} fall=2 targ v(vl) val={0.95 * vdd} rise=1 td={t_rewake - 1n}
.meas tran wake_ns   param='max(wake_first, wake_second) * 1e9'

.end

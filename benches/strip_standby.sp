* strip_standby : a read latched just before STBY rises keeps no word line up and loads nothing at wake

* REN is high at the falling CLK edge, so row 0's word line rises, and STBY rises 1 ns later in
* the same low phase. REN falls in standby, CLK stays low through 1 ms of standby, STBY falls, and
* CLK rises 2 ns after the wake. Every word line must be low from 1 ns after STBY rises to the
* end, the precharge must be on through the standby, and the first rising edge after the wake
* must not reach GCLK.

* ---------------------------------------------------------------- timing (s)
.param t_edge  = 50p
.param t_first = 5n
.param t_stby  = {t_first + 1n}
.param t_ren   = {t_stby + 1n}
.param t_wake  = {t_stby + 1m}
.param t_rise  = {t_wake + 2n}
.param t_end   = {t_rise + 5n}

* ---------------------------------------------------------------- drivers
.include strip.inc
Vclk  CLK  0 PWL(0 {vdd} {t_first} {vdd} {t_first + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
Vren  REN  0 PWL(0 {vdd} {t_ren} {vdd} {t_ren + t_edge} 0)
Vstby STBY 0 PWL(0 0 {t_stby} 0 {t_stby + t_edge} {vdd} {t_wake} {vdd} {t_wake + t_edge} 0)
Veval EVAL 0 0
Va0   A0   0 0

* The largest step is 1 us through the standby; every edge is a breakpoint of its source.
.option method=gear
.tran 10p {t_end} 0 1u

* ---------------------------------------------------------------- figures
* read_v is row 0's word line before STBY rises, which shows that a read was latched; word_v is
* the highest word line from 1 ns after STBY rises to the end; precharge_v the lowest PCH through
* the standby; clock_v the highest GCLK from the wake to the end
.meas tran read_v    find v(rwl0) at={t_stby - 0.1n}
.meas tran word0_v   max v(rwl0) from={t_stby + 1n} to={t_end}
.meas tran word1_v   max v(rwl1) from={t_stby + 1n} to={t_end}
.meas tran word_v    param='max(word0_v, word1_v)'
.meas tran precharge_v min v(pch) from={t_stby + 1n} to={t_wake}
.meas tran clock_v   max v(gclk) from={t_wake} to={t_end}
.meas tran ok        param='(read_v > 0.9 * vdd) && (word_v < 0.1 * vdd) && (precharge_v > 0.9 * vdd) && (clock_v < 0.1 * vdd) ? 1 : 0'

.end

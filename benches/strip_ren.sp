* strip_ren : REN changing just after a rising CLK edge neither cuts nor adds a register clock pulse

* REN is high at the first falling edge, so the next rising edge must pass whole to GCLK, and REN
* falls just after that edge. It is low at the second falling edge, so the next rising edge must
* not reach GCLK, and REN rises just after that edge. REN moves one edge time after CLK has
* finished its own rise.

* ---------------------------------------------------------------- timing (s)
.param t_edge  = 50p
.param t_low   = 5n
.param t_high  = 5n
.param t_per   = {t_low + t_high}
.param t_first = 5n
.param t_rise1 = {t_first + t_low}
.param t_rise2 = {t_rise1 + t_per}
.param t_ren1  = {t_rise1 + 2 * t_edge}
.param t_ren2  = {t_rise2 + 2 * t_edge}
.param t_end   = {t_rise2 + t_per}

* ---------------------------------------------------------------- drivers
.include strip.inc
Vclk  CLK  0 PULSE({vdd} 0 {t_first} {t_edge} {t_edge} {t_low - t_edge} {t_per})
Vren  REN  0 PWL(0 {vdd} {t_ren1} {vdd} {t_ren1 + t_edge} 0 {t_ren2} 0 {t_ren2 + t_edge} {vdd})
Vstby STBY 0 0
Veval EVAL 0 0
Va0   A0   0 0

.option method=gear
.tran 10p {t_end}

* ---------------------------------------------------------------- figures
* width_ns is the GCLK pulse of the first rising edge at half VPWR, and short_ns how much shorter
* it is than CLK's high phase; late_ns is the first rising edge to GCLK's rise; extra_v is GCLK's
* highest level over the second high phase. ok is 1 when the pulse is within 0.1 ns of CLK's high
* phase and rises within 0.5 ns, and the second high phase leaves GCLK under 10 % of VPWR.
.meas tran up_s      when v(gclk)={vdd / 2} rise=1 td={t_rise1 - 1n}
.meas tran down_s    when v(gclk)={vdd / 2} fall=1 td={t_rise1}
.meas tran clk_up_s  when v(clk)={vdd / 2} rise=1 td={t_rise1 - 1n}
.meas tran clk_dn_s  when v(clk)={vdd / 2} fall=1 td={t_rise1}
.meas tran width_ns  param='(down_s - up_s) * 1e9'
.meas tran short_ns  param='((clk_dn_s - clk_up_s) - (down_s - up_s)) * 1e9'
.meas tran late_ns   param='(up_s - clk_up_s) * 1e9'
.meas tran extra_v   max v(gclk) from={t_rise2 - 0.5n} to={t_end}
.meas tran ok        param='(abs(short_ns) < 0.1) && (late_ns < 0.5) && (extra_v < 0.1 * vdd) ? 1 : 0'
* whole is 1 when the pulse is at most 0.1 ns shorter than CLK's high phase, however much longer,
* with the same bounds on its rise and on the second high phase
.meas tran whole     param='(short_ns < 0.1) && (late_ns < 0.5) && (extra_v < 0.1 * vdd) ? 1 : 0'

.end

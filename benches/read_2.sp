* read_2 : every row of ovoid_column_2 read with each stored value, from bitlines at 0 V

.param rows    = 2
.param t_first = 5n
.param t_low   = 5n
.param t_high  = 5n
.include read.inc
.include read_2.inc

* ---------------------------------------------------------------- figures
* ok is 1 when every read reached the register input and DOUT of both columns, and every bit
* kept its value; delay_ns is the longest time from a falling edge to a full-rail register
* input; clk_out_ns is the longest time from a rising CLK edge to DOUT at half VPWR, over the
* reads after the first, whose DOUT may already show its value; energy_fj is the energy of one
* read of one column, from VPWR and, through the drivers that the macro feeds from VPWR, the
* charge of CLK, PCH and the word lines, over the reads after the first
.meas tran da0 trig v(pch) val={vdd / 2} fall=1 targ v(oka) val={vdd / 2} rise=1 td={t_first + 0 * t_per + t_edge}
.meas tran db0 trig v(pch) val={vdd / 2} fall=1 targ v(okb) val={vdd / 2} rise=1 td={t_first + 0 * t_per + t_edge}
.meas tran da1 trig v(pch) val={vdd / 2} fall=2 targ v(oka) val={vdd / 2} rise=1 td={t_first + 1 * t_per + t_edge}
.meas tran db1 trig v(pch) val={vdd / 2} fall=2 targ v(okb) val={vdd / 2} rise=1 td={t_first + 1 * t_per + t_edge}
.meas tran delay_s param='max(max(max(da0, db0), da1), db1)'
.meas tran delay_ns param='delay_s * 1e9'
.meas tran qa1 trig v(clk) val={vdd / 2} rise=2 targ v(douta) val={vdd / 2} cross=1 td={t_first + 1 * t_per + t_low}
.meas tran qb1 trig v(clk) val={vdd / 2} rise=2 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 1 * t_per + t_low}
.meas tran clk_out_s param='max(qa1, qb1)'
.meas tran clk_out_ns param='clk_out_s * 1e9'
.meas tran wrong_v max v(wrong) from={t_first} to={t_end}
.meas tran held_v find v(held) at={t_end - 0.1n}
.meas tran ok param='(wrong_v < 0.1 * vdd) && (held_v < 0.1 * vdd) && (delay_s < t_low) ? 1 : 0'
.meas tran energy_j integ par('-i(vvpwr) * vdd + vdd * (max(-i(vclk), 0) + max(-i(vpch), 0) + max(-i(vrwl0), 0) + max(-i(vrwl1), 0))')
+                    from={t_first + t_per} to={t_end}
.meas tran energy_fj param='energy_j / (2 * (rows - 1)) * 1e15'

.end

* read_8 : every row of ovoid_column_8 read with each stored value, from bitlines at 0 V

.param rows    = 8
.param t_first = 5n
.param t_low   = 5n
.param t_high  = 5n
.include read.inc
.include read_8.inc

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
.meas tran da2 trig v(pch) val={vdd / 2} fall=3 targ v(oka) val={vdd / 2} rise=1 td={t_first + 2 * t_per + t_edge}
.meas tran db2 trig v(pch) val={vdd / 2} fall=3 targ v(okb) val={vdd / 2} rise=1 td={t_first + 2 * t_per + t_edge}
.meas tran da3 trig v(pch) val={vdd / 2} fall=4 targ v(oka) val={vdd / 2} rise=1 td={t_first + 3 * t_per + t_edge}
.meas tran db3 trig v(pch) val={vdd / 2} fall=4 targ v(okb) val={vdd / 2} rise=1 td={t_first + 3 * t_per + t_edge}
.meas tran da4 trig v(pch) val={vdd / 2} fall=5 targ v(oka) val={vdd / 2} rise=1 td={t_first + 4 * t_per + t_edge}
.meas tran db4 trig v(pch) val={vdd / 2} fall=5 targ v(okb) val={vdd / 2} rise=1 td={t_first + 4 * t_per + t_edge}
.meas tran da5 trig v(pch) val={vdd / 2} fall=6 targ v(oka) val={vdd / 2} rise=1 td={t_first + 5 * t_per + t_edge}
.meas tran db5 trig v(pch) val={vdd / 2} fall=6 targ v(okb) val={vdd / 2} rise=1 td={t_first + 5 * t_per + t_edge}
.meas tran da6 trig v(pch) val={vdd / 2} fall=7 targ v(oka) val={vdd / 2} rise=1 td={t_first + 6 * t_per + t_edge}
.meas tran db6 trig v(pch) val={vdd / 2} fall=7 targ v(okb) val={vdd / 2} rise=1 td={t_first + 6 * t_per + t_edge}
.meas tran da7 trig v(pch) val={vdd / 2} fall=8 targ v(oka) val={vdd / 2} rise=1 td={t_first + 7 * t_per + t_edge}
.meas tran db7 trig v(pch) val={vdd / 2} fall=8 targ v(okb) val={vdd / 2} rise=1 td={t_first + 7 * t_per + t_edge}
.meas tran delay_s param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(da0, db0), da1), db1), da2), db2), da3), db3), da4), db4), da5), db5), da6), db6), da7), db7)'
.meas tran delay_ns param='delay_s * 1e9'
.meas tran qa1 trig v(clk) val={vdd / 2} rise=2 targ v(douta) val={vdd / 2} cross=1 td={t_first + 1 * t_per + t_low}
.meas tran qb1 trig v(clk) val={vdd / 2} rise=2 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 1 * t_per + t_low}
.meas tran qa2 trig v(clk) val={vdd / 2} rise=3 targ v(douta) val={vdd / 2} cross=1 td={t_first + 2 * t_per + t_low}
.meas tran qb2 trig v(clk) val={vdd / 2} rise=3 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 2 * t_per + t_low}
.meas tran qa3 trig v(clk) val={vdd / 2} rise=4 targ v(douta) val={vdd / 2} cross=1 td={t_first + 3 * t_per + t_low}
.meas tran qb3 trig v(clk) val={vdd / 2} rise=4 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 3 * t_per + t_low}
.meas tran qa4 trig v(clk) val={vdd / 2} rise=5 targ v(douta) val={vdd / 2} cross=1 td={t_first + 4 * t_per + t_low}
.meas tran qb4 trig v(clk) val={vdd / 2} rise=5 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 4 * t_per + t_low}
.meas tran qa5 trig v(clk) val={vdd / 2} rise=6 targ v(douta) val={vdd / 2} cross=1 td={t_first + 5 * t_per + t_low}
.meas tran qb5 trig v(clk) val={vdd / 2} rise=6 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 5 * t_per + t_low}
.meas tran qa6 trig v(clk) val={vdd / 2} rise=7 targ v(douta) val={vdd / 2} cross=1 td={t_first + 6 * t_per + t_low}
.meas tran qb6 trig v(clk) val={vdd / 2} rise=7 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 6 * t_per + t_low}
.meas tran qa7 trig v(clk) val={vdd / 2} rise=8 targ v(douta) val={vdd / 2} cross=1 td={t_first + 7 * t_per + t_low}
.meas tran qb7 trig v(clk) val={vdd / 2} rise=8 targ v(doutb) val={vdd / 2} cross=1 td={t_first + 7 * t_per + t_low}
.meas tran clk_out_s param='max(max(max(max(max(max(max(max(max(max(max(max(max(qa1, qb1), qa2), qb2), qa3), qb3), qa4), qb4), qa5), qb5), qa6), qb6), qa7), qb7)'
.meas tran clk_out_ns param='clk_out_s * 1e9'
.meas tran wrong_v max v(wrong) from={t_first} to={t_end}
.meas tran held_v find v(held) at={t_end - 0.1n}
.meas tran ok param='(wrong_v < 0.1 * vdd) && (held_v < 0.1 * vdd) && (delay_s < t_low) ? 1 : 0'
.meas tran energy_j integ par('-i(vvpwr) * vdd + vdd * (max(-i(vclk), 0) + max(-i(vpch), 0) + max(-i(vrwl0), 0) + max(-i(vrwl1), 0) + max(-i(vrwl2), 0) + max(-i(vrwl3), 0) + max(-i(vrwl4), 0) + max(-i(vrwl5), 0) + max(-i(vrwl6), 0) + max(-i(vrwl7), 0))')
+                    from={t_first + t_per} to={t_end}
.meas tran energy_fj param='energy_j / (2 * (rows - 1)) * 1e15'

.end

* strip_order : the address latched at the falling CLK edge holds its word line while ADDR moves

* ovoid_strip_2 drives two columns of ovoid_column_2 that hold complementary words, as in the read
* benches, so that a read of the wrong row changes both registers. REN is high throughout. CLK
* starts high with ADDR at row 0, and 1 ns after the first falling edge ADDR moves to row 1, whose
* bits hold the opposite data. Row 1's word line must stay low until the next falling edge, the
* first read must load row 0's word and the second read row 1's.

* ---------------------------------------------------------------- timing (s)
.param t_edge  = 50p
.param t_low   = 5n
.param t_high  = 5n
.param t_per   = {t_low + t_high}
.param t_first = 5n
.param t_move  = {t_first + 1n}
.param t_end   = {t_first + 2 * t_per}

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vclk  CLK  0 PULSE({vdd} 0 {t_first} {t_edge} {t_edge} {t_low - t_edge} {t_per})
Vren  REN  0 {vdd}
Vstby STBY 0 0
Veval EVAL 0 0
Va0   A0   0 PWL(0 0 {t_move} 0 {t_move + t_edge} {vdd})
Cdouta DOUTA 0 10f
Cdoutb DOUTB 0 10f

* ---------------------------------------------------------------- strip and columns
Xstrip CLK REN STBY EVAL A0 GCLK PCH RWL0 RWL1 EQ0 EQ1 EQB0 EQB1 VPWR VGND ovoid_strip_2
Xa GCLK PCH STBY DOUTA RWL0 RWL1 EQ0 EQ1 EQB0 EQB1 VPWR VGND ovoid_column_2
Xb GCLK PCH STBY DOUTB RWL0 RWL1 EQ0 EQ1 EQB0 EQB1 VPWR VGND ovoid_column_2

* ---------------------------------------------------------------- stored values
.ic v(xa.xbit0.q)={vdd} v(xa.xbit0.qb)=0 v(xb.xbit0.q)=0 v(xb.xbit0.qb)={vdd}
.ic v(xa.xbit1.q)=0 v(xa.xbit1.qb)={vdd} v(xb.xbit1.q)={vdd} v(xb.xbit1.qb)=0

.option method=gear
.tran 10p {t_end}

* ---------------------------------------------------------------- figures
* ok is 1 when row 1's word line stays under 10 % of VPWR from the first falling edge to 0.2 ns
* before the second, row 0's is above 90 % in the first low phase, and each read shows its row's
* word on both DOUT in the last 0.3 ns of its cycle; word_ns is the falling CLK edge to row 0's
* word line at 90 % of VPWR
.meas tran other_v   max v(rwl1) from={t_first} to={t_first + t_per - 0.2n}
.meas tran row_v     find v(rwl0) at={t_first + t_low - 0.5n}
.meas tran first_a   find v(douta) at={t_first + t_per - 0.3n}
.meas tran first_b   find v(doutb) at={t_first + t_per - 0.3n}
.meas tran second_a  find v(douta) at={t_end - 0.3n}
.meas tran second_b  find v(doutb) at={t_end - 0.3n}
.meas tran word_s    trig v(clk) val={vdd / 2} fall=1 targ v(rwl0) val={0.9 * vdd} rise=1
.meas tran word_ns   param='word_s * 1e9'
.meas tran ok        param='(other_v < 0.1 * vdd) && (row_v > 0.9 * vdd) && (first_a > 0.9 * vdd) && (first_b < 0.1 * vdd) && (second_a < 0.1 * vdd) && (second_b > 0.9 * vdd) ? 1 : 0'

.end

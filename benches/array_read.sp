* array_read : both rows of ovoid_array_2x2 read through its own control, decoder and clock gate

* The two columns hold complementary words, as in the read benches, with the bitlines at 0 V at
* the start. CLK starts high with REN high and ADDR at row 0, so the first falling edge reads
* row 0; ADDR moves to row 1 while CLK is high again, and the second falling edge reads row 1.
* Each read must show its row's word on both DOUT in the last 0.3 ns of its cycle.

* ---------------------------------------------------------------- timing (s)
.param t_edge  = 50p
.param t_low   = 5n
.param t_high  = 5n
.param t_per   = {t_low + t_high}
.param t_first = 5n
.param t_move  = {t_first + t_low + 2n}
.param t_end   = {t_first + 2 * t_per}

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vclk  CLK  0 PULSE({vdd} 0 {t_first} {t_edge} {t_edge} {t_low - t_edge} {t_per})
Vren  REN  0 {vdd}
Vstby STBY 0 0
Veval EVAL 0 0
Va0   A0   0 PWL(0 0 {t_move} 0 {t_move + t_edge} {vdd})
Cdout0 DOUT0 0 10f
Cdout1 DOUT1 0 10f

Xarray CLK REN STBY EVAL A0 DOUT0 DOUT1 VPWR VGND ovoid_array_2x2

* ---------------------------------------------------------------- start
* bitlines at 0 V, bits at their stored values
.ic v(xarray.xcol0.bl)=0 v(xarray.xcol0.blb)=0 v(xarray.xcol1.bl)=0 v(xarray.xcol1.blb)=0
.ic v(xarray.xcol0.xbit0.q)={vdd} v(xarray.xcol0.xbit0.qb)=0 v(xarray.xcol1.xbit0.q)=0 v(xarray.xcol1.xbit0.qb)={vdd}
.ic v(xarray.xcol0.xbit1.q)=0 v(xarray.xcol0.xbit1.qb)={vdd} v(xarray.xcol1.xbit1.q)={vdd} v(xarray.xcol1.xbit1.qb)=0

.option method=gear
.tran 10p {t_end}

* ---------------------------------------------------------------- figures
* ok is 1 when each read shows its row's word on both DOUT; clk_out_ns is the second rising CLK
* edge to DOUT0 at half VPWR, through the clock gate, the register and the output stage
.meas tran first_0   find v(dout0) at={t_first + t_per - 0.3n}
.meas tran first_1   find v(dout1) at={t_first + t_per - 0.3n}
.meas tran second_0  find v(dout0) at={t_end - 0.3n}
.meas tran second_1  find v(dout1) at={t_end - 0.3n}
.meas tran ok        param='(first_0 > 0.9 * vdd) && (first_1 < 0.1 * vdd) && (second_0 < 0.1 * vdd) && (second_1 > 0.9 * vdd) ? 1 : 0'
.meas tran clk_out_s trig v(clk) val={vdd / 2} rise=2 targ v(dout0) val={vdd / 2} fall=1 td={t_first + t_per + t_low - 1n}
.meas tran clk_out_ns param='clk_out_s * 1e9'

.end

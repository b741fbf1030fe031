* strip_rows_8 : every address of ovoid_strip_8 raises its own word line and no other

* REN is high throughout and ADDR steps through the eight rows, one a cycle, moving while CLK is
* high. In the low phase of each cycle the addressed row's word line must be above 90 % of VPWR
* and every other word line under 10 %.

* ---------------------------------------------------------------- timing (s)
.param t_edge  = 50p
.param t_low   = 5n
.param t_high  = 5n
.param t_per   = {t_low + t_high}
.param t_first = 5n
.param t_end   = {t_first + 8 * t_per}

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vclk  CLK  0 PULSE({vdd} 0 {t_first} {t_edge} {t_edge} {t_low - t_edge} {t_per})
Vren  REN  0 {vdd}
Vstby STBY 0 0
Veval EVAL 0 0
* bit k of the row read in cycle c (c = 0 to 7), set 2.5 ns before the cycle's falling edge
Va0   A0   0 PULSE(0 {vdd} {t_first + t_per - 2.5n} {t_edge} {t_edge} {t_per - t_edge} {2 * t_per})
Va1   A1   0 PULSE(0 {vdd} {t_first + 2 * t_per - 2.5n} {t_edge} {t_edge} {2 * t_per - t_edge} {4 * t_per})
Va2   A2   0 PULSE(0 {vdd} {t_first + 4 * t_per - 2.5n} {t_edge} {t_edge} {4 * t_per - t_edge} {8 * t_per})
Cgclk GCLK 0 40f
Cpch  PCH  0 20f

Xstrip CLK REN STBY EVAL A0 A1 A2 GCLK PCH RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+      EQ0 EQ1 EQ2 EQ3 EQ4 EQ5 EQ6 EQ7 EQB0 EQB1 EQB2 EQB3 EQB4 EQB5 EQB6 EQB7 VPWR VGND ovoid_strip_8

* ---------------------------------------------------------------- figures
* row_C is the summed distance of the eight word lines from their expected levels 0.5 ns before
* the end of cycle C's low phase, the addressed one at VPWR and the others at VGND; wrong_v is the
* largest of them, and ok is 1 when it stays under 10 % of VPWR
.option method=gear
.tran 10p {t_end}

.meas tran row_0 find par('abs(v(rwl0) - {vdd}) + abs(v(rwl1)) + abs(v(rwl2)) + abs(v(rwl3)) + abs(v(rwl4)) + abs(v(rwl5)) + abs(v(rwl6)) + abs(v(rwl7))') at={t_first + 0 * t_per + t_low - 0.5n}
.meas tran row_1 find par('abs(v(rwl0)) + abs(v(rwl1) - {vdd}) + abs(v(rwl2)) + abs(v(rwl3)) + abs(v(rwl4)) + abs(v(rwl5)) + abs(v(rwl6)) + abs(v(rwl7))') at={t_first + 1 * t_per + t_low - 0.5n}
.meas tran row_2 find par('abs(v(rwl0)) + abs(v(rwl1)) + abs(v(rwl2) - {vdd}) + abs(v(rwl3)) + abs(v(rwl4)) + abs(v(rwl5)) + abs(v(rwl6)) + abs(v(rwl7))') at={t_first + 2 * t_per + t_low - 0.5n}
.meas tran row_3 find par('abs(v(rwl0)) + abs(v(rwl1)) + abs(v(rwl2)) + abs(v(rwl3) - {vdd}) + abs(v(rwl4)) + abs(v(rwl5)) + abs(v(rwl6)) + abs(v(rwl7))') at={t_first + 3 * t_per + t_low - 0.5n}
.meas tran row_4 find par('abs(v(rwl0)) + abs(v(rwl1)) + abs(v(rwl2)) + abs(v(rwl3)) + abs(v(rwl4) - {vdd}) + abs(v(rwl5)) + abs(v(rwl6)) + abs(v(rwl7))') at={t_first + 4 * t_per + t_low - 0.5n}
.meas tran row_5 find par('abs(v(rwl0)) + abs(v(rwl1)) + abs(v(rwl2)) + abs(v(rwl3)) + abs(v(rwl4)) + abs(v(rwl5) - {vdd}) + abs(v(rwl6)) + abs(v(rwl7))') at={t_first + 5 * t_per + t_low - 0.5n}
.meas tran row_6 find par('abs(v(rwl0)) + abs(v(rwl1)) + abs(v(rwl2)) + abs(v(rwl3)) + abs(v(rwl4)) + abs(v(rwl5)) + abs(v(rwl6) - {vdd}) + abs(v(rwl7))') at={t_first + 6 * t_per + t_low - 0.5n}
.meas tran row_7 find par('abs(v(rwl0)) + abs(v(rwl1)) + abs(v(rwl2)) + abs(v(rwl3)) + abs(v(rwl4)) + abs(v(rwl5)) + abs(v(rwl6)) + abs(v(rwl7) - {vdd})') at={t_first + 7 * t_per + t_low - 0.5n}
.meas tran wrong_v param='max(max(max(row_0, row_1), max(row_2, row_3)), max(max(row_4, row_5), max(row_6, row_7)))'
.meas tran ok      param='wrong_v < 0.1 * vdd ? 1 : 0'

.end

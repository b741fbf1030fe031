* read_low_8 : least CLK low width at which ovoid_column_8 reads every row correctly

* Each trial reads the eight rows of both columns in order, as read_8 does, with the first read
* 2 ns after the start and a CLK high width of 2.5 ns, and passes when DOUT of both columns shows
* every row's value at the end of its cycle and every bit keeps its value. The bracket of 0.4 to
* 2.5 ns must hold the least width (the lower end fails, the upper end passes), and 6 bisection
* steps narrow it to 33 ps. clk_low_ns is the narrowest width that passed and clk_low_fail_ns the
* widest that failed, just below it.

.param rows    = 8
.param t_first = 2n
.param t_low   = 3n
.param t_high  = 2.5n
.include read.inc
.include read_8.inc
.csparam rows_cs = {rows}
.csparam t_first_cs = {t_first}
.csparam t_high_cs = {t_high}
.include read_low.inc

.end

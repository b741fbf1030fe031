* ovoid_strip_2 : decoder and control strip of 2 rows, schematic written apart from the layout
*
* One address latch drives A0 and its complement up the strip. Row 0 takes the
* complement and row 1 the true line; the select inputs of the absent bits sit
* on VPWR. The control slice drives RE and EV to both decoder rows.

.subckt ovoid_strip_2 CLK REN STBY EVAL A0 GCLK PCH RWL0 RWL1
+ EQ0 EQ1
+ EQB0 EQB1 VPWR VGND

* ---------------------------------------------------------------- address latch
XADDR0 CLK A0 A0T A0F VPWR VGND ovoid_addr

* ---------------------------------------------------------------- control slice
XCTRL  CLK REN STBY EVAL GCLK RE PCH EV VPWR VGND ovoid_ctrl

* ---------------------------------------------------------------- decoder rows
XDEC0  A0F VPWR VPWR VPWR VPWR VPWR RE EV RWL0 EQ0 EQB0 VPWR VGND ovoid_dec
XDEC1  A0T VPWR VPWR VPWR VPWR VPWR RE EV RWL1 EQ1 EQB1 VPWR VGND ovoid_dec

.ends ovoid_strip_2

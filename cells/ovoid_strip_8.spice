* ovoid_strip_8 : decoder and control strip of 8 rows, schematic written apart from the layout
*
* Three address latches drive A0 to A2 and their complements up the strip. Row r
* takes the true line of bit k where bit k of r is one and the complement where it
* is zero; the select inputs of the absent bits sit on VPWR.

.subckt ovoid_strip_8 CLK REN STBY EVAL A0 A1 A2 GCLK PCH RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ EQ0 EQ1 EQ2 EQ3 EQ4 EQ5 EQ6 EQ7
+ EQB0 EQB1 EQB2 EQB3 EQB4 EQB5 EQB6 EQB7 VPWR VGND

* ---------------------------------------------------------------- address latches
XADDR0 CLK A0 A0T A0F VPWR VGND ovoid_addr
XADDR1 CLK A1 A1T A1F VPWR VGND ovoid_addr
XADDR2 CLK A2 A2T A2F VPWR VGND ovoid_addr

* ---------------------------------------------------------------- control slice
XCTRL  CLK REN STBY EVAL GCLK RE PCH EV VPWR VGND ovoid_ctrl

* ---------------------------------------------------------------- decoder rows, select inputs S0 S1 S2 then the absent bits
XDEC0  A0F A1F A2F VPWR VPWR VPWR RE EV RWL0 EQ0 EQB0 VPWR VGND ovoid_dec
XDEC1  A0T A1F A2F VPWR VPWR VPWR RE EV RWL1 EQ1 EQB1 VPWR VGND ovoid_dec
XDEC2  A0F A1T A2F VPWR VPWR VPWR RE EV RWL2 EQ2 EQB2 VPWR VGND ovoid_dec
XDEC3  A0T A1T A2F VPWR VPWR VPWR RE EV RWL3 EQ3 EQB3 VPWR VGND ovoid_dec
XDEC4  A0F A1F A2T VPWR VPWR VPWR RE EV RWL4 EQ4 EQB4 VPWR VGND ovoid_dec
XDEC5  A0T A1F A2T VPWR VPWR VPWR RE EV RWL5 EQ5 EQB5 VPWR VGND ovoid_dec
XDEC6  A0F A1T A2T VPWR VPWR VPWR RE EV RWL6 EQ6 EQB6 VPWR VGND ovoid_dec
XDEC7  A0T A1T A2T VPWR VPWR VPWR RE EV RWL7 EQ7 EQB7 VPWR VGND ovoid_dec

.ends ovoid_strip_8

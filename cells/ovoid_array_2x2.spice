* ovoid_array_2x2 : the strip of two rows beside two columns of two rows, schematic written apart from the layout
*
* The strip drives GCLK, PCH and the row lines of both columns, and STBY reaches the
* columns from the strip's input. The supply slices hold no devices and join VPWR and VGND.

.subckt ovoid_array_2x2 CLK REN STBY EVAL A0 DOUT0 DOUT1 VPWR VGND

* ---------------------------------------------------------------- strip
XSTRIP CLK REN STBY EVAL A0 GCLK PCH RWL0 RWL1 EQ0 EQ1 EQB0 EQB1 VPWR VGND ovoid_strip_2

* ---------------------------------------------------------------- columns
XCOL0  GCLK PCH STBY DOUT0 RWL0 RWL1 EQ0 EQ1 EQB0 EQB1 VPWR VGND ovoid_column_2
XCOL1  GCLK PCH STBY DOUT1 RWL0 RWL1 EQ0 EQ1 EQB0 EQB1 VPWR VGND ovoid_column_2

* ---------------------------------------------------------------- supply slices
XROWL0 VPWR VGND ovoid_supply_row
XROWL1 VPWR VGND ovoid_supply_row
XROWR0 VPWR VGND ovoid_supply_row
XROWR1 VPWR VGND ovoid_supply_row
XTOP0  VPWR VGND ovoid_supply_col
XTOP1  VPWR VGND ovoid_supply_col
XCORL  VPWR VGND ovoid_supply_corner
XCORR  VPWR VGND ovoid_supply_corner

.ends ovoid_array_2x2

* ovoid_column_8 : a column of 8 bit cells over its periphery, schematic written apart from the layout
*
* The bit cells share the bitlines BL and BLB, which the sense slice precharges and reads
* into the register input D. The register is the stacked variant on the SAL block's VL, with
* its wells on VPWR, and the output stage drives DOUT from the register output Q.

.subckt ovoid_column_8 CLK PCH STBY DOUT RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ EQ0 EQ1 EQ2 EQ3 EQ4 EQ5 EQ6 EQ7
+ EQB0 EQB1 EQB2 EQB3 EQB4 EQB5 EQB6 EQB7 VPWR VGND

* ---------------------------------------------------------------- bit cells
XBIT0 EQ0 EQB0 RWL0 BL BLB VPWR VGND ovoid_bit_gdi
XBIT1 EQ1 EQB1 RWL1 BL BLB VPWR VGND ovoid_bit_gdi
XBIT2 EQ2 EQB2 RWL2 BL BLB VPWR VGND ovoid_bit_gdi
XBIT3 EQ3 EQB3 RWL3 BL BLB VPWR VGND ovoid_bit_gdi
XBIT4 EQ4 EQB4 RWL4 BL BLB VPWR VGND ovoid_bit_gdi
XBIT5 EQ5 EQB5 RWL5 BL BLB VPWR VGND ovoid_bit_gdi
XBIT6 EQ6 EQB6 RWL6 BL BLB VPWR VGND ovoid_bit_gdi
XBIT7 EQ7 EQB7 RWL7 BL BLB VPWR VGND ovoid_bit_gdi

* ---------------------------------------------------------------- periphery
XSENSE BL  BLB  PCH STBY D    VPWR VGND ovoid_sense
XREG   CLK D    Q   VL   VGND VPWR      ovoid_dff_tg_stack
XSAL   STBY VL  VPWR VGND               ovoid_sal
XOUT   Q   STBY DOUT VPWR VGND          ovoid_out

.ends ovoid_column_8

* ovoid_column_2 : a column of 2 bit cells over its periphery, schematic written apart from the layout
*
* The bit cells share the bitlines BL and BLB, which the sense slice precharges and reads
* into the register input D. The register is the stacked variant on the SAL block's VL, with
* its wells on VPWR, and the output stage drives DOUT from the register output Q.

.subckt ovoid_column_2 CLK PCH STBY DOUT RWL0 RWL1
+ EQ0 EQ1
+ EQB0 EQB1 VPWR VGND

* ---------------------------------------------------------------- bit cells
XBIT0 EQ0 EQB0 RWL0 BL BLB VPWR VGND ovoid_bit_gdi
XBIT1 EQ1 EQB1 RWL1 BL BLB VPWR VGND ovoid_bit_gdi

* ---------------------------------------------------------------- periphery
XSENSE BL  BLB  PCH STBY D    VPWR VGND ovoid_sense
XREG   CLK D    Q   VL   VGND VPWR      ovoid_dff_tg_stack
XSAL   STBY VL  VPWR VGND               ovoid_sal
XOUT   Q   STBY DOUT VPWR VGND          ovoid_out

.ends ovoid_column_2

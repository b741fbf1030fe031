* rc_register : a resistor from CLK to Q and a capacitor on D, for hand-checked benches
.subckt rc_register CLK D Q VPWR VGND VPB
R1 CLK Q 10k
C1 D VGND 2f
.ends rc_register

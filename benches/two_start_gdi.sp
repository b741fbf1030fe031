* two_start_gdi : the same evaluation of ovoid_bit_gdi from Q = 1 and from Q = 0

.include two_start.inc

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_gdi

.end

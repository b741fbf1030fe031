* two_start_pt : the same evaluation of ovoid_bit_pt from Q = 1 and from Q = 0

.include two_start.inc

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_pt

.end

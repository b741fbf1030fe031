* puf_eval_gdi : one evaluation of ovoid_bit_gdi from a DC point

.include puf_eval.inc

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_gdi

.end

* puf_eval : one evaluation of ovoid_bit_tg from a DC point

.include puf_eval.inc

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_tg

.end

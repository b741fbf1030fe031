* puf_eval_pt : one evaluation of ovoid_bit_pt from a DC point

.include puf_eval.inc

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_pt

.end

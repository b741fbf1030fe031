* ovoid_bit_gdi : gate-diffusion-input bit cell, hand-written schematic
.subckt ovoid_bit_gdi EQ EQB RWL BL BLB VPWR VGND
XPA   Q   QB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA   Q   QB  EQ   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XPB   QB  Q   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB   QB  Q   EQ   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XEP   Q   EQB QB VPWR sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XRQE  BLB RWL RQ   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRQD  RQ  Q   VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBE  BL  RWL RQB  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBD  RQB QB  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ovoid_bit_gdi

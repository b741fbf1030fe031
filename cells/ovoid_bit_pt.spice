* ovoid_bit_pt : pass-transistor bit cell, hand-written schematic
.subckt ovoid_bit_pt EQ EQB RWL BL BLB VPWR VGND
XPA   Q   DA  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XNA   Q   DA  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.30
XPB   QB  DB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XNB   QB  DB  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.30
XTA   QB  VPWR DA VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XTB   Q   VPWR DB VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XEN   Q   EQ  QB VGND sky130_fd_pr__nfet_01v8     w=0.80 l=0.15
XRQE  BLB RWL RQ   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRQD  RQ  Q   VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBE  BL  RWL RQB  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBD  RQB QB  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ovoid_bit_pt

* ovoid_bit_tg : transmission-gate bit cell, hand-written schematic
*
* Inverter A drives Q and inverter B drives QB, each through a loop
* transmission gate whose gates are tied on. The equaliser joins Q and QB
* while EQ is high. Each node has one read stack: the enable device
* (gate RWL) sits next to the bitline, the data device next to VGND.

.subckt ovoid_bit_tg EQ EQB RWL BL BLB VPWR VGND

* ---------------------------------------------------------------- inverter A (input QB, output NA)
XPA   NA  QB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XNA   NA  QB  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.30

* ---------------------------------------------------------------- inverter B (input Q, output NB)
XPB   NB  Q   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XNB   NB  Q   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.30

* ---------------------------------------------------------------- loop gates, tied on
XTPA  NA  VGND Q  VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XTNA  NA  VPWR Q  VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XTPB  NB  VGND QB VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XTNB  NB  VPWR QB VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- equaliser
XEP   Q   EQB QB VPWR sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XEN   Q   EQ  QB VGND sky130_fd_pr__nfet_01v8     w=0.80 l=0.15

* ---------------------------------------------------------------- read stacks
* Q drives BLB and QB drives BL.
XRQE  BLB RWL RQ   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRQD  RQ  Q   VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBE  BL  RWL RQB  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBD  RQB QB  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends ovoid_bit_tg

* ovoid_bit_gdi : gate-diffusion-input bit cell, hand-written schematic
*
* Two gate-diffusion-input cells form the loop: in each, a pfet with its
* diffusion input on VPWR and an nfet with its diffusion input on EQ share the
* gate (the other node) and the drain (their node). While EQ is high no
* pull-down conducts and the pull-ups with the equaliser hold both nodes high;
* when EQ falls the pull-downs race and the pair decides. SKY130 has one
* p-substrate, so the nfet bulks stay at VGND where the style ties them to the
* N input (Leakage Power Reduction and Analysis of CMOS Sequential Circuits,
* section 3), and the pfet bulks share the n-well at VPWR.

.subckt ovoid_bit_gdi EQ EQB RWL BL BLB VPWR VGND

* ---------------------------------------------------------------- cell A (gate QB, output Q)
XPA   Q   QB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA   Q   QB  EQ   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- cell B (gate Q, output QB)
XPB   QB  Q   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB   QB  Q   EQ   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- equaliser
XEP   Q   EQB QB VPWR sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15

* ---------------------------------------------------------------- read stacks
* Q drives BLB and QB drives BL.
XRQE  BLB RWL RQ   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRQD  RQ  Q   VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBE  BL  RWL RQB  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBD  RQB QB  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends ovoid_bit_gdi

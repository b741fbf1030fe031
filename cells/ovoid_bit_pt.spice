* ovoid_bit_pt : pass-transistor bit cell, hand-written schematic
*
* Inverter A drives Q from DA and inverter B drives QB from DB. Each loop
* transmission gate of ovoid_bit_tg becomes one nfet pass device with its gate
* tied to VPWR, feeding the other inverter's input, so Q and QB stay at full
* swing for the read stacks and the equaliser. The equaliser is one nfet: the
* pair equalises near mid-rail, where an nfet gated by EQ has more overdrive
* than the high-threshold pfet. EQB is a port that drives no device.

.subckt ovoid_bit_pt EQ EQB RWL BL BLB VPWR VGND

* ---------------------------------------------------------------- inverter A (input DA, output Q)
XPA   Q   DA  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XNA   Q   DA  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.30

* ---------------------------------------------------------------- inverter B (input DB, output QB)
XPB   QB  DB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XNB   QB  DB  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.30

* ---------------------------------------------------------------- pass devices, tied on
XTA   QB  VPWR DA VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XTB   Q   VPWR DB VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- equaliser
XEN   Q   EQ  QB VGND sky130_fd_pr__nfet_01v8     w=0.80 l=0.15

* ---------------------------------------------------------------- read stacks
* Q drives BLB and QB drives BL.
XRQE  BLB RWL RQ   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRQD  RQ  Q   VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBE  BL  RWL RQB  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRBD  RQB QB  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends ovoid_bit_pt

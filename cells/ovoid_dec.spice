* ovoid_dec : decoder row slice with the row's EQ and EQB drivers, hand-written schematic
*
* S0 to S5 are the row's select inputs, each joined by the array to the true
* or the complement line of one address bit (or to VPWR where the macro has
* fewer bits). SEL, the AND of the six, is gated by the read phase RE, and an
* inverter drives the row's word line RWL. EV is EVAL as gated by the control
* slice. The two NAND gates that drive EQ and EQB each take the other's
* output, so that EQ rises before EQB falls and EQB rises before EQ falls.

.subckt ovoid_dec S0 S1 S2 S3 S4 S5 RE EV RWL EQ EQB VPWR VGND

* ---------------------------------------------------------------- NA = NAND(S0, S1, S2)
XA0P  NA   S0   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA1P  NA   S1   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA2P  NA   S2   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA0N  NA   S0   NA1  VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XA1N  NA1  S1   NA2  VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XA2N  NA2  S2   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- NB = NAND(S3, S4, S5)
XB3P  NB   S3   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB4P  NB   S4   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB5P  NB   S5   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XB3N  NB   S3   NB1  VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XB4N  NB1  S4   NB2  VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XB5N  NB2  S5   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- SEL = NOR(NA, NB)
XSAP  SM   NA   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSBP  SEL  NB   SM   VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSAN  SEL  NA   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XSBN  SEL  NB   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- WB = NAND(SEL, RE), RWL = INV(WB)
XWSP  WB   SEL  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XWRP  WB   RE   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XWSN  WB   SEL  WM   VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XWRN  WM   RE   VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XRWP  RWL  WB   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15
XRWN  RWL  WB   VGND VGND sky130_fd_pr__nfet_01v8     w=1.68 l=0.15

* ---------------------------------------------------------------- EVB = INV(EV)
XEVP  EVB  EV   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEVN  EVB  EV   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- EQ = NAND(EVB, EQB)
XQEP  EQ   EVB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15
XQBP  EQ   EQB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XQEN  EQ   EVB  QM   VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XQBN  QM   EQB  VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

* ---------------------------------------------------------------- EQB = NAND(EV, EQ)
XBEP  EQB  EV   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XBQP  EQB  EQ   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBEN  EQB  EV   BM   VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XBQN  BM   EQ   VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

.ends ovoid_dec

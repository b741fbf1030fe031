* ovoid_ctrl : control slice, REN latches, clock gate, read phase, precharge and EVAL gate, hand-written schematic
*
* The first REN latch is open while CLK is high and closes at its falling
* edge; the second, open while CLK is low, feeds the clock gate, so that REN
* changing just after a rising edge can neither shorten the register clock
* GCLK nor add a late edge. STBY clears both latches through their NOR gates.
* The read phase RE is high while CLK is low, the latched REN is high and
* STBY is low. The precharge PCH is high whenever RE is low and falls with
* RE's rise, but rises only after RN's delayed copy RND has risen too, so
* the precharge starts after the registers' master latches have closed. EV,
* EVAL gated by STBY, feeds both EQ drivers of every row, so EQ and EQB move
* together.

.subckt ovoid_ctrl CLK REN STBY EVAL GCLK RE PCH EV VPWR VGND

* ---------------------------------------------------------------- input inverters
XCKP  CLKB  CLK   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XCKN  CLKB  CLK   VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XRNP  RENB  REN   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRNN  RENB  REN   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XSBP  STBYB STBY  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSBN  STBYB STBY  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- first REN latch, open while CLK is high, Q1 = NOR(X1, STBY)
XT1N  RENB  CLK   X1   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XT1P  RENB  CLKB  X1   VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XL1P  L1M   X1    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XL1Q  Q1    STBY  L1M  VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XL1N  Q1    X1    VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XL1S  Q1    STBY  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XI1P  Q1B   Q1    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI1N  Q1B   Q1    VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XF1N  Q1B   CLKB  X1   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XF1P  Q1B   CLK   X1   VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* ---------------------------------------------------------------- second REN latch, open while CLK is low, Q2 = NOR(X2, STBY)
XT2N  Q1B   CLKB  X2   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XT2P  Q1B   CLK   X2   VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XL2P  L2M   X2    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XL2Q  Q2    STBY  L2M  VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XL2N  Q2    X2    VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XL2S  Q2    STBY  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XI2P  Q2B   Q2    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI2N  Q2B   Q2    VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XF2N  Q2B   CLK   X2   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XF2P  Q2B   CLKB  X2   VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* ---------------------------------------------------------------- clock gate, GCLK = AND(CLK, Q2)
XGCP  GN    CLK   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XGQP  GN    Q2    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XGCN  GN    CLK   GM   VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XGQN  GM    Q2    VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XGOP  GCLK  GN    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XGON  GCLK  GN    VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

* ---------------------------------------------------------------- read phase, RN = NAND(CLKB, Q1, STBYB), RE = INV(RN)
XRCP  RN    CLKB  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRQP  RN    Q1    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRSP  RN    STBYB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRCN  RN    CLKB  RM1  VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XRQN  RM1   Q1    RM2  VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XRSN  RM2   STBYB VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XREP  RE    RN    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XREN  RE    RN    VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

* ---------------------------------------------------------------- precharge, PCH = AND(RN, RND), RND = RN through two inverters
XD1P  RD1   RN    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD1N  RD1   RN    VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XD2P  RND   RD1   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD2N  RND   RD1   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XPAP  PN    RN    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPDP  PN    RND   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPAN  PN    RN    PM   VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XPDN  PM    RND   VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XPOP  PCH   PN    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XPON  PCH   PN    VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

* ---------------------------------------------------------------- EVAL gate, EV = AND(EVAL, STBYB)
XEAP  EN    EVAL  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XESP  EN    STBYB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEAN  EN    EVAL  EM   VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XESN  EM    STBYB VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XEOP  EV    EN    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XEON  EV    EN    VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

.ends ovoid_ctrl

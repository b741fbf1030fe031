* ovoid_addr : address input latch of one bit with its line drivers, hand-written schematic
*
* The latch is open while CLK is high and closes at its falling edge, so the
* address lines cannot move while a word line is up. AT and AF drive the
* bit's true and complement lines up through the decoder rows.

.subckt ovoid_addr CLK A AT AF VPWR VGND

* ---------------------------------------------------------------- CLKB = INV(CLK)
XCKP  CLKB CLK  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCKN  CLKB CLK  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- latch, open while CLK is high
XTN   A    CLK  X    VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XTP   A    CLKB X    VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP   XB   X    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSN   XB   X    VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XKP   XK   XB   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKN   XK   XB   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XFN   XK   CLKB X    VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XFP   XK   CLK  X    VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* ---------------------------------------------------------------- line drivers, AT = INV(XB), AF = INV(X)
XATP  AT   XB   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XATN  AT   XB   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XAFP  AF   X    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XAFN  AF   X    VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

.ends ovoid_addr

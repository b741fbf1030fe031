* ovoid_out : output stage of one column, hand-written schematic
*
* A NAND gate and an inverter from VPWR. The NAND takes the register's output
* A, which sits at the register supply VL in standby, and STBYB, the inverse
* of STBY: in standby STBYB holds X at VPWR and opens the NAND's series nfets,
* so a reduced high level at A draws no current. The output inverter restores
* DOUT to full swing, and in standby it holds DOUT at VGND.

.subckt ovoid_out A STBY DOUT VPWR VGND

* ---------------------------------------------------------------- standby inverter, STBYB = !STBY
XSP   STBYB STBY  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSN   STBYB STBY  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- gate, X = NAND(A, STBYB)
XAP   X     A     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XBP   X     STBYB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XAN   X     A     XM   VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
XBN   XM    STBYB VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

* ---------------------------------------------------------------- output inverter, DOUT = !X, the pfet as two fingers
XOP   DOUT  X     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2
XON   DOUT  X     VGND VGND sky130_fd_pr__nfet_01v8     w=0.84 l=0.15

.ends ovoid_out

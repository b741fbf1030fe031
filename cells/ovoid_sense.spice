* ovoid_sense : precharge and sense slice of one column, hand-written schematic
*
* PG, the NOR of PCH and STBY, turns the precharge pfets and the bitline
* equaliser on while either is high. In a read the selected cell pulls one
* bitline down; the cross-coupled restore pfets then hold the other at VPWR.
* The two NAND gates form a set-reset latch on the bitlines (BLB low sets S,
* BL low sets R), which keeps the value read while the precharge brings both
* bitlines back to VPWR, so the next precharge cannot reach the register.
* D, the NOR of R and STBY, drives the register input and rests at VGND in
* standby. Each bitline meets the same devices, so BL and BLB carry like loads.

.subckt ovoid_sense BL BLB PCH STBY D VPWR VGND

* ---------------------------------------------------------------- precharge gate, PG = NOR(PCH, STBY)
XGP1  PGM  PCH   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XGP2  PG   STBY  PGM  VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XGN1  PG   PCH   VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XGN2  PG   STBY  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- precharge and equaliser
XPL   BL   PG    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPR   BLB  PG    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPE   BL   PG    BLB  VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* ---------------------------------------------------------------- cross-coupled restore
XKL   BL   BLB   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKR   BLB  BL    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* ---------------------------------------------------------------- keeper, S = NAND(BLB, R) and R = NAND(BL, S)
XSP1  S    BLB   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP2  S    R     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSN1  S    BLB   SM   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XSN2  SM   R     VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XRP1  R    BL    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRP2  R    S     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XRN1  R    BL    RM   VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XRN2  RM   S     VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* ---------------------------------------------------------------- output, D = NOR(R, STBY)
XDP1  DM   R     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XDP2  D    STBY  DM   VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XDN1  D    R     VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XDN2  D    STBY  VGND VGND sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

.ends ovoid_sense

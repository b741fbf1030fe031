* ovoid_sal : SAL block of one column, hand-written schematic
*
* VL is the supply of the column's register. In active mode STBY is low and
* the high-threshold pfet XP ties VL to VPWR. In standby STBY is high, XP is
* off, and the chain nfet XN, gate and drain at VPWR, can only raise VL, so
* VL settles one gate-source voltage below VPWR. XP is drawn as two fingers of 2.0 um
* with VL in the middle contact; the bulk of XN is the substrate, tied to VGND
* by the cell's own ptap, and that of XP the cell's n-well, tied to VPWR.

.subckt ovoid_sal STBY VL VPWR VGND

XP  VL    STBY  VPWR  VPWR  sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 m=2
XN  VPWR  VPWR  VL    VGND  sky130_fd_pr__nfet_01v8     w=2.0 l=0.15

.ends ovoid_sal

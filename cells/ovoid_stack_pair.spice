* ovoid_stack_pair : one stacked footer of ovoid_dff_tg_stack, hand-written schematic
*
* The two nfets of 0.42 um in series that replace one footer of 0.84 um,
* with an uncontacted diffusion between them (MID). The upper device's drain
* is D and the lower device's source VGND; the bulk is the substrate, tied
* to VGND by the cell's own ptap.

.subckt ovoid_stack_pair D G VGND

XNA  D    G  MID  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB  MID  G  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends ovoid_stack_pair

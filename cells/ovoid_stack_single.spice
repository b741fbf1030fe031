* ovoid_stack_single : one footer nfet of ovoid_dff_tg, hand-written schematic
*
* The footer of the plain register (W = 0.84 um), alone, with its drain on D.
* The bulk is the substrate, tied to VGND by the cell's own ptap.

.subckt ovoid_stack_single D G VGND

XN   D  G  VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.ends ovoid_stack_single

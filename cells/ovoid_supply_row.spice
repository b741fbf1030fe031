* ovoid_supply_row : supply slice with substrate and well ties, hand-written schematic
*
* The slice holds no device: its p+ tap on VGND and n+ tap in the n-well on
* VPWR are wires to the extraction.

.subckt ovoid_supply_row VPWR VGND
.ends ovoid_supply_row

* stack : off-current of one footer nfet and of two in series, and their ratio X

* Each drain is at VPWR and each gate at VGND. The off-currents lie near ngspice's gmin floor
* (1e-15 S adds 1.8 fA per junction at 1.8 V against a few fA in the pair), so every figure is
* printed at gmin 1e-15 and 1e-18, and again at 1e-19 for the tenfold check of the 1e-18 figures.

* ---------------------------------------------------------------- supplies and devices
Vsingle DS   0 {vdd}
Vpair   DP   0 {vdd}
Vgate   G    0 0
Vvgnd   VGND 0 0

Xsingle DS G VGND ovoid_stack_single
Xpair   DP G VGND ovoid_stack_pair

* ---------------------------------------------------------------- figures
* i_* are the supply currents into each drain in A, x_* their ratio, x_shift the change of X
* from gmin 1e-18 to 1e-19
.control
option gmin=1e-15
op
let i_single_15 = -i(vsingle)
let i_pair_15   = -i(vpair)
let x_15        = i_single_15 / i_pair_15
print i_single_15 i_pair_15 x_15
option gmin=1e-18
op
let i_single_18 = -i(vsingle)
let i_pair_18   = -i(vpair)
let x_18        = i_single_18 / i_pair_18
print i_single_18 i_pair_18 x_18
set x_18 = "$&x_18"
option gmin=1e-19
op
let i_single_19 = -i(vsingle)
let i_pair_19   = -i(vpair)
let x_19        = i_single_19 / i_pair_19
let x_shift     = abs(x_19 / $x_18 - 1)
print i_single_19 i_pair_19 x_19 x_shift
.endc

.end

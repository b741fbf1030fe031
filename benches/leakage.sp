* leakage : standby leakage of the read registers and sky130_fd_sc_hd__dfxtp_1 in each stored state

* Each register is placed twice, storing Q = 0 and Q = 1, with CLK and D at VGND as in standby and
* its own supply and well sources, so that one operating point gives every state. The stored value
* is set by nodesets on Q and the slave latch. Figures are leakage powers in pW at gmin 1e-15, the
* voltage on each Q, held_error (the greatest distance of a Q from its stored level, over VPWR) and
* leakage_shift (the greatest change of a leakage at gmin 1e-16, the tenfold check).

* ---------------------------------------------------------------- supplies, inputs and registers
Vvgnd VGND 0 0
Vclk  CLK  0 0
Vd    D    0 0

Vplain0  P0 0 {vdd}
Vplain1  P1 0 {vdd}
Vstack0  S0 0 {vdd}
Vstack1  S1 0 {vdd}
Vkit0    K0 0 {vdd}
Vkit1    K1 0 {vdd}

Xplain0 CLK D QP0 P0 VGND P0 ovoid_dff_tg
Xplain1 CLK D QP1 P1 VGND P1 ovoid_dff_tg
Xstack0 CLK D QS0 S0 VGND S0 ovoid_dff_tg_stack
Xstack1 CLK D QS1 S1 VGND S1 ovoid_dff_tg_stack
Xkit0   CLK D VGND VGND K0 K0 QK0 sky130_fd_sc_hd__dfxtp_1
Xkit1   CLK D VGND VGND K1 K1 QK1 sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- stored values
.nodeset v(qp0)=0 v(xplain0.s1)={vdd} v(xplain0.s3)={vdd}
.nodeset v(qp1)={vdd} v(xplain1.s1)=0 v(xplain1.s3)=0
.nodeset v(qs0)=0 v(xstack0.s1)={vdd} v(xstack0.s3)={vdd}
.nodeset v(qs1)={vdd} v(xstack1.s1)=0 v(xstack1.s3)=0
.nodeset v(qk0)=0 v(xkit0.a_891_413)=0 v(xkit0.a_1059_315)={vdd}
.nodeset v(qk1)={vdd} v(xkit1.a_891_413)={vdd} v(xkit1.a_1059_315)=0

* ---------------------------------------------------------------- figures
.control
option gmin=1e-15
op
let plain_q0_pw = -i(vplain0) * v(p0) * 1e12
let plain_q1_pw = -i(vplain1) * v(p1) * 1e12
let stack_q0_pw = -i(vstack0) * v(s0) * 1e12
let stack_q1_pw = -i(vstack1) * v(s1) * 1e12
let kit_q0_pw   = -i(vkit0) * v(k0) * 1e12
let kit_q1_pw   = -i(vkit1) * v(k1) * 1e12
print plain_q0_pw plain_q1_pw stack_q0_pw stack_q1_pw kit_q0_pw kit_q1_pw
let q_plain0 = v(qp0)
let q_plain1 = v(qp1)
let q_stack0 = v(qs0)
let q_stack1 = v(qs1)
let q_kit0   = v(qk0)
let q_kit1   = v(qk1)
print q_plain0 q_plain1 q_stack0 q_stack1 q_kit0 q_kit1
let held_error = max(max(max(q_plain0, q_stack0), q_kit0), v(p0) - min(min(q_plain1, q_stack1), q_kit1)) / v(p0)
print held_error
set plain_q0 = "$&plain_q0_pw"
set plain_q1 = "$&plain_q1_pw"
set stack_q0 = "$&stack_q0_pw"
set stack_q1 = "$&stack_q1_pw"
set kit_q0   = "$&kit_q0_pw"
set kit_q1   = "$&kit_q1_pw"
option gmin=1e-16
op
let shift = abs(-i(vplain0) * v(p0) * 1e12 / $plain_q0 - 1)
let shift = max(shift, abs(-i(vplain1) * v(p1) * 1e12 / $plain_q1 - 1))
let shift = max(shift, abs(-i(vstack0) * v(s0) * 1e12 / $stack_q0 - 1))
let shift = max(shift, abs(-i(vstack1) * v(s1) * 1e12 / $stack_q1 - 1))
let shift = max(shift, abs(-i(vkit0) * v(k0) * 1e12 / $kit_q0 - 1))
let leakage_shift = max(shift, abs(-i(vkit1) * v(k1) * 1e12 / $kit_q1 - 1))
print leakage_shift
.endc

.end

* puf_offset : offset at the input of inverter B that flips ovoid_bit_tg

* The source Voffset {offset} lies in series with the gates of inverter B inside the cell.
* The bench command (python -m ovoid_seed.study.offset_bench) puts it into the extracted
* netlist and prepends that netlist and the models to this deck.

* ---------------------------------------------------------------- timing (s)
.param offset  = 0
.param t_eq    = 6n
.param t_rise  = 1n
.param t_edge  = 50p
.param t_fall  = {t_rise + t_edge + t_eq}
.param t_end   = {t_fall + 25n}

* ---------------------------------------------------------------- supplies and drivers
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
Vbl   BL   0 {vdd}
Vblb  BLB  0 {vdd}
Vrwl  RWL  0 0
Veq   EQ   0 PWL(0 0 {t_rise} 0 {t_rise + t_edge} {vdd} {t_fall} {vdd} {t_fall + t_edge} 0)
Veqb  EQB  0 PWL(0 {vdd} {t_rise} {vdd} {t_rise + t_edge} 0 {t_fall} 0 {t_fall + t_edge} {vdd})

Xdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_tg

* |Q - QB| over VPWR once EQ has fallen; a run stops when it passes 0.8, since
* the decision cannot change after that
Bdecided DECIDED 0 V = time > {t_fall + t_edge} ? abs(v(xdut.q) - v(xdut.qb)) / v(vpwr) : 0

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0
.tran 10p {t_end}

* ---------------------------------------------------------------- bisection
* A positive offset favours Q = 1. The bracket of +-500 mV must hold the flip (the gate-diffusion-input
* cell's offsets at this input reached 200 mV over 64 samples), and 24 steps narrow it to 0.1 uV. The decision is the sign of Q - QB where the run
* stopped. reset clears the stop, so it is set again before every run.
.control
set noaskquit
set low = -0.5
set high = 0.5
alterparam offset = $low
reset
stop when v(decided) > 0.8
run
let d = v(xdut.q) - v(xdut.qb)
if d[length(d) - 1] gt 0
  echo "offset_mv = unbracketed"
end
destroy all
delete all
alterparam offset = $high
reset
stop when v(decided) > 0.8
run
let d = v(xdut.q) - v(xdut.qb)
if d[length(d) - 1] lt 0
  echo "offset_mv = unbracketed"
end
destroy all
delete all
repeat 24
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam offset = $middle
  reset
  stop when v(decided) > 0.8
  run
  let d = v(xdut.q) - v(xdut.qb)
  if d[length(d) - 1] gt 0
    set high = $middle
  else
    set low = $middle
  end
  destroy all
  delete all
end
let found = 1000 * ($low + $high) / 2
echo "offset_mv = $&found"
.endc

.end

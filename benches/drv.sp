* drv : lowest register supply VL at which ovoid_dff_tg_stack keeps both stored values

* The register starts storing Q = 1 with CLK and D at VGND and its wells on VPWR. VL falls to the
* level under test for a standby of 1 ms and comes back in 10 ns, as the SAL block's pfet wakes it;
* Q must then still be 1. A clock pulse stores D = 0, a second standby follows, and Q must still
* be 0. Just above the lowest level that keeps the slave latch, the word is lost or kept by the race
* of the wake, so the search steps down from VPWR in steps of VPWR / 16 to the first level that
* loses a value (VGND if none down to VPWR / 16 does) and then bisects that step four times: drv_v
* is the level above which every level tried kept both values, to VPWR / 256.

* ---------------------------------------------------------------- timing (s)
.param vl      = {vdd}
.param t_down  = 1u
.param t_ramp  = 10n
.param t_hold  = 1m
.param t_up    = {t_down + 2 * t_ramp + t_hold}
.param t_clock = {t_up + 2u}
.param t_again = {t_up + 5u}
.param t_end   = {t_again + 2 * t_ramp + t_hold + 2u}

* ---------------------------------------------------------------- supplies and drivers
Vvl   VL   0 PWL(0 {vdd} {t_down} {vdd} {t_down + t_ramp} {vl} {t_up - t_ramp} {vl} {t_up} {vdd}
+                {t_again} {vdd} {t_again + t_ramp} {vl} {t_again + t_ramp + t_hold} {vl}
+                {t_again + 2 * t_ramp + t_hold} {vdd})
Vvpb  VPB  0 {vdd}
Vvgnd VGND 0 0
Vd    D    0 0
Vclk  CLK  0 PWL(0 0 {t_clock} 0 {t_clock + 100p} {vdd} {t_clock + 1u} {vdd} {t_clock + 1u + 100p} 0)

Xdut CLK D Q VL VGND VPB ovoid_dff_tg_stack

.nodeset v(q)={vdd} v(xdut.s1)=0 v(xdut.s3)=0
.tran 10n {t_end} 0 50u

* ---------------------------------------------------------------- search
* Q is read 0.5 us after the first standby ends, before the clock pulse (1.0015 ms), and 1 us
* before the end (2.007 ms).
.control
set noaskquit
let full = @vvpb[dc]
set full = "$&full"
let level = $full
let kept = 1
let lost = -1
let passed = -1
while kept > 0.5
  set level = "$&level"
  alterparam vl = $level
  reset
  run
  meas tran kept_one find v(q) at=1.0015m
  meas tran kept_zero find v(q) at=2.007m
  if (kept_one gt 0.9 * $full) and (kept_zero lt 0.1 * $full)
    let passed = level
    let level = level - $full / 16
    if level lt $full / 32
      let kept = 0
    end
  else
    let lost = level
    let kept = 0
  end
  destroy all
  delete all
end
if passed lt 0
  echo "drv_v = unbracketed"
end
* a sample that keeps both values at every level down to VPWR / 16 is bisected from VGND
if lost lt 0
  let lost = 0
end
set low = "$&lost"
set high = "$&passed"
repeat 4
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vl = $middle
  reset
  run
  meas tran kept_one find v(q) at=1.0015m
  meas tran kept_zero find v(q) at=2.007m
  if (kept_one gt 0.9 * $full) and (kept_zero lt 0.1 * $full)
    set high = $middle
  else
    set low = $middle
  end
  destroy all
  delete all
end
echo "drv_v = $high"
.endc

.end

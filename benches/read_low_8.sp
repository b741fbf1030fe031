* read_low_8 : least CLK low width at which ovoid_column_8 reads every row correctly

* Each trial reads the eight rows of both columns in order, as read_8 does, with a CLK high width
* of 3 ns, and passes when DOUT of both columns shows every row's value at the end of its cycle
* and every bit keeps its value. The bracket of 0.2 to 4.0 ns must hold the least width (the
* lower end fails, the upper end passes), and 7 bisection steps narrow it to 30 ps. clk_low_ns is
* the narrowest width that passed and clk_low_fail_ns the widest that failed, just below it.

.param rows    = 8
.param t_first = 5n
.param t_low   = 3n
.param t_high  = 3n
.include read.inc
.include read_8.inc

* ---------------------------------------------------------------- search
.control
set noaskquit
let full = @vvpwr[dc]
let low = 0.2e-9
let high = 4.0e-9
let bracketed = 1
let tries = 0
while tries < 9
  if tries eq 0
    let width = low
  else
    if tries eq 1
      let width = high
    else
      let width = (low + high) / 2
    end
  end
  set width = "$&width"
  alterparam t_low = $width
  reset
  let t_end = 5e-9 + 8 * (width + 3e-9)
  let t_held = t_end - 0.1e-9
  set t_end = "$&t_end"
  set t_held = "$&t_held"
  tran 10p $t_end
  meas tran wrong_v max v(wrong) from=5e-9 to=$t_end
  meas tran held_v find v(held) at=$t_held
  let passed = (wrong_v lt 0.1 * full) and (held_v lt 0.1 * full)
  if tries eq 0
    if passed
      let bracketed = 0
    end
  else
    if tries eq 1
      if not passed
        let bracketed = 0
      end
    else
      if passed
        let high = width
      else
        let low = width
      end
    end
  end
  destroy all
  let tries = tries + 1
end
if bracketed
  let passed_ns = high * 1e9
  let failed_ns = low * 1e9
  echo "clk_low_ns = $&passed_ns"
  echo "clk_low_fail_ns = $&failed_ns"
else
  echo "clk_low_ns = unbracketed"
end
.endc

.end

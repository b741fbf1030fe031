# ==============================================================================
# monte_carlo.py : identity study of a bit cell over mismatch and noise
# ==============================================================================
"""Uniformity, uniqueness, reliability with noise, t_res, history, bias and energy.

The study reads the netlist that `signoff extract` writes for the cell and
runs, on one thread a session and one run folder each:

- calibration, per condition of the grid: the nominal cell's flip offset by
  bisection, where the S-curve starts, and its resolve times just beyond
  it, whose fitted time constant sets how long an evaluation runs;
- noise, per condition: the output noise of a noise analysis at the
  equalised point, current noise sources on Q and QB calibrated to it, and
  the S-curve of the probability of a one against an applied offset from
  repeated noisy transients, whose width is the effective input-referred
  noise sigma_n;
- mismatch sessions, per process and run of samples: sample k is drawn by
  setseed k and mc_source, then evaluated from Q = 1 and from Q = 0 at every
  temperature and supply of the grid. ngspice draws the mismatch again at
  every reset, so setseed k comes before each. From Q = 1 the sample's flip
  offset is then searched: the offset source moves SEARCH_SIGMAS sigma_n
  of the condition toward its flip point, and where the bit turns within
  that, the point is bisected. Noise is studied first for that reason;
- the evaluation study's sessions at the corners of the configuration, for
  the bias and the t_res of each macro size, and one puf_eval run for the
  energy.

A sample's bit at a condition is one with probability Phi(offset / sigma_n),
with its offset from its flip point. A resolve time does not give that
offset: through the nominal cell's calibration it was off by up to a factor
of 6 at tt_n40C_1v62, since each sample regenerates at its own rate.
The reference word is the majority of many evaluations at tt, 25 C, 1.8 V,
and the delivered word the majority of N. An evaluation that has not
resolved by the t_res of its condition is counted as unresolved and never
as a flip.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ovoid_seed.pdk.rules import BIT_CELL, EVAL_WIDTH_NS
from ovoid_seed.study import evaluation
from ovoid_seed.study.evaluation import StudyError, fit_time_constant, macro_quantile, offset_netlist, \
    small_offset_quantile, uniformity_bounds
from ovoid_seed.study.figures import Calibration, FigureError, SCurve, censored_normal, fit_s_curve, flip_fraction, \
    instances, least_majority, one_probability, uniqueness, uniqueness_sigma, worst_and_mean
from ovoid_seed.study.keys import PENDING, Judged, judge, judged, read_pending
from ovoid_seed.study.ngspice import Corner, SimulationError, corner, cores, cpu_seconds, fet_models, measure, run

# ------------------------------------------------------------------ grid
PROCESSES  = ("tt", "ss")
TEMPS      = (-40.0, 25.0, 125.0)
SUPPLIES   = (1.62, 1.80, 1.98)
REFERENCE  = "tt_025C_1v80"
T_RES_CORNER = "ss_n40C_1v60"  # where t_res of the candidates is compared
FIGURES    = "figures.json"    # the run's figures for the candidate selection, in its out folder
WORD_BITS  = 64                # rows x columns of the default macro, one instance of the word

# ------------------------------------------------------------------ targets
WORST_LIMIT     = 0.05         # delivered word, worst condition
MEAN_LIMIT      = 0.02         # delivered word, mean over the grid
MAJORITY_MAX    = 15           # evaluations for one delivered word
ENERGY_LIMIT_FJ = 100.0        # one evaluation of one bit at tt_025C_1v80

# ------------------------------------------------------------------ evaluation
T_RISE_NS   = 0.5
T_EDGE_NS   = 0.05
STEP_PS     = 50               # longest time step; regeneration takes shorter ones
RESOLVED    = 0.8              # |Q - QB| over VPWR that counts as resolved
FIRST_SEED  = 1
CHUNK       = 16               # mismatch samples a session

# ------------------------------------------------------------------ flip offset of each sample
SEARCH_SIGMAS = 4.5            # a sample that keeps its bit this many sigma_n toward its flip point is certain
SEARCH_STEPS  = 6              # least bisection steps within that bound
SEARCH_FINE   = 8              # steps continue until they reach sigma_n over this
# The spread of the offsets is fitted from the samples within the bound. The gate-diffusion-input cell
# has a sigma_n under 1 mV against offsets of about 90 mV, and 4.5 sigma_n held one sample of 64 at
# ss_n40C_1v62 (schematic), so the bound is never less than this.
SEARCH_FLOOR_MV = 12.0

# ------------------------------------------------------------------ calibration
# The bracket holds the flip point of a biased cell too: the widened pull-down fault moves the
# gate-diffusion-input cell's to +96 mV at tt_025C_1v80.
CAL_RANGE_MV  = 500.0
CAL_STEPS     = 20             # 1 uV, well inside the least calibration offset
CAL_DELTAS_MV = (0.01, 0.03, 0.1, 0.3, 1.0)   # beyond the flip point; they set the fitted tau and t0
CAL_WINDOW_NS = 400.0
# The gate-diffusion-input cell resolves with a tau near 20 ps, so its resolve times 0.01 to 1 mV beyond
# the flip point differ by under 0.1 ns; at the 50 ps step they did not fall with the offset
# (tt_025C_1v98, schematic), at 5 ps they fit a tau of 21 ps.
CAL_STEP_PS   = 5
WINDOW_FLOOR_MV = 1e-6         # an evaluation runs until an offset this small would have resolved

# ------------------------------------------------------------------ noise
NOISE_FROM_HZ   = 1e6          # thermal band of the noise analysis
NOISE_TO_HZ     = 1e13
NOISE_RELEASE_NS = 0.5         # EQ high from the DC point, released here
# The gate-diffusion-input pair is unstable at its trip point with EQ low, and a DC solution may
# land on a latched state instead (a review run found Q 1.39 V and QB 0.095 V), so the noise point
# must hold Q and QB within this of each other.
NOISE_POINT_SPLIT_V = 1e-3
# The greatest step up to a quarter of the node's period is taken. noise_study with 248 runs and EQ
# released at 1 ns gave sigma_n at tt_025C_1v80 of 2.88 and 3.01 mV (+-0.35) at 10 and 25 ps, and 2.39
# at 50 ps, past that quarter; at ss_n40C_1v62 5.08, 4.99 and 5.27 mV (+-0.55) at 20, 50 and 100 ps.
NOISE_STEPS_PS  = (1, 2, 5, 10, 20, 25, 50, 100)
NOISE_PERIODS   = 0.25
DECIDED         = 0.02         # |Q - QB| over VPWR past which noise cannot change a decision
NOISE_SEED      = 100001       # first seed of the noisy runs, apart from the mismatch seeds
SCURVE_STEP_MV  = 2.0
SCURVE_FIRST    = (-3, -2, -1, 0, 1, 2, 3)           # multiples of the step
SCURVE_SECOND   = (-1.6, -1.2, -0.8, -0.4, 0.4, 0.8, 1.2, 1.6)   # multiples of the first sigma

NETLIST = "build/extracted/{cell}.spice"


def majority_counts() -> tuple[int, ...]:
    return tuple(range(1, MAJORITY_MAX + 1, 2))


# ==============================================================================
# conditions
# ==============================================================================
def condition_name(process: str, temp: float, vdd: float) -> str:
    """The kit's corner name, such as ss_n40C_1v62 or tt_025C_1v80."""
    centivolts, degrees = round(vdd * 100), round(temp)
    temperature = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{process}_{temperature}C_{centivolts // 100}v{centivolts % 100:02d}"


def grid() -> list[Corner]:
    """Every condition of the study, process first."""
    return [corner(condition_name(process, temp, vdd)) for process in PROCESSES for temp in TEMPS for vdd in SUPPLIES]


def eq_fall_ns() -> float:
    """Middle of the falling EQ edge of an evaluation, where its resolve time starts."""
    return T_RISE_NS + T_EDGE_NS + EVAL_WIDTH_NS.value + T_EDGE_NS / 2


# ==============================================================================
# decks
# ==============================================================================
def inject(netlist: str, cell: str, lines: list[str]) -> str:
    """The netlist with lines added inside the cell, before its .ends."""
    text = netlist.splitlines()
    start = [k for k, line in enumerate(text) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line + " ")]
    if len(start) != 1:
        raise StudyError(f"the netlist has no single subcircuit {cell}")
    end = next((k for k in range(start[0], len(text)) if re.match(r"(?i)^\.ends", text[k])), None)
    if end is None:
        raise StudyError(f"the subcircuit {cell} has no .ends")
    return "\n".join(text[:end] + lines + text[end:]) + "\n"


def noise_sources(loop_a: float, equaliser_a: float, step_ps: int) -> list[str]:
    """Gaussian current sources on Q and QB, a new value every step.

    The sources start at time zero: with a delay, trrandom gives no noise at
    all unless the delay is an exact multiple of the step in floating point.

    The loop devices' share stays on. The equaliser's share is scaled by EQ
    over VPWR, so that it goes as the equaliser turns off. Its unit source
    drives 1 ohm with a capacitor of 0.3 of the step, because a behavioural
    source fed by bare steps stops the transient with a time step too small.
    """
    lines = []
    for node in ("q", "qb"):
        lines += [f"Inoise_{node} VGND {node} dc 0 trrandom(2 {step_ps}p 0 {loop_a:.6e} 0)",
                  f"Iunit_{node} 0 unit_{node} dc 0 trrandom(2 {step_ps}p 0 1 0)",
                  f"Runit_{node} unit_{node} 0 1",
                  f"Cunit_{node} unit_{node} 0 {0.3 * step_ps}p",
                  f"Bnoise_{node} VGND {node} I = {equaliser_a:.6e} * v(unit_{node}) * v(EQ) / v(VPWR)"]
    return lines


def cell_devices(netlist: str, cell: str) -> list[list[str]]:
    """The words of every transistor line inside the cell's subcircuit."""
    inside, found = False, []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) >= 6 and "fet_" in line:
            found.append(words)
    return found


def equaliser_devices(netlist: str, cell: str) -> set[str]:
    """Instance names, in lower case, of the cell's devices whose gate is EQ or EQB."""
    found = {words[0].lower() for words in cell_devices(netlist, cell) if words[2].upper() in ("EQ", "EQB")}
    if not found:
        raise StudyError(f"{cell} has no device with its gate on EQ or EQB")
    return found


def equaliser_share(text: str, total: float, devices: set[str]) -> float:
    """Share of the output noise variance that the equaliser devices give, from the noise summary.

    The per-device parts must add up to the total within 1 %, so that no
    device is missed by the parse.
    """
    parts = {name.lower(): float(value) for name, value in
             re.findall(r"^onoise_total\.m\.xdut\.(x\w+)\.m[\w.]*?fet_\w+ = (\S+)\s*$", text, re.M)}
    if not parts:
        raise SimulationError("ngspice printed no noise part of any device")
    missing = devices - set(parts)
    if missing:
        raise SimulationError(f"ngspice printed no noise part of {', '.join(sorted(missing))}")
    summed = sum(value ** 2 for value in parts.values())
    if abs(summed - total ** 2) > 0.01 * total ** 2:
        raise SimulationError(f"the device parts of the output noise add up to {math.sqrt(summed):.4g} V, "
                              f"not the total {total:.4g} V")
    return sum(parts[name] ** 2 for name in devices) / summed


def deck_head(cell: str, netlist: str, process: str, mismatch: bool, released_ns: float | None = None,
              extra: list[str] | None = None) -> str:
    """Models, the cell with its offset source, supplies and drivers.

    By default the cell starts from Q = q_start and EQ is pulsed for the EVAL
    width. With released_ns, EQ is high from the DC point and falls there;
    with released_ns = 0, EQ is low throughout. The bitlines and EQ follow
    VPWR, so that a condition is set by alter and option alone, without the
    reset that parses the circuit again.
    """
    cell_text = offset_netlist(netlist, cell)
    if extra:
        cell_text = inject(cell_text, cell, extra)
    start = ""
    if released_ns is None:
        rise, fall = T_RISE_NS, T_RISE_NS + T_EDGE_NS + EVAL_WIDTH_NS.value
        shape = f"PWL(0 0 {rise}n 0 {rise + T_EDGE_NS:.4f}n 1 {fall:.4f}n 1 {fall + T_EDGE_NS:.4f}n 0)"
        # the start is held at the lowest supply of the grid, a valid level at every one
        level = min(SUPPLIES)
        start = f".ic v(xdut.q)={{q_start * {level}}} v(xdut.qb)={{(1 - q_start) * {level}}}\n"
        settled = fall + T_EDGE_NS
    elif released_ns == 0:
        shape, settled = "0", 0.0
    else:
        shape = f"PWL(0 1 {released_ns}n 1 {released_ns + T_EDGE_NS:.4f}n 0)"
        settled = released_ns + T_EDGE_NS
    return (f"* monte carlo {cell} {process}{' mismatch' if mismatch else ''}\n"
            f"{fet_models(process, mismatch)}.option gmin=1e-15\n"
            f".param q_start=1 offset=0\n{cell_text}"
            "Vvpwr VPWR 0 dc 1.8\nVvgnd VGND 0 0\nEbl BL 0 VPWR 0 1\nEblb BLB 0 VPWR 0 1\nVrwl RWL 0 0\n"
            f"Vshape SHAPE 0 {shape}\nBeq EQ 0 V = v(shape) * v(vpwr)\nBeqb EQB 0 V = (1 - v(shape)) * v(vpwr)\n"
            f"Xdut EQ EQB RWL BL BLB VPWR VGND {cell}\n"
            f"Bdecided DECIDED 0 V = time > {settled:.4f}n ? abs(v(xdut.q) - v(xdut.qb)) / v(vpwr) : 0\n"
            + start)


def condition(where: Corner) -> list[str]:
    """Supply and temperature of a condition; reset sets both back, so they follow every reset."""
    return [f"alter vvpwr dc = {where.vdd}", f"option temp = {where.temp}"]


def setting(where: Corner, q_start: int = 1, offset: str | None = None, seed: int | None = None) -> list[str]:
    """Parameters, the circuit's reset, then the condition."""
    lines = [f"setseed {seed}"] if seed is not None else []
    lines.append(f"alterparam q_start = {q_start}")
    if offset is not None:
        lines.append(f"alterparam offset = {offset}")
    return lines + ["reset"] + condition(where)


def stopped_tran(threshold: float, step_ps: int, window_ns: float) -> list[str]:
    """A transient that stops once v(decided) passes threshold, run again once if it stopped at its start.

    Without a reset between runs, ngspice now and then interrupts a transient at
    its first point after the one before it stopped (two runs in about 15,000
    of the candidates' mismatch sessions), which would leave the start's sign
    as the decision.
    """
    run = [f"stop when v(decided) > {threshold}", f"tran {step_ps}p {window_ns:.3f}n"]
    return run + ["if length(time) lt 3", "  destroy all", "  delete all"] + ["  " + line for line in run] + ["end"]


def transient(label: str, window_ns: float, threshold: float, noise_seed: int | None = None,
              keep: list[str] | None = None, step_ps: int = STEP_PS) -> list[str]:
    """One transient that stops once resolved, echoing its last two points and the sign of Q - QB.

    keep holds lines run before the vectors are destroyed, which may read last.
    """
    lines = [f"setseed {noise_seed}"] if noise_seed is not None else []
    return lines + stopped_tran(threshold, step_ps, window_ns) + [
                    "let n = length(time)", "let level = v(decided)", "let split = v(xdut.q) - v(xdut.qb)",
                    "let t1 = time[n - 2]", "let t2 = time[n - 1]", "let r1 = level[n - 2]", "let r2 = level[n - 1]",
                    "let last = split[n - 1]", f'echo "{label} = $&t1 $&t2 $&r1 $&r2 $&last"'] + (keep or []) + [
                    "destroy all", "delete all"]


def search(label: str, window_ns: float, bound_mv: float, steps: int = SEARCH_STEPS) -> list[str]:
    """Flip offset of the sample at the condition, as a share of bound_mv toward its flip point.

    Runs after the evaluation at zero offset from Q = 1, whose decision is in
    up. The offset goes to bound_mv against that decision; if the decision
    holds there it echoes 'far', otherwise it bisects the share at which it
    turns. The source is altered in place, so the mismatch stays drawn.
    """
    def decide(value: str) -> list[str]:
        return [f"alter v.xdut.voffset dc = {value}"] + stopped_tran(RESOLVED, STEP_PS, window_ns) + [
                "let split = v(xdut.q) - v(xdut.qb)",
                "let sign = split[length(split) - 1]"]
    lines = decide("$toward") + ["if (sign gt 0) eq $up", f'  echo "{label} = far"', "else",
                                 "  set low = 0", "  set high = 1", "  destroy all", "  delete all",
                                 f"  repeat {steps}", "    let middle = ($low + $high) / 2",
                                 '    set middle = "$&middle"', "    let applied = $middle * $toward",
                                 '    set applied = "$&applied"']
    lines += ["    " + line for line in decide("$applied")]
    lines += ["    if (sign gt 0) eq $up", "      set low = $middle", "    else", "      set high = $middle", "    end",
              "    destroy all", "    delete all", "  end", "  let found = ($low + $high) / 2",
              f'  echo "{label} = $&found"', "end", "destroy all", "delete all", "alter v.xdut.voffset dc = 0"]
    return lines


@dataclass(frozen=True)
class Outcome:
    decision:   int             # 1 when Q ended above QB
    resolve_ns: float | None    # from the EQ fall, or None when the run ended first


def echoes(text: str) -> dict[str, list[str]]:
    """Every line 'label = values' that ngspice printed, by label, read in one pass."""
    found: dict[str, list[str]] = {}
    for label, values in re.findall(r"^(\S+) = (.*?)\s*$", text, re.M):
        found.setdefault(label, []).append(values)
    return found


def outcome(text: str | dict[str, list[str]], label: str, threshold: float, start_ns: float) -> Outcome:
    """The echoed points of one transient, with the crossing of the threshold interpolated.

    text is what ngspice printed, or its echoes when many labels are read.
    """
    found = (echoes(text) if isinstance(text, str) else text).get(label, [])
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {label} {len(found)} times")
    values = found[0].split()
    try:
        if len(values) != 5:
            raise ValueError
        t1, t2, r1, r2, last = (float(value) for value in values)
    except ValueError:
        raise SimulationError(f"ngspice printed {label} = {found[0]!r}, which is not five numbers") from None
    if not t2 >= t1 or not all(math.isfinite(v) for v in (r1, r2, last)):
        raise SimulationError(f"{label}: the last two points {t1} and {t2} s do not advance")
    decision = 1 if last > 0 else 0
    if r2 <= threshold:
        return Outcome(decision, None)
    if t2 == t1:
        # ngspice repeats a breakpoint, such as the end of the EQ edge, and a run that
        # passes the threshold there stops on the repeated point: the crossing is that point
        return Outcome(decision, t2 * 1e9 - start_ns)
    if r1 > threshold:
        raise SimulationError(f"{label}: the run passed the threshold before its last step")
    crossing = t1 + (threshold - r1) * (t2 - t1) / (r2 - r1)
    return Outcome(decision, crossing * 1e9 - start_ns)


# ==============================================================================
# calibration
# ==============================================================================
@dataclass
class Calibrated:
    where:   Corner
    flip_mv: float
    tau_ns:  float
    t0_ns:   float

    @property
    def window_ns(self) -> float:
        """Simulated time of an evaluation: until an offset of WINDOW_FLOOR_MV would have resolved."""
        return eq_fall_ns() + self.t0_ns - self.tau_ns * math.log(WINDOW_FLOOR_MV)


def bisection_lines(decide, low: float, high: float, steps: int, label: str) -> list[str]:
    """Bisection between low and high, echoing the point where the sign turns in thousandths as label.

    decide(value) gives the lines of one run at value that leave the sign of
    Q - QB in the vector sign. 'unbracketed' is echoed when low does not give
    a negative sign or high a positive one.
    """
    lines = [f"set low = {low}", f"set high = {high}"]
    lines += decide("$low") + ["if sign gt 0", f'  echo "{label} = unbracketed"', "end", "destroy all", "delete all"]
    lines += decide("$high") + ["if sign lt 0", f'  echo "{label} = unbracketed"', "end", "destroy all", "delete all"]
    lines += [f"repeat {steps}", "let middle = ($low + $high) / 2", 'set middle = "$&middle"']
    lines += decide("$middle") + ["if sign gt 0", "  set high = $middle", "else", "  set low = $middle", "end",
                                  "destroy all", "delete all", "end",
                                  "let found = 1000 * ($low + $high) / 2", f'echo "{label} = $&found"']
    return lines


def calibration_deck(cell: str, netlist: str, where: Corner) -> str:
    def decide(value: str) -> list[str]:
        return setting(where, 1, value) + stopped_tran(RESOLVED, CAL_STEP_PS, CAL_WINDOW_NS) + [
                                           "let split = v(xdut.q) - v(xdut.qb)", "let sign = split[length(split) - 1]"]
    bound = CAL_RANGE_MV / 1000
    lines = [".control", "set noaskquit"] + bisection_lines(decide, -bound, bound, CAL_STEPS, "flip")
    lines.append('set flip = "$&found"')
    for sign, side in ((1, "plus"), (-1, "minus")):
        for k, delta in enumerate(CAL_DELTAS_MV):
            lines += [f"let applied = ($flip + {sign * delta}) / 1000", 'set applied = "$&applied"']
            lines += setting(where, 1, "$applied") + transient(f"{side}_{k}", CAL_WINDOW_NS, RESOLVED,
                                                               step_ps=CAL_STEP_PS)
    lines += [".endc", ".end"]
    return deck_head(cell, netlist, where.process, False) + "\n".join(lines) + "\n"


def calibrate(cell: str, netlist: str, where: Corner, out: Path) -> Calibrated:
    """Nominal flip offset and resolve times beyond it on both sides, at one condition."""
    printed = run(calibration_deck(cell, netlist, where), out / "calibration" / where.name, "calibration")
    flip, text = evaluation.echoed(printed, "flip"), echoes(printed)
    sides = {}
    for sign, side in ((1, "plus"), (-1, "minus")):
        times = []
        for k, delta in enumerate(CAL_DELTAS_MV):
            result = outcome(text, f"{side}_{k}", RESOLVED, eq_fall_ns())
            if result.resolve_ns is None or result.decision != (sign > 0):
                raise StudyError(f"{where.name}: the nominal cell at {sign * delta:+g} mV from its flip point "
                                 f"{'did not resolve' if result.resolve_ns is None else 'resolved the wrong way'}")
            times.append(result.resolve_ns)
        try:
            sides[side] = Calibration(CAL_DELTAS_MV, tuple(times))
        except FigureError as error:
            raise StudyError(f"{where.name}, {side} side: {error}") from None
    points = [(d, t) for side in sides.values() for d, t in zip(side.deltas_mv, side.times_ns)]
    tau, t0 = fit_time_constant([d for d, _ in points], [t for _, t in points])
    return Calibrated(where, flip, tau, t0)


# ==============================================================================
# mismatch sessions
# ==============================================================================
def mismatch_deck(cell: str, netlist: str, process: str, samples: range, conditions: list[Corner],
                  windows: dict[str, float], bounds: dict[str, float] | None = None,
                  steps: dict[str, int] | None = None) -> str:
    """Both starts of every sample at every condition, and with bounds in mV the search for its flip offset."""
    def keep(name: str) -> list[str]:
        toward = bounds[name] / 1000
        return ["if last gt 0", "  set up = 1", f"  set toward = {-toward}", "else", "  set up = 0",
                f"  set toward = {toward}", "end"]
    lines = [".control", "set noaskquit"]
    for sample in samples:
        lines += [f"setseed {sample}", "mc_source"]
        for q_start in (1, 0):
            # reset draws the mismatch again, so the seed comes first
            lines += [f"setseed {sample}", f"alterparam q_start = {q_start}", "reset"]
            for where in conditions:
                lines += condition(where)
                label, window = f"{sample}_{where.name}", windows[where.name]
                if q_start and bounds:
                    lines += transient(f"e_{label}_1", window, RESOLVED, keep=keep(where.name))
                    lines += search(f"o_{label}", window, bounds[where.name],
                                    (steps or {}).get(where.name, SEARCH_STEPS))
                elif q_start:
                    lines += transient(f"e_{label}_1", window, RESOLVED)
                else:
                    lines += transient(f"e_{label}_0", window, RESOLVED)
    lines += [".endc", ".end"]
    return deck_head(cell, netlist, process, True) + "\n".join(lines) + "\n"


def searched(text: str | dict[str, list[str]], label: str, decision: int, bound_mv: float) -> float | None:
    """Offset from the flip point in mV, positive toward Q = 1, or None beyond the bound."""
    found = (echoes(text) if isinstance(text, str) else text).get(label, [])
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {label} {len(found)} times")
    if found[0] == "far":
        return None
    try:
        share = float(found[0])
    except ValueError:
        raise SimulationError(f"ngspice printed {label} = {found[0]!r}, which is neither a share nor far") from None
    if not 0 < share < 1:
        raise SimulationError(f"{label}: share {share} of the search bound lies outside it")
    return share * bound_mv * (1 if decision else -1)


@dataclass
class Session:
    outcomes: dict[tuple[str, int, int], Outcome]       # (condition, sample, q_start)
    offsets:  dict[tuple[str, int], float | None]       # (condition, sample), None beyond the bound
    bounds:   dict[str, float]                          # search bound of each condition, mV


def mismatch_session(cell: str, netlist: str, process: str, samples: range, conditions: list[Corner],
                     windows: dict[str, float], out: Path, bounds: dict[str, float] | None = None,
                     steps: dict[str, int] | None = None) -> Session:
    """Outcomes of the samples at the conditions from both starts, and with bounds their flip offsets."""
    folder = out / "mismatch" / f"{process}_{samples.start}_{conditions[0].name}_{len(conditions)}"
    text = echoes(run(mismatch_deck(cell, netlist, process, samples, conditions, windows, bounds, steps), folder,
                      "evaluation"))
    outcomes = {(where.name, sample, q_start): outcome(text, f"e_{sample}_{where.name}_{q_start}", RESOLVED, eq_fall_ns())
                for sample in samples for where in conditions for q_start in (1, 0)}
    if not bounds:
        return Session(outcomes, {}, {})
    found = {(where.name, sample): searched(text, f"o_{sample}_{where.name}", outcomes[(where.name, sample, 1)].decision,
                                            bounds[where.name]) for sample in samples for where in conditions}
    return Session(outcomes, found, dict(bounds))


# ==============================================================================
# noise
# ==============================================================================
@dataclass
class NoiseResult:
    where:        Corner
    output_mv:    float          # rms of Q - QB at the equalised point, noise analysis
    density:      float          # current noise density on each of Q and QB, A^2/Hz
    step_ps:      int
    sigma_loop:   float          # rms of each sampled source of the loop devices, A
    sigma_equaliser: float       # rms of each sampled source of the equaliser, at EQ high, A
    equaliser_share: float       # share of the output noise variance from the equaliser devices
    captured:     float          # share of the node noise that the sampled sources carry
    corner_hz:    float
    capacitance_f: float         # differential capacitance of Q and QB at the top of the band
    equalised_v:  float          # Q and QB at the equalised point
    curve:        SCurve | None = None
    undecided:    int = 0


def pulls_down_to_eq(netlist: str, cell: str) -> bool:
    """True when a pull-down of the pair takes its source from EQ, as in the gate-diffusion-input cell."""
    return any("nfet_" in " ".join(words) and words[2].upper() not in ("EQ", "EQB")
               and "EQ" in (words[1].upper(), words[3].upper()) for words in cell_devices(netlist, cell))


def analysis_deck(cell: str, netlist: str, where: Corner) -> str:
    """Noise and transfer at the equalised point: the pair at its trip point, its loop closed, the equaliser on.

    Where the pull-downs take their source from EQ, the loop is closed only
    with EQ low, so EQ is held at 0 there while EQB stays low and the
    equaliser on. That is the point through which such a pair passes as EQ
    falls and it decides.
    """
    extra = ["Iac_q VGND q dc 0 ac {ac_q}", "Iac_qb VGND qb dc 0 ac {ac_qb}"]
    head = deck_head(cell, netlist, where.process, False, released_ns=1e6, extra=extra)
    if pulls_down_to_eq(netlist, cell):
        head = head.replace("Beq EQ 0 V = v(shape) * v(vpwr)", "Beq EQ 0 V = 0")
    head = head.replace(".param q_start=1 offset=0", ".param q_start=1 offset=0 ac_q=0 ac_qb=0")
    decades = f"{NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}"
    lines = [".control", "set noaskquit"]
    lines += setting(where) + ["op", "let equalised = v(xdut.q)", "print equalised", "let held = v(xdut.q) - v(xdut.qb)",
                               "print held",
                               f"noise v(xdut.q, xdut.qb) vnoise_in dec 20 {decades} 1", "print all"]
    for node in ("q", "qb"):
        lines += [f"alterparam ac_{node} = 1", f"alterparam ac_{'qb' if node == 'q' else 'q'} = 0"]
        lines += setting(where) + [f"ac dec 50 {decades}", "let gain = mag(v(xdut.q) - v(xdut.qb))",
                                   f"wrdata transfer_{node}.txt gain", "destroy all"]
    lines += [".endc", ".end"]
    return head + "Vnoise_in NOISE_IN 0 dc 0 ac 1\nRnoise_in NOISE_IN 0 1k\n" + "\n".join(lines) + "\n"


def read_transfer(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name} in {path.parent}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} does not hold frequency and gain columns")
    return table[:, 0], table[:, 1]


def analyse_noise(cell: str, netlist: str, where: Corner, out: Path) -> NoiseResult:
    """Output noise at the equalised point and the sampled sources that carry it."""
    folder = out / "noise" / where.name / "analysis"
    text = run(analysis_deck(cell, netlist, where), folder, "noise")
    held = measure(text, "held")
    if abs(held) > NOISE_POINT_SPLIT_V:
        raise StudyError(f"{where.name}: the pair sits {held * 1e3:.1f} mV apart at its noise point, latched "
                         "instead of at its trip point")
    total = measure(text, "onoise_total")
    frequency, gain_q = read_transfer(folder / "transfer_q.txt")
    frequency_b, gain_qb = read_transfer(folder / "transfer_qb.txt")
    if frequency.shape != frequency_b.shape or not np.allclose(frequency, frequency_b):
        raise SimulationError(f"{where.name}: the two transfer runs have different frequencies")
    squared = gain_q ** 2 + gain_qb ** 2
    integral = float(np.trapezoid(squared, frequency))
    if not total > 0 or not integral > 0:
        raise StudyError(f"{where.name}: no noise or no transfer at the equalised point")
    density = total ** 2 / integral
    below = np.nonzero(gain_q < gain_q[0] / math.sqrt(2))[0]
    if not len(below):
        raise StudyError(f"{where.name}: the node does not roll off below {NOISE_TO_HZ:g} Hz")
    corner_hz = float(frequency[below[0]])
    step_ps = max(step for step in NOISE_STEPS_PS if step == NOISE_STEPS_PS[0] or step <= NOISE_PERIODS / corner_hz * 1e12)
    captured = float(np.trapezoid(squared * np.sinc(frequency * step_ps * 1e-12) ** 2, frequency)) / integral
    capacitance = 1 / (2 * 2 * math.pi * frequency[-1] * gain_q[-1])
    share = equaliser_share(text, total, equaliser_devices(netlist, cell))
    sigma = math.sqrt(density / (2 * step_ps * 1e-12))
    return NoiseResult(where, total * 1e3, density, step_ps, sigma * math.sqrt(1 - share), sigma * math.sqrt(share),
                       share, captured, corner_hz, capacitance, measure(text, "equalised"))


def s_curve_deck(cell: str, netlist: str, where: Corner, noise: NoiseResult, offsets_mv: list[float],
                 first_seed: int, window_ns: float) -> str:
    extra = noise_sources(noise.sigma_loop, noise.sigma_equaliser, noise.step_ps)
    head = deck_head(cell, netlist, where.process, False, released_ns=NOISE_RELEASE_NS, extra=extra)
    lines = [".control", "set noaskquit"]
    for k, offset in enumerate(offsets_mv):
        lines += setting(where, 1, f"{offset / 1000:.9g}")
        lines += transient(f"s_{k}", window_ns, DECIDED, noise_seed=first_seed + k)
    lines += [".endc", ".end"]
    return head + "\n".join(lines) + "\n"


def noisy_runs(cell: str, netlist: str, where: Corner, noise: NoiseResult, offsets_mv: list[float],
               first_seed: int, window_ns: float, folder: Path) -> list[tuple[float, int, bool]]:
    """(applied offset, decision, reached the decided level) of each noisy run."""
    text = echoes(run(s_curve_deck(cell, netlist, where, noise, offsets_mv, first_seed, window_ns), folder, "noise"))
    start = NOISE_RELEASE_NS + T_EDGE_NS / 2
    results, traces = [], {}
    for k, offset in enumerate(offsets_mv):
        result = outcome(text, f"s_{k}", DECIDED, start)
        results.append((offset, result.decision, result.resolve_ns is not None))
        traces.setdefault(offset, set()).add(result.resolve_ns)
    if all(len(times) == 1 for times in traces.values()) and len(offsets_mv) > len(traces):
        raise StudyError(f"{where.name}: runs at one offset with different noise seeds gave one resolve time, "
                         "so the noise sources gave no noise")
    return results


def noise_study(cell: str, netlist: str, calibrated: Calibrated, repeats: tuple[int, int], out: Path) -> NoiseResult:
    """sigma_n at one condition: the output noise, then the S-curve in two stages."""
    where = calibrated.where
    noise = analyse_noise(cell, netlist, where, out)
    window = NOISE_RELEASE_NS + calibrated.window_ns - eq_fall_ns()
    first_repeats, second_repeats = repeats
    seed = NOISE_SEED
    points: list[tuple[float, int, bool]] = []
    step = SCURVE_STEP_MV
    first: SCurve | None = None
    for attempt in range(3):
        offsets = [calibrated.flip_mv + step * k for k in SCURVE_FIRST for _ in range(first_repeats)]
        points += noisy_runs(cell, netlist, where, noise, offsets, seed, window,
                             out / "noise" / where.name / f"first_{attempt}")
        seed += len(offsets)
        try:
            first = fit_s_curve([(x, d) for x, d, _ in points])
            break
        except FigureError as error:
            if "no overlap" not in str(error):
                raise StudyError(f"{where.name}: {error}") from None
            step /= 4
    if first is None:
        raise StudyError(f"{where.name}: the S-curve has no overlap even at a {step * 4:.3g} mV step")
    offsets = [first.centre_mv + first.sigma_mv * k for k in SCURVE_SECOND for _ in range(second_repeats)]
    points += noisy_runs(cell, netlist, where, noise, offsets, seed, window, out / "noise" / where.name / "second")
    try:
        noise.curve = fit_s_curve([(x, d) for x, d, _ in points])
    except FigureError as error:
        raise StudyError(f"{where.name}: {error}") from None
    noise.undecided = sum(1 for _, _, decided in points if not decided)
    return noise


def noisy_evaluation_deck(cell: str, netlist: str, where: Corner, noise: NoiseResult, sample: int, count: int,
                          first_seed: int, window_ns: float) -> str:
    """Repeated evaluations of one mismatch sample from Q = 1, each with its own noise seed."""
    extra = noise_sources(noise.sigma_loop, noise.sigma_equaliser, noise.step_ps)
    lines = [".control", "set noaskquit", f"setseed {sample}", "mc_source"]
    for k in range(count):
        lines += setting(where, 1, seed=sample) + transient(f"n_{k}", window_ns, DECIDED, noise_seed=first_seed + k)
    lines += [".endc", ".end"]
    return deck_head(cell, netlist, where.process, True, extra=extra) + "\n".join(lines) + "\n"


def noisy_evaluations(cell: str, netlist: str, where: Corner, noise: NoiseResult, sample: int, count: int,
                      first_seed: int, window_ns: float, folder: Path) -> list[int]:
    """Decisions of repeated noisy evaluations of one mismatch sample."""
    text = echoes(run(noisy_evaluation_deck(cell, netlist, where, noise, sample, count, first_seed, window_ns), folder,
                      "noise"))
    results = [outcome(text, f"n_{k}", DECIDED, eq_fall_ns()) for k in range(count)]
    if count > 1 and len({result.resolve_ns for result in results}) == 1:
        raise StudyError(f"{where.name}: evaluations with different noise seeds gave one resolve time, "
                         "so the noise sources gave no noise")
    return [result.decision for result in results]


def split_deck(cell: str, netlist: str, where: Corner, flip_mv: float, beyond_mv: float, equalised_v: float) -> str:
    """Bisection of the initial split of Q and QB that cancels an offset beyond the flip point.

    EQ stays low, and the DC point holds Q and QB at the equalised voltage
    plus and minus half the split, as if EQ had just fallen.
    """
    head = deck_head(cell, netlist, where.process, False, released_ns=0)
    head = head.replace(".param q_start=1 offset=0", ".param q_start=1 offset=0 split=0")
    head += f".ic v(xdut.q)={{{equalised_v} + split / 2}} v(xdut.qb)={{{equalised_v} - split / 2}}\n"
    applied = (flip_mv + beyond_mv) / 1000

    def decide(value: str) -> list[str]:
        return [f"alterparam split = {value}"] + setting(where, 1, f"{applied:.9g}") + [
            *stopped_tran(RESOLVED, STEP_PS, CAL_WINDOW_NS),
            "let difference = v(xdut.q) - v(xdut.qb)", "let sign = difference[length(difference) - 1]"]
    lines = [".control", "set noaskquit"] + bisection_lines(decide, -4 * beyond_mv / 1000, 0.0, CAL_STEPS, "split")
    return head + "\n".join(lines + [".endc", ".end"]) + "\n"


def split_gain(cell: str, netlist: str, where: Corner, flip_mv: float, equalised_v: float, folder: Path,
               beyond_mv: float = 1.0) -> float:
    """Initial split of Q and QB, in V, that an offset of one V at the input of inverter B is worth."""
    text = run(split_deck(cell, netlist, where, flip_mv, beyond_mv, equalised_v), folder, "noise")
    return -evaluation.echoed(text, "split") / beyond_mv


# ==============================================================================
# figures
# ==============================================================================
@dataclass
class ConditionFigures:
    where:       Corner
    t_res_ns:    float                       # per macro of WORD_BITS bits
    evaluations: int
    unresolved:  int
    near:        int                         # samples within the search bound of their flip point
    sigma_mv:    float                       # mismatch sigma of the samples' flip offsets
    probability: dict[int, float]            # sample to P(one), where its evaluation from Q = 1 resolved
    decisions:   dict[tuple[int, int], int]  # (sample, q_start) to the resolved decision
    flips:       int = 0                     # resolved evaluations against the reference bit, without noise
    judged:      int = 0
    delivered:   dict[int, float] = field(default_factory=dict)   # majority count to expected flip fraction


def condition_figures(calibrated: Calibrated, sigma_n: float, session: Session, samples: range) -> ConditionFigures:
    """t_res, unresolved evaluations and each sample's probability of a one at one condition.

    t_res takes the spread of the searched offsets, fitted as a normal known
    exactly within the search bound and by its side beyond.
    """
    name = calibrated.where.name
    bound = session.bounds[name]
    if bound < SEARCH_SIGMAS * sigma_n:
        raise StudyError(f"{name}: the search reaches {bound:g} mV, under {SEARCH_SIGMAS:g} sigma_n of {sigma_n:.2f} mV")
    outcomes = session.outcomes
    offsets = {k: session.offsets[(name, k)] for k in samples}
    exact = [value for value in offsets.values() if value is not None]
    above = sum(1 for k, value in offsets.items() if value is None and outcomes[(name, k, 1)].decision)
    try:
        mean, sigma = censored_normal(exact, len(samples) - len(exact) - above, above, bound)
    except FigureError as error:
        raise StudyError(f"{name}: {error}") from None
    t_res = calibrated.t0_ns - calibrated.tau_ns * math.log(
        small_offset_quantile(mean, sigma, 1 - macro_quantile(WORD_BITS)))
    if t_res > calibrated.window_ns - eq_fall_ns():
        raise StudyError(f"{name}: t_res {t_res:.1f} ns lies beyond the simulated window")
    kept = {(k, q): outcomes[(name, k, q)] for k in samples for q in (1, 0)
            if (outcomes[(name, k, q)].resolve_ns or math.inf) <= t_res}
    probability = {}
    for k in samples:
        if (k, 1) in kept:
            offset = offsets[k]
            probability[k] = float(kept[(k, 1)].decision) if offset is None else one_probability(offset, sigma_n)
    return ConditionFigures(calibrated.where, t_res, 2 * len(samples), 2 * len(samples) - len(kept), len(exact),
                            sigma, probability, {key: result.decision for key, result in kept.items()})


def reliability(figures: dict[str, ConditionFigures], reference: str) -> dict[int, int]:
    """Reference bit of every sample that has one, and each condition's flip fractions against it."""
    base = figures[reference].probability
    bits = {k: int(p > 0.5) for k, p in base.items()}
    for item in figures.values():
        common = [k for k in bits if k in item.probability]
        if not common:
            raise StudyError(f"{item.where.name}: no sample has a reference bit and a resolved evaluation here")
        for count in majority_counts():
            item.delivered[count] = flip_fraction([item.probability[k] for k in common], [bits[k] for k in common],
                                                  count)
        item.judged = sum(1 for (k, _) in item.decisions if k in bits)
        item.flips = sum(1 for (k, _), d in item.decisions.items() if k in bits and d != bits[k])
    return bits


def history(outcomes: dict[tuple[str, int, int], Outcome], conditions: list[Corner],
            samples: range) -> tuple[list[int], list[int]]:
    """Samples whose two starts resolve to different bits somewhere, and those of them that follow their start."""
    differing, following = [], []
    for k in samples:
        pairs = [(outcomes[(where.name, k, 1)], outcomes[(where.name, k, 0)]) for where in conditions]
        split = [(one, zero) for one, zero in pairs
                 if one.resolve_ns is not None and zero.resolve_ns is not None and one.decision != zero.decision]
        if split:
            differing.append(k)
            if any(one.decision == 1 and zero.decision == 0 for one, zero in split):
                following.append(k)
    return differing, following


# ==============================================================================
# the study
# ==============================================================================
@dataclass
class Settings:
    cell:       str
    netlist:    str
    samples:    int                     # over the whole grid
    reference:  int                     # at tt_025C_1v80, for uniformity and uniqueness
    evaluation: int                     # evaluation study samples, for the bias and t_res per macro
    repeats:    tuple[int, int]         # noisy runs at each point of the two S-curve stages
    out:        Path
    limits:     Path


def search_bound(sigma_n: float) -> float:
    """Search bound of a condition in mV: SEARCH_SIGMAS sigma_n, rounded up to a whole mV, at least SEARCH_FLOOR_MV."""
    if not sigma_n > 0:
        raise StudyError(f"a search bound needs a positive sigma_n, not {sigma_n}")
    return max(float(math.ceil(SEARCH_SIGMAS * sigma_n)), SEARCH_FLOOR_MV)


def search_steps(bound: float, sigma_n: float) -> int:
    """Bisection steps within the bound: at least SEARCH_STEPS, and down to sigma_n / SEARCH_FINE."""
    if not sigma_n > 0 or not bound > 0:
        raise StudyError(f"search steps need a positive bound and sigma_n, not {bound} and {sigma_n}")
    return max(SEARCH_STEPS, math.ceil(math.log2(bound * SEARCH_FINE / sigma_n)))


def chunks(first: int, last: int) -> list[range]:
    return [range(start, min(start + CHUNK, last + 1)) for start in range(first, last + 1, CHUNK)]


def reference_outcomes(pool: ThreadPoolExecutor, settings: Settings, first: int, last: int,
                       calibrated: Calibrated) -> list[Future]:
    where = calibrated.where
    return [pool.submit(mismatch_session, settings.cell, settings.netlist, where.process, part, [where],
                        {where.name: calibrated.window_ns}, settings.out) for part in chunks(first, last)]


def study_name(cell: str) -> str:
    """Name of the Monte Carlo study of a cell in its keys, such as monte_carlo_bit_tg."""
    return f"monte_carlo_{cell.removeprefix('ovoid_')}"


def uniformity_item(decisions: dict[tuple[int, int], int], samples: int, cell: str) -> Judged:
    ones = sum(decisions.values())
    fraction = ones / len(decisions)
    low, high = uniformity_bounds(samples)
    return judged(study_name(cell), "uniformity", REFERENCE, samples, not low <= fraction <= high,
                  f"fraction of ones {fraction:.4f} ({ones} of {len(decisions)} resolved evaluations of "
                  f"{samples} samples), bounds {low:.4f} to {high:.4f}")


def study(settings: Settings) -> tuple[list[str], list[Judged], dict]:
    conditions = grid()
    names = [where.name for where in conditions]
    if REFERENCE not in names:
        raise StudyError(f"the grid has no reference condition {REFERENCE}")
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        # calibration and energy first
        calibrations = {where.name: pool.submit(calibrate, settings.cell, settings.netlist, where, settings.out)
                        for where in conditions}
        energy = pool.submit(evaluation.evaluation_energy_fj, corner(REFERENCE), settings.netlist,
                             EVAL_WIDTH_NS.value, settings.out / "energy", settings.cell)
        calibrated = {name: future.result() for name, future in calibrations.items()}
        windows = {name: item.window_ns for name, item in calibrated.items()}

        # noise sets the search bound of the mismatch sessions, so it is queued ahead of
        # the sessions that need no bound
        noises = {name: pool.submit(noise_study, settings.cell, settings.netlist, calibrated[name],
                                    settings.repeats, settings.out) for name in reversed(names)}
        extra = reference_outcomes(pool, settings, FIRST_SEED + settings.samples, FIRST_SEED + settings.reference - 1,
                                   calibrated[REFERENCE]) if settings.reference > settings.samples else []
        corners = evaluation.corners_of(settings.limits)
        gathered = evaluation.submit_corners(pool, corners, settings.netlist, settings.evaluation,
                                             settings.out / "evaluation", settings.cell)
        noise = {name: future.result() for name, future in noises.items()}
        bounds = {name: search_bound(item.curve.sigma_mv) for name, item in noise.items()}
        steps = {name: search_steps(bounds[name], item.curve.sigma_mv) for name, item in noise.items()}
        sessions = []
        for process in reversed(PROCESSES):
            ours = [where for where in conditions if where.process == process]
            sessions += [pool.submit(mismatch_session, settings.cell, settings.netlist, process, part, ours, windows,
                                     settings.out, {where.name: bounds[where.name] for where in ours},
                                     {where.name: steps[where.name] for where in ours})
                         for part in chunks(FIRST_SEED, FIRST_SEED + settings.samples - 1)]
        merged = Session({}, {}, {})
        for future in sessions + extra:
            part = future.result()
            merged.outcomes.update(part.outcomes)
            merged.offsets.update(part.offsets)
            merged.bounds.update(part.bounds)
        corner_results = [gathered[where.name]() for where in corners]
        energy_fj = energy.result()
    wall = time.monotonic() - started

    samples = range(FIRST_SEED, FIRST_SEED + settings.samples)
    figures = {name: condition_figures(calibrated[name], noise[name].curve.sigma_mv, merged, samples)
               for name in names}
    reference_samples = range(FIRST_SEED, FIRST_SEED + settings.reference)
    t_res = figures[REFERENCE].t_res_ns
    broad = {(k, q): merged.outcomes[(REFERENCE, k, q)].decision for k in reference_samples for q in (1, 0)
             if (merged.outcomes[(REFERENCE, k, q)].resolve_ns or math.inf) <= t_res}
    bits = reliability(figures, REFERENCE)
    # the majority of many evaluations is the likelier bit, the sign of the offset, which the decision from Q = 1 gives
    reference_bits = [broad[(k, 1)] for k in reference_samples if (k, 1) in broad]
    differing, following = history(merged.outcomes, conditions, samples)
    return report(settings, conditions, calibrated, noise, figures, broad, bits, reference_bits, differing,
                  following, corner_results, energy_fj, wall)


# ==============================================================================
# report
# ==============================================================================
def report(settings: Settings, conditions: list[Corner], calibrated: dict[str, Calibrated],
           noise: dict[str, NoiseResult], figures: dict[str, ConditionFigures], broad: dict[tuple[int, int], int],
           bits: dict[int, int], reference_bits: list[int], differing: list[int], following: list[int],
           corner_results: list[evaluation.CornerResult], energy_fj: float,
           wall: float) -> tuple[list[str], list[Judged], dict]:
    n, n_ref = settings.samples, settings.reference
    study_key = study_name(settings.cell)
    counts = majority_counts()
    items: list[Judged] = []
    lines = [f"# Generated by python -m ovoid_seed.study.monte_carlo on the extracted {settings.cell}.",
             f"# Mismatch seeds {FIRST_SEED} to {FIRST_SEED + n - 1} over the grid, {FIRST_SEED} to "
             f"{FIRST_SEED + n_ref - 1} at {REFERENCE}; evaluation study seeds {FIRST_SEED} to "
             f"{FIRST_SEED + settings.evaluation - 1}; noisy runs from seed {NOISE_SEED}, "
             f"{settings.repeats[0]} and {settings.repeats[1]} runs a point of the two S-curve stages.",
             f"# EVAL width {EVAL_WIDTH_NS.value} ns; an evaluation resolves when |Q - QB| passes {RESOLVED:.0%} of "
             f"VPWR, and waits the t_res of its condition for the {WORD_BITS}-bit macro.",
             ""]

    # noise and calibration
    lines += ["## Noise and calibration at each condition",
              f"{'condition':<14} {'flip mV':>8} {'tau ns':>7} {'t_res ns':>9} {'out mV':>7} {'step ps':>7} "
              f"{'kept':>6} {'sigma_n mV':>10} {'+-':>5} {'runs':>5}"]
    for where in conditions:
        item, cal = noise[where.name], calibrated[where.name]
        curve = item.curve
        lines.append(f"{where.name:<14} {cal.flip_mv:>8.3f} {cal.tau_ns:>7.3f} {figures[where.name].t_res_ns:>9.2f} "
                     f"{item.output_mv:>7.3f} {item.step_ps:>7d} {item.captured:>6.3f} {curve.sigma_mv:>10.3f} "
                     f"{curve.sigma_error:>5.2f} {curve.runs:>5d}")
    lines.append("# out: rms of Q - QB from the noise analysis at the equalised point; kept: share of it that the "
                 "sampled sources carry; sigma_n: S-curve width, with its standard error")
    lines.append("")

    # reliability
    lines += ["## Reliability against the reference word (expected fraction of bits, %)",
              f"{'condition':<14} {'no noise':>9} {'N=1':>7} " + " ".join(f"{'N=' + str(c):>7}" for c in counts[1:])]
    for where in conditions:
        item = figures[where.name]
        lines.append(f"{where.name:<14} {100 * item.flips / item.judged:>9.2f} "
                     + " ".join(f"{100 * item.delivered[c]:>7.2f}" for c in counts))
    worst, mean, worst_at = {}, {}, {}
    for count in counts:
        worst_at[count], worst[count], mean[count] = worst_and_mean(
            {w.name: figures[w.name].delivered[count] for w in conditions})
    noiseless = {w.name: figures[w.name].flips / figures[w.name].judged for w in conditions}
    noiseless_worst, noiseless_value, noiseless_mean = worst_and_mean(noiseless)
    least = least_majority(worst, mean, WORST_LIMIT, MEAN_LIMIT)
    worst_name, native_name = worst_at[MAJORITY_MAX], worst_at[1]
    lines.append(f"{'worst':<14} {100 * noiseless_value:>9.2f} " + " ".join(f"{100 * worst[c]:>7.2f}" for c in counts))
    lines.append(f"{'mean':<14} {100 * noiseless_mean:>9.2f} " + " ".join(f"{100 * mean[c]:>7.2f}" for c in counts))
    lines.append(f"# worst condition: {noiseless_worst} without noise, {native_name} for one evaluation, "
                 f"{worst_name} for N = {MAJORITY_MAX}; reference bits of {len(bits)} of {n} samples")
    lines.append(f"# least N meeting worst <= {WORST_LIMIT:.0%} and mean <= {MEAN_LIMIT:.0%}: "
                 f"{least if least is not None else f'none up to {MAJORITY_MAX}'}")
    items.append(judged(study_key, "majority_count", "all", n, least is None,
                        f"least odd N meeting both reliability targets: "
                        f"{least if least is not None else f'none up to {MAJORITY_MAX}'}"))
    items.append(judged(study_key, "reliability_worst", "all", n, worst[MAJORITY_MAX] > WORST_LIMIT,
                        f"delivered word of N = {MAJORITY_MAX}, worst condition {worst_name} "
                        f"{100 * worst[MAJORITY_MAX]:.2f} %, target at most {100 * WORST_LIMIT:.0f} %"))
    items.append(judged(study_key, "reliability_mean", "all", n, mean[MAJORITY_MAX] > MEAN_LIMIT,
                        f"delivered word of N = {MAJORITY_MAX}, mean {100 * mean[MAJORITY_MAX]:.2f} %, "
                        f"target at most {100 * MEAN_LIMIT:.0f} %"))
    lines.append("")

    # identity figures
    lines.append("## Identity figures")
    items.append(uniformity_item(broad, n_ref, settings.cell))
    words = instances(reference_bits, WORD_BITS)
    unique = uniqueness(words)
    unique_sigma = uniqueness_sigma(len(words), WORD_BITS)
    items.append(judged(study_key, "uniqueness", "all", n_ref, abs(unique - 0.5) > 3 * unique_sigma,
                        f"mean fractional Hamming distance {unique:.4f} over {len(words)} words of {WORD_BITS} bits, "
                        f"target 0.5 within {3 * unique_sigma:.4f} (three sigma of its estimate)"))
    unresolved = sum(item.unresolved for item in figures.values())
    evaluations = sum(item.evaluations for item in figures.values())
    items.append(judged(study_key, "unresolved", "all", n, unresolved > 0,
                        f"{unresolved} of {evaluations} evaluations not resolved within the t_res of their condition, "
                        "target 0"))
    items.append(judged(study_key, "history", "all", n, bool(differing),
                        f"{len(differing)} of {n} samples resolve to different bits from Q = 1 and Q = 0 somewhere "
                        f"on the grid ({len(following)} follow their start), target 0"
                        + (f"; samples {', '.join(str(k) for k in differing[:12])}" if differing else "")))
    items.append(judged(study_key, "energy", REFERENCE, n, energy_fj > ENERGY_LIMIT_FJ,
                        f"supply energy of one evaluation {energy_fj:.2f} fJ at EVAL {EVAL_WIDTH_NS.value} ns, "
                        f"target at most {ENERGY_LIMIT_FJ:.0f} fJ"))
    eval_lines, eval_items = evaluation.report(corner_results, settings.evaluation, settings.cell)
    items += eval_items
    for item in items:
        lines.append(f"{item.figure:<18} {item.where:<14} {'miss' if item.missed else 'met ':<4}  {item.text}")
    near = sum(item.near for item in figures.values())
    lines.append(f"# {near} of {n * len(figures)} samples at a condition lay within the search bound ({SEARCH_SIGMAS:g} "
                 f"sigma_n, at least {SEARCH_FLOOR_MV:g} mV) of their flip point and had it bisected to sigma_n / "
                 f"{SEARCH_FINE} or finer; the others keep their bit under noise")
    lines.append("")
    lines += ["## Evaluation study at the corners of the configuration"] + [line for line in eval_lines
                                                                         if not line.startswith("# miss")
                                                                         and not line.startswith("# no miss")]
    lines.append("")

    # speed
    spent = cpu_seconds()
    lines.append("## Speed")
    lines.append(f"wall {wall:.0f} s on {cores()} cores; ngspice CPU s by kind: "
                 + ", ".join(f"{kind} {seconds:.0f}" for kind, seconds in sorted(spent.items())))
    evaluations_run = 2 * len(PROCESSES) * len(TEMPS) * len(SUPPLIES) * n + 2 * max(0, n_ref - n)
    lines.append(f"{evaluations_run} mismatch evaluations, {spent.get('evaluation', 0.0) / evaluations_run:.3f} "
                 "CPU s each")
    lines.append("")
    lines += [f"# miss {item.key}: {item.text}" for item in items if item.missed] or ["# no miss"]

    # figures of the candidate selection
    low, high = uniformity_bounds(n_ref)
    slowest = next(result for result in corner_results if result.corner.name == T_RES_CORNER)
    native = {w.name: figures[w.name].delivered[1] for w in conditions}
    ratio = {w.name: noise[w.name].curve.sigma_mv / figures[w.name].sigma_mv for w in conditions}
    ratio_worst = max(ratio, key=lambda name: (ratio[name], name))
    record = {
        "cell": settings.cell, "samples": n, "reference_samples": n_ref, "evaluation_samples": settings.evaluation,
        "uniformity": {"value": sum(broad.values()) / len(broad), "low": low, "high": high},
        "uniqueness": {"value": unique, "three_sigma": 3 * unique_sigma},
        "bias": {result.corner.name: result.bias for result in corner_results},
        "sigma_ratio": {"reference": ratio[REFERENCE], "worst": ratio[ratio_worst], "worst_at": ratio_worst},
        "no_noise": {"worst": noiseless_value, "worst_at": noiseless_worst, "mean": noiseless_mean},
        "one_evaluation": {"worst": worst[1], "worst_at": native_name, "mean": mean[1]},
        "delivered": {"count": MAJORITY_MAX, "worst": worst[MAJORITY_MAX], "worst_at": worst_name,
                      "mean": mean[MAJORITY_MAX]},
        "native": native,
        "least_majority": least,
        "history": len(differing),
        "unresolved": unresolved, "evaluations": evaluations,
        "t_res_ns": {"corner": T_RES_CORNER, "macro": evaluation.T_RES_MACRO,
                     "value": slowest.t_res_ns(evaluation.MACROS[evaluation.T_RES_MACRO])},
        "energy_fj": energy_fj,
        "eq_power_uw": {result.corner.name: result.eq_power_uw for result in corner_results},
    }
    return lines, items, record


# ==============================================================================
# uniformity alone
# ==============================================================================
def uniformity_only(settings: Settings) -> tuple[list[str], Judged]:
    """The uniformity test at tt_025C_1v80 over the reference samples, with nothing else."""
    where = corner(REFERENCE)
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        calibrated = calibrate(settings.cell, settings.netlist, where, settings.out)
        outcomes: dict[tuple[str, int, int], Outcome] = {}
        for future in reference_outcomes(pool, settings, FIRST_SEED, FIRST_SEED + settings.reference - 1, calibrated):
            outcomes.update(future.result().outcomes)
    decisions = {(k, q): result.decision for (_, k, q), result in outcomes.items() if result.resolve_ns is not None}
    item = uniformity_item(decisions, settings.reference, settings.cell)
    return [f"uniformity {'miss' if item.missed else 'met'}: {item.text}"], item


# ==============================================================================
# command
# ==============================================================================
def parse_repeats(text: str) -> tuple[int, int]:
    parts = text.split(",")
    if len(parts) != 2 or not all(part.strip().isdigit() and int(part) > 0 for part in parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not two positive counts such as 4,6")
    return int(parts[0]), int(parts[1])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cell", default=BIT_CELL.value, help=f"bit cell (default {BIT_CELL.value}, the macro's)")
    parser.add_argument("--samples", type=int, default=64, help="mismatch samples over the whole grid")
    parser.add_argument("--reference-samples", type=int, default=256,
                        help=f"mismatch samples at {REFERENCE}, for uniformity and uniqueness")
    parser.add_argument("--evaluation-samples", type=int, help="samples of the evaluation study (default --samples)")
    parser.add_argument("--noise-repeats", type=parse_repeats, default=(4, 6),
                        help="noisy runs at each point of the first and second S-curve stage")
    parser.add_argument("--uniformity-only", action="store_true",
                        help="run the uniformity test alone and exit 1 when it misses")
    parser.add_argument("--netlist", type=Path, help=f"extracted netlist (default {NETLIST})")
    parser.add_argument("--limits", type=Path, default=evaluation.LIMITS)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--out", type=Path, default=Path("build/study/monte_carlo"))
    arguments = parser.parse_args(argv)
    if arguments.samples < 2 or arguments.reference_samples < arguments.samples:
        parser.error("--samples takes 2 or more, and --reference-samples no fewer")
    netlist = arguments.netlist or Path(NETLIST.format(cell=arguments.cell))
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} does not exist; run signoff extract first")
    settings = Settings(arguments.cell, netlist.read_text(), arguments.samples, arguments.reference_samples,
                        arguments.evaluation_samples or arguments.samples, arguments.noise_repeats, arguments.out,
                        arguments.limits)

    if arguments.uniformity_only:
        lines, item = uniformity_only(settings)
        print("\n".join(lines))
        return 1 if item.missed else 0

    rows = read_pending(arguments.pending)
    lines, items, record = study(settings)
    settings.out.mkdir(parents=True, exist_ok=True)
    (settings.out / FIGURES).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    faults = judge(items, rows)
    print("\n".join(lines + [f"# pending: {fault}" for fault in faults]))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# evaluation.py : bit cell evaluation study over corners and mismatch
# ==============================================================================
"""Regeneration time constant, layout bias and EQ power of ovoid_bit_tg.

The study reads the netlist that `signoff extract` writes, puts a voltage
source in series with the input of inverter B (the offset), and runs at each
corner of the configuration:

- a nominal session: the offset that flips the decision (the layout bias),
  the resolve time at small offsets beyond it (the regeneration time
  constant) and the supply power while EQ is high;
- a mismatch session: for each sample the flip offset, drawn with setseed and
  mc_source so that sample k is the same draw at every corner.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ovoid_seed.study.ngspice import Corner, SimulationError, corner, cores, fet_models, measure, run

# ------------------------------------------------------------------ study settings
T_SIGN_NS    = 25.0            # time after release at which the decision is read
OFFSET_RANGE = 0.2             # V, bisection bracket on each side
STEPS        = 12              # bisection steps over mismatch samples, 0.1 mV resolution
FINE_STEPS   = 22              # bisection steps of the nominal flip offset, 0.1 uV resolution
DELTAS_MV    = (0.1, 0.3, 1.0, 3.0, 10.0)
QUANTILE     = 0.999           # resolve-time quantile that sets t_res
BIAS_LIMIT   = 0.1
T_RES_LIMIT_NS = 50.0          # resolve-time budget, the resolve_time row's bound
FIRST_SEED   = 1

LIMITS = Path("signoff/ovoid_cells.limits.toml")
NETLIST = Path("build/extracted/ovoid_bit_tg.spice")


class StudyError(RuntimeError):
    """A figure of the study cannot be formed from what ran."""


# ==============================================================================
# figures
# ==============================================================================
def fit_time_constant(deltas: list[float], times: list[float]) -> tuple[float, float]:
    """Least-squares fit of t = t0 - tau ln(delta); returns (tau, t0).

    deltas are the offsets beyond the flip point, in any unit, and times the
    resolve times. A regenerating latch gives a positive tau.
    """
    if len(deltas) != len(times) or len(deltas) < 3:
        raise StudyError(f"a time-constant fit needs three or more offset and time pairs, not {len(deltas)} and {len(times)}")
    if any(not math.isfinite(v) for v in (*deltas, *times)) or any(d <= 0 for d in deltas):
        raise StudyError("a time-constant fit needs positive offsets and finite times")
    xs = [-math.log(d) for d in deltas]
    mean_x, mean_t = sum(xs) / len(xs), sum(times) / len(times)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise StudyError("a time-constant fit needs offsets that differ")
    tau = sum((x - mean_x) * (t - mean_t) for x, t in zip(xs, times)) / spread
    if tau <= 0:
        raise StudyError(f"resolve time does not grow as the offset shrinks (fitted tau {tau:.4g})")
    return tau, mean_t - tau * mean_x


def spread(values: list[float]) -> tuple[float, float]:
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise StudyError(f"a spread needs two or more values, not {len(values)}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def bias_ratio(nominal: float, offsets: list[float]) -> float:
    """|nominal flip offset| over the sigma of the flip offsets across mismatch samples."""
    _, sigma = spread(offsets)
    if sigma <= 0:
        raise StudyError("the mismatch samples all flip at one offset, so their sigma is zero")
    return abs(nominal) / sigma


def uniformity_bounds(samples: int) -> tuple[float, float]:
    """Fraction of ones that a fair cell meets at three binomial sigma."""
    if samples < 1:
        raise StudyError("uniformity needs one or more samples")
    sigma = math.sqrt(0.25 / samples)
    return 0.5 - 3 * sigma, 0.5 + 3 * sigma


def uniformity_met(ones: int, samples: int) -> bool:
    if not 0 <= ones <= samples:
        raise StudyError(f"{ones} ones cannot come from {samples} samples")
    low, high = uniformity_bounds(samples)
    return low <= ones / samples <= high


def small_offset_quantile(mean: float, sigma: float, probability: float) -> float:
    """The offset magnitude a with P(|x| < a) = probability, x normal (mean, sigma)."""
    if sigma <= 0 or not 0 < probability < 1:
        raise StudyError("a quantile needs a positive sigma and a probability between 0 and 1")
    def inside(a: float) -> float:
        return 0.5 * (math.erf((a - mean) / (sigma * math.sqrt(2))) - math.erf((-a - mean) / (sigma * math.sqrt(2))))
    low, high = 0.0, abs(mean) + 10 * sigma
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if inside(middle) < probability else (low, middle)
    return (low + high) / 2


# ==============================================================================
# netlist and decks
# ==============================================================================
def offset_netlist(netlist: str) -> str:
    """The cell with a source 'offset' in series with the input of inverter B.

    Inverter B is the nfet and pfet whose gate is q and whose drain or source
    is nb. Their gates move to q_offset, and Voffset q_offset q {offset} lies
    inside the subcircuit.
    """
    lines = netlist.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+ovoid_bit_tg\b", line)]
    if len(header) != 1:
        raise StudyError("the netlist has no single subcircuit ovoid_bit_tg")
    moved = 0
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and "fet_01v8" in line:
            drain, gate, source = words[1].lower(), words[2].lower(), words[3].lower()
            if gate == "q" and "nb" in (drain, source):
                words[2] = "q_offset"
                lines[k] = " ".join(words)
                moved += 1
    if moved != 2:
        raise StudyError(f"inverter B should be two devices with gate q on nb, found {moved}")
    end = next((k for k in range(header[0], len(lines)) if re.match(r"(?i)^\.ends", lines[k])), None)
    if end is None:
        raise StudyError("the subcircuit ovoid_bit_tg has no .ends")
    lines.insert(end, "Voffset q_offset q {offset}")
    return "\n".join(lines) + "\n"


TEMPLATE = Path(__file__).parents[3] / "benches" / "puf_offset.sp"


def bench_time_ns(name: str) -> float:
    """A timing parameter of the puf_offset bench, such as t_eq, in ns."""
    found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*([\d.]+)(n|p)\s*$", TEMPLATE.read_text())
    if len(found) != 1:
        raise StudyError(f"bench {TEMPLATE} has no single plain .param {name}")
    value, unit = found[0]
    return float(value) * (1.0 if unit == "n" else 1e-3)


def stimulus(tail_ns: float, step_ps: int) -> str:
    """Drivers and transient of the puf_offset bench, with the tail and step given here."""
    if not TEMPLATE.is_file():
        raise StudyError(f"bench {TEMPLATE} does not exist")
    text = TEMPLATE.read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    body, tails = re.subn(r"(?m)^\.param t_end\s*=.*$", f".param t_end   = {{t_fall + {tail_ns}n}}", body)
    body, steps = re.subn(r"(?m)^\.tran\s+\S+\s+(\S+)\s*$", rf".tran {step_ps}p \1", body)
    if (tails, steps) != (1, 1):
        raise StudyError(f"bench {TEMPLATE} has no single t_end and .tran line")
    return body


def _header(where: Corner, mismatch: bool, netlist: str) -> str:
    return (f"* evaluation study {where.name}\n{fet_models(where.process, mismatch)}.temp {where.temp}\n"
            f".option gmin=1e-15\n.param vdd={where.vdd}\n{offset_netlist(netlist)}")


def bisection(label: str, steps: int) -> list[str]:
    """The puf_offset bench's bisection, with its count of steps, echoing the flip
    offset in mV as label (and 'unbracketed' when its range holds no flip)."""
    text = TEMPLATE.read_text()
    found = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)
    if not found:
        raise StudyError(f"bench {TEMPLATE} has no .control block")
    block, repeats = re.subn(r"(?m)^repeat \d+$", f"repeat {steps}", found.group(1))
    block, echoes = re.subn(r"offset_mv =", f"{label} =", block)
    if (repeats, echoes) != (1, 3) or f"set high = {OFFSET_RANGE}" not in block:
        raise StudyError(f"bench {TEMPLATE} has no single bisection over +-{OFFSET_RANGE} V")
    return [line for line in block.splitlines() if line != "set noaskquit"]


def nominal_deck(where: Corner, netlist: str) -> str:
    """Nominal flip offset, resolve times just beyond it, and EQ power."""
    fall = bench_time_ns("t_rise") + bench_time_ns("t_edge") + bench_time_ns("t_eq")
    control = [".control", "set noaskquit"] + bisection("nominal_offset", FINE_STEPS)
    control += ["set flip = $&found"]
    for k, delta in enumerate(DELTAS_MV):
        control += [f"let applied = ($flip + {delta}) / 1000", "set applied = \"$&applied\"",
                    "alterparam offset = $applied", "reset", "run",
                    "let d = abs(v(xdut.q) - v(xdut.qb))",
                    f"meas tran resolve_{k} trig v(eq) val={where.vdd / 2} fall=1 targ d val={0.8 * where.vdd} rise=1 td={fall + 0.05:.3f}n",
                    "destroy all"]
    control += ["alterparam offset = 0", "reset", "run",
                f"meas tran eq_power avg vvpwr#branch from={fall - 0.5:.3f}n to={fall:.3f}n",
                ".endc"]
    return _header(where, False, netlist) + stimulus(90.0, 10) + "\n".join(control) + "\n.end\n"


def mismatch_deck(where: Corner, netlist: str, samples: int) -> str:
    """Flip offset of each mismatch sample, all in one session."""
    control = [".control", "set noaskquit"]
    for sample in range(FIRST_SEED, FIRST_SEED + samples):
        control += [f"setseed {sample}", "mc_source"] + bisection(f"offset_{sample}", STEPS)
    control.append(".endc")
    # only the sign of the decision is read here, so the time step is coarser
    return _header(where, True, netlist) + stimulus(T_SIGN_NS, 50) + "\n".join(control) + "\n.end\n"


# ==============================================================================
# energy against the EQ operating point
# ==============================================================================
EVAL_BENCH = Path(__file__).parents[3] / "benches" / "puf_eval.sp"


def evaluation_energy_fj(where: Corner, netlist: str, t_eq_ns: float, folder: Path) -> float:
    """energy_fj of the puf_eval bench at the given EVAL width, nominal models."""
    body = EVAL_BENCH.read_text().split("\n", 1)[1]
    body, count = re.subn(r"(?m)^\.param t_eq\s*=.*$", f".param t_eq    = {t_eq_ns}n", body)
    if count != 1:
        raise StudyError(f"bench {EVAL_BENCH} has no single .param t_eq")
    deck = (f"* puf_eval at {t_eq_ns} ns\n{fet_models(where.process, False)}.temp {where.temp}\n"
            f".option gmin=1e-15\n.param vdd={where.vdd}\n{netlist}\n{body}")
    return measure(run(deck, folder), "energy_fj")


def equalised_supply_current(where: Corner, netlist: str, folder: Path) -> float:
    """Supply current of the cell at its DC operating point with EQ held high, in A."""
    vdd = where.vdd
    deck = (f"* EQ operating point\n{fet_models(where.process, False)}.temp {where.temp}\n"
            f".option gmin=1e-15\n{netlist}\n"
            f"Vvpwr VPWR 0 {vdd}\nVvgnd VGND 0 0\nVbl BL 0 {vdd}\nVblb BLB 0 {vdd}\nVrwl RWL 0 0\n"
            f"Veq EQ 0 {vdd}\nVeqb EQB 0 0\nXdut EQ EQB RWL BL BLB VPWR VGND ovoid_bit_tg\n"
            ".op\n.control\nrun\nlet supply = -i(vvpwr)\nprint supply\n.endc\n.end\n")
    return measure(run(deck, folder), "supply")


# ==============================================================================
# study
# ==============================================================================
@dataclass
class CornerResult:
    corner:      Corner
    nominal_mv:  float
    tau_ns:      float
    t0_ns:       float
    eq_power_uw: float
    offsets_mv:  list[float]

    @property
    def bias(self) -> float:
        return bias_ratio(self.nominal_mv, self.offsets_mv)

    @property
    def t_res_ns(self) -> float:
        mean, sigma = spread(self.offsets_mv)
        small = small_offset_quantile(mean, sigma, 1 - QUANTILE)
        return self.t0_ns - self.tau_ns * math.log(small)


def corners_of(limits: Path) -> list[Corner]:
    if not limits.is_file():
        raise StudyError(f"limits file {limits} does not exist")
    table = tomllib.loads(limits.read_text())
    entries = table.get("corner", [])
    if not entries:
        raise StudyError(f"limits file {limits} lists no corner")
    found = []
    for entry in entries:
        where = corner(entry["name"])
        if (where.process, where.temp, where.vdd) != (entry["process"], float(entry["temp"]), float(entry["vdd"])):
            raise StudyError(f"corner {entry['name']} disagrees with its process, temp or vdd")
        found.append(where)
    return found


def echoed(text: str, name: str) -> float:
    """A value echoed as 'name = value'; the bisection echoes 'unbracketed' when its range holds no flip."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if "unbracketed" in found:
        raise SimulationError(f"{name}: the decision does not flip within +-{OFFSET_RANGE} V")
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {found[0]!r}, which is not a number") from None


def run_corner(where: Corner, netlist: str, samples: int, out: Path) -> CornerResult:
    nominal = run(nominal_deck(where, netlist), out / where.name / "nominal")
    flip = echoed(nominal, "nominal_offset")
    times = [measure(nominal, f"resolve_{k}") * 1e9 for k in range(len(DELTAS_MV))]
    tau, t0 = fit_time_constant([d for d in DELTAS_MV], times)
    power = -measure(nominal, "eq_power") * where.vdd * 1e6
    offsets = []
    if samples:
        spread_text = run(mismatch_deck(where, netlist, samples), out / where.name / "mismatch")
        offsets = [echoed(spread_text, f"offset_{k}") for k in range(FIRST_SEED, FIRST_SEED + samples)]
    return CornerResult(where, flip, tau, t0, power, offsets)


def report(results: list[CornerResult], samples: int) -> tuple[list[str], list[str]]:
    lines = ["# Generated by python -m ovoid_seed.study.evaluation on the extracted ovoid_bit_tg.",
             f"# EVAL width {bench_time_ns('t_eq')} ns, {samples} mismatch samples (seeds {FIRST_SEED} to {FIRST_SEED + samples - 1}), "
             f"{STEPS} bisection steps over +-{OFFSET_RANGE * 1e3:.0f} mV.",
             f"{'corner':<14} {'bias mV':>8} {'sigma mV':>9} {'bias/sigma':>10} {'tau ns':>7} "
             f"{'t_res ns':>9} {'ones':>6} {'EQ uW':>7}"]
    misses = []
    for result in results:
        mean, sigma = spread(result.offsets_mv)
        ones = sum(1 for offset in result.offsets_mv if offset < 0)
        lines.append(f"{result.corner.name:<14} {result.nominal_mv:>8.3f} {sigma:>9.3f} {result.bias:>10.3f} "
                     f"{result.tau_ns:>7.3f} {result.t_res_ns:>9.2f} {ones:>3}/{samples:<3} {result.eq_power_uw:>7.3f}")
        if result.t_res_ns > T_RES_LIMIT_NS:
            misses.append(f"{result.corner.name}: t_res {result.t_res_ns:.2f} ns, budget at most {T_RES_LIMIT_NS:.0f} ns")
        if result.bias > BIAS_LIMIT:
            misses.append(f"{result.corner.name}: bias {result.bias:.3f} of sigma, target at most {BIAS_LIMIT}")
        if not uniformity_met(ones, samples):
            low, high = uniformity_bounds(samples)
            misses.append(f"{result.corner.name}: {ones} ones of {samples}, bounds {low:.3f} to {high:.3f}")
    lines.append(f"# targets: bias at most {BIAS_LIMIT} of sigma; t_res, the {QUANTILE:.1%} quantile from the fitted "
                 f"tau and the normal fit of the offsets, at most {T_RES_LIMIT_NS:.0f} ns; fraction of ones within "
                 "three binomial sigma; at every corner. EQ power is per bit")
    lines += [f"# miss: {miss}" for miss in misses] or ["# no miss"]
    return lines, misses


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=Path("build/study/evaluation"))
    parser.add_argument("--require-bias", action="store_true", help="exit 1 if the bias misses its bound")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples takes 2 or more")
    if not arguments.netlist.is_file():
        raise StudyError(f"netlist {arguments.netlist} does not exist; run signoff extract first")
    netlist = arguments.netlist.read_text()
    corners = corners_of(arguments.limits)

    # one ngspice session per corner and kind, one thread each
    workers = max(1, min(len(corners), cores()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda where: run_corner(where, netlist, arguments.samples, arguments.out), corners))
    lines, misses = report(results, arguments.samples)
    print("\n".join(lines))
    # the bias bound is the project's own and is held here; other misses stay listed
    if arguments.require_bias and any("bias" in miss for miss in misses):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

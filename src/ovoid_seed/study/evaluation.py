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
- mismatch sessions: for each sample the flip offset, drawn with setseed and
  mc_source so that sample k is the same draw at every corner. ngspice draws
  the mismatch again at every reset, so the seed is set again before each.

t_res is stated per macro: the resolve time by which every bit of a macro of
the given size has resolved in 99.9 % of macros.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from collections.abc import Callable
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ovoid_seed.study.keys import PENDING, Judged, judge, judged, read_pending
from ovoid_seed.study.ngspice import Corner, SimulationError, corner, cores, fet_models, measure, run

# ------------------------------------------------------------------ study settings
T_SIGN_NS    = 25.0            # time after release at which the decision is read
OFFSET_RANGE = 0.5             # V, bisection bracket on each side
STEPS        = 11              # bisection steps over mismatch samples, 0.5 mV resolution
FINE_STEPS   = 24              # bisection steps of the nominal flip offset, 0.1 uV resolution
DELTAS_MV    = (0.1, 0.3, 1.0, 3.0, 10.0)
MACRO_YIELD  = 0.999           # share of macros whose every bit has resolved by t_res
MACROS       = {"2x2": 4, "8x8": 64, "64x64": 4096}
T_RES_MACRO  = "8x8"           # the macro size that the t_res budget names
BIAS_LIMIT   = 0.1
T_RES_LIMIT_NS = 50.0          # resolve-time budget of the 8 x 8 macro
FIRST_SEED   = 1
CHUNK        = 16              # mismatch samples a session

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


def macro_quantile(bits: int) -> float:
    """Per-bit probability of resolving by t_res, so that a macro of this many bits resolves in 99.9 %."""
    if bits < 1:
        raise StudyError(f"a macro holds one or more bits, not {bits}")
    return 1 - (1 - MACRO_YIELD) / bits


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
def offset_netlist(netlist: str, cell: str = "ovoid_bit_tg") -> str:
    """The cell with a source 'offset' in series with the input of inverter B.

    Inverter B is the nfet and pfet whose drain or source is its output and
    whose gate is a signal: the output is nb where the cell has that node,
    else qb (a cell whose inverters drive the nodes directly). Their gate node
    g moves to g_offset, and Voffset g_offset g {offset} lies inside the
    subcircuit.
    """
    lines = netlist.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line + " ")]
    if len(header) != 1:
        raise StudyError(f"the netlist has no single subcircuit {cell}")
    devices = [(k, line.split()) for k, line in enumerate(lines)
               if len(line.split()) >= 6 and line[0] in "Xx" and "fet_01v8" in line]
    output = "nb" if any("nb" in (words[1].lower(), words[3].lower()) for _, words in devices) else "qb"
    inverter = [(k, words) for k, words in devices if output in (words[1].lower(), words[3].lower())
                and words[2].lower() not in ("vpwr", "vgnd", "eq", "eqb")]
    gates = {words[2].lower() for _, words in inverter}
    if len(inverter) != 2 or len(gates) != 1:
        raise StudyError(f"inverter B should be two devices with one gate on {output}, found {len(inverter)}")
    gate = gates.pop()
    for k, words in inverter:
        words[2] = f"{gate}_offset"
        lines[k] = " ".join(words)
    end = next((k for k in range(header[0], len(lines)) if re.match(r"(?i)^\.ends", lines[k])), None)
    if end is None:
        raise StudyError(f"the subcircuit {cell} has no .ends")
    lines.insert(end, f"Voffset {gate}_offset {gate} {{offset}}")
    return "\n".join(lines) + "\n"


TEMPLATE = Path(__file__).parents[3] / "benches" / "puf_offset.sp"


def bench_time_ns(name: str) -> float:
    """A timing parameter of the puf_offset bench, such as t_eq, in ns."""
    found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*([\d.]+)(n|p)\s*$", TEMPLATE.read_text())
    if len(found) != 1:
        raise StudyError(f"bench {TEMPLATE} has no single plain .param {name}")
    value, unit = found[0]
    return float(value) * (1.0 if unit == "n" else 1e-3)


def stimulus(tail_ns: float, step_ps: int, cell: str = "ovoid_bit_tg") -> str:
    """Drivers and transient of the puf_offset bench, with the tail, step and cell given here."""
    if not TEMPLATE.is_file():
        raise StudyError(f"bench {TEMPLATE} does not exist")
    text = TEMPLATE.read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    body, tails = re.subn(r"(?m)^\.param t_end\s*=.*$", f".param t_end   = {{t_fall + {tail_ns}n}}", body)
    body, steps = re.subn(r"(?m)^\.tran\s+\S+\s+(\S+)\s*$", rf".tran {step_ps}p \1", body)
    body, cells = re.subn(r"(?m)^(Xdut EQ EQB RWL BL BLB VPWR VGND) ovoid_bit_tg$", rf"\1 {cell}", body)
    if (tails, steps, cells) != (1, 1, 1):
        raise StudyError(f"bench {TEMPLATE} has no single t_end, .tran and Xdut line")
    return body


def _header(where: Corner, mismatch: bool, netlist: str, cell: str = "ovoid_bit_tg") -> str:
    return (f"* evaluation study {where.name}\n{fet_models(where.process, mismatch)}.temp {where.temp}\n"
            f".option gmin=1e-15\n.param vdd={where.vdd}\n{offset_netlist(netlist, cell)}")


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


def nominal_deck(where: Corner, netlist: str, cell: str = "ovoid_bit_tg") -> str:
    """Nominal flip offset, resolve times just beyond it, and EQ power."""
    fall = bench_time_ns("t_rise") + bench_time_ns("t_edge") + bench_time_ns("t_eq")
    control = [".control", "set noaskquit"] + bisection("nominal_offset", FINE_STEPS)
    control += ["set flip = $&found"]
    for k, delta in enumerate(DELTAS_MV):
        control += [f"let applied = ($flip + {delta}) / 1000", "set applied = \"$&applied\"",
                    "alterparam offset = $applied", "reset", "stop when v(decided) > 0.9", "run",
                    "let d = abs(v(xdut.q) - v(xdut.qb))",
                    f"meas tran resolve_{k} trig v(eq) val={where.vdd / 2} fall=1 targ d val={0.8 * where.vdd} rise=1 td={fall + 0.05:.3f}n",
                    "destroy all", "delete all"]
    control += ["alterparam offset = 0", "reset", "stop when v(decided) > 0.9", "run",
                # the drivers' share counts only where they deliver charge, as in the puf_eval bench
                "let drawn = -vvpwr#branch + (abs(veq#branch) - veq#branch) / 2 + (abs(veqb#branch) - veqb#branch) / 2",
                f"meas tran eq_power avg drawn from={fall - 0.5:.3f}n to={fall:.3f}n",
                ".endc"]
    return _header(where, False, netlist, cell) + stimulus(90.0, 10, cell) + "\n".join(control) + "\n.end\n"


def mismatch_deck(where: Corner, netlist: str, first: int, count: int, cell: str = "ovoid_bit_tg") -> str:
    """Flip offset of each mismatch sample from first on, all in one session."""
    control = [".control", "set noaskquit"]
    for sample in range(first, first + count):
        # reset draws the mismatch again, so the seed is set before each one
        steps = [line for step in bisection(f"offset_{sample}", STEPS)
                 for line in ([f"setseed {sample}", step] if step.strip() == "reset" else [step])]
        control += [f"setseed {sample}", "mc_source"] + steps
    control.append(".endc")
    # only the sign of the decision is read here, so the time step is coarser
    return _header(where, True, netlist, cell) + stimulus(T_SIGN_NS, 50, cell) + "\n".join(control) + "\n.end\n"


# ==============================================================================
# energy against the EQ operating point
# ==============================================================================
BENCHES = Path(__file__).parents[3] / "benches"


def bench_body(name: str, cell: str) -> str:
    """The shared part of a bench (benches/NAME.inc) with the cell instantiated as Xdut, without a title."""
    path = BENCHES / f"{name}.inc"
    if not path.is_file():
        raise StudyError(f"bench body {path} does not exist")
    return path.read_text().split("\n", 1)[1] + f"\nXdut EQ EQB RWL BL BLB VPWR VGND {cell}\n"


def evaluation_energy_fj(where: Corner, netlist: str, t_eq_ns: float, folder: Path,
                         cell: str = "ovoid_bit_tg") -> float:
    """energy_fj of the puf_eval bench at the given EVAL width, nominal models."""
    body, count = re.subn(r"(?m)^\.param t_eq\s*=.*$", f".param t_eq    = {t_eq_ns}n", bench_body("puf_eval", cell))
    if count != 1:
        raise StudyError("bench puf_eval has no single .param t_eq")
    deck = (f"* puf_eval at {t_eq_ns} ns\n{fet_models(where.process, False)}.temp {where.temp}\n"
            f".option gmin=1e-15\n.param vdd={where.vdd}\n{netlist}\n{body}.end\n")
    return measure(run(deck, folder, "energy"), "energy_fj")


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
    offsets_mv:  list[float]     # of the samples whose decision flips within the bracket
    unbracketed: int = 0         # samples whose decision does not flip within it

    @property
    def bias(self) -> float:
        return bias_ratio(self.nominal_mv, self.offsets_mv)

    def t_res_ns(self, bits: int) -> float:
        """Resolve time by which a macro of this many bits has resolved in 99.9 % of macros."""
        mean, sigma = spread(self.offsets_mv)
        small = small_offset_quantile(mean, sigma, 1 - macro_quantile(bits))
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
        raise SimulationError(f"{name}: the decision does not flip within the bisection's bracket")
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {found[0]!r}, which is not a number") from None


def nominal_session(where: Corner, netlist: str, out: Path, cell: str = "ovoid_bit_tg") -> tuple[float, float, float, float]:
    """Nominal flip offset in mV, the fitted tau and t0 in ns, and the EQ power in uW."""
    nominal = run(nominal_deck(where, netlist, cell), out / where.name / "nominal", "bisection")
    flip = echoed(nominal, "nominal_offset")
    times = [measure(nominal, f"resolve_{k}") * 1e9 for k in range(len(DELTAS_MV))]
    tau, t0 = fit_time_constant(list(DELTAS_MV), times)
    power = measure(nominal, "eq_power") * where.vdd * 1e6
    return flip, tau, t0, power


def sample_offset(text: str, name: str) -> float | None:
    """A sample's flip offset in mV, or None when its decision does not flip within the bracket.

    Such a sample does not resolve at one end of the bracket or keeps one
    decision across it, as the pass-transistor cell's sample 15 does at
    ss_n40C_1v60; it is counted and judged, never given an offset.
    """
    if re.search(rf"^{re.escape(name)} = unbracketed\s*$", text, re.M):
        return None
    return echoed(text, name)


def mismatch_session(where: Corner, netlist: str, first: int, count: int, out: Path,
                     cell: str = "ovoid_bit_tg") -> list[float | None]:
    """Flip offsets in mV of samples first to first + count - 1, None where unbracketed."""
    text = run(mismatch_deck(where, netlist, first, count, cell), out / where.name / f"mismatch_{first}", "bisection")
    return [sample_offset(text, f"offset_{k}") for k in range(first, first + count)]


def corner_result(where: Corner, nominal: tuple[float, float, float, float],
                  found: list[float | None]) -> CornerResult:
    """A corner's result from its nominal session and its samples' offsets, None where unbracketed."""
    offsets = [value for value in found if value is not None]
    return CornerResult(where, *nominal, offsets, len(found) - len(offsets))


def submit_corners(pool: Executor, corners: list[Corner], netlist: str, samples: int,
                   out: Path, cell: str = "ovoid_bit_tg") -> dict[str, Callable[[], CornerResult]]:
    """Puts every session of the study into pool; each corner's result is read by calling its entry."""
    chunks = [(first, min(CHUNK, FIRST_SEED + samples - first)) for first in range(FIRST_SEED, FIRST_SEED + samples, CHUNK)]
    pending = {}
    for where in corners:
        nominal = pool.submit(nominal_session, where, netlist, out, cell)
        spreads = [pool.submit(mismatch_session, where, netlist, first, count, out, cell) for first, count in chunks]

        def gather(where=where, nominal=nominal, spreads=spreads) -> CornerResult:
            return corner_result(where, nominal.result(), [value for future in spreads for value in future.result()])
        pending[where.name] = gather
    return pending


def run_corner(where: Corner, netlist: str, samples: int, out: Path) -> CornerResult:
    """One corner's sessions, one after another."""
    nominal = nominal_session(where, netlist, out)
    return corner_result(where, nominal, mismatch_session(where, netlist, FIRST_SEED, samples, out) if samples else [])


# ==============================================================================
# report
# ==============================================================================
def study_name(cell: str) -> str:
    """Name of the evaluation study of a cell in its keys, such as evaluation_bit_tg."""
    return f"evaluation_{cell.removeprefix('ovoid_')}"


def judgements(results: list[CornerResult], samples: int, cell: str = "ovoid_bit_tg") -> list[Judged]:
    """Bias, t_res of the 8 x 8 macro and the fraction of ones, at every corner."""
    study = study_name(cell)
    items = []
    for result in results:
        name = result.corner.name
        bias = result.bias
        items.append(judged(study, "bias", name, samples, bias > BIAS_LIMIT,
                            f"bias {bias:.3f} of sigma, target at most {BIAS_LIMIT}"))
        t_res = result.t_res_ns(MACROS[T_RES_MACRO])
        items.append(judged(study, f"t_res_{T_RES_MACRO}", name, samples, t_res > T_RES_LIMIT_NS,
                            f"t_res of the {T_RES_MACRO} macro {t_res:.2f} ns, budget at most {T_RES_LIMIT_NS:.0f} ns"))
        ones = sum(1 for offset in result.offsets_mv if offset < 0)
        low, high = uniformity_bounds(samples)
        items.append(judged(study, "uniformity", name, samples, not uniformity_met(ones, samples),
                            f"{ones} ones of {samples}, bounds {low:.3f} to {high:.3f}"))
        items.append(judged(study, "bracketed", name, samples, result.unbracketed > 0,
                            f"{result.unbracketed} of {samples} samples do not flip within +-{OFFSET_RANGE * 1e3:.0f} mV "
                            "at the input of inverter B, target 0"))
    return items


def report(results: list[CornerResult], samples: int, cell: str = "ovoid_bit_tg") -> tuple[list[str], list[Judged]]:
    sizes = list(MACROS)
    lines = [f"# Generated by python -m ovoid_seed.study.evaluation on the extracted {cell}.",
             f"# EVAL width {bench_time_ns('t_eq')} ns, {samples} mismatch samples (seeds {FIRST_SEED} to "
             f"{FIRST_SEED + samples - 1}), {STEPS} bisection steps over +-{OFFSET_RANGE * 1e3:.0f} mV.",
             f"{'corner':<14} {'bias mV':>8} {'sigma mV':>9} {'bias/sigma':>10} {'tau ns':>7} "
             + " ".join(f"{'t_res ' + size:>12}" for size in sizes) + f" {'ones':>7} {'EQ uW':>7}"]
    for result in results:
        _, sigma = spread(result.offsets_mv)
        ones = sum(1 for offset in result.offsets_mv if offset < 0)
        lines.append(f"{result.corner.name:<14} {result.nominal_mv:>8.3f} {sigma:>9.3f} {result.bias:>10.3f} "
                     f"{result.tau_ns:>7.3f} " + " ".join(f"{result.t_res_ns(MACROS[size]):>12.2f}" for size in sizes)
                     + f" {ones:>3}/{samples:<3} {result.eq_power_uw:>7.3f}")
    items = judgements(results, samples, cell)
    lines.append(f"# targets: bias at most {BIAS_LIMIT} of sigma; t_res of the {T_RES_MACRO} macro at most "
                 f"{T_RES_LIMIT_NS:.0f} ns, from the fitted tau and the normal fit of the offsets, so that every bit "
                 f"of {MACRO_YIELD:.1%} of macros has resolved; fraction of ones within three binomial sigma; at "
                 "every corner. t_res is in ns and EQ power in uW per bit")
    lines += [f"# miss {item.key}: {item.text}" for item in items if item.missed] or ["# no miss"]
    return lines, items


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--out", type=Path, default=Path("build/study/evaluation"))
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples takes 2 or more")
    if not arguments.netlist.is_file():
        raise StudyError(f"netlist {arguments.netlist} does not exist; run signoff extract first")
    netlist = arguments.netlist.read_text()
    corners = corners_of(arguments.limits)
    rows = read_pending(arguments.pending)

    # one ngspice session a worker, one thread each
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        gathered = submit_corners(pool, corners, netlist, arguments.samples, arguments.out)
        results = [gathered[where.name]() for where in corners]
    lines, items = report(results, arguments.samples)
    faults = judge(items, rows)
    print("\n".join(lines + [f"# pending: {fault}" for fault in faults]))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# read.py : read delay and energy against the bitline
# ==============================================================================
"""Checks the column read figures of signoff against hand estimates.

The read benches read every row of the extracted columns of 2 and 8 rows.
Their delay and energy at the typical corner are compared with estimates
from the capacitance of each node on the read path and the current of the
device that drives it. Each stage takes C times the integral of dV / I(V)
over its swing, with I(V) from a DC sweep of the driving devices alone at
full gate drive: the read stack pulls a bitline from VPWR to VPWR / 2, each
NAND of the keeper moves its output through VPWR / 2, and the output NOR
takes D to within 10 % of a rail, as the bench's delay does. The bitline's
capacitance comes from a ramp on the extracted column; the keeper's nodes
and D are gate outputs, which a ramp would fight, so theirs comes from a
small-signal current into the node at 100 GHz, where the driver's
conductance is small against the node's. The energy of a read grows with
the rows by the added bitline capacitance times VPWR squared, because the
precharge refills one bitline from VGND each read. Both columns share the
sense slice, register and output stage, so the differences between them
are the bitline's alone.
"""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ovoid_seed.pdk.rules import GDI_SIZES, NFET, PFET, SENSE_SIZES
from ovoid_seed.study.keys import PENDING, Judged, PendingError, judge, judged, read_pending
from ovoid_seed.study.ngspice import Corner, SimulationError, corner, fet_models, measure, run

STUDY    = "read"
CORNER   = "tt_025C_1v80"
ROWS     = (2, 8)
VALUES   = Path("build/signoff/ovoid_cells/spec/values.csv")
EXTRACTED = Path("build/extracted")
OUT      = Path("build/study/read")

# ------------------------------------------------------------------ limits of the checks
DELAY_FACTOR  = 2.0     # bench delay within a factor of 2 of the hand estimate
ENERGY_SHARE  = 0.25    # energy growth with the rows within 25 % of the added capacitance times VPWR squared
RAMP_NS       = 1.0     # bitline ramp of the capacitance run
SWEEP_STEP    = 0.01    # V, drain sweep of the driving devices
PROBE_HZ      = 100e9   # small-signal frequency of the node capacitance

# ------------------------------------------------------------------ read path
# driver: (device, widths in series from the supply, supply). The read stack's
# two devices and the keeper's NAND pull-down are series pairs.
_READ  = GDI_SIZES["read"][0]
_GATE_N, _GATE_P = SENSE_SIZES["precharge_gate"][:2]
_KEEP_N, _KEEP_P = SENSE_SIZES["keeper"][:2]
_OUT_N, _OUT_P = SENSE_SIZES["output"][:2]
DRIVERS = {
    "precharge_off": (PFET, (_GATE_P, _GATE_P), "VPWR"),
    "stack":         (NFET, (_READ, _READ), "VGND"),
    "nand_up":       (PFET, (_KEEP_P,), "VPWR"),
    "nand_down":     (NFET, (_KEEP_N, _KEEP_N), "VGND"),
    "nor_up":        (PFET, (_OUT_P, _OUT_P), "VPWR"),
    "nor_down":      (NFET, (_OUT_N,), "VGND"),
}
# (net of the extracted column, driver, start and end of the swing as shares of VPWR). A read starts
# as PCH falls and PG turns the precharge off; a read of a stored 1 then pulls BLB and raises D, a
# read of a stored 0 pulls BL and lowers D.
PATHS = {
    "one":  (("xsense_pg", "precharge_off", 0.0, 0.5), ("blb", "stack", 1.0, 0.5),
             ("xsense_s", "nand_up", 0.0, 0.5), ("xsense_r", "nand_down", 1.0, 0.5), ("d", "nor_up", 0.0, 0.9)),
    "zero": (("xsense_pg", "precharge_off", 0.0, 0.5), ("bl", "stack", 1.0, 0.5),
             ("xsense_r", "nand_up", 0.0, 0.5), ("d", "nor_down", 1.0, 0.1)),
}


class ReadCheckError(ValueError):
    """A figure, netlist or simulation that the check needs is missing or garbled."""


# ==============================================================================
# signoff's figures
# ==============================================================================
def bench_values(path: Path = VALUES) -> dict[tuple[str, str], float]:
    """Every (row, where) of signoff's spec/values.csv with its value."""
    if not path.is_file():
        raise ReadCheckError(f"{path} does not exist; run signoff run signoff/ovoid_cells.toml first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReadCheckError(f"{path} has no columns row, where and value")
        found: dict[tuple[str, str], float] = {}
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise ReadCheckError(f"{path}: row {line['row']} at {line['where']} holds {line['value']!r}, "
                                     "which is not a number") from None
            key = (line["row"], line["where"])
            if key in found:
                raise ReadCheckError(f"{path}: row {line['row']} is given twice at {line['where']}")
            found[key] = number
    return found


def bench_figure(values: dict[tuple[str, str], float], row: str, where: str = CORNER) -> float:
    if (row, where) not in values:
        raise ReadCheckError(f"signoff's figures hold no {row} at {where}")
    value = values[(row, where)]
    if not math.isfinite(value) or value <= 0:
        raise ReadCheckError(f"{row} at {where} is {value}, not a positive figure")
    return value


# ==============================================================================
# hand estimate
# ==============================================================================
def discharge_time(curve: list[tuple[float, float]], capacitance: float, high: float, low: float) -> float:
    """Seconds for a current I(V) to pull capacitance from high down to low: C times the integral of dV / I.

    curve is (drain voltage, current) rising in voltage; it must span [low, high]
    with a positive current at every point.
    """
    if capacitance <= 0:
        raise ReadCheckError(f"capacitance {capacitance} F is not positive")
    if not low < high:
        raise ReadCheckError(f"the swing from {high} V down to {low} V is empty")
    volts = [v for v, _ in curve]
    if len(curve) < 2 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise ReadCheckError("the driver's sweep does not rise in voltage")
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
        raise ReadCheckError(f"the driver's sweep covers {volts[0]} to {volts[-1]} V, not {low} to {high} V")
    inside = [(v, i) for v, i in curve if low - 1e-9 <= v <= high + 1e-9]
    if any(i <= 0 for _, i in inside):
        raise ReadCheckError("the driver carries no current at some point of the swing")
    total = 0.0
    for (v0, i0), (v1, i1) in zip(inside, inside[1:]):
        total += (v1 - v0) * (1 / i0 + 1 / i1) / 2
    return capacitance * total


def within_factor(measured: float, estimate: float, factor: float) -> bool:
    """measured lies within a factor of the estimate, on either side."""
    if measured <= 0 or estimate <= 0:
        return False
    return 1 / factor <= measured / estimate <= factor


# ==============================================================================
# simulations
# ==============================================================================
def header(where: Corner, check: str = "read") -> str:
    return f"* {check} check at {where.name}\n{fet_models(where.process, False)}.temp {where.temp}\n.param vdd={where.vdd}\n"


def netlist_text(cell: str, folder: Path = EXTRACTED) -> str:
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise ReadCheckError(f"netlist {path} does not exist; run signoff extract for {cell} first")
    return path.read_text()


def opened(text: str, cell: str, nets: tuple[str, ...]) -> tuple[str, list[str]]:
    """The netlist with inner nets added to its subcircuit's ports, and the new port list."""
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise ReadCheckError(f"the netlist has no subcircuit {cell}")
    ports = found.group(1).replace("\n+", " ").split()
    body = text[found.end():]
    for net in nets:
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body, re.I):
            raise ReadCheckError(f"subcircuit {cell} has no net {net}")
    header_line = f".subckt {cell} " + " ".join(ports + list(nets))
    return text[:found.start()] + header_line + body, ports + list(nets)


def _held(port: str, cell: str, ramped: str = "") -> str:
    """The net that a capacitance run ties a column port to: the ramped bitline to its ramp, every other
    bitline and EQB to VPWR, the word lines, EQ and the controls to VGND."""
    if port == ramped:
        return "RAMP"
    if port.startswith("EQB") or port in ("VPWR", "BL", "BLB"):
        return "VPWR"
    if port.startswith(("EQ", "RWL")) or port in ("CLK", "PCH", "STBY", "VGND"):
        return "0"
    if port == "DOUT":
        return "DOUT"
    raise ReadCheckError(f"port {port} of {cell} is not one the check drives")


def capacitance_deck(where: Corner, rows: int, bitline: str = "BL") -> str:
    """A bitline of the extracted column ramped from VGND to VPWR, with the precharge off, every word
    line low and the other bitline at VPWR; its charge over VPWR is the bitline's capacitance."""
    cell = f"ovoid_column_{rows}"
    text, ports = opened(netlist_text(cell), cell, ("BL", "BLB"))
    nets = [_held(port, cell, bitline) for port in ports]
    lines = [header(where), text,
             "Vvpwr VPWR 0 {vdd}",
             f"Vramp RAMP 0 PWL(0 0 1n 0 {{1n + {RAMP_NS}n}} {{vdd}} {{2n + {RAMP_NS}n}} {{vdd}})",
             "Cdout DOUT 0 10f",
             f"Xdut {' '.join(nets)} {cell}",
             ".option method=gear",
             f".tran 5p {{3n + {RAMP_NS}n}}",
             f".meas tran charge integ par('-i(vramp)') from=0.5n to={{2.5n + {RAMP_NS}n}}",
             ".meas tran bl_ff param='charge / vdd * 1e15'",
             ".end", ""]
    return "\n".join(lines)


def driver_deck(where: Corner, driver: str) -> str:
    """One driver of the read path alone, as sweep_deck draws it."""
    return sweep_deck(where, *DRIVERS[driver])


def sweep_deck(where: Corner, model: str, widths: tuple[float, ...], supply: str, check: str = "read") -> str:
    """A driver of devices in series from supply, its gates at full drive, its output swept from VGND
    to VPWR; the current written is the one that moves the output toward the driver's supply."""
    gate = "0" if model == PFET else "VPWR"
    bulk = "VPWR" if model == PFET else "0"
    rail = "VPWR" if supply == "VPWR" else "0"
    nets = [rail] + [f"N{k}" for k in range(1, len(widths))] + ["OUT"]
    lines = [header(where, check), "Vvpwr VPWR 0 {vdd}", "Vout OUT 0 0"]
    for k, width in enumerate(widths):
        lines.append(f"X{k} {nets[k + 1]} {gate} {nets[k]} {bulk} {model} w={width} l=0.15")
    sign = "" if supply == "VPWR" else "-"
    lines += [".control", "set wr_singlescale", f"dc vout 0 {where.vdd} {SWEEP_STEP}",
              f"wrdata driver_iv.txt {sign}i(vout)", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_deck(where: Corner, rows: int, net: str) -> str:
    """A small-signal current into one node of the column at its operating point, with every word line
    low and both bitlines at VPWR; C is the imaginary part of 1 / Z over 2 pi f."""
    cell = f"ovoid_column_{rows}"
    text, ports = opened(netlist_text(cell), cell, ("BL", "BLB", net))
    held = [port if port == net else _held(port, cell) for port in ports]
    return "\n".join([
        header(where), text, "Vvpwr VPWR 0 {vdd}", "Cdout DOUT 0 10f",
        f"Xdut {' '.join(held)} {cell}",
        f"Iprobe 0 {net} dc 0 ac 1",
        ".control",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        f"let node_ff = imag(1 / v({net})) / (2 * pi * {PROBE_HZ:g}) * 1e15",
        "print node_ff",
        ".endc",
        ".end", ""])


def read_curve(path: Path) -> list[tuple[float, float]]:
    if not path.is_file():
        raise ReadCheckError(f"the driver's sweep {path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            raise ReadCheckError(f"{path.name} holds a line that is not two numbers: {line!r}") from None
    return rows


@dataclass(frozen=True)
class Hand:
    capacitance: dict[int, float]       # F, mean of the two bitlines of each column, one of which each read moves
    delay:       dict[int, float]       # s, the slower read path of each column
    bitline:     dict[int, float]       # s, the slower bitline's part of it
    stages:      dict[str, float]       # s, each stage of the 8-row column's slower path
    nodes:       dict[str, float]       # F, the other nodes of the path
    vdd:         float


def path_delay(stages: tuple, capacitance: dict[str, float], curves: dict[str, list[tuple[float, float]]],
               vdd: float) -> dict[str, float]:
    """Time of each stage of a read path, keyed net:driver."""
    return {f"{net}:{driver}": discharge_time(curves[driver], capacitance[net], max(start, end) * vdd,
                                              min(start, end) * vdd)
            for net, driver, start, end in stages}


def hand_estimates(where: Corner, folder: Path = OUT) -> Hand:
    curves = {}
    for driver in DRIVERS:
        run(driver_deck(where, driver), folder / driver, "read")
        curves[driver] = read_curve(folder / driver / "driver_iv.txt")
    nodes = {net for stages in PATHS.values() for net, _, _, _ in stages if not net.startswith("bl")}
    shared = {net: measure(run(probe_deck(where, max(ROWS), net), folder / f"node_{net}", "read"), "node_ff") * 1e-15
              for net in sorted(nodes)}
    capacitance, delay, bitline, stages = {}, {}, {}, {}
    for rows in ROWS:
        lines = {net: measure(run(capacitance_deck(where, rows, net.upper()), folder / f"{net}_{rows}", "read"),
                              "bl_ff") * 1e-15 for net in ("bl", "blb")}
        times = {name: path_delay(path, {**shared, **lines}, curves, where.vdd) for name, path in PATHS.items()}
        slower = max(times, key=lambda name: sum(times[name].values()))
        capacitance[rows] = (lines["bl"] + lines["blb"]) / 2
        delay[rows] = sum(times[slower].values())
        bitline[rows] = next(seconds for stage, seconds in times[slower].items() if stage.endswith(":stack"))
        if rows == max(ROWS):
            stages = times[slower]
    return Hand(capacitance, delay, bitline, stages, shared, where.vdd)


# ==============================================================================
# judgement
# ==============================================================================
@dataclass(frozen=True)
class Figures:
    delay:  dict[int, float]    # s, read_delay of each column
    energy: dict[int, float]    # J, read_energy of each column


def bench_figures(values: dict[tuple[str, str], float]) -> Figures:
    return Figures({rows: bench_figure(values, f"read_delay_{rows}") * 1e-9 for rows in ROWS},
                   {rows: bench_figure(values, f"read_energy_{rows}") * 1e-15 for rows in ROWS})


def judgements(figures: Figures, hand: Hand, where: str = CORNER) -> list[Judged]:
    big, small = max(ROWS), min(ROWS)
    items = []

    measured, estimate = figures.delay[big], hand.delay[big]
    items.append(judged(STUDY, f"delay_{big}", where, 1, not within_factor(measured, estimate, DELAY_FACTOR),
                        f"read delay {measured * 1e9:.3f} ns against {estimate * 1e9:.3f} ns, the sum of the "
                        f"stages of the slower path (within a factor of {DELAY_FACTOR:g})"))

    measured = figures.delay[big] - figures.delay[small]
    estimate = hand.delay[big] - hand.delay[small]
    items.append(judged(STUDY, "delay_rows", where, 1, not within_factor(measured, estimate, DELAY_FACTOR),
                        f"read delay of {big} rows over {small} rows {measured * 1e12:.1f} ps against "
                        f"{estimate * 1e12:.1f} ps, the bitline's part (within a factor of {DELAY_FACTOR:g})"))

    added = hand.capacitance[big] - hand.capacitance[small]
    measured = figures.energy[big] - figures.energy[small]
    estimate = added * hand.vdd ** 2
    share = abs(measured / estimate - 1) if estimate > 0 else math.inf
    items.append(judged(STUDY, "energy_rows", where, 1, not share <= ENERGY_SHARE,
                        f"read energy of {big} rows over {small} rows {measured * 1e15:.2f} fJ against "
                        f"{estimate * 1e15:.2f} fJ for the added {added * 1e15:.2f} fF at {hand.vdd} V "
                        f"(within {ENERGY_SHARE:.0%})"))
    return items


def report(figures: Figures, hand: Hand, items: list[Judged]) -> str:
    lines = [f"Read figures against hand estimates at {CORNER} (python -m ovoid_seed.characterise.read)", "",
             "rows  bitline (fF)  bitline part (ns)  hand delay (ns)  bench delay (ns)  bench energy (fJ)"]
    for rows in ROWS:
        lines.append(f"{rows:>4}  {hand.capacitance[rows] * 1e15:12.2f}  {hand.bitline[rows] * 1e9:17.3f}  "
                     f"{hand.delay[rows] * 1e9:15.3f}  {figures.delay[rows] * 1e9:16.3f}  "
                     f"{figures.energy[rows] * 1e15:17.2f}")
    lines += ["", "other nodes (fF): " + ", ".join(f"{net} {farad * 1e15:.2f}" for net, farad in hand.nodes.items()),
              f"stages of the slower path of {max(ROWS)} rows (net:driver, ns): " +
              ", ".join(f"{stage} {seconds * 1e9:.3f}" for stage, seconds in hand.stages.items()), ""]
    for item in items:
        lines.append(f"{'MISS' if item.missed else 'met '}  {item.key}  {item.text}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ovoid_seed.characterise.read", description=__doc__.split("\n")[0])
    parser.add_argument("--values", type=Path, default=VALUES, help="signoff's spec/values.csv")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the pending list")
    arguments = parser.parse_args(argv)
    try:
        figures = bench_figures(bench_values(arguments.values))
        hand = hand_estimates(corner(CORNER), arguments.out)
        items = judgements(figures, hand)
        faults = judge(items, read_pending(arguments.pending))
    except (ReadCheckError, SimulationError, PendingError) as error:
        print(f"read check: {error}")
        return 1
    print(report(figures, hand, items), end="")
    for fault in faults:
        print(f"read check: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# decoder.py : word line rise against a hand estimate
# ==============================================================================
"""Checks the decoder row figures of signoff against a hand estimate.

The row bench dec_row_64 drives the word line of 64 extracted bit cells from
the decoder row and gives the rise of the farthest cell's word line from 10
to 90 % of VPWR at every corner. At ss_n40C_1v60, the slowest corner for it,
that rise is compared with C times the integral of dV / I(V) from 10 to 90 %
of VPWR, with C the word line capacitance of 64 bit cells from a ramp on one
extracted cell and I(V) the RWL inverter's pfet alone at full gate drive,
plus 0.9 R C of the distributed line. The report states each decoder figure
at its worst corner.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ovoid_seed.characterise.read import (VALUES, ReadCheckError, bench_figure, bench_values, discharge_time, header,
                                          netlist_text, opened, read_curve, sweep_deck, within_factor)
from ovoid_seed.characterise.row_bench import SEGMENT_OHM
from ovoid_seed.pdk.rules import BIT_CELL, DEC_SIZES, PFET
from ovoid_seed.study.keys import PENDING, Judged, PendingError, judge, judged, read_pending
from ovoid_seed.study.ngspice import Corner, SimulationError, corner, measure, run

STUDY    = "decoder"
CORNER   = "ss_n40C_1v60"
CORNERS  = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60")
COLUMNS  = 64
OUT      = Path("build/study/decoder")

# ------------------------------------------------------------------ limits of the checks
RISE_FACTOR = 2.0       # bench rise within a factor of 2 of the hand estimate
LINE_SHARE  = 0.9       # 10 to 90 % rise of the far end of a distributed RC line, in R C
RAMP_NS     = 1.0       # word line ramp of the capacitance run

# (row of signoff's figures, unit, the worst is the greatest or the least)
STATED = {
    "rwl_rise_64":  ("ns", max),
    "rwl_delay_64": ("ns", max),
    "eq_up_64":     ("ns", max),
    "eq_down_64":   ("ns", max),
    "eq_order_up_64":   ("ns", min),
    "eq_order_down_64": ("ns", min),
    "eq_peak_8":    ("uA", max),
    "eq_peak_64":   ("uA", max),
}


class DecoderCheckError(ReadCheckError):
    """A figure, netlist or simulation that the check needs is missing or garbled."""


# ==============================================================================
# signoff's figures
# ==============================================================================
def worst(values: dict[tuple[str, str], float], row: str, pick=max, corners: tuple[str, ...] = CORNERS
          ) -> tuple[str, float]:
    """The corner where a row's figure is worst, the greatest or the least, and that figure.

    Every corner must hold the figure; the first corner wins a tie.
    """
    found = {where: _figure(values, row, where) for where in corners}
    chosen = pick(found.values())
    return next(where for where in corners if found[where] == chosen), chosen


def _figure(values: dict[tuple[str, str], float], row: str, where: str) -> float:
    if (row, where) not in values:
        raise DecoderCheckError(f"signoff's figures hold no {row} at {where}")
    return values[(row, where)]


# ==============================================================================
# hand estimate
# ==============================================================================
def capacitance_deck(where: Corner) -> str:
    """The word line of one extracted bit cell ramped from VGND to VPWR, with EQ low, EQB and both
    bitlines at VPWR and Q high; its charge over VPWR is the cell's word line capacitance."""
    cell = BIT_CELL.value
    text, ports = opened(netlist_text(cell), cell, ("Q", "QB"))
    held = {"EQ": "0", "EQB": "VPWR", "RWL": "RAMP", "BL": "VPWR", "BLB": "VPWR", "VPWR": "VPWR", "VGND": "0",
            "Q": "Q", "QB": "QB"}
    missing = [port for port in ports if port not in held]
    if missing:
        raise DecoderCheckError(f"port {missing[0]} of {cell} is not one the check drives")
    return "\n".join([
        header(where, STUDY), text, "Vvpwr VPWR 0 {vdd}",
        f"Vramp RAMP 0 PWL(0 0 1n 0 {{1n + {RAMP_NS}n}} {{vdd}} {{2n + {RAMP_NS}n}} {{vdd}})",
        f"Xdut {' '.join(held[port] for port in ports)} {cell}",
        ".ic v(q)={vdd} v(qb)=0",
        ".option method=gear",
        f".tran 5p {{3n + {RAMP_NS}n}}",
        f".meas tran charge integ par('-i(vramp)') from=0.5n to={{2.5n + {RAMP_NS}n}}",
        ".meas tran rwl_ff param='charge / vdd * 1e15'",
        ".end", ""])


def driver_deck(where: Corner) -> str:
    """The RWL inverter's pfet alone at full gate drive, its drain swept from VGND to VPWR; the
    current written is the one that raises the word line."""
    return sweep_deck(where, PFET, (DEC_SIZES["word"][1],), "VPWR", STUDY)


@dataclass(frozen=True)
class Hand:
    cell:   float       # F, word line capacitance of one bit cell
    driver: float       # s, the pfet's part of the rise
    line:   float       # s, the line's part of the rise

    @property
    def rise(self) -> float:
        return self.driver + self.line


def rise_estimate(curve: list[tuple[float, float]], cell: float, vdd: float, columns: int = COLUMNS) -> Hand:
    """Rise from 10 to 90 % of VPWR of a word line of columns cells, driven by a pfet of current curve."""
    if columns < 1:
        raise DecoderCheckError(f"a row holds at least one bit cell, not {columns}")
    total = cell * columns
    driver = discharge_time(curve, total, 0.9 * vdd, 0.1 * vdd)
    line = LINE_SHARE * SEGMENT_OHM * columns * total
    return Hand(cell, driver, line)


def hand_estimate(where: Corner, folder: Path = OUT) -> Hand:
    cell = measure(run(capacitance_deck(where), folder / "rwl", "decoder"), "rwl_ff") * 1e-15
    if cell <= 0:
        raise DecoderCheckError(f"the word line capacitance of one bit cell came out {cell} F")
    run(driver_deck(where), folder / "driver", "decoder")
    return rise_estimate(read_curve(folder / "driver" / "driver_iv.txt"), cell, where.vdd)


# ==============================================================================
# judgement
# ==============================================================================
def judgement(measured_ns: float, hand: Hand, where: str = CORNER) -> Judged:
    measured = measured_ns * 1e-9
    return judged(STUDY, "rwl_rise_64", where, 1, not within_factor(measured, hand.rise, RISE_FACTOR),
                  f"word line rise {measured * 1e9:.3f} ns against {hand.rise * 1e9:.3f} ns, the pfet's "
                  f"{hand.driver * 1e9:.3f} ns into {COLUMNS} x {hand.cell * 1e15:.2f} fF and the line's "
                  f"{hand.line * 1e12:.1f} ps (within a factor of {RISE_FACTOR:g})")


def report(values: dict[tuple[str, str], float], hand: Hand, item: Judged) -> str:
    lines = [f"Decoder row figures (python -m ovoid_seed.characterise.decoder)", "",
             "figure            unit  worst corner     worst"]
    for row, (unit, pick) in STATED.items():
        where, value = worst(values, row, pick)
        lines.append(f"{row:<17} {unit:<5} {where:<16} {value:8.3f}")
    lines += ["", f"{'MISS' if item.missed else 'met '}  {item.key}  {item.text}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ovoid_seed.characterise.decoder",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--values", type=Path, default=VALUES, help="signoff's spec/values.csv")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the pending list")
    arguments = parser.parse_args(argv)
    try:
        values = bench_values(arguments.values)
        measured = bench_figure(values, "rwl_rise_64", CORNER)
        hand = hand_estimate(corner(CORNER), arguments.out)
        item = judgement(measured, hand)
        text = report(values, hand, item)
        faults = judge([item], read_pending(arguments.pending))
    except (ReadCheckError, SimulationError, PendingError) as error:
        print(f"decoder check: {error}")
        return 1
    print(text, end="")
    for fault in faults:
        print(f"decoder check: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

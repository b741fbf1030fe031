# ==============================================================================
# bench.py : ngspice benches of a clocked cell
# ==============================================================================
"""Transient and operating-point benches of a cell with a clock, data inputs
and outputs, on the netlist that `signoff extract` writes.

Inputs are driven by straight ramps from rail to rail. A ramp of full length
T crosses 20 % and 80 % of the swing 0.6 T apart, so the Liberty slew s (20 to
80 %) is a ramp of s / 0.6.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ovoid_seed.study.ngspice import Corner, SimulationError, fet_models

SLEW_LOW, SLEW_HIGH = 0.2, 0.8        # slew thresholds, share of the swing
DELAY_AT = 0.5                        # delay threshold
RAMP = 1.0 / (SLEW_HIGH - SLEW_LOW)   # full ramp over the 20-80 % slew


@dataclass(frozen=True)
class ClockedCell:
    """A cell as the characteriser sees it."""
    name:     str
    netlist:  Path
    clock:    str
    inputs:   tuple[str, ...]
    outputs:  dict[str, str]                      # output pin: the state it shows, such as "D" captured
    supplies: dict[str, str] = field(default_factory=lambda: {"VPWR": "vdd", "VGND": "0", "VPB": "vdd"})

    def ports(self) -> list[str]:
        """Port order of the subcircuit in the netlist."""
        if not self.netlist.is_file():
            raise SimulationError(f"netlist {self.netlist} does not exist; run signoff extract first")
        found = re.search(rf"(?im)^\.subckt\s+{re.escape(self.name)}\s+(.+)$", self.netlist.read_text())
        if not found:
            raise SimulationError(f"netlist {self.netlist} has no subcircuit {self.name}")
        return found.group(1).split()


class Waveform:
    """A piecewise-linear input built edge by edge."""

    def __init__(self, start: float) -> None:
        self.points: list[tuple[float, float]] = [(0.0, start)]

    def ramp(self, at_ns: float, to: float, slew_ns: float) -> "Waveform":
        """An edge whose 50 % point is at at_ns."""
        full = max(slew_ns * RAMP, 1e-3)
        begin = at_ns - full / 2
        last_time, last_value = self.points[-1]
        if begin <= last_time:
            raise ValueError(f"edge at {at_ns} ns overlaps the edge before it")
        self.points += [(begin, last_value), (begin + full, to)]
        return self

    def pwl(self) -> str:
        return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in self.points) + ")"


def header(where: Corner, gmin: float = 1e-15) -> str:
    return f"* characterisation at {where.name}\n{fet_models(where.process, False, discrete=True)}.temp {where.temp}\n" \
           f".option gmin={gmin:g}\n.param vdd={where.vdd}\n"


def deck(cell: ClockedCell, where: Corner, drives: dict[str, Waveform | float], load_pf: float,
         analysis: str, measures: list[str], gmin: float = 1e-15, extra: str = "") -> str:
    """A deck with the cell, its supplies, its driven inputs and a load on every output."""
    lines = [header(where, gmin), f".include {cell.netlist.resolve()}"]
    for pin, level in cell.supplies.items():
        lines.append(f"V{pin.lower()} {pin} 0 {where.vdd if level == 'vdd' else level}")
    for pin, drive in drives.items():
        value = drive.pwl() if isinstance(drive, Waveform) else f"{drive:g}"
        lines.append(f"Vin_{pin.lower()} {pin} 0 {value}")
    for pin in cell.outputs:
        lines.append(f"Cload_{pin.lower()} {pin} 0 {load_pf:g}p")
    lines.append(f"Xdut {' '.join(cell.ports())} {cell.name}")
    lines += [extra, analysis] + measures + [".end", ""]
    return "\n".join(lines)


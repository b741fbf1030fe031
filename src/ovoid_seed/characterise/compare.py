# ==============================================================================
# compare.py : register leaves beside sky130_fd_sc_hd__dfxtp_1
# ==============================================================================
"""python -m ovoid_seed.characterise.compare: writes doc/register_vs_kit.md.

All three registers are characterised by the same benches on the netlists
that `signoff extract` writes, at every corner of the configuration. The
kit's own Liberty value of dfxtp_1 stands beside its simulated one.
"""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from ovoid_seed.characterise.bench import ClockedCell
from ovoid_seed.characterise.kit_liberty import cell_text, interpolate, parse
from ovoid_seed.characterise.register import CONSTRAINT_SLEW, Grid, Register, characterise
from ovoid_seed.leaves import LEAVES
from ovoid_seed.study.evaluation import corners_of
from ovoid_seed.study.ngspice import cores

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
OURS = ("ovoid_dff_tg", "ovoid_dff_tg_stack")
POINT = (1, 1)             # grid index of the delay point: slew 0.1 ns, load 0.005 pF


def kit_liberty(corner_name: str) -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner_name}.lib"


def simulated(register: Register) -> dict[str, float]:
    row, column = POINT
    leakage = sum(register.leakage.values()) / len(register.leakage)
    return {
        "clock to Q, rise (ns)": register.rise_delay[row][column],
        "clock to Q, fall (ns)": register.fall_delay[row][column],
        "setup, D rising (ns)": register.setup["rise"],
        "setup, D falling (ns)": register.setup["fall"],
        "hold, D rising (ns)": register.hold["rise"],
        "hold, D falling (ns)": register.hold["fall"],
        "least CLK high (ns)": register.pulse["high"],
        "least CLK low (ns)": register.pulse["low"],
        "CLK energy, rise (fJ)": register.clock_energy["rise"] * 1e3,
        "CLK energy, fall (fJ)": register.clock_energy["fall"] * 1e3,
        "D energy with CLK low, rise (fJ)": register.data_energy["!CLK"]["rise"] * 1e3,
        "D energy with CLK low, fall (fJ)": register.data_energy["!CLK"]["fall"] * 1e3,
        "CLK capacitance (fF)": sum(register.capacitance["CLK"].values()) / 2 * 1e3,
        "D capacitance (fF)": sum(register.capacitance["D"].values()) / 2 * 1e3,
        "leakage, mean of 8 states (pW)": leakage * 1e3,
    }


def kit_values(library: Path, slew: float, load: float) -> dict[str, float]:
    """dfxtp_1's own figures, its tables read at the same slews and load."""
    cell = parse(cell_text(library.read_text(), KIT_CELL))
    pins = {group.name: group for group in cell.find("pin")}
    clock, data, output = pins["CLK"], pins["D"], pins["Q"]
    edge = output.one("timing", timing_type="rising_edge")
    setup = data.one("timing", timing_type="setup_rising")
    hold = data.one("timing", timing_type="hold_rising")
    pulse = clock.one("timing", timing_type="min_pulse_width")
    clock_power = clock.one("internal_power")
    data_power = data.find("internal_power")[0]
    return {
        "area (um2)": float(cell.attributes["area"]),
        "clock to Q, rise (ns)": interpolate(edge.one("cell_rise"), slew, load),
        "clock to Q, fall (ns)": interpolate(edge.one("cell_fall"), slew, load),
        "setup, D rising (ns)": interpolate(setup.one("rise_constraint"), CONSTRAINT_SLEW, CONSTRAINT_SLEW),
        "setup, D falling (ns)": interpolate(setup.one("fall_constraint"), CONSTRAINT_SLEW, CONSTRAINT_SLEW),
        "hold, D rising (ns)": interpolate(hold.one("rise_constraint"), CONSTRAINT_SLEW, CONSTRAINT_SLEW),
        "hold, D falling (ns)": interpolate(hold.one("fall_constraint"), CONSTRAINT_SLEW, CONSTRAINT_SLEW),
        "least CLK high (ns)": interpolate(pulse.one("rise_constraint"), 0.01),
        "least CLK low (ns)": interpolate(pulse.one("fall_constraint"), 0.01),
        "CLK energy, rise (fJ)": interpolate(clock_power.one("rise_power"), CONSTRAINT_SLEW) * 1e3,
        "CLK energy, fall (fJ)": interpolate(clock_power.one("fall_power"), CONSTRAINT_SLEW) * 1e3,
        "D energy with CLK low, rise (fJ)": interpolate(data_power.one("rise_power"), CONSTRAINT_SLEW) * 1e3,
        "D energy with CLK low, fall (fJ)": interpolate(data_power.one("fall_power"), CONSTRAINT_SLEW) * 1e3,
        "CLK capacitance (fF)": float(clock.attributes["capacitance"]) * 1e3,
        "D capacitance (fF)": float(data.attributes["capacitance"]) * 1e3,
        "leakage, mean of 8 states (pW)": float(cell.attributes["cell_leakage_power"]) * 1e3,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", type=Path, default=Path("signoff/ovoid_cells.limits.toml"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/compare"))
    parser.add_argument("--report", type=Path, default=Path("doc/register_vs_kit.md"))
    parser.add_argument("--workers", type=int, default=cores())
    arguments = parser.parse_args(argv)
    grid = Grid()
    slew, load = grid.slews[POINT[0]], grid.loads[POINT[1]]

    lines = ["# Read register beside sky130_fd_sc_hd__dfxtp_1", "",
             "Generated by `python -m ovoid_seed.characterise.compare`; do not edit.", "",
             "Both register leaves and the kit's sky130_fd_sc_hd__dfxtp_1 are characterised by the project's own "
             "benches (src/ovoid_seed/characterise) on the netlists that `signoff extract` writes, with the kit's "
             f"models at each corner. Delays are read at a clock slew of {slew} ns into {load} pF, constraints at "
             f"slews of {CONSTRAINT_SLEW} ns, pulse widths at a clock slew of 0.01 ns, energies from the supplies "
             "less leakage. The column kit Liberty gives dfxtp_1's value in the kit's Liberty of that corner, read "
             "at the same slews and load; its D energies are those of the kit's one internal_power group of D, "
             "which has no condition on CLK. Each column names the run that made it.", ""]
    for where in corners_of(arguments.limits):
        columns, timings = {}, {}
        for name in OURS + (KIT_CELL,):
            supplies = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd"}
            if name == KIT_CELL:
                supplies["VNB"] = "0"
            cell = ClockedCell(name, arguments.extracted / f"{name}.spice", "CLK", ("D",), {"Q": "D"}, supplies)
            start = time.time()
            register = characterise(cell, where, arguments.out / where.name / name, grid, arguments.workers)
            timings[name] = time.time() - start
            figures = {"area (um2)": LEAVES[name].width * LEAVES[name].height() if name in LEAVES else float("nan")}
            figures.update(simulated(register))
            columns[name] = figures
        kit = kit_values(kit_liberty(where.name), slew, load)
        run = f"compare at {where.name}"
        lines += [f"## {where.name}", "",
                  f"The table below gives the figures at {where.name}. Columns 2 to 4 come from the run `{run}`; "
                  f"column 5 from the kit's Liberty sky130_fd_sc_hd__{where.name}.lib.", "",
                  "| figure | ovoid_dff_tg | ovoid_dff_tg_stack | dfxtp_1 simulated | dfxtp_1 kit Liberty |",
                  "|---|---|---|---|---|"]
        for figure in kit:
            values = [columns[name].get(figure, float("nan")) for name in OURS + (KIT_CELL,)] + [kit[figure]]
            cells = ["-" if value != value else f"{value:.4g}" for value in values]
            lines.append(f"| {figure} | " + " | ".join(cells) + " |")
        lines += ["", "Characterisation time on this run (s, wall, "
                  f"{arguments.workers} workers): " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in timings.items()), ""]
        print(f"compared at {where.name}", flush=True)
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text("\n".join(lines))
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

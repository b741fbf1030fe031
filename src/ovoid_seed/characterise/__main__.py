# ==============================================================================
# __main__.py : characterise the register leaves at every corner
# ==============================================================================
"""python -m ovoid_seed.characterise: Liberty per corner and leaf Verilog."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ovoid_seed.characterise.bench import ClockedCell
from ovoid_seed.characterise.register import Grid, characterise, worst_leakage
from ovoid_seed.leaves import LEAVES
from ovoid_seed.study.evaluation import corners_of
from ovoid_seed.study.ngspice import cores
from ovoid_seed.views.liberty import library
from ovoid_seed.views.verilog import with_specify

REGISTERS = ("ovoid_dff_tg", "ovoid_dff_tg_stack")
LIBRARY = "ovoid_cells__{corner}"
TYPICAL = "tt_025C_1v80"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", type=Path, default=Path("signoff/ovoid_cells.limits.toml"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--workers", type=int, default=cores())
    parser.add_argument("cells", nargs="*", default=list(REGISTERS))
    arguments = parser.parse_args(argv)

    corners = corners_of(arguments.limits)
    (arguments.out / "lib").mkdir(parents=True, exist_ok=True)
    (arguments.out / "verilog").mkdir(parents=True, exist_ok=True)
    texts = {}
    for where in corners:
        entries = []
        for name in arguments.cells:
            cell = ClockedCell(name, arguments.extracted / f"{name}.spice", "CLK", ("D",), {"Q": "D"})
            start = time.time()
            register = characterise(cell, where, arguments.out / "char" / where.name / name, Grid(), arguments.workers)
            leaf = LEAVES[name]
            entries.append((name, leaf.width * leaf.height(), register))
            state, worst = worst_leakage(register.leakage)
            floor = ", floor-limited states " + ", ".join(map(str, register.floor_limited)) if register.floor_limited else ""
            print(f"characterised {name} at {where.name} in {time.time() - start:.1f} s; worst leakage "
                  f"{worst * 1e3:.2f} pW in (CLK, D, Q) = {state}{floor}", flush=True)
        name = LIBRARY.format(corner=where.name)
        texts[where.name] = library(name, where, entries)
        path = arguments.out / "lib" / f"{name}.lib"
        path.write_text(texts[where.name])
        print(f"wrote {path}")
    if TYPICAL not in texts:
        raise SystemExit(f"characterise: the corners have no {TYPICAL} for the Verilog specify blocks")
    for name in arguments.cells:
        model = Path("cells") / f"{name}.v"
        path = arguments.out / "verilog" / f"{name}.v"
        path.write_text(with_specify(model.read_text(), texts[TYPICAL], name, TYPICAL))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

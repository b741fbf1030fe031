# ==============================================================================
# cli.py : the ovoid-seed command
# ==============================================================================
"""ovoid-seed build: writes the GDS and LEF of every leaf, and the GDS of the arrays, under a folder."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ovoid_seed import array, column, strip_array
from ovoid_seed.leaves import LEAVES
from ovoid_seed.pdk.draw import component
from ovoid_seed.views.lef import write_lef


# small abutted arrays, GDS only: a block uses the macro
ARRAYS = {name: (module.build, (rows,)) for module in (column, strip_array) for rows, name in module.NAMES.items()}
ARRAYS[array.NAME] = (array.build, ())


def build(out: Path, names: list[str]) -> list[Path]:
    """GDS and LEF of the named leaves under out/gds and out/lef, and GDS of the named arrays."""
    unknown = [name for name in names if name not in LEAVES and name not in ARRAYS]
    if unknown:
        raise SystemExit(f"ovoid-seed: unknown cell {', '.join(unknown)}; the leaves are {', '.join(LEAVES)} "
                         f"and the arrays {', '.join(ARRAYS)}")
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        if name in ARRAYS:
            builder, arguments = ARRAYS[name]
            gds = out / "gds" / f"{name}.gds"
            builder(*arguments).write_gds(gds)
            written.append(gds)
            continue
        leaf = LEAVES[name]
        rects = leaf.rects()
        cell = component(name, rects, leaf.ports())
        gds = out / "gds" / f"{name}.gds"
        cell.write_gds(gds)
        lef = out / "lef" / f"{name}.lef"
        lef.write_text(write_lef(name, leaf.width, leaf.height(), rects, leaf.ports(), leaf.directions))
        written += [gds, lef]
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ovoid-seed", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write GDS and LEF of the leaves and GDS of the arrays")
    builder.add_argument("--out", type=Path, default=Path("build"), help="output folder (default build)")
    builder.add_argument("cells", nargs="*", help="leaves and arrays to build (default all)")
    arguments = parser.parse_args(argv)

    if arguments.command == "build":
        for path in build(arguments.out, arguments.cells or list(LEAVES) + list(ARRAYS)):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

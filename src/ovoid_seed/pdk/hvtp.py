# ==============================================================================
# hvtp.py : hvtp enclosure of the pfet gates that it marks (hvtp.3), on built GDS
# ==============================================================================
"""hvtp.3 of the kit's periphery rules on a built layout: hvtp encloses by 0.18 um every pfet gate it marks.

signoff's DRC runs the kit's KLayout deck and Magic's full rules. The KLayout deck holds hvtp.1 and
hvtp.2 (width and spacing) and no enclosure rule, and Magic reads hvtp over a gate as the device type
pfet_01v8_hvt and checks hvtp.4 only, so neither reports a gate that hvtp covers by less than
0.18 um. This check stands in for that one rule and nothing else.

A pfet gate is diff AND poly inside nwell; hvtp marks the gates that it touches or overlaps. Each
gate edge closer than hvtp.3 to the hvtp edge that encloses it, measured in the Euclidean metric,
and each part of a marked gate outside hvtp, is a miss. A gate that no hvtp touches is a pfet_01v8,
which LVS refuses here, and is not judged.

    python -m ovoid_seed.pdk.hvtp build/gds/*.gds     # exits 1 on a miss or an unreadable file
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ovoid_seed.pdk.layers import LAYER
from ovoid_seed.pdk.rules import rule

DBU = 0.001   # um a database unit in the project's GDS


class HvtpCheckError(RuntimeError):
    """A layout that cannot be judged: missing, unreadable, or without one top cell."""


@dataclass(frozen=True)
class Miss:
    x: float            # um, middle of the gate edge
    y: float
    enclosure: float    # um, hvtp beyond that edge; 0 where part of the gate lies outside hvtp


@dataclass(frozen=True)
class Result:
    cell: str
    gates: int          # pfet gates that hvtp marks
    misses: tuple[Miss, ...]


def _region(layout: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    layer, datatype = (int(number) for number in getattr(LAYER, name))
    return kdb.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def check(path: Path) -> Result:
    """Every pfet gate of the layout's one top cell that hvtp marks, and each miss of hvtp.3."""
    path = Path(path)
    if not path.is_file():
        raise HvtpCheckError(f"{path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HvtpCheckError(f"{path} is not a readable layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise HvtpCheckError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    if abs(layout.dbu - DBU) > 1e-12:
        raise HvtpCheckError(f"{path} has a database unit of {layout.dbu} um, not {DBU}")

    hvtp = _region(layout, top, "HVTP")
    gates = (_region(layout, top, "DIFF") & _region(layout, top, "POLY") & _region(layout, top, "NWELL"))
    marked = gates.interacting(hvtp)
    limit = round(rule("hvtp.3") / DBU)

    misses = []
    for pair in hvtp.enclosing_check(marked, limit, metrics=kdb.Region.Euclidian).each():
        edge = pair.second
        misses.append(Miss((edge.p1.x + edge.p2.x) / 2 * DBU, (edge.p1.y + edge.p2.y) / 2 * DBU,
                           round(pair.distance() * DBU, 3)))
    for outside in (marked - hvtp).each():
        centre = outside.bbox().center()
        misses.append(Miss(centre.x * DBU, centre.y * DBU, 0.0))
    misses.sort(key=lambda miss: (miss.y, miss.x, miss.enclosure))
    return Result(top.name, marked.count(), tuple(misses))


def report(result: Result) -> list[str]:
    """One line a cell, then one a miss."""
    limit = rule("hvtp.3")
    lines = [f"{result.cell}: {result.gates} pfet gates under hvtp, {len(result.misses)} under hvtp.3 ({limit:.2f} um)"]
    lines += [f"  {result.cell}/hvtp.3 at ({miss.x:.3f}, {miss.y:.3f}): {miss.enclosure:.3f} um" for miss in result.misses]
    return lines


def main(argv: list[str] | None = None) -> int:
    paths = [Path(argument) for argument in (sys.argv[1:] if argv is None else argv)]
    if not paths:
        print("hvtp.3: no layout given", file=sys.stderr)
        return 1
    status = 0
    for path in paths:
        try:
            result = check(path)
        except HvtpCheckError as error:
            print(f"hvtp.3: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(report(result)))
        if result.misses:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

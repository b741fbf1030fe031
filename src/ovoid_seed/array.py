# ==============================================================================
# array.py : the strip, the columns and the supply slices together
# ==============================================================================
"""Tiling plan and layout of ovoid_array_2x2.

The decoder and control strip of two rows stands left of two columns of two
rows, its control slice beside the column periphery and its decoder rows
beside the bit rows. A supply row slice closes each bit row at its right
end and each decoder row at its left end, a supply column slice closes each
column at its top and a corner slice stands over each end's row slices.
Every net meets by abutment: the row lines, rails, PCH and STBY on met1,
GCLK on the column's met3 clock line. The strip's address latch stands
under its control slice, below the columns' bottom edge.
"""

from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf

from ovoid_seed import column, strip_array
from ovoid_seed.column import _leaf_cell, label, place
from ovoid_seed.leaves import LEAVES, addr, ctrl, supply
from ovoid_seed.leaves.periphery import WIDTH as BIT_WIDTH
from ovoid_seed.pdk.geometry import Rect

ROWS, COLUMNS = 2, 2
NAME = "ovoid_array_2x2"


@dataclass(frozen=True)
class Part:
    cell:    str
    x:       float
    y:       float
    flipped: bool = False      # turned upside down about its own horizontal centre line
    width:   float = 0.0
    height:  float = 0.0


def plan() -> list[Part]:
    """Every part of the array, with the bottom-left corner of each."""
    side = supply.SIZES["row"][0]
    strip_width = LEAVES[addr.NAME].width
    slices = strip_array.plan(ROWS)
    bottom = next(p for p in slices if p.leaf == ctrl.NAME).y      # the columns stand beside the control slice
    rows_y = slices[-ROWS].y
    column_height, strip_height = column.height(ROWS), strip_array.height(ROWS)
    row_height = supply.SIZES["row"][1]
    top_height = supply.SIZES["col"][1]
    parts = [Part(strip_array.NAMES[ROWS], side, 0.0, False, strip_width, strip_height)]
    x = side + strip_width
    for _ in range(COLUMNS):
        parts.append(Part(column.NAMES[ROWS], x, bottom, False, BIT_WIDTH, column_height))
        x += BIT_WIDTH
    last_row_up = (ROWS - 1) % 2 == 0        # even rows are upside down
    for row in range(ROWS):
        y = rows_y + row * row_height
        for x_side in (0.0, x):
            parts.append(Part(supply.NAMES["row"], x_side, y, row % 2 == 0, side, row_height))
    top = rows_y + ROWS * row_height
    for index in range(COLUMNS):
        parts.append(Part(supply.NAMES["col"], side + strip_width + index * BIT_WIDTH, top,
                          not last_row_up, supply.SIZES["col"][0], top_height))
    for x_side in (0.0, x):
        parts.append(Part(supply.NAMES["corner"], x_side, top, not last_row_up, side, top_height))
    return [Part(p.cell, round(p.x, 6), round(p.y, 6), p.flipped, p.width, p.height) for p in parts]


def pins() -> dict[str, Rect]:
    """The array's pins: the strip's inputs and supply spines, and each column's DOUT."""
    strip = next(part for part in plan() if part.cell == strip_array.NAMES[ROWS])
    _, strip_pins = strip_array.joins(ROWS)
    found = {net: strip_pins[net].moved(strip.x, strip.y)
             for net in ("CLK", "REN", "STBY", "EVAL", "VPWR", "VGND") + tuple(f"A{bit}" for bit in
                                                                            range(strip_array.bits(ROWS)))}
    _, column_pins = column.joins(ROWS)
    columns = [part for part in plan() if part.cell == column.NAMES[ROWS]]
    for index, part in enumerate(columns):
        found[f"DOUT{index}"] = column_pins["DOUT"].moved(part.x, part.y)
    return found


def ports() -> list[str]:
    return (["CLK", "REN", "STBY", "EVAL"] + [f"A{bit}" for bit in range(strip_array.bits(ROWS))]
            + [f"DOUT{index}" for index in range(COLUMNS)] + ["VPWR", "VGND"])


def _cell(name: str) -> gf.Component:
    """The cell of a part, built once in this session."""
    existing = gf.kcl.layout.cell(name)
    if existing is not None:
        return gf.kcl[existing.cell_index()]
    if name == strip_array.NAMES[ROWS]:
        return strip_array.build(ROWS)
    if name == column.NAMES[ROWS]:
        return column.build(ROWS)
    return _leaf_cell(name)


def build() -> gf.Component:
    """The array as a gdsfactory component holding the strip, the columns and the supply slices."""
    existing = gf.kcl.layout.cell(NAME)
    if existing is not None:
        gf.kcl.delete_cell(existing.cell_index())
    cell = gf.Component(NAME)
    for part in plan():
        place(cell, _cell(part.cell), part.x, part.y, part.height, part.flipped)
    label(cell, pins())
    return cell

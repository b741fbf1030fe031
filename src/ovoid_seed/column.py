# ==============================================================================
# column.py : columns of bit cells over their periphery
# ==============================================================================
"""Tiling plan and layout of one column, ovoid_column_2 and ovoid_column_8.

From the bottom the column stacks the SAL block, the output stage upside
down, the stacked read register, the sense slice and the bit cells, every
even row upside down, so that neighbouring slices share their rails. The
output stage lies under the register, because the SAL block's substrate tap
and the register's would face each other closer than difftap.3 allows. The
leaves are placed as references, so the GDS is hierarchical. The column
joins them on the met2 tracks of periphery.py and draws the met3 clock line
over the register; every other net meets by abutment.
"""

from __future__ import annotations

from dataclasses import dataclass
import gdsfactory as gf
import klayout.db as kdb

from ovoid_seed.leaves import LEAVES, dff_tg, out, sal, sense
from ovoid_seed.leaves.periphery import (CLOCK_TRACK, DATA_TRACK, GROUND_SPINE, POWER_SPINE, Q_TRACK, STBY_TRACK,
                                         STRAP, VL_TRACK, WIDTH)
from ovoid_seed.pdk.devices import via1, via2
from ovoid_seed.pdk.draw import component
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.layers import LAYER
from ovoid_seed.pdk.rules import BIT_CELL, rule

ROWS  = (2, 8)
NAMES = {rows: f"ovoid_column_{rows}" for rows in ROWS}
REGISTER = dff_tg.NAMES[True]
CLOCK_LINE = 0.34     # met3 clock line height, holds a via2 with m3.4 on both sides
VIA_PITCH  = rule("via.1a") + rule("via.2")      # 0.32, least pitch of two vias on one spine


class ColumnError(ValueError):
    """A column size that the plan does not hold."""


@dataclass(frozen=True)
class Placement:
    leaf:     str
    y:        float     # bottom edge of the leaf in the column
    flipped:  bool      # turned upside down about its own horizontal centre line
    row:      int | None = None

    @property
    def height(self) -> float:
        return LEAVES[self.leaf].height()

    def place(self, rect: Rect) -> Rect:
        """A rectangle of the leaf in column coordinates."""
        if self.flipped:
            return Rect(rect.layer, rect.x0, self.y + self.height - rect.y1, rect.x1, self.y + self.height - rect.y0)
        return rect.moved(0.0, self.y)

    def pin(self, name: str) -> Rect:
        rects = [rect for pin, _, rect in LEAVES[self.leaf].ports() if pin == name]
        if len(rects) != 1:
            raise ColumnError(f"{self.leaf} has {len(rects)} pins {name}")
        return self.place(rects[0])


# ==============================================================================
# tiling plan
# ==============================================================================
def plan(rows: int) -> list[Placement]:
    """Every leaf of a column of the given number of rows, from the bottom up."""
    if rows not in ROWS:
        raise ColumnError(f"rows {rows} is not drawn as a column; the columns have {', '.join(map(str, ROWS))} rows")
    placements, y = [], 0.0
    for leaf, flipped in ((sal.NAME, False), (out.NAME, True), (REGISTER, False), (sense.NAME, False)):
        placements.append(Placement(leaf, round(y, 6), flipped))
        y += LEAVES[leaf].height()
    for row in range(rows):
        placements.append(Placement(BIT_CELL.value, round(y, 6), row % 2 == 0, row))
        y += LEAVES[BIT_CELL.value].height()
    return placements


def top(placements: list[Placement]) -> float:
    """Top edge of a stack of placements, the last of which is the highest."""
    last = placements[-1]
    return round(last.y + last.height, 6)


def height(rows: int) -> float:
    return top(plan(rows))


def _find(placements: list[Placement], leaf: str) -> Placement:
    return next(placement for placement in placements if placement.leaf == leaf)


def _rails(placement: Placement, net: str) -> list[Rect]:
    """The full-width met1 rails of one net in a placed leaf."""
    leaf = LEAVES[placement.leaf]
    rails = [placement.pin(net)] if net in {pin for pin, _, _ in leaf.ports()} else []
    if placement.leaf == REGISTER:
        # the register's VPWR pin is the column's VL, and its top VGND rail is no pin
        top_rail = Rect("MET1", 0.0, leaf.height() - dff_tg.RAIL, WIDTH, leaf.height())
        rails = [placement.pin("VGND"), placement.place(top_rail)] if net == "VGND" else []
    return [rail for rail in rails if rail.x0 == 0.0 and rail.x1 == WIDTH]


def _centre(rect: Rect) -> tuple[float, float]:
    return round((rect.x0 + rect.x1) / 2, 6), round((rect.y0 + rect.y1) / 2, 6)


def _strap(x: float, y0: float, y1: float) -> list[Rect]:
    """A met2 strap on track x between two via centres, with the vias' pads."""
    low, high = min(y0, y1), max(y0, y1)
    pad = rule("via.1a") / 2 + rule("m2.5")
    return [Rect("MET2", x - STRAP / 2, low - pad, x + STRAP / 2, high + pad)]


# ==============================================================================
# joins between the leaves
# ==============================================================================
def joins(rows: int) -> tuple[list[Rect], dict[str, Rect]]:
    """Straps, vias and the clock line of a column, and the column's own pin shapes."""
    placements = plan(rows)
    top = height(rows)
    output, block, register, slice_ = (_find(placements, name) for name in (out.NAME, sal.NAME, REGISTER, sense.NAME))
    rects: list[Rect] = []

    # ---------------------------------------------------------------- supply spines
    # One via a rail, and one where two rails of the net meet at a shared edge (via.2). The
    # register has its own VGND met2 on the spine's track, with vias at both of its rails.
    spines = {"VGND": GROUND_SPINE, "VPWR": POWER_SPINE}
    own_vias = {"VGND": [register.y + dff_tg.GROUND_VIA, register.y + register.height - dff_tg.GROUND_VIA],
                "VPWR": []}
    for net, x in spines.items():
        rects.append(Rect("MET2", x - STRAP / 2, 0.0, x + STRAP / 2, top))
        taken = list(own_vias[net])
        for placement in placements:
            for rail in _rails(placement, net):
                y = _centre(rail)[1]
                if all(abs(y - other) >= VIA_PITCH - 1e-9 for other in taken):
                    rects += via1(x, y, met1_vertical=False, met2_vertical=False)
                    taken.append(y)
    # the register's n-wells take VPWR at their tap
    rects += via1(POWER_SPINE, _centre(register.pin("VPB"))[1])

    # ---------------------------------------------------------------- D, from the sense slice down to the register
    pad = register.pin("D")
    y_d = _centre(pad)[1]
    y_sense_d = _centre(slice_.pin("D"))[1]
    rects.append(Rect("MET1", pad.x0, y_d - 0.13, DATA_TRACK + 0.16, y_d + 0.13))
    rects += via1(DATA_TRACK, y_d, met1_vertical=False) + via1(DATA_TRACK, y_sense_d, met1_vertical=False)
    rects += _strap(DATA_TRACK, y_d, y_sense_d)

    # ---------------------------------------------------------------- Q, from the register down to the output stage
    y_q = _centre(register.pin("Q"))[1]
    y_a = _centre(output.pin("A"))[1]
    rects += via1(Q_TRACK, y_q, met1_vertical=False) + via1(Q_TRACK, y_a, met1_vertical=False)
    rects += _strap(Q_TRACK, y_q, y_a)

    # ---------------------------------------------------------------- DOUT, from the output stage down to the column's bottom edge
    dout = output.pin("DOUT")
    dout_strap = Rect("MET2", dout.x0, 0.0, dout.x1, dout.y1)
    rects.append(dout_strap)

    # ---------------------------------------------------------------- VL, from the SAL block up to the register's supply rail
    y_vl = _centre(block.pin("VL"))[1]
    y_supply = _centre(register.pin("VPWR"))[1]
    rects += via1(VL_TRACK, y_vl, met1_vertical=True) + via1(VL_TRACK, y_supply, met1_vertical=False)
    rects += _strap(VL_TRACK, y_vl, y_supply)

    # ---------------------------------------------------------------- STBY, from the SAL block through the output stage to the sense slice
    stops = [_centre(output.pin("STBY"))[1], _centre(block.pin("STBY"))[1], _centre(slice_.pin("STBY"))[1]]
    for y in stops:
        rects += via1(STBY_TRACK, y, met1_vertical=True)
    rects += _strap(STBY_TRACK, min(stops), max(stops))

    # ---------------------------------------------------------------- CLK, the register's clock pad up to a met3 line
    clock = register.pin("CLK")
    y_clk = _centre(clock)[1]
    rects.append(Rect("MET1", CLOCK_TRACK - 0.16, y_clk - 0.13, clock.x1, y_clk + 0.13))
    rects += via1(CLOCK_TRACK, y_clk, met1_vertical=False) + via2(CLOCK_TRACK, y_clk)
    clock_line = Rect("MET3", 0.0, y_clk - CLOCK_LINE / 2, WIDTH, y_clk + CLOCK_LINE / 2)
    rects.append(clock_line)

    # ---------------------------------------------------------------- pins of the column
    pins: dict[str, Rect] = {
        "CLK":  clock_line,
        "PCH":  slice_.pin("PCH"),
        "STBY": output.pin("STBY"),
        "DOUT": dout_strap,
        "VPWR": Rect("MET2", POWER_SPINE - STRAP / 2, 0.0, POWER_SPINE + STRAP / 2, top),
        "VGND": Rect("MET2", GROUND_SPINE - STRAP / 2, 0.0, GROUND_SPINE + STRAP / 2, top),
    }
    for placement in placements:
        if placement.row is not None:
            for line in ("RWL", "EQ", "EQB"):
                pins[f"{line}{placement.row}"] = placement.pin(line)
    return rects, pins


def ports(rows: int) -> list[str]:
    """Port order of the column's schematic."""
    lines = [f"{line}{row}" for line in ("RWL", "EQ", "EQB") for row in range(rows)]
    return ["CLK", "PCH", "STBY", "DOUT"] + lines + ["VPWR", "VGND"]


# ==============================================================================
# layout
# ==============================================================================
def _leaf_cell(name: str) -> gf.Component:
    """The leaf's cell of this session, drawn once, so that every column refers to the same cell."""
    existing = gf.kcl.layout.cell(name)
    if existing is not None:
        return gf.kcl[existing.cell_index()]
    leaf = LEAVES[name]
    return component(name, leaf.rects(), leaf.ports())


def compose(name: str, placements: list[Placement], rects: list[Rect], pins: dict[str, Rect]) -> gf.Component:
    """A component of the placed leaves as references, with the joins drawn over them and labelled pins."""
    existing = gf.kcl.layout.cell(name)
    if existing is not None:
        gf.kcl.delete_cell(existing.cell_index())
    cell = gf.Component(name)
    dbu = gf.kcl.dbu
    for placement in placements:
        place(cell, _leaf_cell(placement.leaf), 0.0, placement.y, placement.height, placement.flipped)

    by_layer: dict[str, kdb.Region] = {}
    for rect in rects:
        by_layer.setdefault(rect.layer, kdb.Region()).insert(
            kdb.Box(round(rect.x0 / dbu), round(rect.y0 / dbu), round(rect.x1 / dbu), round(rect.y1 / dbu)))
    for layer, region in by_layer.items():
        cell.add_polygon(region.merged(), layer=getattr(LAYER, layer))
    label(cell, pins)
    return cell


def place(cell: gf.Component, child: gf.Component, x: float, y: float, height: float, flipped: bool) -> None:
    """A reference to child with its bottom-left corner at (x, y), turned upside down about its own
    horizontal centre line where flipped."""
    dbu = gf.kcl.dbu
    reference = cell.add_ref(child)
    if flipped:
        reference.trans = kdb.Trans(kdb.Trans.M0, round(x / dbu), round((y + height) / dbu))
    else:
        reference.trans = kdb.Trans(round(x / dbu), round(y / dbu))


def label(cell: gf.Component, pins: dict[str, Rect]) -> None:
    """Each pin's shape on its layer's pin purpose, with its name on the pin and label purposes."""
    for pin, rect in pins.items():
        pin_layer, label_layer = f"{rect.layer}_PIN", f"{rect.layer}_LABEL"
        cell.add_polygon([(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1)],
                         layer=getattr(LAYER, pin_layer))
        position = _centre(rect)
        cell.add_label(pin, position=position, layer=getattr(LAYER, pin_layer))
        cell.add_label(pin, position=position, layer=getattr(LAYER, label_layer))


def build(rows: int) -> gf.Component:
    """The column as a gdsfactory component holding its leaves as references."""
    rects, pins = joins(rows)
    return compose(NAMES[rows], plan(rows), rects, pins)

# ==============================================================================
# strip_array.py : decoder and control strip of the array
# ==============================================================================
"""Tiling plan and layout of the strip left of the array, ovoid_strip_2 and ovoid_strip_8.

From the bottom the strip stacks one address latch a bit, the control
slice beside the column periphery, and one decoder row a bit row, each
decoder row turned like the bit row beside it. The slices leave the met2
tracks of leaves/strip.py free, and the strip draws its vertical lines on
them: the true and complement line of each address bit from its latch up
through every decoder row, RE and EV from the control slice up, and CLK,
REN, STBY and EVAL from the bottom edge up to the control slice. A decoder
row takes the true line of a bit where its row number has a one and the
complement where it has a zero, and ties the select inputs of the bits that
the strip does not have to VPWR.
"""

from __future__ import annotations

import math

import gdsfactory as gf

from ovoid_seed.column import ColumnError, Placement, _centre, compose, top
from ovoid_seed.leaves import LEAVES, addr, ctrl, dec
from ovoid_seed.leaves.strip import ADDRESS_TRACKS, BITS, CLOCK_TRACK, EV_TRACK, RE_TRACK, STRAP, track
from ovoid_seed.pdk.devices import via1
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.rules import rule

ROWS  = (2, 8)
NAMES = {rows: f"ovoid_strip_{rows}" for rows in ROWS}
INPUT_TRACKS = {"REN": 16, "STBY": 18, "EVAL": 20}
ADDRESS_INPUT_TRACK = 21                          # the lowest latch's A line; the others to its right
SPINE_TRACKS = {"VGND": 15, "VPWR": 17}           # free in every slice of the strip
VIA_PAD = rule("via.1a") / 2 + rule("m2.5")      # met2 beyond a via centre along its line


def bits(rows: int) -> int:
    """Address bits of a strip of the given rows."""
    return max(1, math.ceil(math.log2(rows)))


def plan(rows: int) -> list[Placement]:
    """Every slice of the strip, from the bottom up.

    The control slice has VGND at its bottom edge, so the latch under it is
    turned over, and so on down; the first decoder row is turned over like
    the first bit row, whose VPWR rail meets the sense slice's.
    """
    if rows not in ROWS:
        raise ColumnError(f"rows {rows} is not drawn as a strip; the strips have {', '.join(map(str, ROWS))} rows")
    count = bits(rows)
    placements, y = [], 0.0
    for bit in reversed(range(count)):
        placements.append(Placement(addr.NAME, round(y, 6), bit % 2 == 0, bit))
        y += LEAVES[addr.NAME].height()
    placements.append(Placement(ctrl.NAME, round(y, 6), False))
    y += LEAVES[ctrl.NAME].height()
    for row in range(rows):
        placements.append(Placement(dec.NAME, round(y, 6), row % 2 == 0, row))
        y += LEAVES[dec.NAME].height()
    return placements


def height(rows: int) -> float:
    return top(plan(rows))


def _rail_via(placement: Placement, net: str, strip_top: float) -> float:
    """y of the via that joins a slice's outer rail of net to its spine: on the slice's edge where the
    rail lies, unless that edge is the strip's bottom or top, where the rail is the slice's own."""
    rail = placement.pin(net)
    edge = placement.y if abs(rail.y0 - placement.y) < 1e-6 else placement.y + placement.height
    if abs(edge) < 1e-6 or abs(edge - strip_top) < 1e-6:
        return _centre(rail)[1]
    return round(edge, 6)


def _line(x: float, y0: float, y1: float) -> Rect:
    """A met2 line on track x between two via centres, or from a via to an edge."""
    low, high = min(y0, y1), max(y0, y1)
    return Rect("MET2", x - STRAP / 2, low - VIA_PAD, x + STRAP / 2, high + VIA_PAD)


def _edge_line(x: float, y0: float, y1: float) -> Rect:
    return Rect("MET2", x - STRAP / 2, min(y0, y1), x + STRAP / 2, max(y0, y1))


# ==============================================================================
# joins
# ==============================================================================
def joins(rows: int) -> tuple[list[Rect], dict[str, Rect]]:
    """Vertical lines and vias of the strip, and its own pin shapes."""
    placements = plan(rows)
    count = bits(rows)
    strip_top = height(rows)
    latches = {p.row: p for p in placements if p.leaf == addr.NAME}
    control = next(p for p in placements if p.leaf == ctrl.NAME)
    decoders = [p for p in placements if p.leaf == dec.NAME]
    rects: list[Rect] = []
    pins: dict[str, Rect] = {}

    # ---------------------------------------------------------------- address lines
    for bit in range(count):
        for polarity, stub in (("", "AT"), ("B", "AF")):
            x = track(ADDRESS_TRACKS[f"A{bit}{polarity}"])
            stops = [_centre(latches[bit].pin(stub))[1]]
            for row in decoders:
                if ((row.row >> bit) & 1) == (polarity == ""):
                    stops.append(_centre(row.pin(f"S{bit}"))[1])
            for y in stops:
                rects += via1(x, y, met1_vertical=False)
            rects.append(_line(x, min(stops), max(stops)))

    # ---------------------------------------------------------------- select inputs of absent bits on VPWR
    # Two rows that share a VPWR rail share one via on the edge between them (via.2).
    ties: set[tuple[float, float]] = set()
    for row in decoders:
        rail = _rail_via(row, "VPWR", strip_top)
        for bit in range(count, BITS):
            x = track(ADDRESS_TRACKS[f"A{bit}"])
            y = _centre(row.pin(f"S{bit}"))[1]
            ties |= {(x, y), (x, rail)}
            rects.append(_line(x, y, rail))
    for x, y in sorted(ties):
        rects += via1(x, y, met1_vertical=False)

    # ---------------------------------------------------------------- RE and EV up through the decoder rows
    for net, index in (("RE", RE_TRACK), ("EV", EV_TRACK)):
        x = track(index)
        stops = [_centre(row.pin(net))[1] for row in decoders]
        for y in stops:
            rects += via1(x, y, met1_vertical=False)
        rects.append(Rect("MET2", x - STRAP / 2, control.pin(net).y0, x + STRAP / 2, max(stops) + VIA_PAD))

    # ---------------------------------------------------------------- CLK down through the address latches
    x = track(CLOCK_TRACK)
    stops = [_centre(latch.pin("CLK"))[1] for latch in latches.values()]
    for y in stops:
        rects += via1(x, y, met1_vertical=False)
    rects.append(_edge_line(x, 0.0, control.y + STRAP))
    pins["CLK"] = _edge_line(x, 0.0, control.y)

    # ---------------------------------------------------------------- REN, STBY and EVAL from the bottom edge
    for net, index in INPUT_TRACKS.items():
        x = track(index)
        rects.append(_edge_line(x, 0.0, control.y + STRAP))
        pins[net] = _edge_line(x, 0.0, control.y)

    # ---------------------------------------------------------------- address inputs
    # Every latch has its A pad at the same place, so each bit comes up on a track of its own
    # and turns onto its pad in met2; the lower a latch, the nearer its track, so that no turn
    # crosses a line that goes on up.
    for bit, latch in latches.items():
        x_pad, y = _centre(latch.pin("A"))
        x = track(ADDRESS_INPUT_TRACK + count - 1 - bit)
        rects += via1(x_pad, y, met1_vertical=False, met2_vertical=False)
        rects.append(Rect("MET2", min(x, x_pad) - STRAP / 2, y - STRAP / 2, max(x, x_pad) + STRAP / 2, y + STRAP / 2))
        rects.append(_edge_line(x, 0.0, y + STRAP / 2))
        pins[f"A{bit}"] = _edge_line(x, 0.0, y)

    # ---------------------------------------------------------------- supply spines
    # one via a rail, on the edge where two slices share it
    for net, index in SPINE_TRACKS.items():
        x = track(index)
        rects.append(_edge_line(x, 0.0, strip_top))
        for y in sorted({_rail_via(placement, net, strip_top) for placement in placements}):
            rects += via1(x, y, met1_vertical=False, met2_vertical=False)
        pins[net] = _edge_line(x, 0.0, strip_top)

    # ---------------------------------------------------------------- pins at the array side
    pins["GCLK"] = control.pin("GCLK")
    pins["PCH"] = control.pin("PCH")
    for row in decoders:
        for line in ("RWL", "EQ", "EQB"):
            pins[f"{line}{row.row}"] = row.pin(line)
    return rects, pins


def ports(rows: int) -> list[str]:
    """Port order of the strip's schematic."""
    lines = [f"{line}{row}" for line in ("RWL", "EQ", "EQB") for row in range(rows)]
    address = [f"A{bit}" for bit in range(bits(rows))]
    return ["CLK", "REN", "STBY", "EVAL"] + address + ["GCLK", "PCH"] + lines + ["VPWR", "VGND"]


# ==============================================================================
# layout
# ==============================================================================
def build(rows: int) -> gf.Component:
    """The strip as a gdsfactory component holding its slices as references."""
    rects, pins = joins(rows)
    return compose(NAMES[rows], plan(rows), rects, pins)

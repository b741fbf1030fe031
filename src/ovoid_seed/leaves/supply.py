# ==============================================================================
# supply.py : supply slices that close the array, ovoid_supply_*
# ==============================================================================
"""Layout of the tie slices at the row pitch, the bit pitch and the corner.

Every slice is drawn like a bit cell: the VGND rail at the bottom edge with
a substrate tap over it, and the VPWR rail at the top edge with a well tap
under it in an n-well that reaches that edge. Each tap is tied to its rail
by li1 and a row of mcons. Two met2 spines cross every slice from edge to
edge on the tracks of the column's supply spines, VGND at x 0.23 and VPWR
at x 0.69, each with a via1 on its own rail, so that the rails of all rows
and of the column top meet on met2.

ovoid_supply_row is placed unmirrored at both ends of the array and turned
like the bit row beside it: at the right end its left edge meets the last
bit cell, and at the left end its right edge meets the decoder row.
ovoid_supply_col is placed over each column and ovoid_supply_corner over
each row slice, both upside down where the last bit row has VPWR at its top
edge. Abutted slices keep the rules across every shared edge in both turns,
as the bit cells do.
"""

from __future__ import annotations

import math
from functools import cache

from ovoid_seed.leaves.bit_frame import RAIL
from ovoid_seed.leaves.periphery import GROUND_SPINE, POWER_SPINE, STRAP
from ovoid_seed.pdk.devices import LICON, mcon, tap, via1
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.rules import BIT_PITCH, GRID, MET1_TRACK, MET2_TRACK, ROW_PITCH, rule

NAMES = {"row": "ovoid_supply_row", "col": "ovoid_supply_col", "corner": "ovoid_supply_corner"}
PORTS = ("VPWR", "VGND")

# ------------------------------------------------------------------ frame
# The decoder rows keep every shape but their rails 0.30 um from the edge they
# share with the row slice. Its n-well therefore ends 0.97 um (nwell.2a less
# that clearance) short of the edge and must still be nwell.1 wide, which
# takes four met2 tracks.
STRIP_CLEAR = 0.30
SIDE_WIDTH  = round(4 * MET2_TRACK, 6)                    # 1.84, row and corner slices
TOP_HEIGHT  = round(4 * MET1_TRACK, 6)                    # 1.36, column and corner slices
SIZES = {"row": (SIDE_WIDTH, ROW_PITCH.value), "col": (BIT_PITCH.value, TOP_HEIGHT),
         "corner": (SIDE_WIDTH, TOP_HEIGHT)}

# ------------------------------------------------------------------ taps
# Each tap keeps half of difftap.3 or more from every edge it shares, as the
# bit cell's taps do, so that the taps of two abutted slices keep difftap.3.
TAP       = LICON + 2 * rule("licon.5a")                  # 0.25, tap height
PTAP_EDGE = 0.14                                          # over half of difftap.3, on the 10 nm step
NTAP_EDGE = rule("difftap.10")                            # 0.18, inside the slice's own n-well
# The tie's mcons sit ct.2 / 2 beyond their li1 from the rail edge, so that the
# ties of two slices on a shared rail keep ct.2 and li.3 between them.
RAIL_MCON = rule("ct.2") / 2 + rule("ct.1") / 2           # 0.18, edge to mcon centre
MCON_STEP = rule("ct.1") + rule("ct.2")                   # 0.36
LI_HALF   = rule("li.1") / 2
GROW      = rule("nsdm.5a")

# ------------------------------------------------------------------ spines
# The column puts a via1 at the centre of the last bit row's rail, 0.15 um from
# the shared edge, so the spine vias sit via.2 beyond it; their met1 pad then
# just fills the rail.
SPINE_VIA = round(rule("via.2") - RAIL / 2 + rule("via.1a"), 6)        # 0.17, edge to via centre
VIA_TOP   = SPINE_VIA + rule("via.1a") / 2 + rule("via.4a")           # 0.30, top of its met1 pad


class SupplyError(ValueError):
    """A slice that the rules do not let the frame hold."""


def _down(value: float) -> float:
    """The value rounded down to 10 nm, so that a tap ending there has its licon row on the 5 nm grid."""
    return round(math.floor(value / (2 * GRID) + 1e-6) * 2 * GRID, 6)


# ==============================================================================
# plan
# ==============================================================================
def plan(kind: str) -> dict[str, tuple[float, float]]:
    """x and y ranges of the taps, the n-well and the implants of one slice.

    The column slice fills its width, so that the slices of neighbouring
    columns merge their wells and implants as the bit cells do. The row and
    corner slices reach their left edge only and keep clear of the strip
    slice at the right.
    """
    if kind not in SIZES:
        raise SupplyError(f"supply slice {kind!r} is not one of {', '.join(SIZES)}")
    width, height = SIZES[kind]
    if kind == "col":
        ptap_end, ntap_end = width - PTAP_EDGE, width - NTAP_EDGE
        well_end = psdm_end = nsdm_end = width
    else:
        well_end = width - (rule("nwell.2a") - STRIP_CLEAR)
        implant_end = width - (rule("nsdm.2") - STRIP_CLEAR)
        ptap_end = _down(implant_end - GROW)
        ntap_end = well_end - rule("difftap.10")
        psdm_end, nsdm_end = ptap_end + GROW, ntap_end + GROW
    ptap_y = (PTAP_EDGE, round(PTAP_EDGE + TAP, 6))
    ntap_y = (round(height - NTAP_EDGE - TAP, 6), round(height - NTAP_EDGE, 6))

    # n-well from the top edge, nwell.1 tall and difftap.10 around the well tap
    well_y = round(min(ntap_y[0] - rule("difftap.10"), height - rule("nwell.1")), 6)
    if well_y < ptap_y[1] + rule("difftap.11") - 1e-9:
        raise SupplyError(f"{NAMES[kind]}: the n-well would start at {well_y:.3f} um, within difftap.11 of the "
                          f"substrate tap at {ptap_y[1]:.3f} um")
    if well_end < rule("nwell.1") - 1e-9:
        raise SupplyError(f"{NAMES[kind]}: the n-well is {well_end:.3f} um wide, under nwell.1 (widen the slice)")
    ends = {key: round(value, 6) for key, value in (("ptap", ptap_end), ("ntap", ntap_end), ("well", well_end),
                                                    ("psdm", psdm_end), ("nsdm", nsdm_end))}
    return {
        "ptap": (PTAP_EDGE, ends["ptap"]),  "ptap_y": ptap_y,
        "ntap": (NTAP_EDGE, ends["ntap"]),  "ntap_y": ntap_y,
        "well": (0.0, ends["well"]),        "well_y": (well_y, height),
        "psdm": (0.0, ends["psdm"]),        "psdm_y": (0.0, round(ptap_y[1] + GROW, 6)),
        "nsdm": (0.0, ends["nsdm"]),        "nsdm_y": (round(ntap_y[0] - GROW, 6), height),
    }


# ==============================================================================
# shapes
# ==============================================================================
def _tie(kind: str, x: tuple[float, float], y: tuple[float, float], y_mcon: float) -> list[Rect]:
    """A tap with li1 to its rail and a row of mcons at the least pitch."""
    x0, x1 = x
    rects = [rect for rect in tap(kind, x0, y[0], x1, y[1]) if rect.layer not in ("NSDM", "PSDM")]
    rects.append(Rect("LI", x0, min(y[0], y_mcon - LI_HALF), x1, max(y[1], y_mcon + LI_HALF)))
    count = math.floor((x1 - x0 - rule("ct.1")) / MCON_STEP + 1e-9) + 1
    first = (x0 + x1) / 2 - (count - 1) * MCON_STEP / 2
    for k in range(count):
        rects += mcon(first + k * MCON_STEP, y_mcon)
    return rects


@cache
def build(kind: str) -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of one slice."""
    width, height = SIZES[kind]
    where = plan(kind)
    if VIA_TOP > RAIL + 1e-9:
        raise SupplyError(f"the spine via's met1 pad reaches {VIA_TOP:.3f} um, past the {RAIL} um rail")
    rects: list[Rect] = []

    # rails
    vgnd = Rect("MET1", 0.0, 0.0, width, RAIL)
    vpwr = Rect("MET1", 0.0, height - RAIL, width, height)
    rects += [vgnd, vpwr]

    # taps and their ties
    rects += _tie("ptap", where["ptap"], where["ptap_y"], RAIL_MCON)
    rects += _tie("ntap", where["ntap"], where["ntap_y"], height - RAIL_MCON)

    # well and implants, to the shared edges
    for layer, key in (("NWELL", "well"), ("PSDM", "psdm"), ("NSDM", "nsdm")):
        (x0, x1), (y0, y1) = where[key], where[f"{key}_y"]
        rects.append(Rect(layer, x0, y0, x1, y1))

    # spines, each with a via1 on its own rail
    for x, y in ((GROUND_SPINE, SPINE_VIA), (POWER_SPINE, height - SPINE_VIA)):
        rects.append(Rect("MET2", x - STRAP / 2, 0.0, x + STRAP / 2, height))
        rects += via1(x, y, met1_vertical=False, met2_vertical=True)

    rects.append(Rect("BOUNDARY", 0.0, 0.0, width, height))
    pins = (("VPWR", "MET1", vpwr), ("VGND", "MET1", vgnd))
    return tuple(rects), pins

# ==============================================================================
# bit_frame.py : frame, taps and ports shared by the bit cells
# ==============================================================================
"""Frame of every bit cell on the bit and row pitch.

The bit cells share their rails, row lines, bitlines and taps, so that any
of them abuts any other in a row or a column and keeps the same ports.
"""

from __future__ import annotations

from ovoid_seed.pdk.devices import mcon, tap, via1
from ovoid_seed.pdk.geometry import Rect, box
from ovoid_seed.pdk.rules import BIT_PITCH, ROW_PITCH

PORTS = ("EQ", "EQB", "RWL", "BL", "BLB", "VPWR", "VGND")

# ------------------------------------------------------------------ frame
WIDTH  = BIT_PITCH.value
HEIGHT = ROW_PITCH.value
AXIS   = WIDTH / 2

RAIL      = 0.30      # VGND and VPWR rail height, met1
LINE      = 0.23      # row line height, met1 (mcon with m1.4 above and below)

# ------------------------------------------------------------------ bitline
BIT_LINE  = 1.61      # met2 track of BL (0.23 + 3 x 0.46)
BIT_LINE_WIDTH = 0.26  # via with m2.4 on both sides
Y_BL      = 0.57      # BL contact of the nfet strip

# ------------------------------------------------------------------ row lines
Y_RWL     = 1.325
Y_EQ      = 0.955
Y_EQB     = 4.54

# ------------------------------------------------------------------ taps
TAP_X     = {"ptap": (0.14, 0.89), "ntap": (0.18, 0.93)}
TAP_Y     = {"ptap": (0.14, 0.44), "ntap": (4.62, 4.92)}
# The rail contacts sit 0.18 um from the cell edge and their li1 keeps 0.085 um from it, so that
# two rows abutted upside down on a shared rail keep ct.2 and li.3 across the edge.
Y_RAIL_CONTACT = {"ptap": 0.18, "ntap": HEIGHT - 0.18}


# ==============================================================================
# left half
# ==============================================================================
def bit_line(column: float) -> list[Rect]:
    """BL from the contact at (column, Y_BL) up to its met2 track."""
    rects = mcon(column, Y_BL)
    rects += via1(BIT_LINE, Y_BL)
    rects.append(Rect("MET1", column - 0.145, Y_BL - 0.13, BIT_LINE + 0.16, Y_BL + 0.13))
    rects.append(Rect("MET2", BIT_LINE - BIT_LINE_WIDTH / 2, 0.0, BIT_LINE + BIT_LINE_WIDTH / 2, HEIGHT))
    return rects


def taps() -> list[Rect]:
    """The substrate tap at the bottom and the well tap at the top, tied to their rails."""
    rects: list[Rect] = []
    for kind in ("ptap", "ntap"):
        x0, x1 = TAP_X[kind]
        y0, y1 = TAP_Y[kind]
        rects += tap(kind, x0, y0, x1, y1)
        y_rail = Y_RAIL_CONTACT[kind]
        rects.append(Rect("LI", x0, min(y0, y_rail - 0.085), x1, max(y1, y_rail + 0.085)))
        for x in (x0 + 0.17, x1 - 0.17):
            rects += mcon(x, y_rail)
    # implants of the taps reach the cell edges, so abutted cells merge them
    rects.append(Rect("PSDM", 0.0, 0.0, TAP_X["ptap"][1] + 0.125, TAP_Y["ptap"][1] + 0.125))
    rects.append(Rect("NSDM", 0.0, TAP_Y["ntap"][0] - 0.125, TAP_X["ntap"][1] + 0.125, HEIGHT))
    return rects


# ==============================================================================
# centre line
# ==============================================================================
def rails_and_lines() -> list[Rect]:
    """VGND and VPWR rails and the RWL, EQ and EQB row lines across the cell."""
    rects = [Rect("MET1", 0.0, 0.0, WIDTH, RAIL), Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)]
    for y in (Y_RWL, Y_EQ, Y_EQB):
        rects.append(box("MET1", AXIS, y, WIDTH, LINE))
    return rects


# ------------------------------------------------------------------ ports
# (name, layer, rectangle) of every port, labelled on metal in the top cell
def ports() -> list[tuple[str, str, Rect]]:
    half = BIT_LINE_WIDTH / 2
    return [
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
        ("VPWR", "MET1", Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        ("RWL",  "MET1", box("MET1", AXIS, Y_RWL, WIDTH, LINE)),
        ("EQ",   "MET1", box("MET1", AXIS, Y_EQ, WIDTH, LINE)),
        ("EQB",  "MET1", box("MET1", AXIS, Y_EQB, WIDTH, LINE)),
        ("BL",   "MET2", Rect("MET2", BIT_LINE - half, 0.0, BIT_LINE + half, HEIGHT)),
        ("BLB",  "MET2", Rect("MET2", WIDTH - BIT_LINE - half, 0.0, WIDTH - BIT_LINE + half, HEIGHT)),
    ]

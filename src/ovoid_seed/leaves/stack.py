# ==============================================================================
# stack.py : stack-factor leaves ovoid_stack_single and ovoid_stack_pair
# ==============================================================================
"""Layout of the register's footer nfets, alone, for the stack-factor bench.

ovoid_stack_single is one footer of ovoid_dff_tg and ovoid_stack_pair one
footer of ovoid_dff_tg_stack: the same strip generator, width, length and
plain middle region. The strip runs up from the VGND rail with its source
at the bottom, its gates joined on the right and its drain at the top.
"""

from __future__ import annotations

from functools import cache

from ovoid_seed.leaves.dff_tg import FOOTER, LENGTH, split_footer
from ovoid_seed.pdk.devices import mcon, mos_strip, poly_contact, tap
from ovoid_seed.pdk.geometry import Rect, box
from ovoid_seed.pdk.rules import BIT_PITCH, MET1_TRACK, NFET, rule

PORTS = ("D", "G", "VGND")
NAMES = {False: "ovoid_stack_single", True: "ovoid_stack_pair"}
ITEMS = {False: ["c", "g", "c"], True: ["c", "g", "p", "g", "c"]}   # as the footers of dff_tg

# ------------------------------------------------------------------ frame
WIDTH  = BIT_PITCH.value / 2       # 2.76, six met2 tracks
HEIGHT = 5 * MET1_TRACK            # 1.70, holds the pair's strip and its nsdm
RAIL   = 0.30

# ------------------------------------------------------------------ strip and gate
COLUMN = 1.65      # strip centre; the 0.84 um strip keeps 0.34 um from the ptap (poly.6)
START  = RAIL      # strip start, at the top of the rail
GATE_X = 2.40      # gate contact, licon.14 from the 0.84 um strip

# ------------------------------------------------------------------ substrate tap
TAP_X  = (0.14, 0.89)
TAP_Y  = (0.13, 0.43)

# pin pads of 0.29 by 0.30 um keep the least met1 area (m1.6)
PAD    = (0.29, 0.30)


@cache
def build(stacked: bool, footer: float = FOOTER) -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of one variant, from the register's footer width."""
    width = split_footer(footer) if stacked else footer
    rects: list[Rect] = []

    # ---------------------------------------------------------------- strip
    strip = mos_strip(NFET, COLUMN, START, width, ITEMS[stacked], LENGTH)
    rects += strip.rects
    y_source, y_drain = strip.contacts
    diff_right = strip.diff[2]

    # ---------------------------------------------------------------- gates joined off the diffusion (poly.4)
    low, high = min(strip.gates) - LENGTH / 2, max(strip.gates) + LENGTH / 2
    y_gate = (low + high) / 2
    for y in strip.gates:
        rects.append(Rect("POLY", diff_right, y - LENGTH / 2, GATE_X + 0.135, y + LENGTH / 2))
    rects.append(Rect("POLY", diff_right + rule("poly.8"), low, GATE_X + 0.135, high))
    rects += poly_contact(GATE_X, y_gate, pad_vertical=False)
    rects += mcon(GATE_X, y_gate)

    # ---------------------------------------------------------------- source and substrate tap to the rail
    rects.append(Rect("MET1", 0.0, 0.0, WIDTH, RAIL))
    rects.append(Rect("LI", COLUMN - 0.085, RAIL / 2 - 0.085, COLUMN + 0.085, y_source))
    rects += mcon(COLUMN, RAIL / 2)
    rects += tap("ptap", TAP_X[0], TAP_Y[0], TAP_X[1], TAP_Y[1])
    rects.append(Rect("LI", TAP_X[0], RAIL / 2 - 0.085, TAP_X[1], TAP_Y[1]))
    for x in (TAP_X[0] + 0.17, TAP_X[1] - 0.17):
        rects += mcon(x, RAIL / 2)

    # ---------------------------------------------------------------- drain
    rects += mcon(COLUMN, y_drain)

    # ---------------------------------------------------------------- pins
    pins = (
        ("D",    "MET1", box("MET1", COLUMN, y_drain, *PAD)),
        ("G",    "MET1", box("MET1", GATE_X, y_gate, *PAD)),
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
    )
    rects += [rect for _, _, rect in pins]
    return tuple(rects), pins


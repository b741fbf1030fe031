# ==============================================================================
# sal.py : SAL block of one column, ovoid_sal
# ==============================================================================
"""Layout of the self-adjustable voltage level block on the bit pitch.

The chain nfet stands in the left column over the substrate tap, with its
source at the bottom, its drain at the top and its gate contact above the
drain, where li1 ties gate and drain to VPWR. The STBY pfet fills the right
column in its own n-well as two fingers, VPWR at both ends and VL in the
middle. VPWR runs on li1 between the columns up to the top rail. VL is a
met1 wire from the pfet's middle contact to the chain's source, which it
meets through one mcon only.
"""

from __future__ import annotations

from functools import cache

from ovoid_seed.pdk.devices import LICON, mcon, mos_strip, poly_contact, tap
from ovoid_seed.pdk.geometry import Rect, box
from ovoid_seed.pdk.rules import BIT_PITCH, MET1_TRACK, NFET, PFET, SAL_SIZES, rule

NAME    = "ovoid_sal"
PORTS   = ("STBY", "VL", "VPWR", "VGND")
CHAIN   = SAL_SIZES["chain"][0]       # nfet width
SWITCH  = SAL_SIZES["switch"][1]      # pfet width, both fingers
FINGERS = 2

# ------------------------------------------------------------------ frame
WIDTH  = BIT_PITCH.value             # 5.52
HEIGHT = round(7 * MET1_TRACK, 6)    # 2.38, seven met1 tracks
RAIL   = 0.30
LINE   = 0.26                        # VL wire on met1

# ------------------------------------------------------------------ chain nfet, left column
CHAIN_X = 1.52        # strip centre
CHAIN_Y = 0.70        # strip start, difftap.3 above the ptap

# ------------------------------------------------------------------ STBY pfet, right column
SWITCH_X = 4.06       # strip centre
SWITCH_Y = 1.05       # strip start; the strip ends 0.18 um (difftap.8) under the cell top

# ------------------------------------------------------------------ wiring and wells
SPINE_X = 2.79        # VPWR on li1 between the columns, li.3 from both strips' li1
NWELL_X = 2.86        # difftap.9 from the chain's diffusion
MCON_PITCH = rule("ct.1") + rule("ct.2")

# ------------------------------------------------------------------ taps
PTAP = (0.53, 0.13, 2.53, 0.43)
NTAP = (3.15, 0.48, 4.90, 0.78)     # nsdm.2 from the chain's nsdm

# pin pads of 0.29 by 0.30 um keep the least met1 area (m1.6)
PAD = (0.29, 0.30)


def _row(centre: float, count: int) -> list[float]:
    """x of count mcons at their least pitch, centred on centre."""
    return [round(centre + (k - (count - 1) / 2) * MCON_PITCH, 6) for k in range(count)]


@cache
def build(chain: float = CHAIN, switch: float = SWITCH) -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of the cell, from the chain's width and the switch's total width."""
    chain_length = SAL_SIZES["chain"][2]
    switch_length = SAL_SIZES["switch"][2]
    rects: list[Rect] = []

    # ---------------------------------------------------------------- strips
    nfet = mos_strip(NFET, CHAIN_X, CHAIN_Y, chain, ["c", "g", "c"], chain_length)
    pfet = mos_strip(PFET, SWITCH_X, SWITCH_Y, round(switch / FINGERS, 6), ["c", "g", "c", "g", "c"], switch_length)
    rects += nfet.rects + pfet.rects
    y_source, y_drain = nfet.contacts
    (y_chain_gate,) = nfet.gates
    n_left, _, n_right, n_top = nfet.diff
    y_low, y_vl, y_high = pfet.contacts
    p_left, p_bottom, p_right, _ = pfet.diff
    y_rail_low, y_rail_high = RAIL / 2, HEIGHT - RAIL / 2

    # ---------------------------------------------------------------- chain gate, up the left side to VPWR
    # The gate runs up off the diffusion (poly.4) to a contact licon.14 above it.
    x_gate = n_left - rule("poly.4") - rule("poly.1a") / 2
    y_gate = n_top + rule("licon.14") + LICON / 2
    rects.append(Rect("POLY", x_gate - 0.075, y_chain_gate - chain_length / 2, x_gate + 0.075, y_gate))
    rects += poly_contact(x_gate, y_gate)
    rects.append(Rect("LI", x_gate - 0.085, y_drain - 0.085, x_gate + 0.085, y_gate))
    rects.append(Rect("LI", x_gate - 0.085, y_drain - 0.085, n_left + 0.045, y_drain + 0.085))

    # ---------------------------------------------------------------- VPWR on li1
    rects.append(Rect("LI", SPINE_X - 0.085, NTAP[1] + 0.065, SPINE_X + 0.085, y_rail_high + 0.085))
    rects.append(Rect("LI", n_right - 0.045, y_drain - 0.085, SPINE_X + 0.085, y_drain + 0.085))
    rects.append(Rect("LI", SPINE_X - 0.085, y_low - 0.085, p_left + 0.045, y_low + 0.085))
    rects.append(Rect("LI", p_left, y_high - 0.085, p_right, y_rail_high + 0.085))
    rects.append(Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT))
    for x in [SPINE_X] + _row(SWITCH_X, 5):
        rects += mcon(x, y_rail_high)

    # ---------------------------------------------------------------- well, threshold and well tap
    rects.append(Rect("NWELL", NWELL_X, RAIL, WIDTH, HEIGHT))
    rects.append(Rect("HVTP", p_left - rule("hvtp.3"), p_bottom - rule("hvtp.3"), p_right + rule("hvtp.3"), HEIGHT))
    rects += tap("ntap", *NTAP)
    rects.append(Rect("LI", SPINE_X - 0.085, NTAP[1] + 0.065, NTAP[0] + 0.045, NTAP[3] - 0.065))

    # ---------------------------------------------------------------- STBY gates joined off the diffusion
    # The contact sits under the strip's right end, licon.9 below its psdm.
    x_stby = p_right + rule("poly.4") + rule("poly.1a") / 2
    y_stby = p_bottom - rule("nsdm.5a") - rule("licon.9") - LICON / 2
    rects.append(Rect("POLY", x_stby - 0.075, y_stby, x_stby + 0.075, max(pfet.gates) + switch_length / 2))
    rects += poly_contact(x_stby, y_stby)
    rects += mcon(x_stby, y_stby)

    # ---------------------------------------------------------------- substrate tap to VGND
    rects.append(Rect("MET1", 0.0, 0.0, WIDTH, RAIL))
    rects += tap("ptap", *PTAP)
    rects.append(Rect("LI", PTAP[0], y_rail_low - 0.085, PTAP[2], PTAP[3]))
    for x in _row(CHAIN_X, 5):
        rects += mcon(x, y_rail_low)

    # ---------------------------------------------------------------- VL on met1
    pad_end = rule("ct.1") / 2 + rule("m1.5")
    switch_mcons = _row(SWITCH_X, 5)
    rects.append(Rect("MET1", CHAIN_X - LINE / 2, y_vl - LINE / 2, max(switch_mcons) + pad_end, y_vl + LINE / 2))
    rects.append(Rect("MET1", CHAIN_X - LINE / 2, y_source - pad_end, CHAIN_X + LINE / 2, y_vl))
    for x in switch_mcons:
        rects += mcon(x, y_vl)

    # The chain meets VL through this one mcon only, so that a single missing
    # contact opens it (the fault tests/faults/open_standby_chain.patch).
    rects += mcon(CHAIN_X, y_source, met1_vertical=True)

    # ---------------------------------------------------------------- pins
    pins = (
        ("STBY", "MET1", box("MET1", x_stby, y_stby, *PAD)),
        ("VL",   "MET1", box("MET1", SWITCH_X, y_vl, *PAD)),
        ("VPWR", "MET1", Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
    )
    rects += [rect for _, _, rect in pins]
    return tuple(rects), pins

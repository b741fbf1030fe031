# ==============================================================================
# bit_tg.py : transmission-gate bit cell ovoid_bit_tg
# ==============================================================================
"""Layout of ovoid_bit_tg on the bit and row pitch.

Each half holds one column: a vertical nfet strip (read enable, read data,
inverter pull-down, loop gate) below a vertical pfet strip (loop gate,
inverter pull-up). The equaliser sits on the centre line. The right half is
the mirror image of the left half.

A planar layout of a cross-coupled pair cannot be exactly mirror-symmetric:
any shape on the centre line is its own mirror, so Q and QB cannot both cross
it. The two crossing wires are therefore drawn as one group for QB and, for
Q, the mirror image of that group moved up by one met1 track. Every other
shape is exactly mirror-symmetric, and the groups are equal in every layer.
"""

from __future__ import annotations

from functools import cache

# the frame's names, ports among them, are read from this module by the registry and the tests
from ovoid_seed.leaves.bit_frame import (AXIS, BIT_LINE_WIDTH, HEIGHT, LINE, PORTS, WIDTH, Y_BL, Y_EQ, Y_EQB,
                                         Y_RAIL_CONTACT, Y_RWL, bit_line, ports, rails_and_lines, taps)
from ovoid_seed.pdk.devices import mcon, mos_strip, poly_contact, via1
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.rules import BIT_SIZES, NFET, PFET, rule

NAME = "ovoid_bit_tg"

# ------------------------------------------------------------------ left column
COLUMN    = 1.56      # strip centre; its psdm keeps nsdm.2 (0.38 um) from the equaliser's
SPINE     = 2.185     # poly joining the data, pull-down and pull-up gates
VPWR_TIE  = 0.24      # li1 feeding the loop nfet gate from VPWR
VGND_TIE  = 0.64      # li1 feeding the loop pfet gate from VGND
NA_WIRE   = 1.14      # li1 joining the inverter output in both strips

# ------------------------------------------------------------------ rows
NFET_ITEMS = ["c", "g", "p", "g", "c", "g", "c", "g", "c"]   # BL RWL . data VGND pull-down NA loop Q
Y_QP      = 3.755     # Q contact of the pfet strip
PFET_ITEMS = ["c", "g", "c", "g", "c"]                       # Q loop NA pull-up VPWR
NWELL_Y   = 3.43
EQN_Y     = (2.29, 3.09)
EQP_Y     = (3.62, 4.22)
Y_QB_BAR  = 1.695     # crossing of QB, one met1 track below that of Q
Y_Q_BAR   = Y_QB_BAR + 0.37
Y_LINK    = 2.75      # li1 from the node to its equaliser contacts
HVTP      = (1.17, 3.44, WIDTH - 1.17, 4.81)


def _sizes() -> dict[str, float]:
    inverter_n, inverter_p, inverter_length, _ = BIT_SIZES["inverter"]
    loop_n, loop_p, loop_length, _ = BIT_SIZES["loop"]
    read_n, _, read_length, _ = BIT_SIZES["read"]
    equaliser_n, equaliser_p, equaliser_length, _ = BIT_SIZES["equaliser"]
    widths = {inverter_n, inverter_p, loop_n, loop_p, read_n}
    if len(widths) != 1:
        raise ValueError(f"the strips draw one width for all their devices, not {sorted(widths)}")
    return {"strip": widths.pop(), "inverter": inverter_length, "loop": loop_length, "read": read_length,
            "eq_n": equaliser_n, "eq_p": equaliser_p, "equaliser": equaliser_length}


# ==============================================================================
# left half
# ==============================================================================
def _left_half() -> list[Rect]:
    sizes = _sizes()
    strip_width = sizes["strip"]
    rects: list[Rect] = []

    # strips
    nfet = mos_strip(NFET, COLUMN, Y_BL - 0.145, strip_width, NFET_ITEMS,
                     [sizes["read"], sizes["read"], sizes["inverter"], sizes["loop"]])
    pfet = mos_strip(PFET, COLUMN, Y_QP - 0.145, strip_width, PFET_ITEMS, [sizes["loop"], sizes["inverter"]])
    rects += nfet.rects + pfet.rects
    y_rwl_gate, y_data, y_pull_down, y_loop_n = nfet.gates
    _, y_ground, y_na_n, y_q_n = nfet.contacts
    y_loop_p, y_pull_up = pfet.gates
    y_q_p, y_na_p, y_power = pfet.contacts
    half = {y: length / 2 for y, length in zip(nfet.gates + pfet.gates, nfet.lengths + pfet.lengths)}
    strip_low, strip_high = COLUMN - strip_width / 2, COLUMN + strip_width / 2

    # spine joining data, pull-down and pull-up gates (net QB on the left)
    rects.append(Rect("POLY", SPINE - 0.075, y_data - half[y_data], SPINE + 0.075, y_pull_up + half[y_pull_up]))
    for y in (y_data, y_pull_down, y_pull_up):
        rects.append(Rect("POLY", strip_high, y - half[y], SPINE, y + half[y]))

    # loop gates tied on, read enable to RWL, all contacted outside the strip
    for x, y in ((VPWR_TIE, y_loop_n), (VGND_TIE, y_loop_p), (VPWR_TIE, y_rwl_gate)):
        rects.append(Rect("POLY", x, y - half[y], strip_low, y + half[y]))
        rects += poly_contact(x, y)
    npc_half = 0.085 + rule("licon.15")
    for y in (y_loop_n, y_rwl_gate):
        # npc runs to the cell edge so that abutted cells merge it (npc.2)
        rects.append(Rect("NPC", 0.0, y - npc_half, VPWR_TIE + npc_half, y + npc_half))
    rects.append(Rect("LI", VPWR_TIE - 0.085, y_rwl_gate - 0.165, VPWR_TIE + 0.085, Y_RWL + 0.085))
    rects += mcon(VPWR_TIE, Y_RWL)

    # li1 wiring
    rects.append(Rect("LI", VPWR_TIE - 0.085, y_loop_n - 0.165, VPWR_TIE + 0.085, Y_RAIL_CONTACT["ntap"] + 0.085))
    rects.append(Rect("LI", VGND_TIE - 0.085, Y_RAIL_CONTACT["ptap"] - 0.085, VGND_TIE + 0.085, y_loop_p + 0.165))
    rects.append(Rect("LI", VGND_TIE - 0.085, y_ground - 0.085, strip_low + 0.045, y_ground + 0.085))
    rects.append(Rect("LI", NA_WIRE - 0.085, y_na_n - 0.085, NA_WIRE + 0.085, y_na_p + 0.085))
    for y in (y_na_n, y_na_p):
        rects.append(Rect("LI", NA_WIRE - 0.085, y - 0.085, strip_low + 0.045, y + 0.085))
    rects.append(Rect("LI", COLUMN - 0.085, y_q_n, COLUMN + 0.085, y_q_p))
    rects.append(Rect("LI", COLUMN - 0.085, y_power, COLUMN + 0.085, Y_RAIL_CONTACT["ntap"] + 0.085))
    rects += mcon(COLUMN, Y_RAIL_CONTACT["ntap"])

    # bitline and taps
    rects += bit_line(COLUMN)
    rects += taps()

    # equaliser contacts, left side (Q), reaching down to the crossing
    x_eq = AXIS - 0.215
    rects.append(Rect("LI", x_eq - 0.085, Y_QB_BAR - 0.085, x_eq + 0.085, EQP_Y[1]))
    rects.append(Rect("LI", COLUMN - 0.085, Y_LINK - 0.085, x_eq + 0.085, Y_LINK + 0.085))

    # spine contact, with li1 reaching both crossing rows so that either may land on it
    rects += poly_contact(SPINE, Y_QB_BAR)
    rects.append(Rect("LI", SPINE - 0.085, Y_QB_BAR - 0.085, SPINE + 0.085, Y_Q_BAR + 0.085))
    return rects


# ==============================================================================
# centre line
# ==============================================================================
def _centre() -> list[Rect]:
    sizes = _sizes()
    rects: list[Rect] = []

    # equaliser, horizontal strips with the gate on the centre line
    start = AXIS - 0.215 - 0.145
    for device, (y0, y1), width in ((NFET, EQN_Y, sizes["eq_n"]), (PFET, EQP_Y, sizes["eq_p"])):
        if abs((y1 - y0) - width) > 1e-9:
            raise ValueError(f"equaliser rows {y0}..{y1} do not hold width {width}")
        strip = mos_strip(device, (y0 + y1) / 2, start, width, ["c", "g", "c"], sizes["equaliser"], vertical=False)
        rects += strip.rects
    rects.append(Rect("POLY", AXIS - 0.075, Y_EQ, AXIS + 0.075, EQN_Y[0]))
    rects.append(Rect("POLY", AXIS - 0.075, EQP_Y[1], AXIS + 0.075, Y_EQB))
    rects += poly_contact(AXIS, Y_EQ, li_vertical=False)
    rects += poly_contact(AXIS, Y_EQB, li_vertical=False)
    rects += mcon(AXIS, Y_EQ)
    rects += mcon(AXIS, Y_EQB)

    # VGND beside the Q crossing, as RWL lies beside the QB crossing, so that
    # both nodes carry the same load; fed from the rail by met2 on the centre line
    # the strip is 0.26 um tall for its via (via.4a) and keeps m1.2 from the Q crossing
    y_shield = Y_Q_BAR + LINE / 2 + rule("m1.2") + 0.13
    rects.append(Rect("MET1", SPINE - 0.145, y_shield - 0.13, WIDTH - SPINE + 0.145, y_shield + 0.13))
    y_ground_via = 0.165   # the strip below reaches the cell edge, so that rows abutted upside down merge it
    rects += via1(AXIS, y_shield, met1_vertical=False)
    rects += via1(AXIS, y_ground_via, met1_vertical=False)
    rects.append(Rect("MET2", AXIS - BIT_LINE_WIDTH / 2, 0.0, AXIS + BIT_LINE_WIDTH / 2, y_shield + 0.16))

    # rails and row lines
    rects += rails_and_lines()

    # wells, threshold, boundary
    rects.append(Rect("NWELL", 0.0, NWELL_Y, WIDTH, HEIGHT))
    rects.append(Rect("HVTP", *HVTP))
    rects.append(Rect("BOUNDARY", 0.0, 0.0, WIDTH, HEIGHT))
    return rects


# ==============================================================================
# crossing of Q and QB
# ==============================================================================
def crossing_qb() -> list[Rect]:
    """QB from its equaliser contact on the right to the gates of the left column.

    Both crossings pass over the EQ gate poly on the centre line in the same
    way, and the quiet RWL line lies below them, so that EQ and EQB falling
    and rising kick Q and QB alike.
    """
    rects = []
    for x in (SPINE, AXIS + 0.215):
        rects += mcon(x, Y_QB_BAR)
    rects.append(Rect("MET1", SPINE - 0.145, Y_QB_BAR - LINE / 2, AXIS + 0.215 + 0.145, Y_QB_BAR + LINE / 2))
    return rects


def crossing_q() -> list[Rect]:
    """Q: the QB group mirrored and moved up by one met1 track."""
    return [rect.mirrored(AXIS).moved(dy=Y_Q_BAR - Y_QB_BAR) for rect in crossing_qb()]


@cache
def shapes() -> dict[str, tuple[Rect, ...]]:
    """The cell's rectangles in three groups: symmetric, and each crossing."""
    left = _left_half()
    symmetric = left + [rect.mirrored(AXIS) for rect in left] + _centre()
    return {"symmetric": tuple(symmetric), "crossing_qb": tuple(crossing_qb()), "crossing_q": tuple(crossing_q())}

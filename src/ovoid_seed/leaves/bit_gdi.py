# ==============================================================================
# bit_gdi.py : gate-diffusion-input bit cell ovoid_bit_gdi
# ==============================================================================
"""Layout of ovoid_bit_gdi on the bit and row pitch.

Each half holds one column: the read strip (read enable, read data) and the
pull-down strip below the pull-up strip. The pull-down's source is EQ, fed
from the EQ line by li1. The equaliser pfet sits on the centre line. The
right half is the mirror image of the left half.

The column strips share their inner diffusion edge, so that a wider device
grows away from the spine and the centre line. Every other coordinate that
depends on a device size is derived from GDI_SIZES.

As in ovoid_bit_tg, Q and QB cannot both cross the centre line in a planar
mirror-symmetric layout. The two crossing wires are drawn as one group for
QB and, for Q, the mirror image of that group moved up by one met1 track.
Every other shape is exactly mirror-symmetric.
"""

from __future__ import annotations

from functools import cache

# the frame's names, ports among them, are read from this module by the registry and the tests
from ovoid_seed.leaves.bit_frame import (AXIS, BIT_LINE_WIDTH, HEIGHT, LINE, PORTS, TAP_Y, WIDTH, Y_BL, Y_EQ,
                                         Y_EQB, Y_RAIL_CONTACT, Y_RWL, bit_line, ports, rails_and_lines, taps)
from ovoid_seed.pdk.devices import CONTACT_SD, END_SD, LICON, DeviceError, Strip, mcon, mos_strip, poly_contact, via1
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.rules import GDI_SIZES, NFET, PFET, rule

NAME = "ovoid_bit_gdi"

# ------------------------------------------------------------------ left column
INNER     = 1.77      # inner diffusion edge of every column strip, as in ovoid_bit_tg
SPINE     = 2.185     # poly joining the data, pull-down and pull-up gates
RWL_TIE   = 0.24      # li1 from the read enable gate up to RWL
EQ_TIE    = 0.64      # li1 from the pull-down source down to EQ
VGND_TIE  = 1.98      # li1 from the read data source down to the VGND rail

# ------------------------------------------------------------------ rows
READ_ITEMS = ["c", "g", "p", "g", "c"]    # BL RWL . data VGND
PAIR_ITEMS = ["c", "g", "c"]              # pull-down EQ . Q, pull-up Q . VPWR
PULL_UP_END = TAP_Y["ntap"][0] - rule("difftap.3")                   # a wider pull-up keeps clear of the well tap
EQP_TOP   = Y_EQB - LICON / 2 - rule("licon.9") - rule("nsdm.5a")   # equaliser's psdm clear of the EQB contact
BAR_STEP  = LINE + rule("m1.2")     # the Q crossing lies one met1 track above that of QB
SHIELD    = 0.26      # VGND strips beside the crossings, tall enough for their vias (via.4a)


def _sizes() -> dict[str, tuple[float, float]]:
    """(width, length) of each device group."""
    pull_down_n, _, pull_down_length, _ = GDI_SIZES["pull_down"]
    _, pull_up_p, pull_up_length, _ = GDI_SIZES["pull_up"]
    _, equaliser_p, equaliser_length, _ = GDI_SIZES["equaliser"]
    read_n, _, read_length, _ = GDI_SIZES["read"]
    return {"pull_down": (pull_down_n, pull_down_length), "pull_up": (pull_up_p, pull_up_length),
            "equaliser": (equaliser_p, equaliser_length), "read": (read_n, read_length)}


def _strip_length(length: float) -> float:
    """Diffusion length of a strip of one gate between two contacts."""
    return 2 * END_SD + 2 * CONTACT_SD + length


def _contact_li(strip: Strip, y: float) -> tuple[float, float]:
    """x range of the li1 that a vertical strip draws over its contact at y."""
    for rect in strip.rects:
        if rect.layer == "LI" and rect.y0 < y < rect.y1:
            return rect.x0, rect.x1
    raise DeviceError(f"the strip has no contact at y = {y}")


def _equaliser_x() -> float:
    """x of the equaliser's left contact, which belongs to Q."""
    _, length = _sizes()["equaliser"]
    return AXIS - length / 2 - CONTACT_SD


def crossing_rows() -> tuple[float, float]:
    """y of the QB crossing, on the pull-down gate, and of the Q crossing."""
    _, pull_down, _ = _strips()
    return pull_down.gates[0], pull_down.gates[0] + BAR_STEP


def _strips() -> tuple[Strip, Strip, Strip]:
    """Read, pull-down and pull-up strips of the left column, each from the shared inner edge."""
    sizes = _sizes()
    read_width, read_length = sizes["read"]
    pull_down_width, pull_down_length = sizes["pull_down"]
    pull_up_width, pull_up_length = sizes["pull_up"]
    read = mos_strip(NFET, INNER - read_width / 2, Y_BL - END_SD, read_width, READ_ITEMS, read_length)
    pull_down = mos_strip(NFET, INNER - pull_down_width / 2, read.diff[3] + rule("difftap.3"),
                          pull_down_width, PAIR_ITEMS, pull_down_length)
    pull_up = mos_strip(PFET, INNER - pull_up_width / 2, PULL_UP_END - _strip_length(pull_up_length),
                        pull_up_width, PAIR_ITEMS, pull_up_length)
    return read, pull_down, pull_up


# ==============================================================================
# wells
# ==============================================================================
def _well() -> tuple[float, float]:
    """Bottom of the nwell, which is also that of the hvtp, and the left edge of the hvtp."""
    _, pull_down, pull_up = _strips()
    equaliser_width, _ = _sizes()["equaliser"]
    pfet_bottom = min(pull_up.diff[1], EQP_TOP - equaliser_width)
    enclosure = max(rule("difftap.8"), rule("hvtp.3"))
    nwell_y = round(pfet_bottom - enclosure, 6)
    if nwell_y < pull_down.diff[3] + rule("difftap.9") - 1e-9:
        raise DeviceError(f"the pfets reach down to {pfet_bottom:.3f} um, so their nwell would lie within "
                          f"{rule('difftap.9')} um (difftap.9) of the pull-down, which ends at {pull_down.diff[3]:.3f} um")
    return nwell_y, pull_up.diff[0] - enclosure


# ==============================================================================
# left half
# ==============================================================================
def _left_half() -> list[Rect]:
    read, pull_down, pull_up = _strips()
    rects: list[Rect] = []
    rects += read.rects + pull_down.rects + pull_up.rects
    y_rwl_gate, y_data = read.gates
    (y_pull_down,), (y_pull_up,) = pull_down.gates, pull_up.gates
    _, y_ground = read.contacts
    y_eq, y_q_n = pull_down.contacts
    y_q_p, y_power = pull_up.contacts
    half = {y: length / 2 for y, length in zip(read.gates + pull_down.gates + pull_up.gates,
                                               read.lengths + pull_down.lengths + pull_up.lengths)}
    read_low, read_high = read.diff[0], read.diff[2]
    read_centre, pull_up_centre = (read_low + read_high) / 2, (pull_up.diff[0] + pull_up.diff[2]) / 2
    y_qb_bar, y_q_bar = crossing_rows()

    # the nfet strips lie closer than nsdm.2, so one nsdm covers both
    grow = rule("nsdm.5a")
    rects.append(Rect("NSDM", max(read_low, pull_down.diff[0]) - grow, read.diff[3], INNER + grow, pull_down.diff[1]))

    # spine joining data, pull-down and pull-up gates (net QB on the left)
    rects.append(Rect("POLY", SPINE - 0.075, y_data - half[y_data], SPINE + 0.075, y_pull_up + half[y_pull_up]))
    for y in (y_data, y_pull_down, y_pull_up):
        rects.append(Rect("POLY", INNER, y - half[y], SPINE, y + half[y]))

    # read enable to RWL, contacted outside the strip
    rects.append(Rect("POLY", RWL_TIE, y_rwl_gate - half[y_rwl_gate], read_low, y_rwl_gate + half[y_rwl_gate]))
    rects += poly_contact(RWL_TIE, y_rwl_gate)
    npc_half = LICON / 2 + rule("licon.15")
    # npc runs to the cell edge so that abutted cells merge it (npc.2)
    rects.append(Rect("NPC", 0.0, y_rwl_gate - npc_half, RWL_TIE + npc_half, y_rwl_gate + npc_half))
    rects.append(Rect("LI", RWL_TIE - 0.085, y_rwl_gate - 0.165, RWL_TIE + 0.085, Y_RWL + 0.085))
    rects += mcon(RWL_TIE, Y_RWL)

    # read data source down to the VGND rail, beside the strip on the spine's side
    if _contact_li(read, y_ground)[1] + rule("li.3") > VGND_TIE - 0.085 + 1e-9:
        raise DeviceError(f"a read strip of {read_high - read_low:.2f} um leaves no li.3 spacing to the VGND tie")
    rects.append(Rect("LI", _contact_li(read, y_ground)[1] - 0.045, y_ground - 0.085, VGND_TIE + 0.085, y_ground + 0.085))
    rects.append(Rect("LI", VGND_TIE - 0.085, Y_RAIL_CONTACT["ptap"] - 0.085, VGND_TIE + 0.085, y_ground + 0.085))
    rects += mcon(VGND_TIE, Y_RAIL_CONTACT["ptap"])

    # pull-down source up from the EQ line, a wire that carries the pair's current
    rects += mcon(EQ_TIE, Y_EQ)
    rects.append(Rect("LI", EQ_TIE - 0.085, Y_EQ - 0.085, EQ_TIE + 0.085, y_eq + 0.085))
    rects.append(Rect("LI", EQ_TIE - 0.085, y_eq - 0.085, _contact_li(pull_down, y_eq)[0] + 0.045, y_eq + 0.085))

    # node Q: both drains, joined where their li1 overlaps, and on to the equaliser
    low_n, high_n = _contact_li(pull_down, y_q_n)
    low_p, high_p = _contact_li(pull_up, y_q_p)
    node_low, node_high = max(low_n, low_p), min(high_n, high_p)
    if node_high - node_low < rule("li.1") - 1e-9:
        raise DeviceError(f"the drain li1 of the pull-down and the pull-up overlap by "
                          f"{node_high - node_low:.3f} um, under li.1")
    rects.append(Rect("LI", node_low, y_q_n, node_high, y_q_p))
    rects.append(Rect("LI", node_low, y_q_p - 0.085, _equaliser_x() + 0.085, y_q_p + 0.085))

    # pull-up source up to the VPWR rail
    rects.append(Rect("LI", pull_up_centre - 0.085, y_power, pull_up_centre + 0.085, Y_RAIL_CONTACT["ntap"] + 0.085))
    rects += mcon(pull_up_centre, Y_RAIL_CONTACT["ntap"])

    # bitline and taps
    rects += bit_line(read_centre)
    rects += taps()

    # equaliser contact, left side (Q), reaching down to the crossing
    x_eq = _equaliser_x()
    rects.append(Rect("LI", x_eq - 0.085, y_qb_bar - 0.085, x_eq + 0.085, EQP_TOP))

    # spine contact on the pull-down gate, where its pad makes no notch in the
    # poly, with li1 reaching both crossing rows so that either may land on it
    rects += poly_contact(SPINE, y_qb_bar)
    rects.append(Rect("LI", SPINE - 0.085, y_qb_bar - 0.085, SPINE + 0.085, y_q_bar + 0.085))
    return rects


# ==============================================================================
# centre line
# ==============================================================================
def _centre() -> list[Rect]:
    width, length = _sizes()["equaliser"]
    rects: list[Rect] = []

    # equaliser, a horizontal strip with the gate on the centre line
    strip = mos_strip(PFET, EQP_TOP - width / 2, _equaliser_x() - END_SD, width, ["c", "g", "c"], length,
                      vertical=False)
    rects += strip.rects
    rects.append(Rect("POLY", AXIS - length / 2, EQP_TOP, AXIS + length / 2, Y_EQB))
    rects += poly_contact(AXIS, Y_EQB, li_vertical=False)
    rects += mcon(AXIS, Y_EQB)

    # VGND strips below the QB crossing and above the Q crossing, so that both
    # nodes carry the same load; fed from the rail by met2 on the centre line
    y_qb_bar, y_q_bar = crossing_rows()
    offset = LINE / 2 + rule("m1.2") + SHIELD / 2
    shields = (y_qb_bar - offset, y_q_bar + offset)
    for y in shields:
        rects.append(Rect("MET1", SPINE - 0.145, y - SHIELD / 2, WIDTH - SPINE + 0.145, y + SHIELD / 2))
        rects += via1(AXIS, y, met1_vertical=False)
    y_ground_via = 0.165   # the strip below reaches the cell edge, so that rows abutted upside down merge it
    rects += via1(AXIS, y_ground_via, met1_vertical=False)
    rects.append(Rect("MET2", AXIS - BIT_LINE_WIDTH / 2, 0.0, AXIS + BIT_LINE_WIDTH / 2,
                      shields[1] + 0.16))

    # rails and row lines
    rects += rails_and_lines()

    # wells, threshold, boundary
    nwell_y, hvtp_x = _well()
    hvtp_top = max(PULL_UP_END, EQP_TOP) + rule("hvtp.3")
    rects.append(Rect("NWELL", 0.0, nwell_y, WIDTH, HEIGHT))
    rects.append(Rect("HVTP", hvtp_x, nwell_y, WIDTH - hvtp_x, hvtp_top))
    rects.append(Rect("BOUNDARY", 0.0, 0.0, WIDTH, HEIGHT))
    return rects


# ==============================================================================
# crossing of Q and QB
# ==============================================================================
# The only shapes off the mirror: a shape on the centre line is its own mirror
# image, so Q and QB cannot both cross it in mirrored wires.
def crossing_qb() -> list[Rect]:
    """QB from its equaliser contact on the right to the gates of the left column.

    A VGND strip lies below this crossing and another above that of Q, so
    that each node sees one quiet line and the other node at the same spacing.
    """
    y_qb_bar, _ = crossing_rows()
    x_eq = WIDTH - _equaliser_x()
    rects = []
    for x in (SPINE, x_eq):
        rects += mcon(x, y_qb_bar)
    rects.append(Rect("MET1", SPINE - 0.145, y_qb_bar - LINE / 2, x_eq + 0.145, y_qb_bar + LINE / 2))
    return rects


def crossing_q() -> list[Rect]:
    """Q: the QB group mirrored and moved up by one met1 track."""
    return [rect.mirrored(AXIS).moved(dy=BAR_STEP) for rect in crossing_qb()]


@cache
def shapes() -> dict[str, tuple[Rect, ...]]:
    """The cell's rectangles in three groups: symmetric, and each crossing."""
    left = _left_half()
    symmetric = left + [rect.mirrored(AXIS) for rect in left] + _centre()
    return {"symmetric": tuple(symmetric), "crossing_qb": tuple(crossing_qb()), "crossing_q": tuple(crossing_q())}

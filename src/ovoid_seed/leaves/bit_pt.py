# ==============================================================================
# bit_pt.py : pass-transistor bit cell ovoid_bit_pt
# ==============================================================================
"""Layout of ovoid_bit_pt on the bit and row pitch.

Each half holds one vertical nfet column (read enable, read data, inverter
pull-down, pass device) whose widths follow the size table; the column keeps
one inner edge and grows outwards. A poly spine rises from each pull-down
gate to form the pull-up gate: the pull-ups are one horizontal pfet strip
across the top that shares its VPWR contact on the centre line. The
equaliser sits on the centre line. The right half is the mirror image of the
left half.

The left half holds inverter B (input DB, output QB) with the pass device
from QB to DA, and the read stack of QB onto BL. The right half holds
inverter A with the pass device from Q to DB. The wires that cross the centre
line are therefore the inverter inputs DA and DB, as the inverter inputs Q
and QB cross in the transmission-gate cell. They are drawn as one group for
DB and, for DA, the mirror image of that group moved up by one met1 track.
Every other shape is exactly mirror-symmetric.
"""

from __future__ import annotations

from functools import cache

# the frame's names, ports among them, are read from this module by the registry and the tests
from ovoid_seed.leaves.bit_frame import (AXIS, BIT_LINE_WIDTH, HEIGHT, LINE, PORTS, TAP_X, WIDTH, Y_BL, Y_EQ,
                                         Y_RAIL_CONTACT, Y_RWL, bit_line, ports, rails_and_lines, taps)
from ovoid_seed.pdk.devices import CONTACT_SD, END_SD, mcon, mos_strip, poly_contact, via1
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.rules import NFET, PFET, PT_SIZES, rule

NAME = "ovoid_bit_pt"

# ------------------------------------------------------------------ left column
COLUMN_EDGE = 1.77    # inner diffusion edge of the nfet column (1.56 centre at the least width)
SPINE     = 2.185     # poly from the pull-down gate to the pull-up gate it forms; poly.2 from the pass gate
VPWR_TIE  = 0.24      # li1 feeding the pass gate from VPWR, and RWL to its gate
VGND_TIE  = 0.64      # li1 from the column's VGND contact down to the substrate tap
N_WIRE    = 0.64      # li1 from the inverter output up to the pull-up, on the VGND track
X_DATA    = 2.25      # poly contact of the read data gate, poly.2 from the EQ contact

# ------------------------------------------------------------------ rows
READ_ITEMS = ["c", "g", "p", "g", "c"]   # BL RWL . data VGND
STEP_SD   = 0.22      # shared contact to the narrower gate where two widths meet (poly.4 + licon.5a + licon.1 / 2)
Y_EQ_LOW  = 1.42      # equaliser diffusion, licon.14 above the data gate's contact
Y_N_LOW   = 1.21      # li1 of the node above the EQ contact's li1 (li.3)
Y_DB_BAR  = 2.90      # crossing of DB, above the pass contact and the equaliser's gate at their largest
TRACK     = 0.37      # crossing of DA, one met1 track (m1.2) above that of DB
NWELL_Y   = 3.43
PULL_UP_TOP = 4.72    # pfet strip; its hvtp keeps hvtp.2 from the flipped row above
Y_UP_LINK = 4.20      # li1 from the output wire to the pull-up contact, li.3 below the ntap's li1


def _sizes() -> dict[str, float]:
    inverter_n, inverter_p, inverter_length, _ = PT_SIZES["inverter"]
    pass_n, _, pass_length, _ = PT_SIZES["pass"]
    equaliser_n, _, equaliser_length, _ = PT_SIZES["equaliser"]
    read_n, _, read_length, _ = PT_SIZES["read"]
    sizes = {"inverter_n": inverter_n, "inverter_p": inverter_p, "inverter": inverter_length,
             "pass_n": pass_n, "pass": pass_length, "eq_n": equaliser_n, "equaliser": equaliser_length,
             "read_n": read_n, "read": read_length}
    for name, value in sizes.items():
        # strips are drawn about centres that must lie on the 5 nm grid
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise ValueError(f"{name} size {value} um is not a multiple of 10 nm")
    return sizes


# ==============================================================================
# nfet column
# ==============================================================================
def _column(sizes: dict[str, float]) -> dict:
    """The left column: read, pull-down and pass strips joined at shared contacts.

    Where two widths meet, the wider strip's contact is kept and lies
    CONTACT_SD from its own gate and STEP_SD from the narrower gate, so that
    the wider diffusion keeps poly.4 from the narrower gate's end cap.
    """
    segments = [
        (sizes["read_n"], READ_ITEMS, [sizes["read"], sizes["read"]]),
        (sizes["inverter_n"], ["c", "g", "c"], [sizes["inverter"]]),
        (sizes["pass_n"], ["c", "g", "c"], [sizes["pass"]]),
    ]
    rects: list[Rect] = []
    contacts: list[float] = []
    centres: list[float] = []
    gates: list[float] = []
    lengths: list[float] = []
    widths: list[float] = []
    previous = None   # width, top gate edge and strip of the segment below
    for width, items, segment_lengths in segments:
        start = Y_BL - END_SD
        if previous:
            previous_width, previous_edge, previous_strip = previous
            shared = previous_edge + (STEP_SD if previous_width < width else CONTACT_SD)
            start = shared + (STEP_SD if width < previous_width else CONTACT_SD) - CONTACT_SD - END_SD
        strip = mos_strip(NFET, COLUMN_EDGE - width / 2, start, width, items, segment_lengths)
        own = strip.rects
        new = strip.contacts
        if previous:
            # one set of licons and li1 at the shared contact: the wider strip's
            if previous_width < width:
                rects = [rect for rect in rects if not _on_contact(rect, previous_strip.contacts[-1])]
            else:
                own = [rect for rect in own if not _on_contact(rect, strip.contacts[0])]
            contacts[-1] = shared
            centres[-1] = COLUMN_EDGE - max(width, previous_width) / 2
            new = strip.contacts[1:]
        contacts += new
        centres += [COLUMN_EDGE - width / 2] * len(new)
        rects += own
        gates += strip.gates
        lengths += strip.lengths
        widths.append(width)
        previous = (width, strip.gates[-1] + strip.lengths[-1] / 2, strip)
    top = contacts[-1] + END_SD
    return {"rects": rects, "contacts": contacts, "centres": centres, "gates": gates, "lengths": lengths,
            "widths": widths, "start": Y_BL - END_SD, "top": top}


def _on_contact(rect: Rect, y: float) -> bool:
    return rect.layer in ("LICON", "LI") and abs((rect.y0 + rect.y1) / 2 - y) < 1e-9


def _rows(sizes: dict[str, float]) -> dict:
    """Every y that depends on the sizes, with the checks that the frame holds them."""
    column = _column(sizes)
    _, y_ground, y_node, y_cross = column["contacts"]
    eq_high = Y_EQ_LOW + sizes["eq_n"]
    rows = {"column": column, "ground": y_ground, "node": y_node, "cross": y_cross,
            "bar_low": Y_DB_BAR, "bar_high": Y_DB_BAR + TRACK, "eq": (Y_EQ_LOW, eq_high),
            "pull_up": (PULL_UP_TOP - sizes["inverter_p"], PULL_UP_TOP)}

    # clearances that the sizes can use up, each in um
    licon = rule("licon.1") / 2
    read_n, _, pass_n = column["widths"]
    margins = {
        "pass contact below the crossings":        Y_DB_BAR - y_cross,
        "equaliser gate under neither crossing":   Y_DB_BAR - LINE / 2 - eq_high - rule("poly.8"),
        "column to nwell (difftap.9)":             NWELL_Y - column["top"] - rule("difftap.9"),
        "equaliser to nwell (difftap.9)":          NWELL_Y - rows["eq"][1] - rule("difftap.9"),
        "equaliser to spine contact (licon.14)":   rows["bar_high"] - licon - rows["eq"][1] - rule("licon.14"),
        "pull-up in nwell (difftap.8)":            rows["pull_up"][0] - NWELL_Y - rule("difftap.8"),
        "spine contact to pull-up (licon.9)":      rows["pull_up"][0] - rule("nsdm.5a") - rows["bar_high"] - licon
                                                   - rule("licon.9"),
        "spine contact to pull-up gate (poly.2)":  rows["pull_up"][0] - rule("poly.8") - rows["bar_high"]
                                                   - (licon + rule("licon.8a")) - rule("poly.2"),
        "spine li1 to pull-up link (li.3)":        Y_UP_LINK - 0.085 - rows["bar_high"] - 0.17 - rule("li.3"),
        "pass gate to spine (poly.2)":             SPINE - 0.075 - COLUMN_EDGE - rule("poly.8") - rule("poly.2"),
        "pass contact to output wire (li.3)":      COLUMN_EDGE - pass_n - N_WIRE - 0.085 - rule("li.3"),
        "read column to substrate tap (difftap.3)": COLUMN_EDGE - read_n - TAP_X["ptap"][1] - rule("difftap.3"),
        "equaliser to spine (poly.4)":             AXIS - sizes["equaliser"] / 2 - CONTACT_SD - END_SD - SPINE
                                                   - 0.075 - rule("poly.4"),
    }
    short = {name: margin for name, margin in margins.items() if margin < -1e-9}
    if short:
        raise ValueError("the sizes do not fit the frame: " +
                         ", ".join(f"{name} short by {-margin:.3f} um" for name, margin in short.items()))
    return rows


# ==============================================================================
# left half
# ==============================================================================
def _left_half() -> list[Rect]:
    sizes = _sizes()
    rows = _rows(sizes)
    column = rows["column"]
    rects: list[Rect] = list(column["rects"])
    y_read, y_data, y_pull_down, y_pass = column["gates"]
    half = dict(zip(column["gates"], (length / 2 for length in column["lengths"])))
    read_n, _, pass_n = column["widths"]
    y_ground, y_node, y_cross = rows["ground"], rows["node"], rows["cross"]
    x_bit_line, x_ground, _, x_cross = column["centres"]

    # pull-down gate to the spine, which runs up to form the pull-up gate
    rects.append(Rect("POLY", COLUMN_EDGE, y_pull_down - half[y_pull_down], SPINE,
                      y_pull_down + half[y_pull_down]))
    rects.append(Rect("POLY", SPINE - 0.075, y_pull_down - half[y_pull_down], SPINE + 0.075, rows["pull_up"][0]))

    # pass gate tied on, read enable to RWL, both contacted outside the column
    for y, width in ((y_pass, pass_n), (y_read, read_n)):
        rects.append(Rect("POLY", VPWR_TIE, y - half[y], COLUMN_EDGE - width, y + half[y]))
        rects += poly_contact(VPWR_TIE, y)
    npc_half = 0.085 + rule("licon.15")
    for y in (y_pass, y_read):
        # npc runs to the cell edge so that abutted cells merge it (npc.2)
        rects.append(Rect("NPC", 0.0, y - npc_half, VPWR_TIE + npc_half, y + npc_half))
    rects.append(Rect("LI", VPWR_TIE - 0.085, y_read - 0.165, VPWR_TIE + 0.085, Y_RWL + 0.085))
    rects += mcon(VPWR_TIE, Y_RWL)
    rects.append(Rect("LI", VPWR_TIE - 0.085, y_pass - 0.165, VPWR_TIE + 0.085, Y_RAIL_CONTACT["ntap"] + 0.085))

    # VGND of the column to the substrate tap
    rects.append(Rect("LI", VGND_TIE - 0.085, Y_RAIL_CONTACT["ptap"] - 0.085, VGND_TIE + 0.085, y_ground + 0.085))
    rects.append(Rect("LI", VGND_TIE - 0.085, y_ground - 0.085, x_ground, y_ground + 0.085))

    # read data gate, contacted inside towards the equaliser
    rects.append(Rect("POLY", COLUMN_EDGE, y_data - half[y_data], X_DATA, y_data + half[y_data]))
    rects += poly_contact(X_DATA, y_data, pad_vertical=False)

    # inverter output (QB on the left): column, data gate, equaliser and pull-up
    x_eq = AXIS - sizes["equaliser"] / 2 - CONTACT_SD
    rects.append(Rect("LI", N_WIRE - 0.085, y_node - 0.085, x_eq + 0.085, y_node + 0.085))
    rects.append(Rect("LI", X_DATA - 0.085, Y_N_LOW, x_eq + 0.085, y_node + 0.085))
    rects.append(Rect("LI", N_WIRE - 0.085, y_node - 0.085, N_WIRE + 0.085, Y_UP_LINK + 0.085))
    x_up = SPINE - sizes["inverter"] / 2 - CONTACT_SD
    rects.append(Rect("LI", N_WIRE - 0.085, Y_UP_LINK - 0.085, x_up + 0.085, Y_UP_LINK + 0.085))
    rects.append(Rect("LI", x_up - 0.085, Y_UP_LINK - 0.085, x_up + 0.085, sum(rows["pull_up"]) / 2))

    # pass output (DA on the left) up to both crossing rows
    rects.append(Rect("LI", x_cross - 0.085, y_cross, x_cross + 0.085, rows["bar_high"] + 0.085))

    # bitline and taps
    rects += bit_line(x_bit_line)
    rects += taps()

    # spine contact, with li1 reaching both crossing rows so that either may land on it
    rects += poly_contact(SPINE, rows["bar_high"])
    rects.append(Rect("LI", SPINE - 0.085, rows["bar_low"] - 0.085, SPINE + 0.085, rows["bar_high"] + 0.085))
    return rects


# ==============================================================================
# centre line
# ==============================================================================
def _centre() -> list[Rect]:
    sizes = _sizes()
    rows = _rows(sizes)
    rects: list[Rect] = []

    # equaliser, a horizontal strip with its gate on the centre line
    eq_low, eq_high = rows["eq"]
    start = AXIS - sizes["equaliser"] / 2 - CONTACT_SD - END_SD
    rects += mos_strip(NFET, (eq_low + eq_high) / 2, start, sizes["eq_n"], ["c", "g", "c"], sizes["equaliser"],
                       vertical=False).rects
    rects.append(Rect("POLY", AXIS - 0.075, Y_EQ, AXIS + 0.075, eq_low))
    rects += poly_contact(AXIS, Y_EQ, li_vertical=False)
    rects += mcon(AXIS, Y_EQ)

    # the EQ and data gate contacts lie closer than npc.2, so one npc covers them
    npc_half = 0.085 + rule("licon.15")
    y_data = rows["column"]["gates"][1]
    rects.append(Rect("NPC", X_DATA - npc_half, y_data - npc_half, WIDTH - X_DATA + npc_half, y_data + npc_half))

    # pull-ups, one horizontal strip whose gates are the spines, VPWR shared on the centre line
    up_low, up_high = rows["pull_up"]
    length = sizes["inverter"]
    spread = (WIDTH - 2 * SPINE) - length - 2 * CONTACT_SD
    pull_up = mos_strip(PFET, (up_low + up_high) / 2, SPINE - length / 2 - CONTACT_SD - END_SD, sizes["inverter_p"],
                        ["c", "g", "c", "g", "c"], length, vertical=False, spread=spread)
    rects += pull_up.rects
    rects.append(Rect("LI", AXIS - 0.085, (up_low + up_high) / 2, AXIS + 0.085, Y_RAIL_CONTACT["ntap"] + 0.085))
    rects += mcon(AXIS, Y_RAIL_CONTACT["ntap"])

    # nsdm from column to column over the equaliser, so that no gap under nsdm.2 is left between them
    column = rows["column"]
    top = max(column["top"], eq_high) + rule("nsdm.5a")
    rects.append(Rect("NSDM", COLUMN_EDGE, column["start"] - rule("nsdm.5a"), WIDTH - COLUMN_EDGE, top))

    # VGND shields beside the crossings, so that each crossing has the other on
    # one side and VGND on the other and both carry the same load; they are
    # fed from the rail by met2 on the centre line, 0.26 um tall for their vias (via.4a)
    x_shield = rows["column"]["centres"][-1] - 0.145
    gap = LINE / 2 + rule("m1.2") + 0.13
    y_ground_via = 0.165   # the strip below reaches the cell edge, so that rows abutted upside down merge it
    for y in (rows["bar_low"] - gap, rows["bar_high"] + gap):
        rects.append(Rect("MET1", x_shield, y - 0.13, WIDTH - x_shield, y + 0.13))
        rects += via1(AXIS, y, met1_vertical=False)
    rects += via1(AXIS, y_ground_via, met1_vertical=False)
    rects.append(Rect("MET2", AXIS - BIT_LINE_WIDTH / 2, 0.0, AXIS + BIT_LINE_WIDTH / 2,
                      rows["bar_high"] + gap + 0.16))

    # rails and row lines; EQB only crosses the cell, for abutment
    rects += rails_and_lines()

    # wells, threshold, boundary
    enclosure = max(rule("difftap.8"), rule("hvtp.3"))
    x_up = pull_up.diff[0]
    rects.append(Rect("NWELL", 0.0, NWELL_Y, WIDTH, HEIGHT))
    rects.append(Rect("HVTP", x_up - enclosure, up_low - enclosure, WIDTH - x_up + enclosure, up_high + enclosure))
    rects.append(Rect("BOUNDARY", 0.0, 0.0, WIDTH, HEIGHT))
    return rects


# ==============================================================================
# crossing of DA and DB
# ==============================================================================
def crossing_db() -> list[Rect]:
    """DB from the right column's pass contact to the left spine.

    The two crossings are equal in length, pass above the equaliser and
    over the same shapes mirrored, and lie between the two VGND shields.
    """
    rows = _rows(_sizes())
    y = rows["bar_low"]
    x_landing = WIDTH - rows["column"]["centres"][-1]
    rects = []
    for x in (SPINE, x_landing):
        rects += mcon(x, y)
    rects.append(Rect("MET1", SPINE - 0.145, y - LINE / 2, x_landing + 0.145, y + LINE / 2))
    return rects


def crossing_da() -> list[Rect]:
    """DA: the DB group mirrored and moved up by one met1 track."""
    return [rect.mirrored(AXIS).moved(dy=TRACK) for rect in crossing_db()]


@cache
def shapes() -> dict[str, tuple[Rect, ...]]:
    """The cell's rectangles in three groups: symmetric, and each crossing."""
    left = _left_half()
    symmetric = left + [rect.mirrored(AXIS) for rect in left] + _centre()
    return {"symmetric": tuple(symmetric), "crossing_db": tuple(crossing_db()), "crossing_da": tuple(crossing_da())}


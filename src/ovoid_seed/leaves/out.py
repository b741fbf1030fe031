# ==============================================================================
# out.py : output stage of one column, ovoid_out
# ==============================================================================
"""Layout of the output stage on the bit pitch.

The cell is drawn as a standard cell, with an nfet row over the VGND rail
and a pfet row under the VPWR rail, crossed by vertical gates whose
contacts share one row between them. From the left stand the output
inverter, the NAND gate and the standby inverter, so that the 0.84 um pfets
stay left of the SAL block's psdm above. The output nfet shares its poly
column with the first output finger, and the A pair and the STBY pair each
share one as well. DOUT, X and STBYB each join their nfet and pfet drains
by one li1 column through the contact row.

The STBY line runs on met1 under the contact row and A on it. X runs over
them from the NAND's output to the hold pfet's drain, and DOUT above that
from the output drains to the via of the DOUT track.
"""

from __future__ import annotations

import math
from functools import cache

from ovoid_seed.leaves.periphery import LINE, OUTPUT_TRACK, Q_TRACK, RAIL, STRAP, TRACK, WIDTH
from ovoid_seed.pdk.devices import END_SD, LICON, DeviceError, check_width, mcon, mos_strip, poly_contact, tap, via1
from ovoid_seed.pdk.geometry import Rect, box, on_grid
from ovoid_seed.pdk.rules import GRID, NFET, OUT_SIZES, PFET, rule

NAME    = "ovoid_out"
PORTS   = ("A", "STBY", "DOUT", "VPWR", "VGND")
FINGERS = 2                          # output pfet

# ------------------------------------------------------------------ frame
# At 2.38 um the register's nsdm and the hvtp edge leave 2.03 um for the nfet
# row, the contact row and the pfet row, which need 2.28 um with the 0.84 um
# devices, so the cell is one met1 track taller.
HEIGHT    = round(8 * TRACK, 6)      # 2.72, eight met1 tracks
LENGTH    = rule("poly.1a")          # every gate; the columns are spaced for it
HALF_GATE = LENGTH / 2
LI_HALF   = rule("li.1") / 2
CAP       = rule("poly.8")
GROW      = rule("nsdm.5a")
MCON_PAD  = rule("ct.1") / 2 + rule("m1.5")                     # half the long side of an mcon's met1 pad
MCON_SIDE = rule("ct.1") / 2 + rule("m1.4")                     # half the short side
PAD       = rule("via.1a") + 2 * rule("via.4a")                 # 0.26, A pad and via pads across their row
VIA_PAD   = rule("via.1a") / 2 + rule("via.5a")                 # half the long side of a via1's met1 pad
GATE_PAD  = LICON / 2 + rule("licon.8")                         # half the narrow side of a gate contact's poly
GATE_LI   = LICON / 2 + rule("li.5") + 0.005                    # half the long side of a gate contact's li1
TO_GATE   = END_SD + LICON / 2 + rule("licon.11") + HALF_GATE   # 0.36, strip start to its first gate
PITCH     = LICON + 2 * rule("licon.11") + LENGTH               # 0.43, gate to gate across a contact

# ------------------------------------------------------------------ device rows
# The register across the VGND edge starts its nsdm 0.33 um beyond it, and
# the SAL block across the VPWR edge its psdm 0.055 um beyond that edge.
REGISTER_NSDM = 0.33
SAL_PSDM      = rule("difftap.8") - rule("nsdm.5a")
Y_N           = rule("nsdm.2") - REGISTER_NSDM + GROW           # 0.175, bottom of every nfet
TOP_P         = HEIGHT - rule("hvtp.3")                         # top of a pfet, hvtp.3 and difftap.8 inside the cell
TOP_P_SAL     = HEIGHT + SAL_PSDM - rule("nsdm.2") - GROW       # 2.27, top of a pfet under the SAL block's psdm
# Both neighbours keep mcons 0.065 um beyond the shared edge; the rail mcons keep ct.2 from them.
LOW_MCON      = rule("ct.2") - 0.065 + rule("ct.1") / 2         # 0.21
HIGH_MCON     = HEIGHT - LOW_MCON

# ------------------------------------------------------------------ met1 rows
# STBY under the contact row, A on it, X and DOUT over it
ROW_STEP  = PAD / 2 + rule("m1.2") + LINE / 2                   # 0.385
Y_C_LEAST = RAIL + rule("m1.2") + VIA_PAD + ROW_STEP            # the STBY strap's via pad clear of the VGND rail
Y_C_MOST  = HIGH_MCON - MCON_SIDE - rule("m1.2") - PAD / 2 - 2 * ROW_STEP   # DOUT's via pad clear of the VPWR mcons

# ------------------------------------------------------------------ x of the strips and contacts
X_OUT     = rule("difftap.8")        # output inverter, the nwell enclosure of its pfets at the side edge
STRIP_GAP = rule("difftap.3")
TAP_X     = (4.45, 5.05)             # both taps, right of the standby inverter
TAP       = 0.30                     # tap height, licon.5a around the licon row
PTAP      = (TAP_X[0], Y_N, TAP_X[1], Y_N + TAP)
NTAP      = (TAP_X[0], HEIGHT - rule("difftap.10") - TAP, TAP_X[1], HEIGHT - rule("difftap.10"))


def widths(**sizes: tuple) -> dict[str, float]:
    """Drawn width of each device from OUT_SIZES, or from (nfet, pfet, length) given per group.

    The output pfet is given as its total width and drawn as two fingers. A
    width that the drawing cannot hold, or a length other than the one the
    columns are spaced for, is refused.
    """
    table = {group: values[:3] for group, values in OUT_SIZES.items()}
    for group, values in sizes.items():
        if group not in table:
            raise DeviceError(f"{group!r} is not a device group of OUT_SIZES")
        table[group] = tuple(values)
    for group, (_, _, length) in table.items():
        if abs(length - LENGTH) > 1e-9:
            raise DeviceError(f"{group} length {length:.3f} um: the cell's gate columns are spaced for "
                              f"{LENGTH:.2f} um gates")
    for group, kind, slot in (("standby", 0, "nfet"), ("standby", 1, "pfet"), ("hold", 1, "pfet"),
                              ("gate", 0, "nfet"), ("gate", 1, "pfet"), ("output", 0, "nfet"), ("output", 1, "pfet")):
        if table[group][kind] is None:
            raise DeviceError(f"{group} {slot} has no width, but the cell's schematic has one")
    if table["hold"][0] is not None:
        raise DeviceError("hold has no nfet in the cell's schematic, so none is drawn")

    drawn = {
        "standby nfet": check_width(table["standby"][0], "standby nfet"),
        "standby pfet": check_width(table["standby"][1], "standby pfet"),
        "hold pfet":    check_width(table["hold"][1], "hold pfet"),
        "gate nfet":    check_width(table["gate"][0], "gate nfet"),
        "gate pfet":    check_width(table["gate"][1], "gate pfet"),
        "output nfet":  check_width(table["output"][0], "output nfet"),
        "output pfet":  check_width(on_grid(table["output"][1] / FINGERS, "output pfet finger"), "output pfet finger"),
    }
    # A strip is centred on its width, so an odd number of grid steps puts its contacts off the grid.
    for slot, width in drawn.items():
        if round(width / GRID) % 2:
            what = "output pfet finger" if slot == "output pfet" else slot
            raise DeviceError(f"{what} width {width:.3f} um is not a whole number of {2 * GRID * 1000:.0f} nm, "
                              f"which a strip centred on its width needs")
    if drawn["hold pfet"] != drawn["standby pfet"]:
        raise DeviceError(f"hold pfet {drawn['hold pfet']:.3f} um and standby pfet {drawn['standby pfet']:.3f} um "
                          f"differ, but they share one strip")

    n_most = _steps(Y_C_MOST - Y_N - rule("licon.14") - LICON / 2)
    for slot in ("standby nfet", "gate nfet", "output nfet"):
        if drawn[slot] > n_most + 1e-9:
            raise DeviceError(f"{slot} width {drawn[slot]:.3f} um does not fit the cell, which holds up to "
                              f"{n_most:.3f} um there (the DOUT row's via pad would come within m1.2 of the VPWR mcons)")
    y_p = rows(drawn)["y_p"]
    for slot, top, reason in (("output pfet", TOP_P, "hvtp.3 inside the VPWR edge"),
                              ("gate pfet", TOP_P, "hvtp.3 inside the VPWR edge"),
                              ("standby pfet", TOP_P_SAL, "nsdm.2 from the SAL block's psdm")):
        if y_p + drawn[slot] > top + 1e-9:
            what = "output pfet finger" if slot == "output pfet" else slot
            raise DeviceError(f"{what} width {drawn[slot]:.3f} um does not fit the cell, which holds up to "
                              f"{_steps(top - y_p):.3f} um there with these nfets ({reason})")
    return drawn


def _steps(width: float) -> float:
    """The width rounded down to the 10 nm steps that a strip can take."""
    return round(math.floor(width / (2 * GRID) + 1e-6) * 2 * GRID, 6)


def rows(drawn: dict[str, float]) -> dict[str, float]:
    """Heights of the contact row, the pfet row and the met1 rows for the nfet widths drawn."""
    n_top = Y_N + max(drawn["standby nfet"], drawn["gate nfet"], drawn["output nfet"])
    y_c = max(n_top + rule("licon.14") + LICON / 2, Y_C_LEAST)
    y_p = y_c + LICON / 2 + rule("licon.9") + GROW
    return {"n_top": n_top, "y_c": y_c, "y_p": y_p,
            "y_stby": y_c - ROW_STEP, "y_x": y_c + ROW_STEP, "y_dout": y_c + 2 * ROW_STEP}


# ==============================================================================
# shapes
# ==============================================================================
def _li_up(x: float, y0: float, y1: float) -> Rect:
    return Rect("LI", x - LI_HALF, min(y0, y1), x + LI_HALF, max(y0, y1))


def _poly_up(x: float, y0: float, y1: float) -> Rect:
    return Rect("POLY", x - HALF_GATE, min(y0, y1), x + HALF_GATE, max(y0, y1))


def _met1_along(y: float, x0: float, x1: float) -> Rect:
    return Rect("MET1", min(x0, x1), y - LINE / 2, max(x0, x1), y + LINE / 2)


def _drop_contact(rects: list[Rect], x: float) -> list[Rect]:
    """The rectangles of a horizontal strip without the licons and li1 of its contact at x."""
    return [r for r in rects if not (r.layer in ("LICON", "LI") and r.x0 < x < r.x1)]


def _gate_contact(x: float, y: float) -> list[Rect]:
    """Gate contact in the contact row, its li1 along the row, clear of the pfet contacts above."""
    return poly_contact(x, y, li_vertical=False, pad_vertical=True)


@cache
def build(**sizes) -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of the cell; sizes replace groups of OUT_SIZES as in widths()."""
    drawn = widths(**sizes)
    heights = rows(drawn)
    n_top, y_c, y_p = heights["n_top"], heights["y_c"], heights["y_p"]
    y_stby, y_x, y_dout = heights["y_stby"], heights["y_x"], heights["y_dout"]
    rects: list[Rect] = []

    def centre_n(width: float) -> float:
        return Y_N + width / 2

    def centre_p(width: float) -> float:
        return y_p + width / 2

    # ---------------------------------------------------------------- output inverter
    # VPWR, X, DOUT, X, VPWR over VGND, X, DOUT; the first finger shares the nfet's column
    out_n = mos_strip(NFET, centre_n(drawn["output nfet"]), X_OUT, drawn["output nfet"], list("cgc"), vertical=False)
    out_p = mos_strip(PFET, centre_p(drawn["output pfet"]), X_OUT, drawn["output pfet"], list("cgcgc"), vertical=False)
    rects += out_n.rects + out_p.rects
    x_vgnd_out, x_dout_n = out_n.contacts
    x_vpwr_out_1, x_dout_p, x_vpwr_out_2 = out_p.contacts
    x_finger_1, x_finger_2 = out_p.gates
    top_out = out_p.diff[3]

    # ---------------------------------------------------------------- NAND gate
    # The A gate contact sits right of the X column and the STBYB one right of that, so the
    # series nfets are spread apart by an uncontacted XM region.
    x_nand = out_p.diff[2] + STRIP_GAP
    x_x = x_nand + END_SD
    x_a_contact = x_x + LI_HALF + rule("li.3") + GATE_LI
    x_b_contact = x_a_contact + 2 * GATE_LI + rule("li.3")
    x_a_gate = x_nand + TO_GATE
    x_b_gate = x_a_contact + GATE_PAD + rule("poly.2") + HALF_GATE
    spread = round(x_b_gate - x_a_gate - PITCH, 6)
    nand_n = mos_strip(NFET, centre_n(drawn["gate nfet"]), x_nand, drawn["gate nfet"], list("cgcgc"), LENGTH,
                       vertical=False, spread=spread)
    nand_p = mos_strip(PFET, centre_p(drawn["gate pfet"]), x_nand, drawn["gate pfet"], list("cgc"), vertical=False)
    rects += _drop_contact(nand_n.rects, nand_n.contacts[1]) + nand_p.rects
    _, _, x_vgnd_nand = nand_n.contacts
    _, x_vpwr_nand = nand_p.contacts
    top_nand = nand_p.diff[3]

    # ---------------------------------------------------------------- standby inverter and hold pfet
    # X, STBYB, VPWR, STBY, STBYB over VGND, STBY, STBYB; the hold pfet's poly keeps poly.2
    # from the STBYB contact's pad
    x_stby_p = max(nand_p.diff[2] + STRIP_GAP, nand_n.diff[2] + STRIP_GAP - PITCH,
                   x_b_contact + 2 * GATE_PAD + rule("poly.2") - TO_GATE)
    stby_p = mos_strip(PFET, centre_p(drawn["standby pfet"]), x_stby_p, drawn["standby pfet"], list("cgcgc"),
                       vertical=False)
    stby_n = mos_strip(NFET, centre_n(drawn["standby nfet"]), x_stby_p + PITCH, drawn["standby nfet"], list("cgc"),
                       vertical=False)
    rects += stby_n.rects + stby_p.rects
    x_x_hold, x_vpwr_stby, x_stbyb = stby_p.contacts
    x_hold_gate, x_stby_gate = stby_p.gates
    x_vgnd_stby, _ = stby_n.contacts
    top_stby = stby_p.diff[3]
    x_stby_contact = max(x_stbyb + LI_HALF + rule("li.3") + LI_HALF,
                         stby_p.diff[2] + rule("licon.14") + LICON / 2)

    # ---------------------------------------------------------------- gate columns
    n_low = Y_N - CAP
    rects.append(_poly_up(x_finger_1, n_low, top_out + CAP))
    rects.append(_poly_up(x_finger_2, y_c - HALF_GATE, top_out + CAP))
    rects.append(_poly_up(x_a_gate, n_low, top_nand + CAP))
    rects.append(_poly_up(x_b_gate, n_low, y_c))
    rects.append(_poly_up(x_hold_gate, y_c, top_stby + CAP))
    rects.append(_poly_up(x_stby_gate, n_low, top_stby + CAP))

    # ---------------------------------------------------------------- gate contacts, one row between the strips
    # The X bar is as tall as its contact's pad, so that the second finger leaves no notch beside it.
    x_x_contact = x_vpwr_out_2
    bar = LICON / 2 + rule("licon.8a")
    rects.append(Rect("POLY", x_finger_1 - HALF_GATE, y_c - bar, x_x_contact, y_c + bar))
    for x_gate, x_contact in ((x_a_gate, x_a_contact), (x_b_gate, x_b_contact), (x_stby_gate, x_stby_contact)):
        rects.append(Rect("POLY", min(x_gate, x_contact) - HALF_GATE, y_c - HALF_GATE,
                          max(x_gate, x_contact) + HALF_GATE, y_c + HALF_GATE))
    for x in (x_x_contact, x_a_contact, x_b_contact, x_hold_gate):
        rects += _gate_contact(x, y_c)
    rects += poly_contact(x_stby_contact, y_c)
    npc = LICON / 2 + rule("licon.15")
    rects.append(Rect("NPC", x_x_contact - npc, n_top + rule("npc.4"), x_stby_contact + npc, y_p - rule("npc.4")))

    # ---------------------------------------------------------------- li1 columns through the contact row
    rects.append(_li_up(x_dout_n, centre_n(drawn["output nfet"]), max(centre_p(drawn["output pfet"]),
                                                                     y_dout + LI_HALF)))
    rects.append(_li_up(x_x, centre_n(drawn["gate nfet"]), max(centre_p(drawn["gate pfet"]), y_x + LI_HALF)))
    rects.append(_li_up(x_stbyb, centre_n(drawn["standby nfet"]), centre_p(drawn["standby pfet"])))
    rects.append(_li_up(x_x_hold, min(centre_p(drawn["standby pfet"]), y_x - LI_HALF),
                        max(centre_p(drawn["standby pfet"]), y_x + LI_HALF)))

    # ---------------------------------------------------------------- X and STBYB along the contact row
    rects.append(Rect("LI", x_x_contact - GATE_LI, y_c - LI_HALF, x_x + LI_HALF, y_c + LI_HALF))
    rects.append(Rect("LI", x_b_contact - GATE_LI, y_c - LI_HALF, x_stbyb + LI_HALF, y_c + LI_HALF))

    # ---------------------------------------------------------------- STBY
    rects.append(_li_up(x_stby_contact, y_stby - LI_HALF, y_c))
    rects += mcon(x_stby_contact, y_stby)
    stby = Rect("MET1", 0.0, y_stby - LINE / 2, WIDTH, y_stby + LINE / 2)

    # ---------------------------------------------------------------- A, from its contact to the pin pad
    rects += mcon(x_a_contact, y_c)
    rects.append(_met1_along(y_c, x_a_contact - MCON_PAD, Q_TRACK + VIA_PAD))
    a_pad = box("MET1", Q_TRACK, y_c, 2 * VIA_PAD, PAD)

    # ---------------------------------------------------------------- X, from the NAND's output to the hold pfet's drain
    for x in (x_x, x_x_hold):
        rects += mcon(x, y_x)
    rects.append(_met1_along(y_x, x_x - MCON_PAD, x_x_hold + MCON_PAD))

    # ---------------------------------------------------------------- DOUT, from the output drains to the DOUT track
    rects += mcon(x_dout_p, y_dout)
    rects.append(_met1_along(y_dout, x_dout_p - MCON_PAD, OUTPUT_TRACK))
    rects += via1(OUTPUT_TRACK, y_dout, met1_vertical=False, met2_vertical=True)
    dout = Rect("MET2", OUTPUT_TRACK - STRAP / 2, 0.0, OUTPUT_TRACK + STRAP / 2, y_dout + VIA_PAD)

    # ---------------------------------------------------------------- VGND
    rects.append(Rect("MET1", 0.0, 0.0, WIDTH, RAIL))
    for x, width in ((x_vgnd_out, drawn["output nfet"]), (x_vgnd_nand, drawn["gate nfet"]),
                     (x_vgnd_stby, drawn["standby nfet"])):
        rects.append(_li_up(x, LOW_MCON - LI_HALF, centre_n(width)))
        rects += mcon(x, LOW_MCON)
    rects += tap("ptap", *PTAP)
    x_ptap = (PTAP[0] + PTAP[2]) / 2
    rects.append(_li_up(x_ptap, LOW_MCON - LI_HALF, (PTAP[1] + PTAP[3]) / 2))
    rects += mcon(x_ptap, LOW_MCON)

    # ---------------------------------------------------------------- VPWR
    rects.append(Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT))
    for x, width in ((x_vpwr_out_1, drawn["output pfet"]), (x_vpwr_out_2, drawn["output pfet"]),
                     (x_vpwr_nand, drawn["gate pfet"]), (x_vpwr_stby, drawn["standby pfet"])):
        rects.append(_li_up(x, centre_p(width), HIGH_MCON + LI_HALF))
        rects += mcon(x, HIGH_MCON)
    rects += tap("ntap", *NTAP)
    rects += mcon((NTAP[0] + NTAP[2]) / 2, (NTAP[1] + NTAP[3]) / 2)

    # ---------------------------------------------------------------- wells and implants
    # nsdm and psdm of neighbouring strips merged (nsdm.2)
    rects.append(Rect("NSDM", nand_n.diff[2], Y_N - GROW, stby_n.diff[0], Y_N + drawn["standby nfet"] + GROW))
    rects.append(Rect("PSDM", out_p.diff[2], y_p - GROW, nand_p.diff[0], min(top_out, top_nand) + GROW))
    rects.append(Rect("PSDM", nand_p.diff[2], y_p - GROW, stby_p.diff[0], min(top_nand, top_stby) + GROW))
    rects.append(Rect("NWELL", 0.0, y_p - rule("difftap.8"), WIDTH, HEIGHT))
    # hvtp reaches the VPWR edge, where it merges with the SAL block's, and keeps hvtp.2 from
    # the SAL block of the column on the left, whose hvtp ends 0.28 um inside its side edge
    rects.append(Rect("HVTP", x_finger_1 - HALF_GATE - rule("hvtp.3"), y_p - rule("hvtp.3"),
                      x_stby_gate + HALF_GATE + rule("hvtp.3"), HEIGHT))

    # ---------------------------------------------------------------- pins
    pins = (
        ("A",    "MET1", a_pad),
        ("STBY", "MET1", stby),
        ("DOUT", "MET2", dout),
        ("VPWR", "MET1", Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
    )
    rects += [rect for _, _, rect in pins]
    return tuple(rects), pins

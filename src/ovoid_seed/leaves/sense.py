# ==============================================================================
# sense.py : precharge and sense slice, ovoid_sense
# ==============================================================================
"""Layout of the precharge and sense slice on the bit pitch.

Three rows of devices run across the slice. The nfet row over the VGND rail
holds, from the left, the nfets of D's NOR gate and of R's NAND gate, the
substrate tap on the centre line, and those of S's NAND gate and of PG's NOR
gate. The pfet row above holds the NAND pfets, the restore pair and the
equaliser in one strip. The top row holds the pfets of D's NOR gate at the
left, the two precharge pfets in the middle and those of PG's NOR gate at the
right. Every gate column that two rows share runs straight between them.

The restore pfet of each bitline sits on the other bitline's side, so that
its gate joins the NAND gate of its own bitline in poly. The bitlines reach
their drains through two met2 branches that cross the centre line instead.
The precharge and equaliser gates join above the top row, and PG reaches
them up the equaliser gate.

The NAND gates, the restore pair, the equaliser and the precharge pfets are
drawn mirror-symmetric about the centre line, with the bitline wiring in
mirrored pairs. What the circuit forces off the mirror is the crossing of R
and S into each other's NAND gate, the two bitline branches, which lie one
above the other, and the NOR gates with their D, PG, STBY and PCH wiring.
"""

from __future__ import annotations

from functools import cache

from ovoid_seed.leaves.periphery import DATA_TRACK, LINE, POWER_SPINE, RAIL, STRAP, WIDTH
from ovoid_seed.pdk.devices import LICON, DeviceError, check_width, mcon, mos_strip, poly_contact, via1
from ovoid_seed.pdk.geometry import Rect, box
from ovoid_seed.pdk.rules import GRID, MET1_TRACK, MIN_WIDTH, NFET, PFET, SENSE_SIZES, rule

NAME  = "ovoid_sense"
PORTS = ("BL", "BLB", "PCH", "STBY", "D", "VPWR", "VGND")

# ------------------------------------------------------------------ frame
HEIGHT    = round(12 * MET1_TRACK, 6)   # 4.08
AXIS      = WIDTH / 2
BIT_LINE  = 1.61                        # BL met2 track of the bit cells; BLB at WIDTH - BIT_LINE
LENGTH    = rule("poly.1a")             # every gate; the columns are spaced for it
HALF_GATE = LENGTH / 2
LI_HALF   = rule("li.1") / 2
MCON_HALF = rule("ct.1") / 2                           # also the li1 under an mcon
MCON_PAD  = rule("ct.1") / 2 + rule("m1.5")            # half the long side of an mcon's met1 pad
VIA_PAD   = rule("via.1a") / 2 + rule("via.5a")        # half the long side of a via1's met1 pad
PAD       = rule("via.1a") + 2 * rule("via.4a")        # 0.26, met1 pads and wires that carry a via1
CAP       = rule("poly.8")
GROW      = rule("nsdm.5a")
ROW       = MIN_WIDTH.value             # 0.42, height of the nfet row and of the pfet row
PITCH     = 2 * (LICON / 2 + rule("licon.11")) + LENGTH              # 0.43, contact to contact across a gate
STRIP     = 2 * (LICON / 2 + rule("licon.5c")) + 2 * PITCH            # 1.15, a strip of two gates

# The bit cell above keeps its li1 at least 0.065 um from the shared edge over its
# well taps and pull-up sources; li1 of this slice under those stays li.3 below that.
TOP_LI = HEIGHT - 0.065 - rule("li.3")

# ------------------------------------------------------------------ rows, bottom of each diffusion
Y_N      = 0.14     # nfet row; poly.8 end caps inside the slice, nsdm.2 from the register's nsdm
Y_A      = 2.105    # pfet row, licon.9 above the bitline gate contacts
Y_B      = 2.995    # precharge pfets, poly.2 between their gates and the pfet row's end caps
Y_NOR_D  = 2.795    # D's pfets, difftap.3 above the pfet row, whose diffusion they overlap in x
Y_NOR_PG = 3.48     # PG's pfets, licon.9 above the PCH contact, difftap.8 under the top edge

# ------------------------------------------------------------------ wiring heights, bottom to top
LANE_D  = 0.60      # met1, D from its nfets to its pad and to the met2 corridor, m1.2 over the rail
LANE_PG = 0.66      # met1, PG from the equaliser to its NOR gate, m1.2 over the tap's bump
LANE_S  = 1.03      # met1, S to the gate of R's NAND gate, and R to that of S's; m1.2 over LANE_PG
LANE_R  = 1.40      # met1, R to the gates of S's NAND gate and D's NOR gate; m1.2 over LANE_S
Y_JOG   = 1.37      # li1, NAND outputs from the nfet to the pfet contact, li.3 over the gate contacts on LANE_S
Y_GATE  = 1.785     # bitline gate contacts and their met1 from the bitlines, m1.2 over LANE_R
Y_STBY  = 2.315     # STBY row line, over the middle of the pfet row
Y_BLB   = 2.715     # met2, BLB across to its drains; its via's met1 m1.2 over STBY
Y_PCH   = 3.10      # PCH row line, m1.2 between the two branches' vias
Y_BL    = 3.485     # met2, BL across to its drains; met1 of D and PG to their pfets, m1.2 under the rail
Y_COMB  = 3.985     # poly, precharge and equaliser gates joined, poly.4 above the precharge pfets

# ------------------------------------------------------------------ x of the strips and columns
X_NOR_D    = 0.17   # D's nfets and pfets, difftap.3 from the next slice's at the side edge
X_NAND     = 1.11   # R's NAND and the pfet row, so that D's gates pass the pfet row at poly.4
X_PR       = 1.89   # precharge pfet of BLB, poly.4 from the equaliser gate on the centre line
X_TAP      = (2.53, 2.99)          # substrate tap, difftap.3 from both NAND strips
X_NOR_PG   = WIDTH - X_NOR_D - STRIP   # PG's nfets and pfets, the mirror image of D's
X_CORRIDOR = POWER_SPINE + STRAP + rule("m2.2")   # D's met2, m2.2 right of the VPWR spine
X_DOGLEG   = 3.82   # R's met1 down from LANE_R to LANE_S, m1.2 right of S's lane
NTAP       = (3.95, 2.795, 4.24, 3.205)   # well tap right of the precharge pfets, difftap.3 from all rows
RAIL_MCONS = (1.20, 4.33)   # VPWR mcons of D's and PG's pfets, li.3 from the bit cell's li1 on both sides
TAP_HEIGHT = 0.30           # substrate tap, licon.5a above and below its licon row

# ------------------------------------------------------------------ widths the drawing holds
# (group, device): (least, most, reason). Every row is one strip height; the
# precharge pfets grow up to the comb and D's pfets up to TOP_LI.
SLOTS = {
    ("precharge_gate", "nfet"): (ROW, ROW, "the nfet row"),
    ("precharge_gate", "pfet"): (ROW, ROW, "PG's pfets, between the PCH contact and the top edge"),
    ("precharge",      "pfet"): (MIN_WIDTH.value, Y_COMB - HALF_GATE - rule("poly.4") - Y_B,
                                 "the precharge pfets, under the comb"),
    ("equaliser",      "pfet"): (ROW, ROW, "the pfet row"),
    ("restore",        "pfet"): (ROW, ROW, "the pfet row"),
    ("keeper",         "nfet"): (ROW, ROW, "the nfet row"),
    ("keeper",         "pfet"): (ROW, ROW, "the pfet row"),
    ("output",         "nfet"): (ROW, ROW, "the nfet row"),
    ("output",         "pfet"): (MIN_WIDTH.value, round(TOP_LI - Y_NOR_D, 6), "D's pfets, under the bit cell's li1"),
}


def widths(**sizes: tuple) -> dict[str, float]:
    """Width of each slot from SENSE_SIZES, or from (nfet, pfet, length) given per group.

    A width that the drawing cannot hold, or a gate length other than the
    one the columns are spaced for, is refused.
    """
    table = {group: values[:3] for group, values in SENSE_SIZES.items()}
    for group, values in sizes.items():
        if group not in table:
            raise DeviceError(f"{group!r} is not a device group of SENSE_SIZES")
        table[group] = tuple(values)
    drawn = {}
    for group, (nfet, pfet, length) in table.items():
        if abs(length - LENGTH) > 1e-9:
            raise DeviceError(f"{group} length {length:.3f} um: the slice's gate columns are spaced for "
                              f"{LENGTH:.2f} um gates")
        for kind, value in (("nfet", nfet), ("pfet", pfet)):
            if value is None:
                continue
            if (group, kind) not in SLOTS:
                raise DeviceError(f"{group} has no {kind} in the slice's schematic, so none is drawn")
            width = check_width(value, f"{group} {kind}")
            least, most, reason = SLOTS[(group, kind)]
            if not least - 1e-9 <= width <= most + 1e-9:
                raise DeviceError(f"{group} {kind} width {width:.3f} um does not fit the slice, which holds "
                                  f"{least:.2f} to {most:.2f} um there ({reason})")
            drawn[f"{group} {kind}"] = width
    return drawn


# ==============================================================================
# shapes
# ==============================================================================
def _drop_contact(rects: list[Rect], x: float) -> list[Rect]:
    """The rectangles of a horizontal strip without the licons and li1 of its contact at x."""
    return [r for r in rects if not (r.layer in ("LICON", "LI") and r.x0 < x < r.x1)]


def _trim(rects: list[Rect], x_from: float, x_to: float) -> list[Rect]:
    """The rectangles with the diffusion end at x_from moved to x_to."""
    out = []
    for r in rects:
        if r.layer == "DIFF" and abs(r.x0 - x_from) < 1e-6:
            r = Rect("DIFF", x_to, r.y0, r.x1, r.y1)
        elif r.layer == "DIFF" and abs(r.x1 - x_from) < 1e-6:
            r = Rect("DIFF", r.x0, r.y0, x_to, r.y1)
        out.append(r)
    return out


def _li(x0, y0, x1, y1):
    return Rect("LI", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _join(x_a, y_a, x_b, y_b):
    """li1 from the contact at (x_a, y_a) to the one at (x_b, y_b), one li.1 wide over both columns."""
    return Rect("LI", min(x_a, x_b) - LI_HALF, min(y_a, y_b), max(x_a, x_b) + LI_HALF, max(y_a, y_b))


def _li_up(x, y0, y1):
    """li1 up the column at x."""
    return Rect("LI", x - LI_HALF, min(y0, y1), x + LI_HALF, max(y0, y1))


def _met1_along(y, x0, x1, height=LINE):
    return Rect("MET1", min(x0, x1), y - height / 2, max(x0, x1), y + height / 2)


def _met2_up(x, y0, y1):
    return Rect("MET2", x - STRAP / 2, min(y0, y1), x + STRAP / 2, max(y0, y1))


def _met2_along(y, x0, x1):
    return Rect("MET2", min(x0, x1), y - STRAP / 2, max(x0, x1), y + STRAP / 2)


def _poly_up(x, y0, y1):
    return Rect("POLY", x - HALF_GATE, min(y0, y1), x + HALF_GATE, max(y0, y1))


def _stack(x, y):
    """mcon and via1 on one spot, their met1 pads merged."""
    return mcon(x, y) + via1(x, y, met1_vertical=False, met2_vertical=False)


def bit_lines() -> tuple[Rect, Rect]:
    """BL and BLB on met2, from the bitline gate contacts up to the top edge."""
    return (_met2_up(BIT_LINE, Y_GATE - VIA_PAD, HEIGHT), _met2_up(WIDTH - BIT_LINE, Y_GATE - VIA_PAD, HEIGHT))


# ==============================================================================
# cell
# ==============================================================================
@cache
def build(**sizes) -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of the slice; sizes replace groups of SENSE_SIZES as in widths()."""
    drawn = widths(**sizes)
    precharge = drawn["precharge pfet"]
    output = drawn["output pfet"]
    rects: list[Rect] = []
    y_n, y_a = Y_N + ROW / 2, Y_A + ROW / 2
    top_a = Y_A + ROW
    y_b, top_b = Y_B + precharge / 2, Y_B + precharge
    y_d, top_d = Y_NOR_D + output / 2, Y_NOR_D + output
    y_pg, top_pg = Y_NOR_PG + ROW / 2, Y_NOR_PG + ROW
    y_rail_low, y_rail_high = RAIL / 2, HEIGHT - RAIL / 2

    # ---------------------------------------------------------------- nfet row
    # D's and PG's nfets share the VGND contact of the NAND strips, drawn longer so that
    # their gates clear the pfet row (poly.4) on their way to the top row
    nor_d_n = mos_strip(NFET, y_n, X_NOR_D, ROW, list("cgcgc"), vertical=False)
    nand_r_n = mos_strip(NFET, y_n, X_NAND, ROW, list("cgcgc"), vertical=False)
    nand_s_n = mos_strip(NFET, y_n, WIDTH - X_NAND - STRIP, ROW, list("cgcgc"), vertical=False)
    nor_pg_n = mos_strip(NFET, y_n, X_NOR_PG, ROW, list("cgcgc"), vertical=False)
    rects += _drop_contact(nor_d_n.rects, nor_d_n.contacts[2]) + nand_r_n.rects + nand_s_n.rects
    rects += _drop_contact(nor_pg_n.rects, nor_pg_n.contacts[0])
    # nsdm carried to the side edges, where the next slice's merges with it
    rects.append(Rect("NSDM", 0.0, Y_N - GROW, nand_r_n.diff[2] + GROW, Y_N + ROW + GROW))
    rects.append(Rect("NSDM", nand_s_n.diff[0] - GROW, Y_N - GROW, WIDTH, Y_N + ROW + GROW))
    x_stby_d, x_r_d = nor_d_n.gates
    x_s_gate, x_bl_gate = nand_r_n.gates
    x_blb_gate, x_r_gate = nand_s_n.gates
    x_pch, x_stby_pg = nor_pg_n.gates
    x_vgnd_d, x_d_n, _ = nor_d_n.contacts
    x_vgnd_r, _, x_r_n = nand_r_n.contacts
    x_s_n, _, x_vgnd_s = nand_s_n.contacts
    _, x_pg_n, x_vgnd_pg = nor_pg_n.contacts

    # ---------------------------------------------------------------- pfet row
    # VPWR, S, R, BL, VPWR, restore of BLB, BLB, equaliser, BL, restore of BL, VPWR, BLB, S, R, VPWR
    row_a = mos_strip(PFET, y_a, X_NAND, ROW, list("cg" * 7 + "c"), vertical=False)
    rects += row_a.rects
    x_kr, x_pe, x_kl = row_a.gates[2:5]
    x_vpwr_1, x_r_p, x_vpwr_2, x_blb_a, x_bl_a, x_vpwr_3, x_s_p, x_vpwr_4 = row_a.contacts

    # ---------------------------------------------------------------- top row
    nor_d_p = mos_strip(PFET, y_d, X_NOR_D, output, list("cgcgc"), vertical=False)
    pr = mos_strip(PFET, y_b, X_PR, precharge, list("cgc"), vertical=False)
    pl = mos_strip(PFET, y_b, WIDTH - pr.diff[2], precharge, list("cgc"), vertical=False)
    nor_pg_p = mos_strip(PFET, y_pg, X_NOR_PG, ROW, list("cgcgc"), vertical=False)
    # the outer ends keep the nwell enclosure (difftap.8) inside the slice
    enclosure = rule("difftap.8")
    rects += _trim(nor_d_p.rects, X_NOR_D, enclosure) + pr.rects + pl.rects
    x_d_p, _, x_vpwr_d = nor_d_p.contacts
    x_vpwr_pr, x_blb_b = pr.contacts
    x_bl_b, x_vpwr_pl = pl.contacts
    x_vpwr_pg, x_pgm, x_pg_p = nor_pg_p.contacts
    # PG's pfets drop their floating middle contact, and PG's li1 pad lies along the strip, so
    # that both stay under TOP_LI
    pg_p = _drop_contact(_drop_contact(nor_pg_p.rects, x_pgm), x_pg_p)
    rects += _trim(pg_p, nor_pg_p.diff[2], WIDTH - enclosure)
    rects += [box("LICON", x_pg_p, y_pg, LICON, LICON), box("LI", x_pg_p, y_pg, LICON + 2 * rule("li.5"), LICON)]

    # ---------------------------------------------------------------- gate columns
    n_low = Y_N - CAP
    for x in (x_stby_d, x_r_d):
        rects.append(_poly_up(x, n_low, top_d + CAP))
    for x in (x_pch, x_stby_pg):
        rects.append(_poly_up(x, n_low, top_pg + CAP))
    for x in (x_s_gate, x_bl_gate, x_blb_gate, x_r_gate):
        rects.append(_poly_up(x, n_low, top_a + CAP))

    # restore gates joined to the NAND gate of their own bitline at the bitline gate contacts
    for x_k, x_nand in ((x_kr, x_bl_gate), (x_kl, x_blb_gate)):
        rects.append(_poly_up(x_k, Y_GATE, top_a + CAP))
        rects.append(Rect("POLY", min(x_k, x_nand) - HALF_GATE, Y_GATE - HALF_GATE,
                          max(x_k, x_nand) + HALF_GATE, Y_GATE + HALF_GATE))
        rects += poly_contact(x_k, Y_GATE, li_vertical=False)

    # equaliser gate from its contact over the substrate tap (licon.9 plus the tap's psdm)
    # up through the gap between the precharge pfets to the comb
    y_pe = Y_N + TAP_HEIGHT + GROW + rule("licon.9") + LICON / 2
    rects.append(_poly_up(x_pe, y_pe, Y_COMB + HALF_GATE))
    rects += poly_contact(x_pe, y_pe)
    for x in (pr.gates[0], pl.gates[0]):
        rects.append(_poly_up(x, Y_B - CAP, Y_COMB + HALF_GATE))
    rects.append(Rect("POLY", pr.gates[0] - HALF_GATE, Y_COMB - HALF_GATE, pl.gates[0] + HALF_GATE, Y_COMB + HALF_GATE))

    # npc over every contact between the nfet and pfet rows, merged (npc.2), npc.4 from the gates
    npc_low, npc_high = Y_N + ROW + rule("npc.4"), Y_A - rule("npc.4")
    rects.append(Rect("NPC", 0.0, npc_low, WIDTH, npc_high))

    # ---------------------------------------------------------------- VGND
    for x in (x_vgnd_d, x_vgnd_r, x_vgnd_s, x_vgnd_pg):
        rects.append(_li_up(x, y_rail_low - MCON_HALF, y_n))
        rects += mcon(x, y_rail_low)
    rects += _ptap()

    # ---------------------------------------------------------------- NAND outputs, li1 from nfet to pfet
    for x_n, x_p in ((x_r_n, x_r_p), (x_s_n, x_s_p)):
        rects.append(_li_up(x_n, y_n, max(Y_JOG, LANE_R) + LI_HALF))
        rects.append(_li(x_n - LI_HALF, Y_JOG - LI_HALF, x_p + LI_HALF, Y_JOG + LI_HALF))
        rects.append(_li_up(x_p, Y_JOG - LI_HALF, y_a))

    # ---------------------------------------------------------------- R and S into each other's NAND gate
    # Both gate contacts sit on LANE_S, under the li1 jogs; R comes down to it from LANE_R
    # right of S's lane.
    for x in (x_s_gate, x_r_gate):
        rects += poly_contact(x, LANE_S, li_vertical=False)
        rects += mcon(x, LANE_S)
    rects += mcon(x_s_n, LANE_S)
    rects.append(_met1_along(LANE_S, x_s_gate - MCON_PAD, x_s_n + MCON_PAD))
    rects += poly_contact(x_r_d, LANE_R, li_vertical=False)
    rects += mcon(x_r_d, LANE_R) + mcon(x_r_n, LANE_R)
    rects.append(_met1_along(LANE_R, x_r_d - MCON_PAD, X_DOGLEG + STRAP / 2))
    rects.append(Rect("MET1", X_DOGLEG - STRAP / 2, LANE_S - LINE / 2, X_DOGLEG + STRAP / 2, LANE_R + LINE / 2))
    rects.append(_met1_along(LANE_S, X_DOGLEG - STRAP / 2, x_r_gate + MCON_PAD))

    # ---------------------------------------------------------------- bitlines
    rects += bit_lines()
    for x_line, x_gate, side in ((BIT_LINE, x_kr, 1), (WIDTH - BIT_LINE, x_kl, -1)):
        rects += via1(x_line, Y_GATE, met1_vertical=False, met2_vertical=True)
        rects += mcon(x_gate, Y_GATE)
        rects.append(_met1_along(Y_GATE, x_line - side * VIA_PAD, x_gate + side * MCON_PAD, height=PAD))
    # pfet-row drains up to the precharge drains
    rects += [_join(x_bl_a, y_a, x_bl_b, y_b), _join(x_blb_a, y_a, x_blb_b, y_b)]
    # each bitline crosses the centre line on met2 to its drains, BL at Y_BL over BLB at Y_BLB
    rects += _stack(x_bl_b, Y_BL) + _stack(x_blb_b, Y_BLB)
    rects.append(_li_up(x_bl_b, y_b, Y_BL + MCON_HALF))
    rects.append(_met2_along(Y_BL, BIT_LINE - STRAP / 2, x_bl_b + VIA_PAD))
    rects.append(_met2_along(Y_BLB, x_blb_b - VIA_PAD, WIDTH - BIT_LINE + STRAP / 2))

    # ---------------------------------------------------------------- VPWR
    # pfet-row sources up to the top row's, and the outer pairs joined by a bar over the row
    rects += [_join(x_vpwr_1, y_a, x_vpwr_d, y_d), _join(x_vpwr_2, y_a, x_vpwr_pr, y_b),
              _join(x_vpwr_3, y_a, x_vpwr_pl, y_b)]
    y_bar = top_a - (ROW / 2 - LICON / 2 - rule("li.5")) + rule("li.3") + LI_HALF   # li.3 over the row's pads
    rects.append(_li_up(x_vpwr_4, y_a, y_bar + LI_HALF))
    for x0, x1 in ((x_vpwr_1, x_vpwr_2), (x_vpwr_3, x_vpwr_4)):
        rects.append(_li(x0 - LI_HALF, y_bar - LI_HALF, x1 + LI_HALF, y_bar + LI_HALF))
    # top row's sources to the rail, each mcon clear of the bit cell's li1 at the top edge
    for x_b, x_rail, y0 in ((x_vpwr_d, RAIL_MCONS[0], y_d), (x_vpwr_pr, x_vpwr_pr, y_b), (x_vpwr_pl, x_vpwr_pl, y_b),
                            (x_vpwr_pg, RAIL_MCONS[1], y_pg)):
        rects.append(_join(x_b, y0, x_rail, y_rail_high + MCON_HALF))
        rects += mcon(x_rail, y_rail_high)
    rects += _ntap(y_bar)

    # ---------------------------------------------------------------- D
    # nfet drain to its pad on LANE_D, and up the met2 corridor to the pfet drain
    rects.append(_li_up(x_d_n, y_n, LANE_D + MCON_HALF))
    rects += mcon(x_d_n, LANE_D)
    d_pad = box("MET1", DATA_TRACK, LANE_D, 2 * VIA_PAD, PAD)
    rects.append(Rect("MET1", x_d_n - MCON_PAD, LANE_D - PAD / 2, d_pad.x1, LANE_D + PAD / 2))
    for y in (LANE_D, Y_BL):
        rects += via1(X_CORRIDOR, y, met1_vertical=False, met2_vertical=True)
    rects.append(_met2_up(X_CORRIDOR, LANE_D - VIA_PAD, Y_BL + VIA_PAD))
    rects.append(_li_up(x_d_p, y_d, Y_BL + MCON_HALF))
    rects += mcon(x_d_p, Y_BL)
    rects.append(_met1_along(Y_BL, x_d_p - MCON_PAD, X_CORRIDOR + VIA_PAD, height=PAD))

    # ---------------------------------------------------------------- PG
    # equaliser contact and the NOR's nfet drain on LANE_PG, up on met2 to the NOR's pfet drain
    rects.append(_li_up(x_pe, LANE_PG - MCON_HALF, y_pe))
    rects += mcon(x_pe, LANE_PG)
    rects.append(_li_up(x_pg_n, y_n, LANE_PG + MCON_HALF))
    rects += _stack(x_pg_n, LANE_PG)
    rects.append(_met1_along(LANE_PG, x_pe - MCON_PAD, x_pg_n))
    rects.append(_met2_up(x_pg_n, LANE_PG - VIA_PAD, Y_BL + STRAP / 2))
    rects.append(_met2_along(Y_BL, x_pg_n - STRAP / 2, x_pg_p + VIA_PAD))
    rects.append(_li_up(x_pg_p, Y_BL - MCON_HALF, y_pg))
    rects += _stack(x_pg_p, Y_BL)

    # ---------------------------------------------------------------- STBY and PCH row lines
    npc_half = LICON / 2 + rule("licon.15")
    for x in (x_stby_d, x_stby_pg):
        rects += poly_contact(x, Y_STBY, li_vertical=False)
        rects += mcon(x, Y_STBY)
        # npc down into the band under the pfet row, so that the two merge (npc.2)
        rects.append(Rect("NPC", x - npc_half, npc_high - GRID, x + npc_half, Y_STBY))
    stby = Rect("MET1", 0.0, Y_STBY - PAD / 2, WIDTH, Y_STBY + PAD / 2)   # as tall as the STBY strap's via pad
    rects += poly_contact(x_pch, Y_PCH, li_vertical=False)
    rects += mcon(x_pch, Y_PCH)
    pch = box("MET1", AXIS, Y_PCH, WIDTH, LINE)

    # ---------------------------------------------------------------- rails, wells and implants
    rects.append(Rect("MET1", 0.0, 0.0, WIDTH, RAIL))
    rects.append(Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT))
    rects.append(Rect("NWELL", 0.0, Y_A - enclosure, WIDTH, HEIGHT))
    rects.append(Rect("HVTP", 0.0, Y_A - rule("hvtp.3"), WIDTH, top_pg + rule("hvtp.3")))
    # psdm of all pfets merged (nsdm.2) and carried to the side edges
    rects.append(Rect("PSDM", 0.0, Y_NOR_D - GROW, X_PR, top_d + GROW))
    rects.append(Rect("PSDM", row_a.diff[0] - GROW, top_a, X_PR, Y_NOR_D))
    rects.append(Rect("PSDM", pr.diff[0] - GROW, top_a, pl.diff[2] + GROW, max(top_b, top_pg) + GROW))
    rects.append(Rect("PSDM", pl.diff[2], Y_NOR_PG - GROW, WIDTH, top_pg + GROW))
    rects.append(Rect("BOUNDARY", 0.0, 0.0, WIDTH, HEIGHT))

    # ---------------------------------------------------------------- pins
    bl, blb = bit_lines()
    pins = (
        ("BL",   "MET2", bl),
        ("BLB",  "MET2", blb),
        ("PCH",  "MET1", pch),
        ("STBY", "MET1", stby),
        ("D",    "MET1", d_pad),
        ("VPWR", "MET1", Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
    )
    rects += [rect for _, _, rect in pins]
    return tuple(rects), pins


# ==============================================================================
# taps
# ==============================================================================
def _ptap() -> list[Rect]:
    """Substrate tap on the centre line, tied to the VGND rail through a met1 bump.

    The register below keeps li1 0.065 um from the shared edge on the centre
    line, so this cell's li1 cannot come down to the rail there.
    """
    x0, x1 = X_TAP
    y0, y1 = Y_N, Y_N + TAP_HEIGHT
    rects = [Rect("TAP", x0, y0, x1, y1), box("LICON", AXIS, (y0 + y1) / 2, LICON, LICON),
             Rect("LI", x0, (y0 + y1) / 2 - LICON / 2, x1, (y0 + y1) / 2 + LICON / 2),
             Rect("PSDM", x0 - GROW, y0 - GROW, x1 + GROW, y1 + GROW)]
    return rects + mcon(AXIS, (y0 + y1) / 2)


def _ntap(y_bar: float) -> list[Rect]:
    """Well tap with one licon, tied by li1 to the VPWR bar below it."""
    x0, y0, x1, y1 = NTAP
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    return [Rect("TAP", x0, y0, x1, y1), box("LICON", x, y, LICON, LICON),
            Rect("LI", x - LI_HALF, y_bar - LI_HALF, x + LI_HALF, y + LICON / 2 + rule("li.5")),
            Rect("NSDM", x0 - GROW, y0 - GROW, x1 + GROW, y1 + GROW)]

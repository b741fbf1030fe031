# ==============================================================================
# dff_tg.py : read register leaves ovoid_dff_tg and ovoid_dff_tg_stack
# ==============================================================================
"""Layout of the transmission-gate master-slave D flip-flop on the bit pitch.

The master latch fills the left column and the slave latch the right one,
each with a footer strip and a pass-gate strip of nfets below a pfet strip.
The slave column is the mirror image of the master column moved up by one
contact pitch, so that every row of pass-gate contacts meets one clock only.
CLKP and CLKB run up the middle on met2 to the clock inverters at the top.
The stacked variant draws each footer as two nfets of half width in series.
"""

from __future__ import annotations

from dataclasses import dataclass
from functools import cache

from ovoid_seed.pdk.devices import DeviceError, mcon, mos_strip, poly_contact, tap, via1
from ovoid_seed.pdk.geometry import Rect, box
from ovoid_seed.pdk.rules import BIT_PITCH, MIN_WIDTH, NFET, PFET, rule

PORTS = ("CLK", "D", "Q", "VPWR", "VGND", "VPB")
NAMES = {False: "ovoid_dff_tg", True: "ovoid_dff_tg_stack"}

# ------------------------------------------------------------------ sizes
FOOTER = 0.84          # footer nfet width of the plain variant
PASS_N = 0.42          # pass-gate nfets
PFET_W = 0.84          # every pfet
LENGTH = 0.15

# ------------------------------------------------------------------ frame
WIDTH  = BIT_PITCH.value
AXIS   = WIDTH / 2
RAIL   = 0.30
LINE   = 0.23
COLUMN = 1.38          # master strips; the slave's sit at WIDTH - COLUMN
PASS_PITCH = 0.48      # gate pitch of the pass-gate and pfet strips
SHIFT  = PASS_PITCH    # slave column above the master column

# x of the master column's wiring
SPINE_M1   = COLUMN - 0.835    # poly joining the I1 gates, with M1 on li1 above it
EDGE_LI    = 0.205             # li1 of VGND and VPWR at the cell side
SPINE_M2   = COLUMN + 0.74     # li1 joining the I2 gate contacts and M2; licon.9 from the pfets
PASS_GATE  = 2.46              # pass-gate contacts, li1 0.17 um right of the M2 spine
CLKB_X     = 2.53              # met2 clock lines, each beside its output in the clock row
CLKP_X     = 2.99
CLOCK_WIDTH = 0.26
GROUND_VIA  = 0.165          # VGND vias at the side, inside the cell edges so that their met2 pads (m2.5) are too


def split_footer(width: float) -> float:
    """Width of each of the two series nfets that replace one footer."""
    half = round(width / 2, 6)
    if half < MIN_WIDTH.value - 1e-9:
        raise DeviceError(f"a footer of {width:.3f} um splits into two of {half:.3f} um, below the least "
                          f"width of {MIN_WIDTH.value:.2f} um; a stacked footer needs at least "
                          f"{2 * MIN_WIDTH.value:.2f} um")
    return half


@dataclass
class Column:
    """Contact and gate heights of one latch column, bottom to top."""
    footer:   object
    passing:  object
    pull_up:  object


def _column(stacked: bool, dy: float, lower_shared: bool) -> tuple[list[Rect], Column]:
    """A latch column drawn at COLUMN, moved up by dy.

    Of each pair of pass gates, the one on the shared CLKB line runs to the centre
    line and the other gets its own CLKP contact: the upper one in the master, the
    lower one in the slave.
    """
    rects: list[Rect] = []
    half_gate = LENGTH / 2

    # ---------------------------------------------------------------- strips
    if stacked:
        footer_width = split_footer(FOOTER)
        footer = mos_strip(NFET, COLUMN, 0.455 + dy, footer_width, ["c", "g", "p", "g", "c", "g", "p", "g", "c"], LENGTH)
    else:
        footer_width = FOOTER
        footer = mos_strip(NFET, COLUMN, 0.455 + dy, footer_width, ["c", "g", "c", "g", "c"], LENGTH)
    footer_top = footer.diff[3]
    spread = PASS_PITCH - 0.43
    passing = mos_strip(NFET, COLUMN, footer_top + rule("difftap.3"), PASS_N, ["c", "g", "c", "g", "c"], LENGTH,
                        spread=spread)
    pull_up_start = passing.diff[3] + SHIFT + rule("difftap.9") + rule("difftap.8")
    pull_up = mos_strip(PFET, COLUMN, pull_up_start, PFET_W, ["c", "g", "c", "g", "c", "g", "c", "g", "c"], LENGTH,
                        spread=spread)
    rects += footer.rects + passing.rects + pull_up.rects

    y_m2_low, y_ground, y_m3_low = footer.contacts
    gates = footer.gates
    i1_gates, i2_gates = (gates[:2], gates[2:]) if stacked else (gates[:1], gates[1:])
    y_m3_pass, y_m1_pass, y_d_pass = passing.contacts
    y_t2n, y_t1n = passing.gates
    y_d_up, y_m1_up, y_m3_up, y_power, y_m2_up = pull_up.contacts
    y_t1p, y_t2p, y_i2p, y_i1p = pull_up.gates

    footer_left, footer_right = COLUMN - footer_width / 2, COLUMN + footer_width / 2
    pull_left, pull_right = COLUMN - PFET_W / 2, COLUMN + PFET_W / 2
    pass_right = COLUMN + PASS_N / 2

    # ---------------------------------------------------------------- I1 gates on the poly spine (M1)
    rects.append(Rect("POLY", SPINE_M1 - 0.075, i1_gates[0] - half_gate, SPINE_M1 + 0.075, y_i1p + half_gate))
    for y in i1_gates:
        rects.append(Rect("POLY", SPINE_M1, y - half_gate, footer_left, y + half_gate))
    rects.append(Rect("POLY", SPINE_M1, y_i1p - half_gate, pull_left, y_i1p + half_gate))

    # M1 on li1 above the spine, contacted to it in the well gap
    y_spine_contact = (passing.diff[3] + pull_up_start) / 2
    rects += poly_contact(SPINE_M1, y_spine_contact)
    rects.append(Rect("LI", SPINE_M1 - 0.085, y_m1_pass - 0.085, SPINE_M1 + 0.085, y_m1_up + 0.085))
    rects.append(Rect("LI", SPINE_M1 - 0.085, y_m1_pass - 0.085, COLUMN - 0.165, y_m1_pass + 0.085))
    rects.append(Rect("LI", SPINE_M1 - 0.085, y_m1_up - 0.085, pull_left, y_m1_up + 0.085))

    # ---------------------------------------------------------------- I2 gates on the li1 spine (M2)
    for ys, right in ((i2_gates, footer_right), ([y_i2p], pull_right)):
        low, high = min(ys) - half_gate, max(ys) + half_gate
        for y in ys:
            rects.append(Rect("POLY", right, y - half_gate, SPINE_M2 + 0.135, y + half_gate))
        # a stacked pair joins off the diffusion (poly.4)
        rects.append(Rect("POLY", right + rule("poly.8"), low, SPINE_M2 + 0.135, high))
        rects += poly_contact(SPINE_M2, (low + high) / 2, pad_vertical=False)
    rects.append(Rect("LI", SPINE_M2 - 0.085, y_m2_low - 0.085, SPINE_M2 + 0.085, y_m2_up + 0.085))
    rects.append(Rect("LI", footer_right - 0.045, y_m2_low - 0.085, SPINE_M2 + 0.085, y_m2_low + 0.085))
    rects.append(Rect("LI", pull_right - 0.045, y_m2_up - 0.085, SPINE_M2 + 0.085, y_m2_up + 0.085))

    # ---------------------------------------------------------------- pass-gate gates
    # The lower gate of each pair takes CLKP at its own contact; the upper one takes
    # CLKB on a poly line shared with the slave's lower gate, one pitch up there.
    own, shared = ((y_t1n, y_t2p), (y_t2n, y_t1p)) if lower_shared else ((y_t2n, y_t1p), (y_t1n, y_t2p))
    for y, right in zip(own, (pass_right, pull_right)):
        rects.append(Rect("POLY", right, y - half_gate, PASS_GATE, y + half_gate))
        rects += poly_contact(PASS_GATE, y, li_vertical=True, pad_vertical=False)
        rects += mcon(PASS_GATE, y)
    for y, right in zip(shared, (pass_right, pull_right)):
        rects.append(Rect("POLY", right, y - half_gate, AXIS, y + half_gate))

    # ---------------------------------------------------------------- supplies on the cell side
    rects.append(Rect("LI", EDGE_LI - 0.085, RAIL / 2 - 0.085, EDGE_LI + 0.085, y_ground + 0.085))
    rects.append(Rect("LI", EDGE_LI - 0.085, y_ground - 0.085, footer_left + 0.045, y_ground + 0.085))
    rects += mcon(EDGE_LI, RAIL / 2)
    rects.append(Rect("LI", EDGE_LI - 0.085, y_power - 0.085, pull_left + 0.045, y_power + 0.085))

    # ---------------------------------------------------------------- straight joins
    rects.append(Rect("LI", COLUMN - 0.085, y_m3_low, COLUMN + 0.085, y_m3_pass))
    rects.append(Rect("LI", COLUMN - 0.085, y_d_pass, COLUMN + 0.085, y_d_up))

    # M3 from the nfets to the pfets on met2
    y_m3_join = (y_m3_low + y_m3_pass) / 2
    for y in (y_m3_join, y_m3_up):
        rects += mcon(COLUMN, y, met1_vertical=True) + via1(COLUMN, y, met1_vertical=True)
    rects.append(Rect("MET2", COLUMN - 0.13, y_m3_join - 0.16, COLUMN + 0.13, y_m3_up + 0.16))
    return rects, Column(footer, passing, pull_up)


# ==============================================================================
# clock inverters, rails, wells and pins
# ==============================================================================
def _clock_row(stacked: bool, y_rail: float) -> tuple[list[Rect], dict[str, float]]:
    """CLK -> CLKB -> CLKP above the VPWR rail at y_rail, with the top VGND rail.

    The pfets lie in a horizontal strip over the rail and the nfets above them.
    Between the strips the CI1 gate jogs left to the CLK contact, under the
    CLKB wire, and the CI2 gate meets CLKB through its own contact.
    """
    rects: list[Rect] = []
    pfet_low = y_rail + RAIL + 0.25
    y_pfet = pfet_low + PFET_W / 2
    pfet = mos_strip(PFET, y_pfet, AXIS - 0.43 - 0.145, PFET_W, ["c", "g", "c", "g", "c"], LENGTH, vertical=False)
    x_clkb_p, x_power, x_clkp_p = pfet.contacts
    x_ci1, x_ci2 = pfet.gates
    pfet_top = pfet.diff[3]

    # gate contacts keep licon.9 plus the psdm enclosure (0.235 um) from the pfets
    y_contact = pfet_top + 0.235 + 0.085
    nwell_top = pfet_top + rule("difftap.8")
    if stacked:
        width = split_footer(FOOTER)
        items = ["c", "g", "p", "g", "c", "g", "p", "g", "c"]
        start = AXIS - 0.79 - 0.145           # VGND contact on the axis
        nfet_low = y_contact + 0.165 + rule("poly.2") + LENGTH + rule("poly.8")
    else:
        width = FOOTER
        items = ["c", "g", "c", "g", "c"]
        start = AXIS - 0.43 - 0.145
        nfet_low = y_contact + 0.085 + rule("licon.14")
    nfet_low = max(nfet_low, nwell_top + rule("difftap.9"))
    y_nfet = nfet_low + width / 2
    nfet = mos_strip(NFET, y_nfet, start, width, items, LENGTH, vertical=False)
    x_clkb_n, x_ground, x_clkp_n = nfet.contacts
    rects += pfet.rects + nfet.rects

    # each pfet gate runs up into its nfet gate or gates, forking for a stacked footer
    pairs = [(x_ci1, nfet.gates[:2] if stacked else nfet.gates[:1]),
             (x_ci2, nfet.gates[2:] if stacked else nfet.gates[1:])]
    y_fork = nfet_low - rule("poly.8") - LENGTH / 2
    for x_p, xs_n in pairs:
        rects.append(Rect("POLY", x_p - 0.075, pfet_top, x_p + 0.075, y_fork + 0.075))
        rects.append(Rect("POLY", min(xs_n + [x_p]) - 0.075, y_fork - 0.075, max(xs_n + [x_p]) + 0.075, y_fork + 0.075))
        for x_n in xs_n:
            rects.append(Rect("POLY", x_n - 0.075, y_fork - 0.075, x_n + 0.075, nfet_low))

    # CLK: the CI1 gate jogs left under the CLKB wire to its contact
    x_clk = x_clkb_p - 0.43
    rects.append(Rect("POLY", x_clk, y_contact - 0.075, x_ci1 + 0.075, y_contact + 0.075))
    rects += poly_contact(x_clk, y_contact, li_vertical=False, pad_vertical=False)
    rects += mcon(x_clk, y_contact)

    # CI2 gate to CLKB
    rects += poly_contact(x_ci2, y_contact, li_vertical=False, pad_vertical=True)
    rects.append(Rect("LI", x_clkb_p - 0.085, y_contact - 0.085, x_ci2 + 0.17, y_contact + 0.085))

    # outputs joined across the strips: CLKB on li1, CLKP on met1, which leaves
    # room on li1 for the CI2 contact
    rects.append(Rect("LI", x_clkb_p - 0.085, y_pfet, x_clkb_p + 0.085, y_nfet))
    rects.append(Rect("LI", min(x_clkb_p, x_clkb_n) - 0.085, y_nfet - 0.085, max(x_clkb_p, x_clkb_n) + 0.085, y_nfet + 0.085))
    y_clkp_stub = y_pfet - 0.21
    rects += mcon(x_clkp_n, y_nfet)
    rects.append(Rect("MET1", x_clkp_p - 0.145, y_clkp_stub, x_clkp_p + 0.145, y_nfet + 0.115))
    rects.append(Rect("MET1", min(x_clkp_p, x_clkp_n) - 0.145, y_nfet - 0.115, max(x_clkp_p, x_clkp_n) + 0.145, y_nfet + 0.115))

    # supplies: VPWR down to the rail, VGND up to the top rail
    y_top_rail = nfet.diff[3] + 0.25
    rects.append(Rect("LI", x_power - 0.085, y_rail + RAIL / 2 - 0.085, x_power + 0.085, y_pfet))
    rects += mcon(x_power, y_rail + RAIL / 2)
    rects.append(Rect("LI", x_ground - 0.085, y_nfet, x_ground + 0.085, y_top_rail + RAIL / 2 + 0.085))
    rects += mcon(x_ground, y_top_rail + RAIL / 2)
    places = {"nwell_top": nwell_top, "top_rail": y_top_rail, "clkb": x_clkb_p, "clkp": x_clkp_p,
              "y_pfet": y_pfet, "y_nfet": y_nfet, "clk": (x_clk, y_contact), "pfet_x": (pfet.diff[0], pfet.diff[2]),
              "pfet_top": pfet_top}
    return rects, places


# ==============================================================================
# cell
# ==============================================================================
@cache
def build(stacked: bool) -> tuple[tuple[Rect, ...], tuple, float]:
    """Rectangles, pins and height of one variant."""
    master, column = _column(stacked, 0.0, lower_shared=False)
    slave_upright, _ = _column(stacked, SHIFT, lower_shared=True)
    slave = [rect.mirrored(AXIS) for rect in slave_upright]
    rects = master + slave
    passing, pull_up = column.passing, column.pull_up
    y_t2n, y_t1n = passing.gates
    y_t1p, y_t2p, _, _ = pull_up.gates

    # ---------------------------------------------------------------- nsdm joining each column's nfet strips
    footer = column.footer
    for dy, x in ((0.0, COLUMN), (SHIFT, WIDTH - COLUMN)):
        rects.append(Rect("NSDM", x - FOOTER / 2 - 0.125, footer.diff[1] - 0.125 + dy,
                          x + FOOTER / 2 + 0.125, passing.diff[3] + 0.125 + dy))

    # ---------------------------------------------------------------- clock stubs
    # CLKP at each column's own contacts, CLKB on the centre line of the shared lines
    stubs = [(PASS_GATE, y_t2n, CLKP_X), (PASS_GATE, y_t1p, CLKP_X),
             (WIDTH - PASS_GATE, y_t1n + SHIFT, CLKP_X), (WIDTH - PASS_GATE, y_t2p + SHIFT, CLKP_X),
             (AXIS, y_t1n, CLKB_X), (AXIS, y_t2p, CLKB_X)]
    for x_gate, y in ((AXIS, y_t1n), (AXIS, y_t2p)):
        rects += poly_contact(x_gate, y, li_vertical=False, pad_vertical=False)
        rects += mcon(x_gate, y)
    for x_gate, y, x_clock in stubs:
        rects.append(Rect("MET1", min(x_gate, x_clock) - 0.16, y - 0.13, max(x_gate, x_clock) + 0.16, y + 0.13))
        rects += via1(x_clock, y)

    # npc over the pass-gate and spine contacts of both columns, merged (npc.2)
    footer_gates = column.footer.gates
    npc_low = (footer_gates[-1] + footer_gates[-2]) / 2 - 0.25 if stacked else footer_gates[-1] - 0.25
    rects.append(Rect("NPC", SPINE_M2 - 0.185, npc_low, WIDTH - SPINE_M2 + 0.185, pull_up.gates[2] + SHIFT + 0.25))

    # ---------------------------------------------------------------- rails and the clock row
    rects.append(Rect("MET1", 0.0, 0.0, WIDTH, RAIL))
    y_rail = pull_up.diff[3] + SHIFT + 0.15
    clock, places = _clock_row(stacked, y_rail)
    rects += clock
    # The stacked register's supply rail is its column's VL, so it stops m1.2 / 2 inside both
    # side edges, where the next column's VL rail would otherwise join it, and its mcons turn
    # their long pads along the rail's height.
    inset = rule("m1.2") / 2 if stacked else 0.0
    supply_rail = Rect("MET1", inset, y_rail, WIDTH - inset, y_rail + RAIL)
    rects.append(supply_rail)
    y_power = pull_up.contacts[3]
    for x, dy in ((EDGE_LI, 0.0), (WIDTH - EDGE_LI, SHIFT)):
        rects.append(Rect("LI", x - 0.085, y_power + dy - 0.085, x + 0.085, y_rail + RAIL / 2 + 0.085))
        rects += mcon(x, y_rail + RAIL / 2, met1_vertical=stacked)
    y_top = places["top_rail"]
    height = y_top + RAIL
    rects.append(Rect("MET1", 0.0, y_top, WIDTH, height))

    # clock lines from the lowest stub up to the clock outputs, which meet them on
    # met1 in the pfet row at two heights
    y_low = min(y for _, y, _ in stubs) - 0.16
    for x_clock, x_out, dy in ((CLKP_X, places["clkp"], -0.21), (CLKB_X, places["clkb"], -0.21)):
        y = places["y_pfet"] + dy
        rects.append(Rect("MET2", x_clock - CLOCK_WIDTH / 2, y_low, x_clock + CLOCK_WIDTH / 2, y + 0.16))
        rects += mcon(x_out, y) + via1(x_clock, y)
        rects.append(Rect("MET1", min(x_out, x_clock) - 0.16, y - 0.13, max(x_out, x_clock) + 0.16, y + 0.13))

    # ---------------------------------------------------------------- M2 from the master to the slave's pass gate
    y_cross = pull_up.gates[0] - 0.39          # m1.2 below the lowest pfet CLKP stub
    rects += mcon(SPINE_M2, y_cross) + mcon(WIDTH - COLUMN, y_cross)
    rects.append(Rect("MET1", SPINE_M2 - 0.145, y_cross - LINE / 2, WIDTH - COLUMN + 0.145, y_cross + LINE / 2))

    # ---------------------------------------------------------------- VGND rails joined on met2 at the side
    x_ground = 0.23
    y_low_via, y_high_via = GROUND_VIA, height - GROUND_VIA
    for y in (y_low_via, y_high_via):
        rects += via1(x_ground, y, met1_vertical=False)
    rects.append(Rect("MET2", x_ground - 0.13, y_low_via - 0.16, x_ground + 0.13, y_high_via + 0.16))

    # ---------------------------------------------------------------- wells, threshold, taps
    nwell_low = passing.diff[3] + SHIFT + rule("difftap.9")
    rects.append(Rect("NWELL", 0.0, nwell_low, WIDTH, places["nwell_top"]))
    # hvtp encloses every pfet gate by hvtp.3: over the latches' vertical strips, and over the
    # clock row's horizontal strip, whose gates run across its whole height, so that its hvtp
    # reaches the n-well's top (difftap.8 above the strip, of the same 0.18 um)
    enclosure = rule("hvtp.3")
    rects.append(Rect("HVTP", COLUMN - PFET_W / 2 - enclosure, pull_up.diff[1] - enclosure,
                      WIDTH - COLUMN + PFET_W / 2 + enclosure, y_rail + 0.05))
    rects.append(Rect("HVTP", places["pfet_x"][0] - enclosure, y_rail, places["pfet_x"][1] + enclosure,
                      places["pfet_top"] + enclosure))
    y_ntap = places["y_pfet"]
    rects += tap("ntap", 0.30, y_ntap - 0.15, 1.05, y_ntap + 0.15)
    rects += mcon(0.675, y_ntap)
    rects += tap("ptap", AXIS - 0.375, 0.13, AXIS + 0.375, 0.43)
    rects.append(Rect("LI", AXIS - 0.375, RAIL / 2 - 0.085, AXIS + 0.375, 0.365))
    rects += mcon(AXIS, RAIL / 2)

    # ---------------------------------------------------------------- pins
    y_d = (passing.diff[3] + pull_up.diff[1]) / 2
    rects += mcon(COLUMN, y_d)
    y_q = column.footer.contacts[1] + SHIFT
    rects += mcon(WIDTH - SPINE_M2, y_q)
    x_clk, y_clk = places["clk"]
    # pin pads of 0.29 by 0.30 um keep the least met1 area (m1.6)
    pins = [
        ("CLK",  "MET1", box("MET1", x_clk, y_clk, 0.29, 0.30)),
        ("D",    "MET1", box("MET1", COLUMN, y_d, 0.29, 0.30)),
        ("Q",    "MET1", box("MET1", WIDTH - SPINE_M2, y_q, 0.29, 0.30)),
        ("VPWR", "MET1", supply_rail),
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
        ("VPB",  "MET1", box("MET1", 0.675, y_ntap, 0.29, 0.30)),
    ]
    rects += [rect for _, _, rect in pins]
    return tuple(rects), tuple(pins), height


def cell_name(stacked: bool) -> str:
    return NAMES[stacked]

# ==============================================================================
# addr.py : address input latch, ovoid_addr
# ==============================================================================
"""Layout of the address input latch on the strip's width.

The cell is drawn as a standard cell, with an nfet row over the VGND rail
and a pfet row under the VPWR rail, crossed by vertical gates. From the
left stand the AF driver with the storage inverter, which share the X
gates, the AT driver with the feedback inverter, which share the XB gates,
the CLK gate contact under the CLK stub, the CLK half of the transmission
gates, the clock inverter, the CLKB half and the two taps. Each driver pfet
is drawn as two fingers of half its width, so that both rows stay one least
width tall.

The transmission gates are split by their gate, not by their function, so
that CLK reaches its two gates and CLKB its one through poly and li1 alone:
left of the clock inverter the input nfet (A, X) stands under the feedback
pfet (XK, X), right of it the feedback nfet (XK, X) under the input pfet
(A, X). Both halves keep X in one column, and A and XK each join a corner
of one half to the opposite corner of the other.

Three met1 rows run between the rails. Over tracks 0 to 11 the lowest holds
the AT stub and the highest the AF stub, and X comes to its gates in the
middle one; it steps up to the highest row beyond the stubs. Right of the
stubs the lowest row carries the CLK stub and XK, the middle one A.
"""

from __future__ import annotations

from functools import cache

from ovoid_seed.leaves.strip import CLOCK_TRACK, RAIL, STRAP, TRACK, WIDTH, track
from ovoid_seed.pdk.devices import (END_SD, LICON, DeviceError, check_width, li_along, li_up, mcon, mos_strip,
                                    poly_contact, poly_up, tap)
from ovoid_seed.pdk.geometry import Rect, box
from ovoid_seed.pdk.rules import ADDR_SIZES, MIN_WIDTH, NFET, PFET, rule

NAME    = "ovoid_addr"
PORTS   = ("CLK", "A", "AT", "AF", "VPWR", "VGND")
FINGERS = 2                          # driver pfets

# ------------------------------------------------------------------ frame
HEIGHT    = round(6 * TRACK, 6)      # 2.04, six met1 tracks; five cannot hold both rows with difftap.9 between them
EDGE      = 0.30                     # side edges, clear of all but the rails, the stubs and the nwell band
LENGTH    = rule("poly.1a")          # every gate; the columns are spaced for it
HALF_GATE = LENGTH / 2
ROW       = MIN_WIDTH.value          # 0.42, height of the nfet row and of the pfet row
LI_HALF   = rule("li.1") / 2
CAP       = rule("poly.8")
GROW      = rule("nsdm.5a")
PAD       = rule("via.1a") + 2 * rule("via.4a")                 # 0.26, met1 rows, as tall as a via1's pad
VIA_PAD   = rule("via.1a") / 2 + rule("via.5a")                 # half the long side of a via1's met1 pad
MCON_PAD  = rule("ct.1") / 2 + rule("m1.5")                     # half the long side of an mcon's met1 pad
GATE_PAD  = LICON / 2 + rule("licon.8a")                        # half the long side of a gate contact's poly
GATE_SIDE = LICON / 2 + rule("licon.8")                         # half the short side
GATE_LI   = LICON / 2 + rule("li.5") + 0.005                    # half the long side of its li1 pad, as poly_contact draws it
HALF      = LICON / 2 + rule("licon.11") + HALF_GATE            # 0.215, contact to gate
PITCH     = 2 * HALF                                            # 0.43, contact to contact across a gate
TAP       = 0.30                     # tap height, licon.5a around the licon row

# ------------------------------------------------------------------ device rows
# A copy turned over either rail faces this one's end caps across the edge,
# so they keep poly.2 between them; its rail mcons keep ct.2.
Y_N       = rule("poly.2") / 2 + CAP                            # 0.235, bottom of every nfet
Y_P       = HEIGHT - Y_N - ROW                                  # 1.385, bottom of every pfet
Y_NC      = Y_N + ROW / 2                                       # nfet contacts
Y_PC      = Y_P + ROW / 2                                       # pfet contacts
LOW_MCON  = rule("ct.2") / 2 + rule("ct.1") / 2                 # 0.18
HIGH_MCON = HEIGHT - LOW_MCON

# ------------------------------------------------------------------ met1 rows, bottom to top
# L takes mcons on the nfet contacts, M on the gate contacts and H on the pfet contacts.
Y_L = RAIL + rule("m1.2") + PAD / 2                             # 0.57
Y_M = Y_L + PAD + rule("m1.2")                                  # 0.97, also every gate contact
Y_H = Y_M + PAD + rule("m1.2")                                  # 1.37

# ------------------------------------------------------------------ x of the blocks and columns
STUB  = (track(0) - VIA_PAD, track(11) + VIA_PAD)               # AT and AF stubs hold a via1 pad on tracks 0 to 11
X_Q   = EDGE + rule("hvtp.3") + END_SD                          # AF driver and storage inverter, hvtp at EDGE
X_P   = X_Q + 3 * PITCH + 2 * END_SD + rule("difftap.3")        # AT driver and feedback inverter
X_JOG = STUB[1] + rule("m1.2") + PAD / 2                        # X steps from row M to row H, m1.2 past the AF stub
X_CLK = track(CLOCK_TRACK)                                      # CLK gate contact, under the CLK stub
X_K   = X_CLK + VIA_PAD + rule("m1.2") + MCON_PAD               # XK down from the pfet row, its mcon m1.2 past the CLK stub
X_1   = X_K + PITCH                                             # CLK half, nfet A, X under pfet XK, X
X_I   = X_1 + PITCH + 2 * END_SD + rule("difftap.3")            # clock inverter
X_B   = X_I + HALF + HALF_GATE + rule("poly.2") + GATE_SIDE     # CLKB gate contact, poly.2 from the CLK gate
X_2   = max(X_I + PITCH + 2 * END_SD + rule("difftap.3"),       # CLKB half, nfet XK, X under pfet A, X
            X_B + 2 * LI_HALF + rule("li.3"))
X_A   = track(20) + STRAP / 2 + rule("m2.2") + VIA_PAD          # 9.86, A pad, its via m2.2 clear of the line on track 20
TAP_X = (10.60, 11.20)               # both taps, right of the CLKB half


def widths() -> dict[str, float]:
    """Drawn width of each device from ADDR_SIZES.

    Both rows are one least width tall, so the latch devices and the driver
    nfets must be that wide and the driver pfets twice that, as two fingers.
    A size the rows cannot hold, or a length other than the one the columns
    are spaced for, is refused.
    """
    drawn = {}
    for group, (nfet, pfet, length, _) in ADDR_SIZES.items():
        if abs(length - LENGTH) > 1e-9:
            raise DeviceError(f"{group} length {length:.3f} um: the cell's gate columns are spaced for "
                              f"{LENGTH:.2f} um gates")
        fingers = FINGERS if group == "driver" else 1
        for kind, value, count in (("nfet", nfet, 1), ("pfet", pfet, fingers)):
            width = check_width(value / count, f"{group} {kind}")
            if abs(width - ROW) > 1e-9:
                raise DeviceError(f"{group} {kind} width {value:.3f} um: the cell's rows hold "
                                  f"{count} x {ROW:.2f} um")
            drawn[f"{group} {kind}"] = width
    return drawn


# ==============================================================================
# shapes
# ==============================================================================
def _poly_along(y: float, x0: float, x1: float, half: float = HALF_GATE) -> Rect:
    return Rect("POLY", min(x0, x1), y - half, max(x0, x1), y + half)


def _met1_along(y: float, x0: float, x1: float) -> Rect:
    return Rect("MET1", min(x0, x1), y - PAD / 2, max(x0, x1), y + PAD / 2)


def _to_vgnd(x: float) -> list[Rect]:
    return [li_up(x, LOW_MCON - LI_HALF, Y_NC)] + mcon(x, LOW_MCON)


def _to_vpwr(x: float) -> list[Rect]:
    return [li_up(x, Y_PC, HIGH_MCON + LI_HALF)] + mcon(x, HIGH_MCON)


def _gate_pair(x: float, gate_contact: float) -> tuple[list[Rect], list[float], tuple[float, float]]:
    """A line driver and an inverter on one gate net, the gate contact at gate_contact.

    The pfets run VPWR, OUT, VPWR, INV over the nfets OUT, VGND, INV: the
    driver's two pfet fingers and its nfet, then the inverter. The first
    finger's gate crosses the pfet row only and joins the others through a
    bar in the contact row, as tall as the contact's poly pad so that no
    notch is left beside the pad. Returns the shapes, the OUT and INV
    columns and the x span of the pfets.
    """
    p = mos_strip(PFET, Y_PC, x - END_SD, ROW, list("cgcgcgc"), LENGTH, vertical=False)
    n = mos_strip(NFET, Y_NC, x + PITCH - END_SD, ROW, list("cgcgc"), LENGTH, vertical=False)
    rects = p.rects + n.rects
    first, second, third = p.gates
    rects.append(poly_up(first, Y_M, Y_P))
    rects += [poly_up(gate, Y_N + ROW, Y_P) for gate in (second, third)]
    rects.append(_poly_along(Y_M, min(first - HALF_GATE, gate_contact - GATE_SIDE),
                             max(third + HALF_GATE, gate_contact + GATE_SIDE), GATE_PAD))
    rects += poly_contact(gate_contact, Y_M)

    vpwr_1, output, vpwr_2, inverter = p.contacts
    rects += _to_vpwr(vpwr_1) + _to_vpwr(vpwr_2) + _to_vgnd(n.contacts[1])
    rects += [li_up(column, Y_NC, Y_PC) for column in (output, inverter)]
    return rects, [output, inverter], (p.diff[0], p.diff[2])


def _pair(x: float) -> tuple:
    """An nfet and a pfet of least width on one gate column, contacts at x and x + PITCH."""
    n = mos_strip(NFET, Y_NC, x - END_SD, ROW, list("cgc"), LENGTH, vertical=False)
    p = mos_strip(PFET, Y_PC, x - END_SD, ROW, list("cgc"), LENGTH, vertical=False)
    return n, p, n.rects + p.rects + [poly_up(n.gates[0], Y_N + ROW, Y_P)]


# ==============================================================================
# cell
# ==============================================================================
@cache
def build() -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of the cell."""
    widths()
    rects: list[Rect] = []

    # ---------------------------------------------------------------- AF driver and storage inverter, gates X
    x_gate_q = X_Q + 2 * PITCH
    shapes, (x_af, x_xb), span_q = _gate_pair(X_Q, x_gate_q)
    rects += shapes

    # ---------------------------------------------------------------- AT driver and feedback inverter, gates XB
    # The gate contact stands under the first pfet contact, where XB comes in on
    # li1 from the storage inverter's drain.
    shapes, (x_at, x_xk), _ = _gate_pair(X_P, X_P)
    rects += shapes
    rects.append(li_along(Y_M, x_xb, X_P))

    # ---------------------------------------------------------------- AT and AF stubs
    rects += mcon(x_at, Y_L) + mcon(x_af, Y_H)
    at_stub = _met1_along(Y_L, *STUB)
    af_stub = _met1_along(Y_H, *STUB)

    # ---------------------------------------------------------------- transmission gates and clock inverter
    # CLK half: input nfet A, X under feedback pfet XK, X. CLKB half: feedback nfet XK, X
    # under input pfet A, X.
    _, _, shapes = _pair(X_1)
    rects += shapes
    clock_n, _, shapes = _pair(X_I)
    rects += shapes
    half_2_n, half_2_p, shapes = _pair(X_2)
    rects += shapes
    x_x1, x_clkb, x_x2 = X_1 + PITCH, X_I + PITCH, X_2 + PITCH
    rects += _to_vgnd(X_I) + _to_vpwr(X_I)
    rects += [li_up(x, Y_NC, Y_PC) for x in (x_x1, x_clkb, x_x2)]

    # ---------------------------------------------------------------- CLK, one poly bar from its contact through both gates
    rects.append(_poly_along(Y_M, X_CLK, clock_n.gates[0] + HALF_GATE))
    rects += poly_contact(X_CLK, Y_M)
    rects.append(li_up(X_CLK, Y_L - LI_HALF, Y_M))
    rects += mcon(X_CLK, Y_L)
    clk = box("MET1", X_CLK, Y_L, 2 * VIA_PAD, PAD)

    # ---------------------------------------------------------------- CLKB, li1 from the inverter to its gate contact
    rects.append(_poly_along(Y_M, X_B, half_2_n.gates[0] + HALF_GATE))
    rects += poly_contact(X_B, Y_M)
    # as tall as the contact's li1 pad, which would leave a notch under li.3 beside the CLKB column
    rects.append(Rect("LI", x_clkb - LI_HALF, Y_M - GATE_LI, X_B + LI_HALF, Y_M + GATE_LI))

    # ---------------------------------------------------------------- X, row M from the X gates, row H past the stubs
    rects += mcon(x_gate_q, Y_M) + mcon(x_x1, Y_H) + mcon(x_x2, Y_H)
    rects.append(_met1_along(Y_M, x_gate_q - MCON_PAD, X_JOG + PAD / 2))
    rects.append(Rect("MET1", X_JOG - PAD / 2, Y_M - PAD / 2, X_JOG + PAD / 2, Y_H + PAD / 2))
    rects.append(_met1_along(Y_H, X_JOG - PAD / 2, x_x2 + MCON_PAD))

    # ---------------------------------------------------------------- XK, li1 along the pfet row, row L to the feedback nfet
    rects.append(li_along(Y_PC, x_xk, X_1))
    rects.append(li_up(X_K, Y_L - LI_HALF, Y_PC))
    rects.append(li_up(X_2, Y_NC, Y_L + LI_HALF))
    rects += mcon(X_K, Y_L) + mcon(X_2, Y_L)
    rects.append(_met1_along(Y_L, X_K - MCON_PAD, X_2 + MCON_PAD))

    # ---------------------------------------------------------------- A, row M from the input nfet and pfet to the pad
    rects.append(li_up(X_1, Y_NC, Y_M + LI_HALF))
    rects.append(li_up(X_2, Y_M - LI_HALF, Y_PC))
    rects += mcon(X_1, Y_M) + mcon(X_2, Y_M)
    rects.append(_met1_along(Y_M, X_1 - MCON_PAD, X_A + VIA_PAD))
    a_pad = box("MET1", X_A, Y_M, 2 * VIA_PAD, PAD)

    # ---------------------------------------------------------------- taps
    ptap = (TAP_X[0], Y_N, TAP_X[1], Y_N + TAP)
    ntap = (TAP_X[0], HEIGHT - Y_N - TAP, TAP_X[1], HEIGHT - Y_N)
    x_tap = (TAP_X[0] + TAP_X[1]) / 2
    rects += tap("ptap", *ptap) + tap("ntap", *ntap)
    rects.append(li_up(x_tap, LOW_MCON - LI_HALF, (ptap[1] + ptap[3]) / 2))
    rects.append(li_up(x_tap, (ntap[1] + ntap[3]) / 2, HIGH_MCON + LI_HALF))
    rects += mcon(x_tap, LOW_MCON) + mcon(x_tap, HIGH_MCON)

    # ---------------------------------------------------------------- wells and implants
    # One band of nsdm under the nfets and one of psdm and hvtp over the pfets, carried
    # to the rail edges, where a copy turned over meets them.
    n0, n1 = X_Q + PITCH - END_SD, half_2_n.diff[2]
    p0, p1 = span_q[0], half_2_p.diff[2]
    rects.append(Rect("NSDM", n0 - GROW, 0.0, n1 + GROW, Y_N + ROW + GROW))
    rects.append(Rect("PSDM", p0 - GROW, Y_P - GROW, p1 + GROW, HEIGHT))
    rects.append(Rect("HVTP", p0 - rule("hvtp.3"), Y_P - rule("hvtp.3"), p1 + rule("hvtp.3"), HEIGHT))
    rects.append(Rect("PSDM", TAP_X[0] - GROW, 0.0, TAP_X[1] + GROW, ptap[3] + GROW))
    rects.append(Rect("NSDM", TAP_X[0] - GROW, ntap[1] - GROW, TAP_X[1] + GROW, HEIGHT))
    rects.append(Rect("NWELL", 0.0, min(HEIGHT - rule("nwell.1"), Y_P - rule("difftap.8")), WIDTH, HEIGHT))
    rects.append(Rect("BOUNDARY", 0.0, 0.0, WIDTH, HEIGHT))

    # ---------------------------------------------------------------- pins
    pins = (
        ("CLK",  "MET1", clk),
        ("A",    "MET1", a_pad),
        ("AT",   "MET1", at_stub),
        ("AF",   "MET1", af_stub),
        ("VPWR", "MET1", Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
    )
    rects += [rect for _, _, rect in pins]
    return tuple(rects), pins

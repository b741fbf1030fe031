# ==============================================================================
# dec.py : decoder row slice, ovoid_dec
# ==============================================================================
"""Layout of the decoder row slice on the strip's width and the row pitch.

The slice is drawn as a standard cell, with an nfet row over the VGND rail
and a pfet row under the VPWR rail, crossed by vertical gates whose
contacts lie in the band between the rows. From the left stand the two
NAND3 gates of the select inputs in one strip, which share their VGND and
VPWR contacts, and the NOR gate that forms SEL. Three pfet chains follow,
each one diffusion of 0.84 um fingers that ends in a narrower device on a
shared contact: the NAND gate of SEL and RE with the four fingers of the
RWL inverter and the EV inverter, the four EVB fingers of the EQ gate with
its EQB pfet, and the two EV fingers of the EQB gate with its EQ pfet. The
nfets stand under the gates they share an input with. The substrate tap
and the well tap stand at the right end. A gate's output joins its nfet
and pfet drains by an li1 column, either on a contact that both rows share
or beside a strip's end contact, where the gate contact next to it keeps
li.3.

The select inputs, RE and EV arrive as met1 stubs over the strip's met2
tracks, each on its own lane of the band, and reach their gates through a
contact on that lane. Gate contacts on neighbouring columns lie two lanes
apart. NA runs to the NOR gate on met1 over the pfet row, the two RWL
drains of the inverter's pfets join on met1 over that row, and every other
internal net runs on li1 in the band or on a poly bar. The row lines leave
at the right edge on the bit cell's heights: RWL and EQ over the nfet row,
EQB over the pfet row. EQ reaches the EQB gate from its line beyond the
last strip, and EQB the EQ gate along the band.
"""

from __future__ import annotations

from collections.abc import Callable
from functools import cache

from ovoid_seed.leaves.bit_frame import LINE, TAP_Y, Y_EQ, Y_EQB, Y_RAIL_CONTACT, Y_RWL
from ovoid_seed.leaves.strip import EV_TRACK, RAIL, RE_TRACK, WIDTH, track
from ovoid_seed.pdk.devices import (CONTACT_SD, END_SD, LICON, DeviceError, Strip, check_width, li_along, li_up, mcon,
                                    mos_strip, poly_contact, poly_up, tap)
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.rules import DEC_SIZES, GRID, MIN_WIDTH, NFET, PFET, ROW_PITCH, rule

NAME    = "ovoid_dec"
PORTS   = ("S0", "S1", "S2", "S3", "S4", "S5", "RE", "EV", "RWL", "EQ", "EQB", "VPWR", "VGND")
HEIGHT  = ROW_PITCH.value            # 5.10
FINGERS = {"word": (2, 4), "eq": (1, 4), "eqb": (1, 2)}    # nfet and pfet fingers; every other group has one

# ------------------------------------------------------------------ shapes
LENGTH     = rule("poly.1a")         # every gate; the columns are spaced for it
HALF_GATE  = LENGTH / 2
LI_HALF    = rule("li.1") / 2
CAP        = rule("poly.8")
GROW       = rule("nsdm.5a")
GAP        = rule("difftap.3")
TO_CONTACT = CONTACT_SD + HALF_GATE                        # 0.215, gate to contact centre
PITCH      = 2 * TO_CONTACT                                # 0.43, gate to gate across a contact
PAD_LONG   = LICON / 2 + rule("licon.8a")                  # half the long side of a gate contact's poly
GATE_LI    = LICON / 2 + rule("li.5") + 0.005              # half the long side of a gate contact's li1
CONTACT_LI = LICON / 2 + rule("li.5")                      # half the li1 of a one-licon diffusion contact
MCON_PAD   = rule("ct.1") / 2 + rule("m1.5")               # half the long side of an mcon's met1 pad
STUB       = rule("via.1a") + 2 * rule("via.4a")           # 0.26, a via1's met1 pad across a stub
STUB_END   = rule("via.1a") / 2 + rule("via.5a")           # 0.16, a via1's met1 pad along a stub
LANE       = STUB + rule("m1.2")                           # 0.40, stub to stub
LI_STEP    = 2 * LI_HALF + rule("li.3")                    # 0.34, li1 column to li1 column
SIDE       = LI_STEP - TO_CONTACT                          # 0.125, output column beside an end contact
PAD_STEP   = 2 * PAD_LONG + rule("poly.2")                 # 0.54, gate contacts on neighbouring columns
TAP_LENGTH = LICON + 2 * rule("licon.7")                   # 0.41, one licon
STEP       = END_SD + rule("poly.4") + HALF_GATE           # 0.295, shared contact to a narrower strip's gate

# ------------------------------------------------------------------ frame
# The n-well meets the bit cell's band at the right edge and keeps half of nwell.2a
# from the left edge, behind which the supply slice keeps its own well as far back.
WELL_Y    = 3.44                     # bottom of ovoid_bit_gdi's n-well at its side edges
WELL_KEEP = 0.64                     # half of nwell.2a, up to the 10 nm step
ROW_EDGE  = 0.40                     # nfet row over the VGND edge, pfet row under VPWR; seven lanes between
Y_N       = ROW_EDGE                 # bottom of every nfet
TOP_P     = HEIGHT - ROW_EDGE        # top of every pfet
LOW_MCON  = Y_RAIL_CONTACT["ptap"]   # rail contacts as the bit cell's, ct.2 across a shared rail
HIGH_MCON = Y_RAIL_CONTACT["ntap"]
DEVICE_MOST = 0.84                   # widest nfet or pfet finger the band's contacts leave room for

# ------------------------------------------------------------------ lanes of the band
# The lowest lane keeps li.3 between its contact's li1 and the select nfets'
# contacts, and each further lane lies one stub and m1.2 higher.
LANE_0 = round(Y_N + MIN_WIDTH.value / 2 + CONTACT_LI + rule("li.3") + GATE_LI, 6)     # 1.115
LANES  = tuple(round(LANE_0 + k * LANE, 6) for k in range(7))
SELECT_LANES = {"S0": LANES[0], "S5": LANES[1], "S1": LANES[2], "S4": LANES[3], "S2": LANES[4], "S3": LANES[5]}
Y_RE = round(LANES[3] + LANE / 2, 6)        # one lane under EV, since both stubs cross track 13's pad
Y_EV = round(LANES[4] + LANE / 2, 6)        # between the S2 and S3 lanes, which end left of the EV stub
Y_NA = round(TOP_P - MIN_WIDTH.value / 2, 6)  # NA on met1 over the select pfets' contacts

# li1 and poly in the band, at the height of the gate contact they lead to
Y_NB_IN  = LANES[2]
Y_NA_IN  = LANES[4]
Y_SEL_IN = LANES[5]                          # PAD_STEP over RE and WB, under the WB bar
Y_WB_IN  = LANES[2]
Y_EVB_IN = LANES[2]
Y_EQB_IN = LANES[2]
Y_EQ_IN  = LANES[2]

# ------------------------------------------------------------------ x, from the left
SELECT_ITEMS = "cgcgcgcgcgcgc"              # NA . . VGND . . NB, the series nodes without contacts
X_SELECT   = round(WELL_KEEP + rule("difftap.8"), 6)                 # select strip, in the n-well's left end
_SELECT_END = X_SELECT + 2 * END_SD + 6 * PITCH
X_NB       = round(_SELECT_END - END_SD + SIDE, 6)                   # NB column beside the strip's end
X_NA       = round(X_NB + LI_STEP, 6)                                # NA down from its met1 to the NOR gate
X_NOR      = round(X_NA + LI_STEP - END_SD, 6)                       # NOR strip, li.3 right of NA
X_PHASE    = round(X_NOR + 2 * END_SD + 2 * PITCH + GAP, 6)          # NAND of SEL and RE, RWL and EV inverters
_PHASE_END = X_PHASE + 2 * END_SD + 6 * PITCH + STEP + TO_CONTACT
X_EQ       = round(_PHASE_END + GAP, 6)                              # EQ gate
_EQ_END    = X_EQ + 2 * END_SD + 4 * PITCH + STEP + TO_CONTACT
X_EQB      = round(_EQ_END + GAP, 6)                                 # EQB gate
_EQB_END   = X_EQB + 2 * END_SD + 2 * PITCH + STEP + TO_CONTACT
X_FEED     = round(_EQB_END - END_SD + LI_STEP, 6)                   # EQ up from its line to the EQB gate
TAP_X      = (round(_EQB_END + GAP, 6), round(_EQB_END + GAP + TAP_LENGTH, 6))           # both taps
NPC_STEP   = round(X_PHASE - GAP / 2, 6)                             # npc band steps at the chains


def widths() -> dict[str, float]:
    """Drawn finger width of each device slot from DEC_SIZES.

    A device of several fingers is given as its total width. The holding
    pfets of the EQ and EQB gates are at least size, as DEC_SIZES gives. A
    width the drawing cannot hold, or a length other than the one the
    columns are spaced for, is refused.
    """
    for group, (_, _, length, _) in DEC_SIZES.items():
        if abs(length - LENGTH) > 1e-9:
            raise DeviceError(f"{group} length {length:.3f} um: the slice's gate columns are spaced for "
                              f"{LENGTH:.2f} um gates")
    drawn = {}
    for group in ("select", "phase", "word", "eval", "eq", "eqb"):
        nfet, pfet, _, _ = DEC_SIZES[group]
        for device, total, fingers in zip(("nfet", "pfet"), (nfet, pfet), FINGERS.get(group, (1, 1))):
            slot = f"{group} {device}"
            drawn[slot] = check_width(total / fingers, slot + (" finger" if fingers > 1 else ""))
    drawn["hold pfet"] = MIN_WIDTH.value
    for slot, width in drawn.items():
        # a strip is centred on its width, so an odd number of grid steps puts its contacts off the grid
        if round(width / GRID) % 2:
            raise DeviceError(f"{slot} width {width:.3f} um is not a whole number of 10 nm")
        if width > DEVICE_MOST + 1e-9:
            raise DeviceError(f"{slot} width {width:.3f} um does not fit the slice, which holds fingers of up to "
                              f"{DEVICE_MOST:.2f} um")
    if drawn["select nfet"] != MIN_WIDTH.value or drawn["select pfet"] != MIN_WIDTH.value:
        raise DeviceError("the select gates must be at least size, so that their six stub lanes fit the band")
    if drawn["phase pfet"] != drawn["word pfet"]:
        raise DeviceError("the phase pfets and the RWL inverter's pfet fingers share one diffusion, so they "
                          "must be of one width")
    # A chain narrows on its last shared contact, never widens.
    for narrow, wide in (("eval nfet", "word nfet"), ("eval pfet", "word pfet"), ("hold pfet", "eq pfet"),
                         ("hold pfet", "eqb pfet")):
        if drawn[narrow] > drawn[wide] + 1e-9:
            raise DeviceError(f"{narrow} width {drawn[narrow]:.3f} um is wider than the {wide} "
                              f"({drawn[wide]:.3f} um) whose contact it shares")
    return drawn


# ==============================================================================
# shapes
# ==============================================================================
def _met1_along(y: float, x0: float, x1: float) -> Rect:
    return Rect("MET1", min(x0, x1), y - LINE / 2, max(x0, x1), y + LINE / 2)


def _drop(rects: list[Rect], *xs: float) -> list[Rect]:
    """The rectangles of a horizontal strip without the licons and li1 of its contacts at xs."""
    return [r for r in rects if not (r.layer in ("LICON", "LI") and any(r.x0 < x < r.x1 for x in xs))]


def _nfet(start: float, width: float, items: str, spread: float = 0.0) -> Strip:
    return mos_strip(NFET, Y_N + width / 2, start, width, list(items), LENGTH, vertical=False, spread=spread)


def _pfet(start: float, width: float, items: str) -> Strip:
    return mos_strip(PFET, TOP_P - width / 2, start, width, list(items), LENGTH, vertical=False)


def _narrower(make: Callable[[float, float, str], Strip], shared: float, width: float,
              items: str) -> tuple[Strip, list[Rect]]:
    """A strip that goes on from a wider one's end contact at shared, and its rectangles.

    Its first gate keeps poly.4 from the wider diffusion's end, so its own
    first contact is moved off the shared one and left out.
    """
    strip = make(round(shared + STEP - TO_CONTACT - END_SD, 6), width, items)
    return strip, _drop(strip.rects, strip.contacts[0])


def _li_top(strip: Strip) -> float:
    return max(r.y1 for r in strip.rects if r.layer == "LI")


def _li_bottom(strip: Strip) -> float:
    return min(r.y0 for r in strip.rects if r.layer == "LI")


def _bar_under(strip: Strip) -> float:
    """Height of an li1 bar that joins contacts of a pfet strip from below."""
    return _li_bottom(strip) - rule("li.3") - LI_HALF


def _gate_input(x: float, y: float) -> list[Rect]:
    """A gate contact in the band with an mcon, for a net that arrives on met1."""
    return poly_contact(x, y) + mcon(x, y)


def _stub(x_gate: float, y: float, tracks: tuple[int, ...]) -> Rect:
    """A stub from the via pads of its tracks to its gate contact's mcon."""
    x0 = min(track(tracks[0]) - STUB_END, x_gate - MCON_PAD)
    x1 = max(track(tracks[-1]) + STUB_END, x_gate + MCON_PAD)
    return Rect("MET1", x0, y - STUB / 2, x1, y + STUB / 2)


@cache
def build() -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of the cell."""
    drawn = widths()
    rects: list[Rect] = []
    nfets: list[Strip] = []
    pfets: list[Strip] = []
    vgnd: list[tuple[float, Strip]] = []    # contacts tied down to the VGND rail
    vpwr: list[tuple[float, Strip]] = []    # contacts tied up to the VPWR rail
    stubs: dict[str, Rect] = {}

    def centre_n(width: float) -> float:
        return Y_N + width / 2

    def centre_p(width: float) -> float:
        return TOP_P - width / 2

    # ---------------------------------------------------------------- NAND3 gates of the select inputs
    # NA . S0 . S1 . S2 . VGND . S5 . S4 . S3 . NB over NA, VPWR and NB in turn
    select_n = _nfet(X_SELECT, drawn["select nfet"], SELECT_ITEMS)
    select_p = _pfet(X_SELECT, drawn["select pfet"], SELECT_ITEMS)
    c = select_n.contacts
    rects += _drop(select_n.rects, c[1], c[2], c[4], c[5]) + select_p.rects
    nfets.append(select_n)
    pfets.append(select_p)
    vgnd.append((c[3], select_n))
    vpwr += [(c[1], select_p), (c[3], select_p), (c[5], select_p)]
    y_select_n, y_select_p = centre_n(drawn["select nfet"]), centre_p(drawn["select pfet"])

    # NA, its nfet drain up the column beside the strip's start and its pfet drains on met1
    rects.append(li_up(c[0] - SIDE, y_select_n, y_select_p))
    for x in (c[0], c[2], X_NA):
        rects += mcon(x, Y_NA)
    rects.append(_met1_along(Y_NA, c[0] - MCON_PAD, X_NA + MCON_PAD))

    # NB, its nfet drain up the column beside the strip's end and its pfet drains by a bar
    bar_nb = _bar_under(select_p)
    rects.append(li_up(X_NB, y_select_n, y_select_p))
    rects.append(li_along(bar_nb, c[4], X_NB))
    rects.append(li_up(c[4], bar_nb, _li_bottom(select_p)))

    # select inputs
    g = select_n.gates
    for k, x in enumerate((g[0], g[1], g[2], g[5], g[4], g[3])):
        y = SELECT_LANES[f"S{k}"]
        rects += _gate_input(x, y)
        stubs[f"S{k}"] = _stub(x, y, (2 * k, 2 * k + 1))

    # ---------------------------------------------------------------- NOR gate, SEL
    # SEL . NA . VGND . NB . SEL over VPWR . NA . SM . NB . SEL
    nor_n = _nfet(X_NOR, drawn["select nfet"], "cgcgc")
    nor_p = _pfet(X_NOR, drawn["select pfet"], "cgcgc")
    rects += nor_n.rects + _drop(nor_p.rects, nor_p.contacts[1])
    nfets.append(nor_n)
    pfets.append(nor_p)
    x_sel_n, x_vgnd_nor, x_sel_end = nor_n.contacts
    x_na_gate, x_nb_gate = nor_n.gates
    vgnd.append((x_vgnd_nor, nor_n))
    vpwr.append((nor_p.contacts[0], nor_p))
    x_sel = x_sel_end + SIDE
    bar_sel = _li_top(nor_n) + rule("li.3") + LI_HALF
    rects.append(li_up(x_sel, y_select_n, y_select_p))
    rects.append(li_along(bar_sel, x_sel_n, x_sel))
    rects.append(li_up(x_sel_n, _li_top(nor_n), bar_sel))

    # NA down from its met1 and NB across from its column
    rects.append(li_up(X_NA, Y_NA_IN, Y_NA + LICON / 2))
    rects.append(li_along(Y_NA_IN, X_NA, x_na_gate))
    rects.append(li_along(Y_NB_IN, X_NB, x_nb_gate))
    rects += poly_contact(x_na_gate, Y_NA_IN) + poly_contact(x_nb_gate, Y_NB_IN)

    # ---------------------------------------------------------------- first chain, pfets
    # VPWR . RE . WB . SEL . VPWR, then WB on four fingers with RWL . VPWR . RWL . VPWR,
    # then EV . EVB at the EV inverter's width
    chain_p = _pfet(X_PHASE, drawn["phase pfet"], "cgcgcgcgcgcgc")
    eval_p, eval_p_rects = _narrower(_pfet, chain_p.contacts[6], drawn["eval pfet"], "cgc")
    rects += chain_p.rects + eval_p_rects
    pfets += [chain_p, eval_p]
    x_vpwr_1, x_wb_p, x_vpwr_2, x_rwl_1, x_vpwr_3, x_rwl_2, x_vpwr_4 = chain_p.contacts
    x_re_gate, x_sel_gate, x_wb_1, x_wb_2, x_wb_3, x_wb_4 = chain_p.gates
    (x_ev_gate,) = eval_p.gates
    x_evb_end = eval_p.contacts[1]
    vpwr += [(x, chain_p) for x in (x_vpwr_1, x_vpwr_2, x_vpwr_3, x_vpwr_4)]

    # ---------------------------------------------------------------- first chain, nfets
    # VGND . RE . WM . SEL . WB under the NAND, VGND . WB . RWL . WB . VGND under the
    # last two WB fingers, and on from that VGND the EV inverter's EV . EVB
    phase_n = _nfet(X_PHASE, drawn["phase nfet"], "cgcgc")
    word_n = _nfet(x_vpwr_3 - END_SD, drawn["word nfet"], "cgcgc")
    eval_n, eval_n_rects = _narrower(_nfet, x_vpwr_4, drawn["eval nfet"], "cgc")
    rects += _drop(phase_n.rects, phase_n.contacts[1]) + word_n.rects + eval_n_rects
    nfets += [phase_n, word_n, eval_n]
    x_wb_n = phase_n.contacts[2]
    vgnd += [(phase_n.contacts[0], phase_n), (word_n.contacts[0], word_n), (word_n.contacts[2], word_n)]

    # WB, its nfet drain up the column beside the NAND's end to a bar under the pfets
    x_wb = x_wb_n + SIDE
    bar_wb = _bar_under(chain_p)
    for y in (Y_RE, Y_SEL_IN):
        if y + GATE_LI + rule("li.3") > bar_wb - LI_HALF + 1e-9:
            raise DeviceError(f"a gate contact at {y:.3f} um comes within li.3 of the WB bar under the pfets")
    for lower, upper in ((Y_RE, Y_SEL_IN), (Y_WB_IN, Y_SEL_IN)):
        if upper - lower < PAD_STEP - 1e-9:
            raise DeviceError(f"gate contacts at {lower:.3f} and {upper:.3f} um on neighbouring columns come "
                              f"within poly.2")
    rects.append(li_up(x_wb, centre_n(drawn["phase nfet"]), bar_wb))
    rects.append(li_along(bar_wb, x_wb_p, x_wb))
    rects.append(li_up(x_wb_p, bar_wb, _li_bottom(chain_p)))

    # RE from its stub, SEL across from the NOR gate
    rects += _gate_input(x_re_gate, Y_RE)
    stubs["RE"] = _stub(x_re_gate, Y_RE, (RE_TRACK,))
    rects.append(li_along(Y_SEL_IN, x_sel, x_sel_gate))
    rects += poly_contact(x_sel_gate, Y_SEL_IN)

    # WB onto the first finger from its column, with a poly bar through all four; the
    # first two have no nfet, so their gates start at the bar
    rects += poly_contact(x_wb_1, Y_WB_IN)
    rects.append(Rect("POLY", x_wb_1 - HALF_GATE, Y_WB_IN - PAD_LONG, x_wb_4 + HALF_GATE, Y_WB_IN + PAD_LONG))

    # RWL, up the column the nfet and pfet share, with the other pfet drain joined on met1
    y_jump = centre_p(drawn["word pfet"])
    rects.append(li_up(x_rwl_2, centre_n(drawn["word nfet"]), centre_p(drawn["word pfet"])))
    rects += mcon(x_rwl_2, Y_RWL) + mcon(x_rwl_1, y_jump) + mcon(x_rwl_2, y_jump)
    rects.append(_met1_along(y_jump, x_rwl_1 - MCON_PAD, x_rwl_2 + MCON_PAD))
    rwl = _met1_along(Y_RWL, x_rwl_2 - MCON_PAD, WIDTH)

    # EV from its stub, EVB up the column beside the chain's end
    rects += _gate_input(x_ev_gate, Y_EV)
    x_evb = x_evb_end + SIDE
    rects.append(li_up(x_evb, centre_n(drawn["eval nfet"]), centre_p(drawn["eval pfet"])))

    # ---------------------------------------------------------------- EQ = NAND(EVB, EQB)
    # EQ . EVB . VPWR . EVB . EQ . EVB . VPWR . EVB . EQ and on at least size EQB . VPWR,
    # over EQ . EVB . QM . EQB . VGND under the last EVB finger and the EQB gate
    eq_p = _pfet(X_EQ, drawn["eq pfet"], "cgcgcgcgc")
    hold_p, hold_p_rects = _narrower(_pfet, eq_p.contacts[4], drawn["hold pfet"], "cgc")
    x_evb_1, _, _, x_evb_4 = eq_p.gates
    (x_eqb_gate,) = hold_p.gates
    eq_n = _nfet(eq_p.contacts[3] - END_SD, drawn["eq nfet"], "cgcgc", spread=round(x_eqb_gate - x_evb_4 - PITCH, 6))
    rects += eq_p.rects + hold_p_rects + _drop(eq_n.rects, eq_n.contacts[1])
    nfets.append(eq_n)
    pfets += [eq_p, hold_p]
    vpwr += [(eq_p.contacts[1], eq_p), (eq_p.contacts[3], eq_p), (hold_p.contacts[1], hold_p)]
    vgnd.append((eq_n.contacts[2], eq_n))

    # EQ, the pfet drains by a bar and down the middle one to the line, the nfet drain onto it
    bar_eq = _bar_under(eq_p)
    x_eq = eq_p.contacts[2]
    rects.append(li_along(bar_eq, eq_p.contacts[0], eq_p.contacts[4]))
    for x in eq_p.contacts[0::2]:
        rects.append(li_up(x, bar_eq, _li_bottom(eq_p)))
    rects.append(li_up(x_eq, Y_EQ - LICON / 2, bar_eq))
    rects.append(li_up(eq_n.contacts[0], centre_n(drawn["eq nfet"]), Y_EQ + LICON / 2))
    rects += mcon(x_eq, Y_EQ) + mcon(eq_n.contacts[0], Y_EQ)
    eq_line = _met1_along(Y_EQ, x_eq - MCON_PAD, WIDTH)

    # EVB across from the first chain onto the first finger, with a poly bar through all
    # four; the first three have no nfet, so their gates start at the bar
    rects.append(li_along(Y_EVB_IN, x_evb, x_evb_1))
    rects += poly_contact(x_evb_1, Y_EVB_IN)
    rects.append(Rect("POLY", x_evb_1 - HALF_GATE, Y_EVB_IN - PAD_LONG, x_evb_4 + HALF_GATE, Y_EVB_IN + PAD_LONG))

    # ---------------------------------------------------------------- EQB = NAND(EV, EQ)
    # VPWR . EV . EQB . EV . VPWR and on at least size EQ . EQB, over EQB . EV . BM . EQ . VGND
    # under the second EV finger and the EQ gate
    eqb_p = _pfet(X_EQB, drawn["eqb pfet"], "cgcgc")
    keep_p, keep_p_rects = _narrower(_pfet, eqb_p.contacts[2], drawn["hold pfet"], "cgc")
    x_ev_1, x_ev_2 = eqb_p.gates
    (x_eq_gate,) = keep_p.gates
    eqb_n = _nfet(eqb_p.contacts[1] - END_SD, drawn["eqb nfet"], "cgcgc", spread=round(x_eq_gate - x_ev_2 - PITCH, 6))
    rects += eqb_p.rects + keep_p_rects + _drop(eqb_n.rects, eqb_n.contacts[1])
    nfets.append(eqb_n)
    pfets += [eqb_p, keep_p]
    vpwr += [(eqb_p.contacts[0], eqb_p), (eqb_p.contacts[2], eqb_p)]
    vgnd.append((eqb_n.contacts[2], eqb_n))

    # EQB up the column the nfet and pfet share, and from the pfet that EQ gates onto the line
    x_eqb, x_eqb_keep = eqb_p.contacts[1], keep_p.contacts[1]
    rects.append(li_up(x_eqb, centre_n(drawn["eqb nfet"]), centre_p(drawn["eqb pfet"])))
    rects += mcon(x_eqb, Y_EQB) + mcon(x_eqb_keep, Y_EQB)
    eqb_line = _met1_along(Y_EQB, x_eqb - MCON_PAD, WIDTH)

    # EV from its stub on the first contact, which has no nfet under it, with a poly bar
    # through both fingers; the first has no nfet, so its gate starts at the bar
    rects += _gate_input(eqb_p.contacts[0], Y_EV)
    rects.append(Rect("POLY", eqb_p.contacts[0], Y_EV - PAD_LONG, x_ev_2 + HALF_GATE, Y_EV + PAD_LONG))
    stubs["EV"] = _stub(eqb_p.contacts[0], Y_EV, (EV_TRACK,))

    # EQB back along the band to the EQ gate, EQ up from its line to the EQB gate
    rects.append(li_along(Y_EQB_IN, x_eqb_gate, x_eqb))
    rects += poly_contact(x_eqb_gate, Y_EQB_IN)
    rects += mcon(X_FEED, Y_EQ)
    rects.append(li_up(X_FEED, Y_EQ - LICON / 2, Y_EQ_IN))
    rects.append(li_along(Y_EQ_IN, x_eq_gate, X_FEED))
    rects += poly_contact(x_eq_gate, Y_EQ_IN)

    # ---------------------------------------------------------------- gate columns
    n_low, p_high = Y_N - CAP, TOP_P + CAP
    for x in (*select_n.gates, *nor_n.gates, x_re_gate, x_sel_gate, x_wb_3, x_wb_4, x_ev_gate, x_evb_4, x_eqb_gate,
              x_ev_2, x_eq_gate):
        rects.append(poly_up(x, n_low, p_high))
    for x, y in ((x_wb_1, Y_WB_IN), (x_wb_2, Y_WB_IN), (x_ev_1, Y_EV), *((x, Y_EVB_IN) for x in eq_p.gates[:3])):
        rects.append(poly_up(x, y - PAD_LONG, p_high))

    # ---------------------------------------------------------------- npc over the band
    # Each part keeps npc.4 from the gates of its own rows, so the band steps
    # where the chains begin.
    def floor_of(*groups: str) -> float:
        return Y_N + max(drawn[f"{group} nfet"] for group in groups) + rule("npc.4")

    def roof_of(*slots: str) -> float:
        return TOP_P - max(drawn[f"{slot} pfet"] for slot in slots) - rule("npc.4")

    npc_end = x_eq_gate + LICON / 2 + rule("licon.15")
    rects.append(Rect("NPC", X_SELECT, floor_of("select"), NPC_STEP, roof_of("select")))
    rects.append(Rect("NPC", NPC_STEP, floor_of("phase", "word", "eval", "eq", "eqb"), npc_end,
                      roof_of("phase", "word", "eval", "eq", "eqb", "hold")))

    # ---------------------------------------------------------------- VGND
    vgnd_rail = Rect("MET1", 0.0, 0.0, WIDTH, RAIL)
    for x, strip in vgnd:
        rects.append(li_up(x, LOW_MCON - LICON / 2, _li_top(strip)))
        rects += mcon(x, LOW_MCON)
    x_tap = (TAP_X[0] + TAP_X[1]) / 2
    rects += tap("ptap", TAP_X[0], TAP_Y["ptap"][0], TAP_X[1], TAP_Y["ptap"][1])
    rects.append(Rect("LI", TAP_X[0], LOW_MCON - LICON / 2, TAP_X[1], TAP_Y["ptap"][1]))
    rects += mcon(x_tap, LOW_MCON)

    # ---------------------------------------------------------------- VPWR
    vpwr_rail = Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for x, strip in vpwr:
        rects.append(li_up(x, _li_bottom(strip), HIGH_MCON + LICON / 2))
        rects += mcon(x, HIGH_MCON)
    rects += tap("ntap", TAP_X[0], TAP_Y["ntap"][0], TAP_X[1], TAP_Y["ntap"][1])
    rects.append(Rect("LI", TAP_X[0], TAP_Y["ntap"][0], TAP_X[1], HIGH_MCON + LICON / 2))
    rects += mcon(x_tap, HIGH_MCON)

    # ---------------------------------------------------------------- implants, well and threshold
    # Neighbouring strips lie closer than nsdm.2 allows between their implants, so
    # each strip's implant runs on to the next, or to its own end where a narrower
    # strip goes on from its last contact. The taps' implants reach the right edge,
    # where they merge with the bit cell's on the same heights.
    for strips, layer in ((nfets, "NSDM"), (pfets, "PSDM")):
        ordered = sorted(strips, key=lambda strip: strip.diff[0])
        for strip, after in zip(ordered, ordered[1:] + [None]):
            x0, y0, x1, y1 = strip.diff
            x_end = max(x1 + GROW, after.diff[0] - GROW) if after else x1 + GROW
            rects.append(Rect(layer, x0 - GROW, y0 - GROW, x_end, y1 + GROW))
    rects.append(Rect("PSDM", TAP_X[0] - GROW, 0.0, WIDTH, TAP_Y["ptap"][1] + GROW))
    rects.append(Rect("NSDM", TAP_X[0] - GROW, TAP_Y["ntap"][0] - GROW, WIDTH, HEIGHT))
    rects.append(Rect("NWELL", WELL_KEEP, WELL_Y, WIDTH, HEIGHT))
    lowest_p = min(strip.diff[1] for strip in pfets)
    rects.append(Rect("HVTP", X_SELECT, lowest_p - rule("hvtp.3"), keep_p.diff[2], HEIGHT))

    # ---------------------------------------------------------------- pins
    pins = tuple((name, "MET1", stubs[name]) for name in PORTS[:8]) + (
        ("RWL",  "MET1", rwl),
        ("EQ",   "MET1", eq_line),
        ("EQB",  "MET1", eqb_line),
        ("VPWR", "MET1", vpwr_rail),
        ("VGND", "MET1", vgnd_rail),
    )
    rects += [rect for _, _, rect in pins]
    return tuple(rects), pins

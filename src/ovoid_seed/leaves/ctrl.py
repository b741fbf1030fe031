# ==============================================================================
# ctrl.py : control slice, ovoid_ctrl
# ==============================================================================
"""Layout of the control slice on the strip's width, beside the column periphery.

Three device rows are stacked like standard-cell rows that share their inner
rails. Row 1 has VGND at the bottom edge and VPWR at its top, row 2 is turned
over between that VPWR rail and an inner VGND rail, and row 3 stands on that
rail under the VPWR rail of the top edge. Each row holds horizontal nfet and
pfet strips crossed by vertical gates. Between the strips, gate contacts and
li1 columns meet horizontal met1 tracks, and an li1 column carries a signal
under an inner rail into the next row.

Row 1 holds the inverters of REN, CLK and STBY and the EVAL gate with its EV
driver. Row 2 holds both REN latches and the read-phase NAND3, row 3 the
clock gate with the GCLK driver, the RE driver, the delay of RN and the
precharge gate with the PCH driver at the right edge. The two transmission
gates of a latch share one strip pair with split gates, so that their three
contacts line up and the clocks cross on the met1 tracks. Series stacks keep
the schematic's order from the supply.

The right edge meets the column periphery. Only the outer rails, the STBY
line and PCH reach it on met1, and GCLK on met3. The top row's n-well and
hvtp start where the sense slice's do, so the two merge; the n-well of rows
1 and 2 ends more than nwell.2a short of the edge, because the register's
n-well across it is on VL.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cache

from ovoid_seed.leaves.strip import CLOCK_TRACK, EV_TRACK, RAIL, RE_TRACK, STRAP, WIDTH, track
from ovoid_seed.pdk.devices import DeviceError, Strip, check_width, mcon, mos_strip, poly_contact, tap, via1, via2
from ovoid_seed.pdk.geometry import Rect, on_grid
from ovoid_seed.pdk.rules import CTRL_SIZES, NFET, PFET, rule

NAME   = "ovoid_ctrl"
PORTS  = ("CLK", "REN", "STBY", "EVAL", "GCLK", "RE", "PCH", "EV", "VPWR", "VGND")
HEIGHT = 20.10    # the column periphery beside it: SAL block, output stage, stacked register, sense slice

# ------------------------------------------------------------------ derived sizes
LENGTH     = rule("poly.1a")                                   # every gate; the columns are spaced for it
HALF_GATE  = LENGTH / 2
LICON      = rule("licon.1")
LI_HALF    = rule("li.1") / 2
GROW       = rule("nsdm.5a")
TO_CONTACT = rule("licon.11") + LICON / 2 + HALF_GATE          # 0.215, gate centre to contact centre
JOG        = rule("li.1") + rule("li.3") - TO_CONTACT          # 0.125, gate contact moved clear of one column
SPREAD     = 2 * (JOG + rule("li.1") + rule("li.3") - TO_CONTACT)   # 0.50, a moved contact clear of the next
LINE       = 0.23                                              # met1 track, as high as an mcon's pad
TRACK      = 0.39                                              # met1 track pitch; a via1 pad keeps m1.2 to the next
MCON_PAD   = rule("ct.1") / 2 + rule("m1.5")                   # half the long side of an mcon's met1 pad
VIA_PAD    = rule("via.1a") / 2 + rule("via.5a")               # half the long side of a via1's met1 pad
STRAP_PAD  = rule("via.1a") / 2 + rule("m2.5")                 # met2 beyond a via centre along its line
MCON_STEP  = rule("ct.1") + rule("ct.2")                       # 0.36, least mcon pitch on a rail
BAR        = LICON / 2 + rule("licon.8a")                      # half the height of a gate contact's poly pad

# ------------------------------------------------------------------ rails, y of the centre line
Y_POWER_MID  = 6.70       # VPWR between rows 1 and 2
Y_GROUND_MID = 13.40      # VGND between rows 2 and 3
INNER_RAIL   = 2 * RAIL   # inner rails serve both rows
RAIL_END     = 14.50      # inner rails end m1.2 and more short of the register's VL rail across the edge
EDGE_MCON    = rule("ct.2") / 2 + rule("ct.1") / 2            # 0.18, outer rail mcons, as on the supply slices

# ------------------------------------------------------------------ device rows
# The strips of a row are aligned at their rail side. A tap under an inner
# rail keeps difftap.3 to the strips on both sides; the outer rows keep the
# same distance from their rails.
TAP        = 0.30                                              # tap height, licon.5a around the licon row
ROW_INSET  = round(TAP / 2 + rule("difftap.3"), 6)             # 0.42, rail centre to the strips' rail side
N1_EDGE    = 0.44                                              # row 1 nfets; cap and nsdm inside the bottom edge
P1_EDGE    = Y_POWER_MID - ROW_INSET                           # 6.28, top of row 1's pfets
P2_EDGE    = Y_POWER_MID + ROW_INSET                           # 7.12, bottom of row 2's pfets
N2_EDGE    = Y_GROUND_MID - N1_EDGE                            # 12.96, top of row 2's nfets
N3_EDGE    = Y_GROUND_MID + N1_EDGE                            # 13.84, bottom of row 3's nfets
# The sense slice across the edge starts its n-well and hvtp at 17.945. Row 3's
# pfets keep difftap.8 above that line, so that both wells meet edge to edge.
SENSE_WELL = 17.945
P3_EDGE    = SENSE_WELL + rule("difftap.8")                    # 18.125, bottom of row 3's pfets
MOST_N     = 0.84         # widest strip the tracks are spaced for; the first track of row 3 keeps li.3 over its pads
MOST_P     = 0.84
LATCH_ROW  = 0.42         # row 2's pfets and its latch nfets, under the first and over the last track


def _tracks(first: float, names: tuple[str, ...]) -> dict[str, float]:
    return {name: round(first + TRACK * k, 6) for k, name in enumerate(names)}


# ------------------------------------------------------------------ met1 tracks and li1 joints, y
# Row 1 counts down from the output stage's STBY line, which it carries to the right edge.
Y_STBY_LINE = 4.195
ROW_1_TRACKS = _tracks(Y_STBY_LINE - 6 * TRACK, ("REN", "CLK", "EV", "EN", "STBYB", "EVAL", "STBY"))
ROW_2_TRACKS = _tracks(7.90, ("CLK_P", "CLKB_P", "QB", "X", "RN_JOINT", "Q2", "Q1", "STBY", "CLKB_N", "CLK_N"))
ROW_3_TRACKS = _tracks(15.03, ("Q2", "GN", "RN", "PN", "CLK", "RND", "OUT"))

# ------------------------------------------------------------------ x of the cells, strip starts
# row 1
X_REN_INV  = 0.77     # RENB's column rises straight into the first latch's input contacts
X_CLK_INV  = 4.025    # CLKB's column rises between the first latch's NOR and inverter
X_EV_INV   = 7.60
X_EV_NAND  = 9.60
X_STBY_INV = 12.025   # STBYB's column rises right of the read-phase NAND3
# row 2
X_LATCH_1  = 1.20
X_NOR_1    = 3.25
X_INV_1    = 4.80
X_LATCH_2  = 5.92
X_NOR_2    = 7.97
X_INV_2    = 9.52
X_READ     = 10.64
# row 3
X_RE_INV   = 3.00
X_GATE     = 4.60
X_GCLK_INV = 6.30
X_DELAY_1  = 8.00
X_DELAY_2  = 9.10
X_PCH_NAND = 11.10
X_PCH_INV  = 13.05
# columns that carry a signal under the VGND rail into row 3
X_Q2_CROSS = 10.44    # right of the second latch's inverter, then between the delay and the precharge gate
X_RN_CROSS = 12.60    # right of the NAND3 and of the precharge gate

# ------------------------------------------------------------------ taps, (x0, y0, x1, y1)
PTAP_1  = (2.00, N1_EDGE, 2.60, N1_EDGE + TAP)
NTAP_12 = (2.72, Y_POWER_MID - TAP / 2, 3.14, Y_POWER_MID + TAP / 2)   # poly.6 from the first latch's gates
PTAP_23 = (0.45, Y_GROUND_MID - TAP / 2, 0.95, Y_GROUND_MID + TAP / 2)
NTAP_3  = (1.50, P3_EDGE, 2.10, P3_EDGE + TAP)
EDGE_CLEAR = 0.30     # the strip's slices keep every shape but their rails this far from the left edge

# ------------------------------------------------------------------ met2 and met3
X_RE     = track(RE_TRACK)       # 5.75
X_EV     = track(EV_TRACK)       # 6.21
X_CLK    = track(CLOCK_TRACK)    # 6.67
X_REN    = track(16)             # 7.59, the strip's input tracks
X_STBY   = track(18)             # 8.51
X_EVAL   = track(20)             # 9.43
X_GCLK   = 10.00                 # GCLK down to the clock line, right of the tracks kept free of met2
X_POWER  = 13.55                 # VPWR strap, inner rail to the top rail
X_GROUND = 14.05                 # VGND strap, bottom rail to the inner rail
Y_CLOCK_LINE = (14.225, 14.565)  # the column's met3 clock line
Y_PCH_LINE   = (19.005, 19.235)  # the sense slice's PCH line


# ==============================================================================
# sizes
# ==============================================================================
def widths() -> dict[str, tuple[float, float]]:
    """Drawn (nfet, pfet) width of each group of CTRL_SIZES; the clock and driver pfets as one of two fingers."""
    drawn = {}
    for group, (nfet, pfet, length, _) in CTRL_SIZES.items():
        if abs(length - LENGTH) > 1e-9:
            raise DeviceError(f"{group} length {length:.3f} um: the gate columns are spaced for {LENGTH:.2f} um")
        if group in ("clock", "driver"):
            pfet = on_grid(pfet / 2, f"{group} pfet finger")
        drawn[group] = (check_width(nfet, f"{group} nfet"), check_width(pfet, f"{group} pfet"))
    for group, (nfet, pfet) in drawn.items():
        most = (LATCH_ROW, LATCH_ROW) if group == "latch" else (MOST_N, LATCH_ROW if group == "gate" else MOST_P)
        if nfet > most[0] + 1e-9 or pfet > most[1] + 1e-9:
            raise DeviceError(f"{group} widths {nfet:.2f} and {pfet:.2f} um do not fit the rows, which hold up to "
                              f"{most[0]:.2f} and {most[1]:.2f} um there")
    return drawn


# ==============================================================================
# rows and drawing
# ==============================================================================
@dataclass(frozen=True)
class Row:
    """Where the strips of one device row stand and where their sources land."""
    number:  int
    n_edge:  float     # rail side of the nfet strips
    n_up:    bool      # the nfet strips grow upwards from n_edge
    p_edge:  float
    p_up:    bool
    n_rail:  float     # y of the rail mcons of the nfet sources
    p_rail:  float

    def span(self, kind: str, width: float) -> tuple[float, float]:
        edge, up = (self.n_edge, self.n_up) if kind == "n" else (self.p_edge, self.p_up)
        return (edge, edge + width) if up else (edge - width, edge)

    def centre(self, kind: str, width: float) -> float:
        return sum(self.span(kind, width)) / 2

    def inner(self, kind: str, width: float) -> float:
        """Edge of the strip that faces the other strip of the row."""
        low, high = self.span(kind, width)
        other = self.p_edge if kind == "n" else self.n_edge
        return high if other > high else low


ROW_1 = Row(1, N1_EDGE, True, P1_EDGE, False, EDGE_MCON, Y_POWER_MID)
ROW_2 = Row(2, N2_EDGE, False, P2_EDGE, True, Y_GROUND_MID, Y_POWER_MID)
ROW_3 = Row(3, N3_EDGE, True, P3_EDGE, True, Y_GROUND_MID, HEIGHT - EDGE_MCON)


@dataclass
class Drawing:
    rects:  list[Rect]                                  = field(default_factory=list)
    rails:  dict[float, list[float]]                    = field(default_factory=dict)   # rail y: supply columns
    diffs:  list[tuple[int, str, tuple[float, ...]]]    = field(default_factory=list)   # row, kind, diffusion

    def li_up(self, x: float, y0: float, y1: float) -> None:
        self.rects.append(Rect("LI", x - LI_HALF, min(y0, y1), x + LI_HALF, max(y0, y1)))

    def li_along(self, y: float, x0: float, x1: float) -> None:
        self.rects.append(Rect("LI", min(x0, x1) - LI_HALF, y - LI_HALF, max(x0, x1) + LI_HALF, y + LI_HALF))

    def poly_up(self, x: float, y0: float, y1: float) -> None:
        self.rects.append(Rect("POLY", x - HALF_GATE, min(y0, y1), x + HALF_GATE, max(y0, y1)))

    def line(self, y: float, x0: float, x1: float) -> None:
        """met1 track between two mcon or via centres, with their pads."""
        self.rects.append(Rect("MET1", min(x0, x1) - MCON_PAD, y - LINE / 2, max(x0, x1) + MCON_PAD, y + LINE / 2))

    def mcon(self, x: float, y: float) -> None:
        self.rects += mcon(x, y)

    def via(self, x: float, y: float, flat: bool = False) -> None:
        self.rects += via1(x, y, met1_vertical=False, met2_vertical=not flat)

    def contact(self, x: float, y: float) -> None:
        """Gate contact with its mcon on a met1 track."""
        self.rects += poly_contact(x, y) + mcon(x, y)

    def supply(self, row: Row, kind: str, x: float, y: float) -> None:
        """li1 from a source contact to its rail."""
        rail = row.n_rail if kind == "n" else row.p_rail
        self.li_up(x, y, rail + (LI_HALF if rail > y else -LI_HALF))
        self.rails.setdefault(rail, []).append(x)

    def extent(self, rows: tuple[int, ...], kind: str) -> tuple[float, float, float, float]:
        """Bounding box of the diffusion of one device kind in the given rows."""
        boxes = [diff for number, each, diff in self.diffs if number in rows and each == kind]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _strip(d: Drawing, row: Row, kind: str, start: float, width: float, items: str, spread: float = 0.0,
           drop: tuple[int, ...] = ()) -> Strip:
    """A horizontal strip of the row; the contacts listed in drop lose their licons and li1."""
    device = NFET if kind == "n" else PFET
    strip = mos_strip(device, row.centre(kind, width), start, width, list(items), LENGTH, vertical=False,
                      spread=spread)
    for index in drop:
        x = strip.contacts[index]
        strip.rects = [r for r in strip.rects if not (r.layer in ("LICON", "LI") and r.x0 < x < r.x1)]
    d.rects += strip.rects
    d.diffs.append((row.number, kind, strip.diff))
    return strip


# ==============================================================================
# gates
# ==============================================================================
@dataclass
class Cell:
    n:      Strip
    p:      Strip
    gates:  list[float]
    y_n:    float     # centre line of each strip
    y_p:    float


def _cell(d: Drawing, row: Row, start: float, size: tuple[float, float], n_items: str, p_items: str,
          n_drop: tuple[int, ...] = (), p_drop: tuple[int, ...] = (), spread: float = 0.0,
          split: bool = False) -> Cell:
    """Strips of one gate, with their gate columns joined across the row unless split."""
    n_width, p_width = size
    n = _strip(d, row, "n", start, n_width, n_items, spread, n_drop)
    p = _strip(d, row, "p", start, p_width, p_items, spread, p_drop)
    if not split:
        for x in n.gates:
            d.poly_up(x, row.inner("n", n_width), row.inner("p", p_width))
    return Cell(n, p, n.gates, row.centre("n", n_width), row.centre("p", p_width))


def _inverter(d: Drawing, row: Row, start: float, size: tuple[float, float], y_in: float,
              fingers: int = 1) -> tuple[float, float]:
    """VGND | IN | OUT over VPWR | IN | OUT, and | IN | VPWR for a second finger.

    The input contact sits over the sources, clear of the output column.
    Returns the x of the input contact and of the output column.
    """
    cell = _cell(d, row, start, size, "cgc", "cg" * fingers + "c")
    x_in, x_out = cell.gates[0] - JOG, cell.n.contacts[1]
    d.li_up(x_out, cell.y_n, cell.y_p)
    d.supply(row, "n", cell.n.contacts[0], cell.y_n)
    for x in cell.p.contacts[::2]:
        d.supply(row, "p", x, cell.y_p)
    d.contact(x_in, y_in)
    if fingers == 2:
        # second finger down to a bar as tall as the contact's pad, under the output column
        x_second = cell.p.gates[1]
        d.poly_up(x_second, row.inner("p", size[1]), y_in)
        d.rects.append(Rect("POLY", x_in - HALF_GATE, y_in - BAR, x_second + HALF_GATE, y_in + BAR))
    return x_in, x_out


def _nand(d: Drawing, row: Row, start: float, size: tuple[float, float], y_joint: float,
          y_inputs: list[float]) -> tuple[list[float], float, float]:
    """NAND2 or NAND3, inputs listed from the VGND end of the series stack.

    The output runs from the nfet strip's last contact up an li1 column to
    y_joint and along it to the first pfet drain; a NAND3's second pfet drain
    joins the first on met1 over the pfet strip. The first input's contact
    sits over the sources, the middle one on its gate on the nfet side of
    the joint, the last one beside its gate on the pfet side.
    Returns the contact x of each input and the output's nfet and pfet column.
    """
    count = len(y_inputs)
    items = "cg" * count + "c"
    cell = _cell(d, row, start, size, items, items, n_drop=tuple(range(1, count)))
    x_n_out, x_p_out = cell.n.contacts[-1], cell.p.contacts[1]
    d.li_up(x_n_out, cell.y_n, y_joint)
    d.li_along(y_joint, x_p_out, x_n_out)
    d.li_up(x_p_out, y_joint, cell.y_p)
    d.supply(row, "n", cell.n.contacts[0], cell.y_n)
    for x in cell.p.contacts[0::2]:
        d.supply(row, "p", x, cell.y_p)
    if count == 3:
        x_second = cell.p.contacts[3]
        d.mcon(x_p_out, cell.y_p)
        d.mcon(x_second, cell.y_p)
        d.line(cell.y_p, x_p_out, x_second)

    xs = [cell.gates[0] - JOG] + cell.gates[1:-1] + [cell.gates[-1] + JOG]
    for x, y in zip(xs, y_inputs):
        d.contact(x, y)
    return xs, x_n_out, x_p_out


def _nor(d: Drawing, row: Row, start: float, size: tuple[float, float], y_joint: float,
         y_inputs: list[float]) -> tuple[list[float], float]:
    """NOR2, inputs listed from the VPWR end of the series stack, drawn as _nand with the kinds exchanged.

    Returns the contact x of each input and the output's nfet column.
    """
    cell = _cell(d, row, start, size, "cgcgc", "cgcgc", p_drop=(1,))
    x_n_out, x_p_out = cell.n.contacts[1], cell.p.contacts[2]
    d.li_up(x_n_out, cell.y_n, y_joint)
    d.li_along(y_joint, x_n_out, x_p_out)
    d.li_up(x_p_out, y_joint, cell.y_p)
    for x in cell.n.contacts[0::2]:
        d.supply(row, "n", x, cell.y_n)
    d.supply(row, "p", cell.p.contacts[0], cell.y_p)
    xs = [cell.gates[0] - JOG, cell.gates[1] + JOG]
    for x, y in zip(xs, y_inputs):
        d.contact(x, y)
    return xs, x_n_out


def _pass_pair(d: Drawing, row: Row, start: float, size: tuple[float, float],
               y_n_halves: tuple[float, float], y_p_halves: tuple[float, float]) -> tuple[list[float], list[float]]:
    """Input and feedback transmission gates of a latch, IN | X | FB in both strips, with split gates.

    The nfet of each gate column pairs with the pfet of the other, so that
    the two halves of a column carry opposite clocks. Each half has its own
    contact beside its gate, on the middle column's side, at the given track.
    Returns the three contact columns and the x of the two columns' contacts.
    """
    cell = _cell(d, row, start, size, "cgcgc", "cgcgc", spread=SPREAD, split=True)
    for x in cell.n.contacts:
        d.li_up(x, cell.y_n, cell.y_p)
    xs = [cell.gates[0] + JOG, cell.gates[1] - JOG]
    for x_gate, x, y_n, y_p in zip(cell.gates, xs, y_n_halves, y_p_halves):
        d.poly_up(x_gate, row.inner("n", size[0]), y_n)
        d.poly_up(x_gate, row.inner("p", size[1]), y_p)
        d.contact(x, y_n)
        d.contact(x, y_p)
    return cell.n.contacts, xs


# ==============================================================================
# rails, taps, wells and implants
# ==============================================================================
def _taps(d: Drawing) -> None:
    """Taps tied to their rails; those under an inner rail meet it through their own li1."""
    for kind, (x0, y0, x1, y1), rail in (("ptap", PTAP_1, EDGE_MCON), ("ntap", NTAP_12, Y_POWER_MID),
                                         ("ptap", PTAP_23, Y_GROUND_MID), ("ntap", NTAP_3, HEIGHT - EDGE_MCON)):
        d.rects += tap(kind, x0, y0, x1, y1)
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        if abs(rail - y) > 1e-9:
            d.li_up(x, y, rail + (LI_HALF if rail > y else -LI_HALF))
        d.rails.setdefault(rail, []).append(x)


def _rails(d: Drawing) -> None:
    """Rails with their mcons, one for each group of columns closer than an mcon pitch, joined in li1."""
    for y, xs in d.rails.items():
        last = None
        for x in sorted(set(round(x, 6) for x in xs)):
            if last is not None and x - last < MCON_STEP - 1e-9:
                d.li_along(y, last, x)
                continue
            d.mcon(x, y)
            last = x
    d.rects.append(Rect("MET1", 0.0, 0.0, WIDTH, RAIL))
    d.rects.append(Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT))
    for y in (Y_POWER_MID, Y_GROUND_MID):
        d.rects.append(Rect("MET1", 0.0, y - INNER_RAIL / 2, RAIL_END, y + INNER_RAIL / 2))

    # inner rails strapped on met2 to the outer rails of their net; the vias on the
    # outer rails lie flat, so that their pads stay inside the rail
    for x, y_outer, y_inner in ((X_POWER, HEIGHT - RAIL / 2, Y_POWER_MID), (X_GROUND, RAIL / 2, Y_GROUND_MID)):
        d.via(x, y_outer, flat=True)
        d.via(x, y_inner)
        d.rects.append(Rect("MET2", x - STRAP / 2, min(y_outer, y_inner), x + STRAP / 2, max(y_outer, y_inner)))


def _wells(d: Drawing) -> None:
    """n-wells and hvtp, npc over the gate contacts of each row, and the implants of rows 2 and 3 merged."""
    enclosure = max(rule("difftap.8"), rule("hvtp.3"))
    x0, y0, x1, y1 = d.extent((1, 2), "p")
    for layer in ("NWELL", "HVTP"):
        d.rects.append(Rect(layer, EDGE_CLEAR, y0 - enclosure, x1 + enclosure, y1 + enclosure))
        d.rects.append(Rect(layer, EDGE_CLEAR, SENSE_WELL, WIDTH, HEIGHT))

    # npc between the strips of each row, npc.4 from the gates, so that the contacts' npc merges
    gap = rule("npc.4")
    for row in (ROW_1, ROW_2, ROW_3):
        n, p = d.extent((row.number,), "n"), d.extent((row.number,), "p")
        if row.p_edge > row.n_edge:
            low, high = n[3] + gap, p[1] - gap
        else:
            low, high = p[3] + gap, n[1] - gap
        d.rects.append(Rect("NPC", min(n[0], p[0]), low, max(n[2], p[2]), high))

    # the strips of rows 2 and 3 stand closer than nsdm.2 allows between two implants
    for number in (2, 3):
        for kind, layer in (("n", "NSDM"), ("p", "PSDM")):
            x0, y0, x1, y1 = d.extent((number,), kind)
            d.rects.append(Rect(layer, x0 - GROW, y0 - GROW, x1 + GROW, y1 + GROW))

    # Row 1's nsdm runs down to the VGND edge, beside its tap's psdm, because the address
    # latch turned over under the slice brings its own nsdm to that edge (nsdm.2).
    x0, y0, x1, _ = d.extent((1,), "n")
    for low, high in ((x0 - GROW, PTAP_1[0] - GROW), (PTAP_1[2] + GROW, x1 + GROW)):
        if high - low >= rule("nsdm.1"):
            d.rects.append(Rect("NSDM", low, 0.0, high, y0))


# ==============================================================================
# cell
# ==============================================================================
@cache
def build() -> tuple[tuple[Rect, ...], tuple]:
    """Rectangles and pins of the cell."""
    drawn = widths()
    small, clock, latch, nand, driver = drawn["input"], drawn["clock"], drawn["latch"], drawn["gate"], drawn["driver"]
    one, two, three = ROW_1_TRACKS, ROW_2_TRACKS, ROW_3_TRACKS
    d = Drawing()

    # ---------------------------------------------------------------- row 1: input inverters and EV
    x_ren, x_renb = _inverter(d, ROW_1, X_REN_INV, small, one["REN"])
    x_clk, x_clkb = _inverter(d, ROW_1, X_CLK_INV, clock, one["CLK"], fingers=2)
    x_en, x_ev = _inverter(d, ROW_1, X_EV_INV, driver, one["EN"], fingers=2)
    y_en_joint = (one["EN"] + one["STBYB"]) / 2
    (x_stbyb_ev, x_eval), x_en_n, _ = _nand(d, ROW_1, X_EV_NAND, nand, y_en_joint, [one["STBYB"], one["EVAL"]])
    x_stby, x_stbyb = _inverter(d, ROW_1, X_STBY_INV, small, one["STBY"])

    # REN, CLK and EVAL in from their met2 lines, EV out on its own
    for x_from, x_via, y in ((x_ren, X_REN, one["REN"]), (x_clk, X_CLK, one["CLK"]), (x_eval, X_EVAL, one["EVAL"]),
                             (x_ev, X_EV, one["EV"])):
        d.line(y, x_from, x_via)
        d.via(x_via, y)
    d.mcon(x_ev, one["EV"])

    # EN and STBYB
    d.mcon(x_en_n, one["EN"])
    d.line(one["EN"], x_en, x_en_n)
    d.mcon(x_stbyb, one["STBYB"])
    d.line(one["STBYB"], x_stbyb_ev, x_stbyb)

    # STBY from its met2 line along the output stage's STBY line, which the inverter's gate contact meets
    d.via(X_STBY, Y_STBY_LINE)
    d.rects.append(Rect("MET1", X_STBY - VIA_PAD, Y_STBY_LINE - LINE / 2, WIDTH, Y_STBY_LINE + LINE / 2))

    # ---------------------------------------------------------------- row 2: REN latches and the read phase
    y_nor_joint = (two["CLKB_P"] + two["QB"]) / 2
    (x_renb_2, x_x1, x_q1b_fb), (x_first_a, x_first_b) = _pass_pair(
        d, ROW_2, X_LATCH_1, latch, (two["CLK_N"], two["CLKB_N"]), (two["CLKB_P"], two["CLK_P"]))
    (x_x1_in, x_stby_1), x_q1 = _nor(d, ROW_2, X_NOR_1, latch, y_nor_joint, [two["X"], two["STBY"]])
    x_q1_in, x_q1b = _inverter(d, ROW_2, X_INV_1, latch, two["Q1"])
    (x_q1b_in, x_x2, x_q2b_fb), (x_second_a, x_second_b) = _pass_pair(
        d, ROW_2, X_LATCH_2, latch, (two["CLKB_N"], two["CLK_N"]), (two["CLK_P"], two["CLKB_P"]))
    (x_x2_in, x_stby_2), x_q2 = _nor(d, ROW_2, X_NOR_2, latch, y_nor_joint, [two["X"], two["STBY"]])
    x_q2_in, x_q2b = _inverter(d, ROW_2, X_INV_2, latch, two["Q2"])
    (x_stbyb_rd, x_q1_rd, x_clkb_rd), x_rn, _ = _nand(d, ROW_2, X_READ, nand, two["RN_JOINT"],
                                                      [two["X"], two["Q1"], two["CLKB_P"]])

    # RENB, CLKB and STBYB up from row 1 under the VPWR rail
    if abs(x_renb_2 - x_renb) > 1e-9:
        raise DeviceError(f"RENB's column at {x_renb:.3f} um misses the first latch's input at {x_renb_2:.3f} um")
    d.li_up(x_renb, ROW_1.centre("p", small[1]), ROW_2.centre("p", latch[1]))
    d.li_up(x_clkb, ROW_1.centre("n", clock[0]), two["CLKB_N"] + LI_HALF)
    d.li_up(x_stbyb, ROW_1.centre("n", small[0]), two["X"] + LI_HALF)

    # clocks, CLK on the outer tracks from its met2 line and CLKB on the inner ones
    d.line(two["CLK_P"], x_first_b, X_CLK)
    d.line(two["CLK_N"], x_first_a, x_second_b)
    for y in (two["CLK_P"], two["CLK_N"]):
        d.via(X_CLK, y)
    d.line(two["CLKB_P"], x_first_a, x_clkb_rd)
    d.line(two["CLKB_N"], x_first_b, x_second_a)
    for y in (two["CLKB_P"], two["CLKB_N"]):
        d.mcon(x_clkb, y)

    # X1 and X2 into the NOR gates, Q1B and Q2B back to the pass gates, Q1B on to the second latch
    for x_from, x_to, y in ((x_x1, x_x1_in, two["X"]), (x_x2, x_x2_in, two["X"]), (x_q1b_fb, x_q1b_in, two["QB"]),
                            (x_q2b_fb, x_q2b, two["QB"])):
        d.line(y, x_from, x_to)
    for x in (x_x1, x_x2):
        d.mcon(x, two["X"])
    for x in (x_q1b_fb, x_q1b, x_q1b_in, x_q2b_fb, x_q2b):
        d.mcon(x, two["QB"])

    # Q1 to its inverter and the NAND3, Q2 to its inverter and on towards row 3
    d.mcon(x_q1, two["Q1"])
    d.line(two["Q1"], x_q1, x_q1_rd)
    d.mcon(x_q2, two["Q2"])
    d.line(two["Q2"], x_q2, X_Q2_CROSS)
    d.mcon(X_Q2_CROSS, two["Q2"])

    # STBY from its met2 line to both NOR gates, STBYB to the NAND3, RN on towards row 3
    d.line(two["STBY"], x_stby_1, x_stby_2)
    d.via(X_STBY, two["STBY"])
    d.mcon(x_stbyb, two["X"])
    d.line(two["X"], x_stbyb_rd, x_stbyb)
    d.mcon(x_rn, two["STBY"])
    d.line(two["STBY"], x_rn, X_RN_CROSS)
    d.mcon(X_RN_CROSS, two["STBY"])

    # ---------------------------------------------------------------- row 3: clock gate, RE, delay and precharge
    x_rn_re, x_re = _inverter(d, ROW_3, X_RE_INV, driver, three["RN"], fingers=2)
    (x_q2_gate, x_clk_gate), x_gn_n, _ = _nand(d, ROW_3, X_GATE, nand, three["RN"], [three["Q2"], three["CLK"]])
    x_gn, x_gclk = _inverter(d, ROW_3, X_GCLK_INV, driver, three["GN"], fingers=2)
    _, x_rd1 = _inverter(d, ROW_3, X_DELAY_1, small, three["RN"])
    x_rd1_in, x_rnd = _inverter(d, ROW_3, X_DELAY_2, small, three["GN"])
    y_pn_joint = (three["Q2"] + three["GN"]) / 2
    (x_rnd_in, _), _, x_pn_p = _nand(d, ROW_3, X_PCH_NAND, nand, y_pn_joint, [three["RND"], three["RN"]])
    x_pn, x_pch = _inverter(d, ROW_3, X_PCH_INV, driver, three["PN"], fingers=2)

    # Q2 and RN up under the VGND rail
    for x, y_from, y_to in ((X_Q2_CROSS, two["Q2"], three["Q2"]), (X_RN_CROSS, two["STBY"], three["RN"])):
        d.li_up(x, y_from - LI_HALF, y_to + LI_HALF)
        d.mcon(x, y_to)
    d.line(three["Q2"], x_q2_gate, X_Q2_CROSS)
    d.line(three["RN"], x_rn_re, X_RN_CROSS)

    # GN, RD1, RND and PN, and CLK from its met2 line
    for x_from, x_to, y in ((x_gn_n, x_gn, three["GN"]), (x_rd1, x_rd1_in, three["GN"]), (x_rnd, x_rnd_in, three["RND"]),
                            (x_pn_p, x_pn, three["PN"])):
        d.mcon(x_from, y)
        d.line(y, x_from, x_to)
    d.line(three["CLK"], x_clk_gate, X_CLK)
    d.via(X_CLK, three["CLK"])

    # RE up its met2 line, GCLK down to the clock line on met3
    for x_from, x_via in ((x_re, X_RE), (x_gclk, X_GCLK)):
        d.mcon(x_from, three["OUT"])
        d.line(three["OUT"], x_from, x_via)
        d.via(x_via, three["OUT"])
    y_clock = sum(Y_CLOCK_LINE) / 2
    d.rects += via2(X_GCLK, y_clock)
    d.rects.append(Rect("MET2", X_GCLK - STRAP / 2, y_clock, X_GCLK + STRAP / 2, three["OUT"]))
    gclk = Rect("MET3", X_GCLK - rule("via2.1a") / 2 - rule("m3.4"), Y_CLOCK_LINE[0], WIDTH, Y_CLOCK_LINE[1])

    # PCH up its output column to the sense slice's PCH line
    y_pch = sum(Y_PCH_LINE) / 2
    d.li_up(x_pch, ROW_3.centre("p", driver[1]), y_pch + LI_HALF)
    d.mcon(x_pch, y_pch)
    pch = Rect("MET1", x_pch - MCON_PAD, Y_PCH_LINE[0], WIDTH, Y_PCH_LINE[1])

    # ---------------------------------------------------------------- supplies, wells and implants
    _taps(d)
    _rails(d)
    _wells(d)
    d.rects.append(Rect("BOUNDARY", 0.0, 0.0, WIDTH, HEIGHT))

    # ---------------------------------------------------------------- pins
    def line(x: float, y0: float, y1: float) -> Rect:
        return Rect("MET2", x - STRAP / 2, y0, x + STRAP / 2, y1)

    pins = (
        ("CLK",  "MET2", line(X_CLK, 0.0, HEIGHT)),
        ("REN",  "MET2", line(X_REN, 0.0, one["REN"] + STRAP_PAD)),
        ("STBY", "MET2", line(X_STBY, 0.0, two["STBY"] + STRAP_PAD)),
        ("EVAL", "MET2", line(X_EVAL, 0.0, one["EVAL"] + STRAP_PAD)),
        ("GCLK", "MET3", gclk),
        ("RE",   "MET2", line(X_RE, three["OUT"] - STRAP_PAD, HEIGHT)),
        ("PCH",  "MET1", pch),
        ("EV",   "MET2", line(X_EV, one["EV"] - STRAP_PAD, HEIGHT)),
        ("VPWR", "MET1", Rect("MET1", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)),
        ("VGND", "MET1", Rect("MET1", 0.0, 0.0, WIDTH, RAIL)),
    )
    rects = d.rects + [rect for _, _, rect in pins]
    return tuple(rects), pins

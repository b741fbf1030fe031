# ==============================================================================
# devices.py : MOS strip, contact and via generators
# ==============================================================================
"""Generators for nfet_01v8 and pfet_01v8_hvt strips, contacts and vias.

A strip is one diffusion crossed by a list of gates, with contacted or
plain source and drain regions between them. Each gate is drawn with its
least end caps; a leaf adds the poly that joins gates to their nets.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from ovoid_seed.pdk.geometry import Rect, box, on_grid
from ovoid_seed.pdk.rules import MIN_WIDTH, NFET, PFET, rule


class DeviceError(ValueError):
    """A device that the kit's rules or the project's minimum width refuse."""


# ------------------------------------------------------------------ derived sizes
LICON      = rule("licon.1")
CONTACT_SD = rule("licon.11") + LICON / 2           # gate edge to licon centre
END_SD     = LICON / 2 + rule("licon.5c")           # licon centre to diffusion end
PLAIN_SD   = rule("poly.2")                         # uncontacted region between gates


@dataclass
class Strip:
    """Geometry of one drawn strip, for the leaf's wiring."""
    rects:    list[Rect]              = field(default_factory=list)
    contacts: list[float]             = field(default_factory=list)   # contact centres along the strip
    gates:    list[float]             = field(default_factory=list)   # gate centres along the strip
    lengths:  list[float]             = field(default_factory=list)   # gate lengths
    diff:     tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)


def check_width(width: float, device: str) -> float:
    width = on_grid(width, f"{device} width")
    if width < MIN_WIDTH.value - 1e-9:
        raise DeviceError(f"{device} width {width:.3f} um is below the least width of "
                          f"{MIN_WIDTH.value:.2f} um ({MIN_WIDTH.about})")
    return width


def mos_strip(device: str, centre: float, start: float, width: float, items: list[str],
              length: float | list[float] = 0.15, vertical: bool = True, well: bool = False,
              spread: float = 0.0) -> Strip:
    """A strip of one device flavour.

    items run from start along the strip: "c" a contacted source or drain,
    "g" a gate and "p" a plain region between two gates. A vertical strip
    runs in y at x = centre with horizontal gates; otherwise it runs in x.
    length is one gate length for all gates or a list with one per gate.
    spread lengthens every contacted region that lies between two gates.
    well draws the pfet's own nwell and hvtp; a leaf that shares them
    between devices draws them itself.
    """
    if device not in (NFET, PFET):
        raise DeviceError(f"device {device!r} is not drawn here; use {NFET} or {PFET}")
    width = check_width(width, device)
    if not items or items[0] != "c" or items[-1] != "c":
        raise DeviceError(f"strip {items} must begin and end with a contacted region")
    gate_count = items.count("g")
    lengths = [length] * gate_count if isinstance(length, (int, float)) else list(length)
    if len(lengths) != gate_count:
        raise DeviceError(f"strip {items} has {gate_count} gates but {len(lengths)} lengths")
    for k, value in enumerate(lengths):
        lengths[k] = on_grid(value, f"{device} length")
        if lengths[k] < rule("poly.1a") - 1e-9:
            raise DeviceError(f"{device} length {lengths[k]:.3f} um is below {rule('poly.1a')} um (poly.1a)")

    strip = Strip()
    position = on_grid(start, "strip start") + END_SD
    previous, last_length = None, 0.0
    for item in items:
        if item == "c":
            if previous == "g":
                inner = 0 < len(strip.gates) < gate_count
                position += last_length / 2 + CONTACT_SD + (spread / 2 if inner else 0.0)
            strip.contacts.append(round(position, 6))
        elif item == "g":
            this_length = lengths[len(strip.gates)]
            if previous == "c":
                position += CONTACT_SD + this_length / 2 + (spread / 2 if strip.gates else 0.0)
            elif previous == "p":
                position += last_length / 2 + PLAIN_SD + this_length / 2
            else:
                raise DeviceError(f"strip {items}: a gate must follow a region")
            strip.gates.append(round(position, 6))
            strip.lengths.append(this_length)
            last_length = this_length
        elif item == "p":
            if previous != "g":
                raise DeviceError(f"strip {items}: a plain region must follow a gate")
        else:
            raise DeviceError(f"strip item {item!r} is not c, g or p")
        previous = item
    end = position + END_SD

    def rect(layer: str, across0: float, along0: float, across1: float, along1: float) -> Rect:
        if vertical:
            return Rect(layer, across0, along0, across1, along1)
        return Rect(layer, along0, across0, along1, across1)

    half = width / 2
    low, high = centre - half, centre + half
    strip.diff = (low, start, high, end) if vertical else (start, low, end, high)
    strip.rects.append(rect("DIFF", low, start, high, end))

    # gates, least end caps
    cap = rule("poly.8")
    for gate, gate_length in zip(strip.gates, strip.lengths):
        strip.rects.append(rect("POLY", low - cap, gate - gate_length / 2, high + cap, gate + gate_length / 2))

    # contacts, as many licons across the width as fit
    pitch = LICON + rule("licon.2")
    count = max(1, math.floor((width - 2 * rule("licon.5c") - LICON) / pitch + 1e-9) + 1)
    first = centre - (count - 1) * pitch / 2
    for contact in strip.contacts:
        for k in range(count):
            across = first + k * pitch
            strip.rects.append(rect("LICON", across - LICON / 2, contact - LICON / 2,
                                    across + LICON / 2, contact + LICON / 2))
        # li1 runs across the strip, so its 0.08 um enclosure (li.5) lies across
        li_half = max(half, (count - 1) * pitch / 2 + LICON / 2 + rule("li.5")) if count > 1 else LICON / 2 + rule("li.5")
        strip.rects.append(rect("LI", centre - li_half, contact - LICON / 2, centre + li_half, contact + LICON / 2))

    # implant and threshold
    implant = "NSDM" if device == NFET else "PSDM"
    grow = rule("nsdm.5a")
    strip.rects.append(rect(implant, low - grow, start - grow, high + grow, end + grow))
    if well and device == PFET:
        enclosure = max(rule("difftap.8"), rule("hvtp.3"))
        strip.rects.append(rect("NWELL", low - enclosure, start - enclosure, high + enclosure, end + enclosure))
        strip.rects.append(rect("HVTP", low - enclosure, start - enclosure, high + enclosure, end + enclosure))
    return strip


# ------------------------------------------------------------------ contacts and vias
def poly_contact(x: float, y: float, li_vertical: bool = True, pad_vertical: bool = True) -> list[Rect]:
    """licon on a poly pad, with npc and an li1 pad.

    pad_vertical puts the poly's 0.08 um enclosure above and below the
    licon; li_vertical does the same for the li1 pad.
    """
    wide = LICON + 2 * rule("licon.8a")
    narrow = LICON + 2 * rule("licon.8")
    li_long = LICON + 2 * rule("li.5") + 0.01      # 5 nm over li.5 keeps the pad above li.6
    npc = LICON + 2 * rule("licon.15")
    return [
        box("LICON", x, y, LICON, LICON),
        box("POLY", x, y, narrow, wide) if pad_vertical else box("POLY", x, y, wide, narrow),
        box("LI", x, y, LICON, li_long) if li_vertical else box("LI", x, y, li_long, LICON),
        box("NPC", x, y, npc, npc),
    ]


def mcon(x: float, y: float, met1_vertical: bool = False) -> list[Rect]:
    """mcon with its least met1 pad; the 0.06 um enclosure lies along met1_vertical."""
    size = rule("ct.1")
    long = size + 2 * rule("m1.5")
    short = size + 2 * rule("m1.4")
    pad = box("MET1", x, y, short, long) if met1_vertical else box("MET1", x, y, long, short)
    return [box("MCON", x, y, size, size), pad]


def via1(x: float, y: float, met1_vertical: bool = False, met2_vertical: bool = True) -> list[Rect]:
    """via between met1 and met2 with least pads on both."""
    size = rule("via.1a")
    m1_long, m1_short = size + 2 * rule("via.5a"), size + 2 * rule("via.4a")
    m2_long, m2_short = size + 2 * rule("m2.5"), size + 2 * rule("m2.4")
    return [
        box("VIA", x, y, size, size),
        box("MET1", x, y, m1_short, m1_long) if met1_vertical else box("MET1", x, y, m1_long, m1_short),
        box("MET2", x, y, m2_short, m2_long) if met2_vertical else box("MET2", x, y, m2_long, m2_short),
    ]


def via2(x: float, y: float, met2_vertical: bool = True) -> list[Rect]:
    """via2 between met2 and met3 with least pads on both; met3 is square."""
    size = rule("via2.1a")
    m2_long, m2_short = size + 2 * rule("via2.5"), size + 2 * rule("via2.4")
    m3 = size + 2 * rule("m3.4")
    return [
        box("VIA2", x, y, size, size),
        box("MET2", x, y, m2_short, m2_long) if met2_vertical else box("MET2", x, y, m2_long, m2_short),
        box("MET3", x, y, m3, m3),
    ]


def tap(kind: str, x0: float, y0: float, x1: float, y1: float) -> list[Rect]:
    """A horizontal well or substrate tap with a row of licons and its li1 pad.

    kind is "ntap" (in nwell, nsdm) or "ptap" (psdm). Each end licon keeps
    0.12 um of tap beyond it along the row (licon.7).
    """
    if kind not in ("ntap", "ptap"):
        raise DeviceError(f"tap kind {kind!r} is not ntap or ptap")
    height = y1 - y0
    if height < LICON + 2 * rule("licon.5a") - 1e-9:
        raise DeviceError(f"{kind} height {height:.3f} um cannot hold a licon")
    end = rule("licon.7")
    pitch = LICON + rule("licon.2")
    count = math.floor((x1 - x0 - 2 * end - LICON) / pitch + 1e-9) + 1
    if count < 1:
        raise DeviceError(f"{kind} length {x1 - x0:.3f} um cannot hold a licon with {end} um at each end")
    first = (x0 + x1) / 2 - (count - 1) * pitch / 2
    y = (y0 + y1) / 2
    rects = [Rect("TAP", x0, y0, x1, y1)]
    rects += [box("LICON", first + k * pitch, y, LICON, LICON) for k in range(count)]
    rects.append(Rect("LI", x0, y - LICON / 2, x1, y + LICON / 2))
    implant = "NSDM" if kind == "ntap" else "PSDM"
    grow = rule("nsdm.5a")
    rects.append(Rect(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow))
    return rects


# ------------------------------------------------------------------ strokes
def li_up(x: float, y0: float, y1: float) -> Rect:
    """li1 column of least width centred on x between y0 and y1."""
    half = rule("li.1") / 2
    return Rect("LI", x - half, min(y0, y1), x + half, max(y0, y1))


def li_along(y: float, x0: float, x1: float) -> Rect:
    """li1 of least width along y, over the li1 columns at x0 and x1."""
    half = rule("li.1") / 2
    return Rect("LI", min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)


def poly_up(x: float, y0: float, y1: float) -> Rect:
    """Vertical gate poly of least length centred on x between y0 and y1."""
    half = rule("poly.1a") / 2
    return Rect("POLY", x - half, min(y0, y1), x + half, max(y0, y1))

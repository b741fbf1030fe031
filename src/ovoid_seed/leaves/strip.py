# ==============================================================================
# strip.py : frame of the decoder and control strip
# ==============================================================================
"""Width, rails and met2 tracks of the slices left of the array.

The decoder rows stand left of the bit rows on the row pitch, and the
control slice and the address latches stand under them, left of the column
periphery. All of them share one width and leave the tracks below free of
met2, so that the strip's vertical lines pass through every slice: the
true and complement address lines, the read phase RE, the gated EVAL line
EV and CLK. A slice takes a line through a met1 stub that spans the tracks
it may be joined to; the array places the via.
"""

from __future__ import annotations

from ovoid_seed.pdk.rules import MET1_TRACK, MET2_TRACK

WIDTH = round(32 * MET2_TRACK, 6)        # 14.72, 32 tracks of the hd grid
RAIL  = 0.30                             # VGND and VPWR rails, met1, as in the bit cell
LINE  = 0.23                             # row line height, met1
STRAP = 0.26                             # met2 line width, a via1 with m2.4 on both sides
BITS  = 6                                # address bits, rows up to 64


def track(index: int) -> float:
    """x of the centre line of met2 track index (hd grid, 0.46 um pitch from 0.23 um)."""
    return round((2 * index + 1) * MET2_TRACK / 2, 6)


# ------------------------------------------------------------------ vertical lines, track index
# Address bit k has its true line on track 2k and its complement on track 2k + 1.
ADDRESS_TRACKS = {f"A{bit}": 2 * bit for bit in range(BITS)} | {f"A{bit}B": 2 * bit + 1 for bit in range(BITS)}
RE_TRACK    = 12
EV_TRACK    = 13
CLOCK_TRACK = 14

# heights of the slices are whole met1 tracks where they are free
TRACK = MET1_TRACK

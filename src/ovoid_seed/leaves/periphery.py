# ==============================================================================
# periphery.py : frame of the column periphery slices
# ==============================================================================
"""Rails and met2 tracks that every slice below a column keeps.

A column stacks, from the bottom, the SAL block, the output stage turned
upside down, the read register, the sense slice and the bit cells, each on
the bit pitch. The column joins them on met2 tracks of the hd routing grid
that each slice leaves free: two supply spines over the whole height and
one strap for each signal that passes between slices.
"""

from __future__ import annotations

from ovoid_seed.pdk.rules import BIT_PITCH, MET1_TRACK, MET2_TRACK

WIDTH = BIT_PITCH.value
RAIL  = 0.30          # VGND and VPWR rails, met1
LINE  = 0.23          # row line height, met1
STRAP = 0.26          # met2 strap width, a via1 with m2.4 on both sides

# ------------------------------------------------------------------ met2 tracks, x of the centre line
# (hd grid, 0.46 um pitch from 0.23 um)
GROUND_SPINE = MET2_TRACK / 2            # 0.23, VGND through every slice and bit cell
POWER_SPINE  = 3 * MET2_TRACK / 2        # 0.69, VPWR through every slice and bit cell
CLOCK_TRACK  = 5 * MET2_TRACK / 2        # 1.15, the register's CLK up to the met3 clock line
DATA_TRACK   = 9 * MET2_TRACK / 2        # 2.07, sense output D down to the register
OUTPUT_TRACK = 13 * MET2_TRACK / 2       # 2.99, DOUT down to the bottom edge of the output stage
Q_TRACK      = 15 * MET2_TRACK / 2       # 3.45, register output down to the output stage
VL_TRACK     = 21 * MET2_TRACK / 2       # 4.83, SAL output VL up to the register's supply rail
STBY_TRACK   = 23 * MET2_TRACK / 2       # 5.29, STBY from the SAL block up to the sense slice

# heights of the slices are whole met1 tracks
TRACK = MET1_TRACK

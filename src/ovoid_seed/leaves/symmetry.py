# ==============================================================================
# symmetry.py : mirror check of a drawn leaf
# ==============================================================================
"""Finds every shape of a GDS cell that its mirror image does not cover.

The cell is mirrored about a vertical line and compared with itself, layer
by layer. Areas listed as exempt (the crossing of a cross-coupled pair) and
their mirror images are left out; everything else must match exactly.
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.layers import LAYER


class SymmetryInputError(RuntimeError):
    """The GDS or its cell cannot be read."""


def layer_region(rects: list[Rect], layer: str, dbu: float = 0.001) -> kdb.Region:
    """The merged region of the rectangles on one layer, in database units of dbu um."""
    region = kdb.Region()
    for rect in rects:
        if rect.layer == layer:
            region.insert(kdb.Box(round(rect.x0 / dbu), round(rect.y0 / dbu), round(rect.x1 / dbu), round(rect.y1 / dbu)))
    return region.merged()


def mirror_differences(gds: Path, cell: str, axis_x: float, exempt: list[Rect] = ()) -> dict[tuple[int, int], float]:
    """Area in um2, per (layer, datatype), of the cell that is not mirror-symmetric."""
    gds = Path(gds)
    if not gds.is_file():
        raise SymmetryInputError(f"GDS {gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SymmetryInputError(f"GDS {gds} cannot be read: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise SymmetryInputError(f"GDS {gds} has no cell {cell}")

    dbu = layout.dbu
    mirror = kdb.Trans(kdb.Trans.M90, round(2 * axis_x / dbu), 0)
    names = {tuple(getattr(LAYER, name)): name for name in LAYER.__members__}
    differences = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = kdb.Region(top.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            continue
        name = names.get((info.layer, info.datatype))
        spared = layer_region(list(exempt), name, dbu) if name else kdb.Region()
        spared = (spared + spared.transformed(mirror)).merged()
        kept = shapes - spared
        odd = kept ^ kept.transformed(mirror)
        if not odd.is_empty():
            differences[(info.layer, info.datatype)] = odd.area() * dbu * dbu
    return differences

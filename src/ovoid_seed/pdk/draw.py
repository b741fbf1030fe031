# ==============================================================================
# draw.py : rectangles into a gdsfactory component
# ==============================================================================
"""Turns a leaf's rectangles and ports into a gdsfactory component."""

from __future__ import annotations

from collections.abc import Iterable

import gdsfactory as gf
import klayout.db as kdb

from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.layers import LAYER

PIN_LAYERS = {"MET1": ("MET1_PIN", "MET1_LABEL"), "MET2": ("MET2_PIN", "MET2_LABEL"), "MET3": ("MET3_PIN", "MET3_LABEL"),
              "LI": ("LI_PIN", "LI_LABEL")}


def component(name: str, rects: Iterable[Rect], ports: Iterable[tuple[str, str, Rect]]) -> gf.Component:
    """A component holding the rectangles merged per layer, with labelled pins.

    A cell of the same name drawn before in this session is replaced.
    """
    existing = gf.kcl.layout.cell(name)
    if existing is not None:
        gf.kcl.delete_cell(existing.cell_index())
    cell = gf.Component(name)
    by_layer: dict[str, list[Rect]] = {}
    for rect in rects:
        by_layer.setdefault(rect.layer, []).append(rect)
    dbu = gf.kcl.dbu
    for layer, group in by_layer.items():
        region = kdb.Region()
        for rect in group:
            region.insert(kdb.Box(round(rect.x0 / dbu), round(rect.y0 / dbu), round(rect.x1 / dbu), round(rect.y1 / dbu)))
        region.merge()
        cell.add_polygon(region, layer=getattr(LAYER, layer))
    for name_, layer, rect in ports:
        pin, label = PIN_LAYERS[layer]
        cell.add_polygon([(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1)],
                         layer=getattr(LAYER, pin))
        position = ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
        cell.add_label(name_, position=position, layer=getattr(LAYER, pin))
        cell.add_label(name_, position=position, layer=getattr(LAYER, label))
    return cell

# ==============================================================================
# layout_ports.py : port labels of a built leaf, for the leaf tests
# ==============================================================================
from pathlib import Path

import klayout.db as kdb

from ovoid_seed.pdk.layers import LAYER


def assert_ports_on_metal(gds: Path, name: str, ports: tuple[str, ...], width: float, height: float) -> None:
    """Every port is labelled once on met1, inside the frame, on met1 of its own."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYER.MET1)))
    labels = {}
    for shape in top.shapes(layout.layer(*LAYER.MET1_LABEL)).each():
        if shape.is_text():
            labels[shape.text_string] = kdb.Point(shape.text.x, shape.text.y)
    assert sorted(labels) == sorted(ports)
    frame = kdb.Box(0, 0, round(width / layout.dbu), round(height / layout.dbu))
    for port, position in labels.items():
        assert frame.contains(position), port
        spot = kdb.Region(kdb.Box(position, position + kdb.Vector(1, 1)))
        assert not metal.interacting(spot).is_empty(), f"{port} is not on met1"

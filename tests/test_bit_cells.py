# ==============================================================================
# test_bit_cells.py : symmetry, frame and views of every bit cell
# ==============================================================================
import re

import pytest

from ovoid_seed.cli import build
from ovoid_seed.leaves import LEAVES, bit_gdi, bit_pt, bit_tg
from ovoid_seed.leaves.symmetry import layer_region, mirror_differences
from ovoid_seed.pdk.draw import component
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.layers import LAYER


# the cell's module and the names of its two crossing groups, the first one drawn
CELLS = {
    "ovoid_bit_tg":  (bit_tg,  ("crossing_qb", "crossing_q")),
    "ovoid_bit_pt":  (bit_pt,  ("crossing_db", "crossing_da")),
    "ovoid_bit_gdi": (bit_gdi, ("crossing_qb", "crossing_q")),
}
LAYERS = ["DIFF", "TAP", "POLY", "LICON", "LI", "MCON", "MET1", "VIA", "MET2", "NWELL", "NSDM", "PSDM", "HVTP", "NPC"]


def crossing(name):
    cell, (first, second) = CELLS[name]
    groups = cell.shapes()
    return list(groups[first]) + list(groups[second])


def write(tmp_path, name, rects):
    cell, _ = CELLS[name]
    path = tmp_path / f"{name}.gds"
    component(cell.NAME, rects, cell.ports()).write_gds(path)
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, list(CELLS))
    return out


# ------------------------------------------------------------------ symmetry
@pytest.mark.parametrize("name", CELLS)
def test_cell_is_mirror_symmetric_outside_the_crossing(built, name):
    cell, _ = CELLS[name]
    assert mirror_differences(built / "gds" / f"{name}.gds", cell.NAME, cell.AXIS, crossing(name)) == {}


@pytest.mark.parametrize("name", CELLS)
def test_crossing_is_the_only_asymmetry(built, name):
    cell, _ = CELLS[name]
    differences = mirror_differences(built / "gds" / f"{name}.gds", cell.NAME, cell.AXIS)
    layers = {layer for layer in differences}
    assert layers, "a cross-coupled pair cannot be exactly mirror-symmetric"
    crossing_layers = {rect.layer for rect in crossing(name)}
    assert crossing_layers == {"MCON", "MET1"}
    crossing_numbers = {tuple(LAYER[layer]) for layer in crossing_layers}
    assert layers <= crossing_numbers, f"asymmetric outside the crossing's layers: {sorted(layers - crossing_numbers)}"


@pytest.mark.parametrize("name", CELLS)
def test_crossing_groups_are_mirror_images_one_track_apart(name):
    cell, (first, second) = CELLS[name]
    groups = cell.shapes()
    mirrored = sorted((r.mirrored(cell.AXIS).moved(dy=0.37) for r in groups[first]), key=repr)
    assert mirrored == sorted(groups[second], key=repr)


@pytest.mark.parametrize("layer", LAYERS)
@pytest.mark.parametrize("name", CELLS)
def test_moving_one_shape_off_the_mirror_fails(tmp_path, name, layer):
    cell, _ = CELLS[name]
    symmetric = list(cell.shapes()["symmetric"])
    before = layer_region(symmetric, layer)
    # the largest shape of the layer whose move changes the layer, since others may cover a shape
    for index in sorted((i for i, rect in enumerate(symmetric) if rect.layer == layer),
                        key=lambda i: -(symmetric[i].x1 - symmetric[i].x0) * (symmetric[i].y1 - symmetric[i].y0)):
        moved = symmetric[:index] + [symmetric[index].moved(dx=0.005)] + symmetric[index + 1:]
        if not (layer_region(moved, layer) ^ before).is_empty():
            break
    else:
        pytest.fail(f"no {layer} shape changes the layer when moved")
    path = write(tmp_path, name, moved + crossing(name))
    assert mirror_differences(path, cell.NAME, cell.AXIS, crossing(name)), f"a {layer} shape moved by 5 nm was not found"


@pytest.mark.parametrize("name", CELLS)
def test_extra_shape_inside_one_half_fails(tmp_path, name):
    cell, _ = CELLS[name]
    extra = Rect("MET2", 0.10, 2.0, 0.30, 2.5)
    path = write(tmp_path, name, list(cell.shapes()["symmetric"]) + crossing(name) + [extra])
    assert mirror_differences(path, cell.NAME, cell.AXIS, crossing(name))


# ------------------------------------------------------------------ frame and views
@pytest.mark.parametrize("name", CELLS)
def test_cell_fills_its_pitch_exactly(name):
    cell, _ = CELLS[name]
    rects = LEAVES[name].rects()
    assert min(r.x0 for r in rects) == 0.0 and max(r.x1 for r in rects) == cell.WIDTH
    assert min(r.y0 for r in rects) == 0.0 and max(r.y1 for r in rects) == cell.HEIGHT


@pytest.mark.parametrize("name", ["ovoid_bit_pt", "ovoid_bit_gdi"])
def test_ports_and_frame_are_those_of_the_transmission_gate_cell(name):
    cell, _ = CELLS[name]
    assert (cell.WIDTH, cell.HEIGHT) == (bit_tg.WIDTH, bit_tg.HEIGHT)
    assert cell.ports() == bit_tg.ports()
    assert LEAVES[name].directions == LEAVES[bit_tg.NAME].directions


@pytest.mark.parametrize("name", CELLS)
def test_lef_lists_every_port_as_a_block(built, name):
    cell, _ = CELLS[name]
    text = (built / "lef" / f"{name}.lef").read_text()
    assert "CLASS BLOCK ;" in text and f"SIZE {cell.WIDTH:.3f} BY {cell.HEIGHT:.3f} ;" in text
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == [port for port, _, _ in cell.ports()]
    assert set(cell.PORTS) == {port for port, _, _ in cell.ports()}

# ==============================================================================
# test_bit_tg.py : bit cell layout, symmetry and views
# ==============================================================================
import re
from pathlib import Path

import pytest

from ovoid_seed.cli import build, main
from ovoid_seed.leaves import LEAVES, bit_tg
from ovoid_seed.leaves.symmetry import SymmetryInputError, mirror_differences
from ovoid_seed.pdk.draw import component
from ovoid_seed.pdk.geometry import Rect
from ovoid_seed.pdk.layers import LAYER

SCHEMATIC = Path(__file__).parents[1] / "cells" / "ovoid_bit_tg.spice"


def crossing():
    groups = bit_tg.shapes()
    return list(groups["crossing_qb"]) + list(groups["crossing_q"])


def write(tmp_path, rects, name="cell.gds"):
    path = tmp_path / name
    component(bit_tg.NAME, rects, bit_tg.ports()).write_gds(path)
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, [bit_tg.NAME])
    return out


# ------------------------------------------------------------------ symmetry
def test_cell_is_mirror_symmetric_outside_the_crossing(built):
    differences = mirror_differences(built / "gds" / "ovoid_bit_tg.gds", bit_tg.NAME, bit_tg.AXIS, crossing())
    assert differences == {}


def test_crossing_is_the_only_asymmetry(built):
    differences = mirror_differences(built / "gds" / "ovoid_bit_tg.gds", bit_tg.NAME, bit_tg.AXIS)
    layers = {layer for layer in differences}
    assert layers, "a cross-coupled pair cannot be exactly mirror-symmetric"
    crossing_layers = {rect.layer for rect in crossing()}
    assert crossing_layers == {"MCON", "MET1"}
    crossing_numbers = {tuple(LAYER[name]) for name in crossing_layers}
    assert layers <= crossing_numbers, f"asymmetric outside the crossing's layers: {sorted(layers - crossing_numbers)}"


def test_crossing_groups_are_mirror_images_one_track_apart():
    groups = bit_tg.shapes()
    mirrored = sorted((r.mirrored(bit_tg.AXIS).moved(dy=0.37) for r in groups["crossing_qb"]), key=repr)
    assert mirrored == sorted(groups["crossing_q"], key=repr)


@pytest.mark.parametrize("layer", ["DIFF", "TAP", "POLY", "LICON", "LI", "MCON", "MET1", "VIA", "MET2",
                                   "NWELL", "NSDM", "PSDM", "HVTP", "NPC"])
def test_moving_one_shape_off_the_mirror_fails(tmp_path, layer):
    groups = bit_tg.shapes()
    symmetric = list(groups["symmetric"])
    # the largest shape of the layer, so that no other shape covers it
    index = max((i for i, rect in enumerate(symmetric) if rect.layer == layer),
                key=lambda i: (symmetric[i].x1 - symmetric[i].x0) * (symmetric[i].y1 - symmetric[i].y0))
    symmetric[index] = symmetric[index].moved(dx=0.005)
    path = write(tmp_path, symmetric + crossing())
    differences = mirror_differences(path, bit_tg.NAME, bit_tg.AXIS, crossing())
    assert differences, f"a {layer} shape moved by 5 nm was not found"


def test_extra_shape_inside_one_half_fails(tmp_path):
    extra = Rect("MET2", 0.10, 2.0, 0.30, 2.5)
    path = write(tmp_path, list(bit_tg.shapes()["symmetric"]) + crossing() + [extra])
    assert mirror_differences(path, bit_tg.NAME, bit_tg.AXIS, crossing())


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(SymmetryInputError, match="does not exist"):
        mirror_differences(tmp_path / "none.gds", bit_tg.NAME, bit_tg.AXIS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage")
    with pytest.raises(SymmetryInputError, match="cannot be read"):
        mirror_differences(garbled, bit_tg.NAME, bit_tg.AXIS)


def test_missing_cell_fails(built):
    with pytest.raises(SymmetryInputError, match="has no cell nokit_bit"):
        mirror_differences(built / "gds" / "ovoid_bit_tg.gds", "nokit_bit", bit_tg.AXIS)


# ------------------------------------------------------------------ frame and views
def test_cell_fills_its_pitch_exactly():
    rects = LEAVES[bit_tg.NAME].rects()
    assert min(r.x0 for r in rects) == 0.0 and max(r.x1 for r in rects) == bit_tg.WIDTH
    assert min(r.y0 for r in rects) == 0.0 and max(r.y1 for r in rects) == bit_tg.HEIGHT


def test_lef_lists_every_port_as_a_block(built):
    text = (built / "lef" / "ovoid_bit_tg.lef").read_text()
    assert "CLASS BLOCK ;" in text and f"SIZE {bit_tg.WIDTH:.3f} BY {bit_tg.HEIGHT:.3f} ;" in text
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == [name for name, _, _ in bit_tg.ports()]
    assert set(bit_tg.PORTS) == {name for name, _, _ in bit_tg.ports()}


def test_committed_lef_equals_the_built_one(built):
    committed = Path(__file__).parents[1] / "views" / "lef" / "ovoid_bit_tg.lef"
    assert committed.read_text() == (built / "lef" / "ovoid_bit_tg.lef").read_text()


def test_schematic_ports_match_the_layout():
    header = re.search(r"^\.subckt ovoid_bit_tg (.+)$", SCHEMATIC.read_text(), re.M)
    assert header and header.group(1).split() == list(bit_tg.PORTS)


def test_schematic_devices_match_the_rule_table():
    from ovoid_seed.pdk.rules import BIT_SIZES, NFET, PFET
    devices = re.findall(r"^X(\w+)\s+.*?(sky130_fd_pr__\w+)\s+w=([\d.]+)\s+l=([\d.]+)", SCHEMATIC.read_text(), re.M)
    assert len(devices) == 14
    groups = {"PA": "inverter", "NA": "inverter", "PB": "inverter", "NB": "inverter", "TPA": "loop", "TNA": "loop",
              "TPB": "loop", "TNB": "loop", "EP": "equaliser", "EN": "equaliser", "RQE": "read", "RQD": "read",
              "RBE": "read", "RBD": "read"}
    for name, model, width, length in devices:
        nfet, pfet, group_length, _ = BIT_SIZES[groups[name]]
        assert float(width) == (nfet if model == NFET else pfet), name
        assert float(length) == group_length, name
        assert model in (NFET, PFET)


def test_unknown_leaf_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="unknown leaf nokit_cell"):
        main(["build", "--out", str(tmp_path), "nokit_cell"])

# ==============================================================================
# test_bit_gdi.py : gate-diffusion-input bit cell crossing and sizes
# ==============================================================================
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ovoid_seed.leaves import LEAVES, bit_gdi
from ovoid_seed.leaves.symmetry import layer_region, mirror_differences
from ovoid_seed.pdk.devices import DeviceError
from ovoid_seed.pdk.draw import component
from ovoid_seed.pdk.rules import GDI_SIZES, MIN_WIDTH, NFET, PFET, rule

SCHEMATIC = Path(__file__).parents[1] / "cells" / "ovoid_bit_gdi.spice"
DEVICE = re.compile(r"^X(\w+)\s+.*?(sky130_fd_pr__\w+)\s+w=([\d.]+)\s+l=([\d.]+)", re.M)
GROUPS = {"PA": "pull_up", "PB": "pull_up", "NA": "pull_down", "NB": "pull_down", "EP": "equaliser",
          "RQE": "read", "RQD": "read", "RBE": "read", "RBD": "read"}

# ends of the ranges that the layout must hold: (pull-down w, l), (pull-up w, l), equaliser w
SMALLEST = {"pull_down": (0.42, 0.15), "pull_up": (0.42, 0.15), "equaliser": (0.42, 0.15)}
LARGEST  = {"pull_down": (1.00, 0.30), "pull_up": (1.00, 0.50), "equaliser": (1.00, 0.15)}


def crossing():
    groups = bit_gdi.shapes()
    return list(groups["crossing_qb"]) + list(groups["crossing_q"])


def write(tmp_path, rects, name="cell.gds"):
    path = tmp_path / name
    component(bit_gdi.NAME, rects, bit_gdi.ports()).write_gds(path)
    return path


def schematic_devices():
    return [(name, model, float(width), float(length)) for name, model, width, length
            in DEVICE.findall(SCHEMATIC.read_text())]


def drawn_gates(rects):
    """(model, w, l) of every gate of the rectangles, the pfets found by their nwell."""
    def region(layer):
        return layer_region(rects, layer)

    diffusion, nwell = region("DIFF"), region("NWELL")
    gates = []
    for gate in (region("POLY") & diffusion).each():
        box = gate.bbox()
        strip = next(part.bbox() for part in diffusion.each() if part.bbox().overlaps(box))
        across_x = box.left == strip.left and box.right == strip.right
        width, length = (box.width(), box.height()) if across_x else (box.height(), box.width())
        model = PFET if not (nwell & kdb.Region(box)).is_empty() else NFET
        gates.append((model, round(width * 0.001, 3), round(length * 0.001, 3)))
    return sorted(gates)


@pytest.fixture
def sized(monkeypatch, request):
    """The cell drawn with other sizes of the pull-down, pull-up and equaliser."""
    for group, (width, length) in request.param.items():
        nfet, pfet, _, reason = GDI_SIZES[group]
        monkeypatch.setitem(GDI_SIZES, group, (width if nfet else None, width if pfet else None, length, reason))
    bit_gdi.shapes.cache_clear()
    yield request.param
    bit_gdi.shapes.cache_clear()


# ------------------------------------------------------------------ symmetry
def test_qb_crossing_lands_on_the_pull_down_gate():
    y_qb, y_q = bit_gdi.crossing_rows()
    assert y_q - y_qb == pytest.approx(0.37)
    gate = [r for r in bit_gdi.shapes()["symmetric"] if r.layer == "POLY" and r.y0 < y_qb < r.y1
            and (r.x0, r.x1) == (bit_gdi.INNER, bit_gdi.SPINE)]
    assert gate, "the pull-down gate runs to the spine contact"


# ------------------------------------------------------------------ sizes
def test_every_size_is_legal_and_reasoned():
    assert set(GDI_SIZES) == set(GROUPS.values())
    for group, (nfet, pfet, length, reason) in GDI_SIZES.items():
        for width in (nfet, pfet):
            assert width is None or width >= MIN_WIDTH.value, group
        assert length >= rule("poly.1a") and reason


def test_schematic_devices_match_the_size_table():
    devices = schematic_devices()
    assert sorted(name for name, _, _, _ in devices) == sorted(GROUPS)
    for name, model, width, length in devices:
        nfet, pfet, group_length, _ = GDI_SIZES[GROUPS[name]]
        assert model in (NFET, PFET), name
        assert width == (nfet if model == NFET else pfet), name
        assert length == group_length, name


def test_layout_draws_the_schematic_sizes():
    expected = sorted((model, width, length) for _, model, width, length in schematic_devices())
    assert drawn_gates(LEAVES[bit_gdi.NAME].rects()) == expected


@pytest.mark.parametrize("sized", [SMALLEST, LARGEST, {"pull_down": (0.62, 0.30), "pull_up": (0.97, 0.50)},
                                   {"pull_down": (0.97, 0.15), "pull_up": (0.63, 0.15)}],
                         indirect=True, ids=["smallest", "largest", "mixed", "mixed_short"])
def test_other_sizes_are_drawn_symmetric_and_to_the_table(tmp_path, sized):
    rects = list(bit_gdi.shapes()["symmetric"])
    path = write(tmp_path, rects + crossing())
    assert mirror_differences(path, bit_gdi.NAME, bit_gdi.AXIS, crossing()) == {}
    gates = drawn_gates(rects)
    for group, (width, length) in sized.items():
        model = NFET if GDI_SIZES[group][0] else PFET
        assert (model, width, length) in gates, group
    assert min(r.x0 for r in rects) == 0.0 and max(r.x1 for r in rects) == bit_gdi.WIDTH


@pytest.mark.parametrize("sized", [{"pull_up": (0.42, 1.00)}], indirect=True)
def test_pull_up_too_long_for_the_column_is_refused(sized):
    with pytest.raises(DeviceError, match="difftap.9"):
        bit_gdi.shapes()

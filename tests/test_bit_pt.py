# ==============================================================================
# test_bit_pt.py : pass-transistor bit cell sizes and fit
# ==============================================================================
import re
from pathlib import Path

import pytest

from ovoid_seed.leaves import bit_pt
from ovoid_seed.leaves.symmetry import layer_region
from ovoid_seed.pdk import rules
from ovoid_seed.pdk.rules import MIN_WIDTH, NFET, PFET, PT_SIZES

SCHEMATIC = Path(__file__).parents[1] / "cells" / "ovoid_bit_pt.spice"
GROUPS = {"PA": "inverter", "NA": "inverter", "PB": "inverter", "NB": "inverter", "TA": "pass", "TB": "pass",
          "EN": "equaliser", "RQE": "read", "RQD": "read", "RBE": "read", "RBD": "read"}


@pytest.fixture
def sizes(monkeypatch):
    """Sets groups of the size table for one test and draws the cell afresh."""
    def set_sizes(**groups):
        for group, values in groups.items():
            monkeypatch.setitem(PT_SIZES, group, values)
        bit_pt.shapes.cache_clear()
    yield set_sizes
    bit_pt.shapes.cache_clear()


# ------------------------------------------------------------------ schematic and sizes
def test_schematic_devices_match_the_size_table():
    devices = re.findall(r"^X(\w+)\s+.*?(sky130_fd_pr__\w+)\s+w=([\d.]+)\s+l=([\d.]+)", SCHEMATIC.read_text(), re.M)
    assert sorted(name for name, _, _, _ in devices) == sorted(GROUPS)
    for name, model, width, length in devices:
        nfet, pfet, group_length, _ = PT_SIZES[GROUPS[name]]
        assert model == (PFET if name in ("PA", "PB") else NFET), name
        assert float(width) == (nfet if model == NFET else pfet), name
        assert float(length) == group_length, name


def test_every_size_is_legal_and_reasoned():
    for group, (nfet, pfet, length, reason) in PT_SIZES.items():
        for width in (nfet, pfet):
            assert width is None or width >= MIN_WIDTH.value, group
        assert length >= rules.rule("poly.1a") and reason


@pytest.mark.parametrize("inverter, pass_device", [((0.84, 0.84, 0.40, ""), (0.42, None, 0.30, "")),
                                                   ((0.42, 0.42, 0.15, ""), (0.84, None, 0.30, "")),
                                                   ((0.63, 0.50, 0.30, ""), (0.70, None, 0.15, ""))])
def test_columns_of_mixed_widths_keep_one_contact_set(sizes, inverter, pass_device):
    sizes(inverter=inverter, **{"pass": pass_device})
    licons = layer_region(list(bit_pt.shapes()["symmetric"]), "LICON")
    assert all(polygon.bbox().width() == polygon.bbox().height() == 170 for polygon in licons.each())
    assert licons.space_check(170).is_empty(), "licons closer than licon.2"


def test_sizes_that_leave_the_frame_are_refused(sizes):
    sizes(**{"pass": (1.00, None, 0.15, "")})
    with pytest.raises(ValueError, match="pass contact to output wire"):
        bit_pt.shapes()


def test_sizes_off_the_grid_are_refused(sizes):
    sizes(inverter=(0.425, 0.42, 0.30, ""))
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        bit_pt.shapes()

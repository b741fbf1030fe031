# ==============================================================================
# test_bit_tg.py : transmission-gate bit cell, symmetry input and sizes
# ==============================================================================
import re
from pathlib import Path

import pytest

from ovoid_seed.cli import build, main
from ovoid_seed.leaves import bit_tg
from ovoid_seed.leaves.symmetry import SymmetryInputError, mirror_differences

SCHEMATIC = Path(__file__).parents[1] / "cells" / "ovoid_bit_tg.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, [bit_tg.NAME])
    return out


# ------------------------------------------------------------------ symmetry input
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


# ------------------------------------------------------------------ schematic and sizes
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


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="unknown cell nokit_cell"):
        main(["build", "--out", str(tmp_path), "nokit_cell"])

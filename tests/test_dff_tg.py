# ==============================================================================
# test_dff_tg.py : read register leaves, plain and stacked
# ==============================================================================
import re
from pathlib import Path

import pytest

from ovoid_seed.cli import build
from ovoid_seed.leaves import LEAVES, dff_tg
from ovoid_seed.pdk.devices import DeviceError
from ovoid_seed.pdk.rules import BIT_PITCH, MIN_WIDTH, NFET

CELLS = Path(__file__).parents[1] / "cells"
DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+w=([\d.]+)\s+l=([\d.]+)", re.M)


def devices(name):
    return {m[0]: m[1:] for m in DEVICE.findall((CELLS / f"{name}.spice").read_text())}


# ------------------------------------------------------------------ footer split
def test_footer_split_just_below_the_least_width_is_refused():
    with pytest.raises(DeviceError, match="below the least width of 0.42"):
        dff_tg.split_footer(0.83)


def test_footer_split_at_twice_the_least_width_is_accepted():
    assert dff_tg.split_footer(2 * MIN_WIDTH.value) == MIN_WIDTH.value
    assert dff_tg.split_footer(dff_tg.FOOTER) >= MIN_WIDTH.value


# ------------------------------------------------------------------ schematics
def footers(parts):
    return {name for name, (drain, gate, source, body, model, width, length) in parts.items()
            if model == NFET and source == "VGND"}


def test_plain_footers_are_the_named_ones():
    plain = devices("ovoid_dff_tg")
    assert footers(plain) == {"XCN1", "XCN2", "XI1N", "XI2N", "XI3N", "XI4N"}
    assert all(float(plain[name][5]) == dff_tg.FOOTER for name in footers(plain))


def test_stacked_variant_has_two_series_devices_in_place_of_each_footer():
    plain, stacked = devices("ovoid_dff_tg"), devices("ovoid_dff_tg_stack")
    for name in footers(plain):
        drain, gate, _, _, _, width, length = plain[name]
        upper, lower = stacked.pop(f"{name}A"), stacked.pop(f"{name}B")
        assert (upper[0], upper[1]) == (drain, gate) and lower[1] == gate
        assert upper[2] == lower[0] and upper[2] not in plain, "the two halves share a node of their own"
        assert lower[2] == "VGND"
        assert float(upper[5]) == float(lower[5]) == float(width) / 2
        assert upper[6] == lower[6] == length
    rest = {name: parts for name, parts in plain.items() if name not in footers(plain)}
    assert stacked == rest, "every other device is the same in both variants"


def test_stacked_variant_has_no_footer_of_full_width():
    stacked = devices("ovoid_dff_tg_stack")
    assert all(float(stacked[name][5]) == MIN_WIDTH.value for name in footers(stacked))


def test_a_missing_footer_half_fails(tmp_path):
    text = (CELLS / "ovoid_dff_tg_stack.spice").read_text()
    broken = re.sub(r"^XI3NB .*$", "", text, flags=re.M)
    parts = {m[0]: m[1:] for m in DEVICE.findall(broken)}
    with pytest.raises(KeyError):
        parts.pop("XI3NB")


# ------------------------------------------------------------------ layout
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, list(dff_tg.NAMES.values()))
    return out


@pytest.mark.parametrize("stacked", [False, True])
def test_register_is_on_the_bit_pitch(stacked):
    leaf = LEAVES[dff_tg.NAMES[stacked]]
    rects = leaf.rects()
    assert min(r.x0 for r in rects) == 0.0 and max(r.x1 for r in rects) == BIT_PITCH.value
    assert min(r.y0 for r in rects) == 0.0 and max(r.y1 for r in rects) == pytest.approx(leaf.height())


@pytest.mark.parametrize("stacked", [False, True])
def test_register_lef_and_pins(built, stacked):
    name = dff_tg.NAMES[stacked]
    text = (built / "lef" / f"{name}.lef").read_text()
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == list(dff_tg.PORTS)
    assert "CLASS BLOCK ;" in text and "USE POWER ;" in text


def test_stacked_footers_make_the_register_taller():
    assert LEAVES["ovoid_dff_tg_stack"].height() > LEAVES["ovoid_dff_tg"].height()

# ==============================================================================
# test_sal.py : SAL block of one column
# ==============================================================================
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ovoid_seed.cli import build
from ovoid_seed.leaves import LEAVES, sal
from ovoid_seed.leaves.symmetry import layer_region
from ovoid_seed.pdk.devices import END_SD, DeviceError
from ovoid_seed.pdk.rules import BIT_PITCH, MIN_WIDTH, NFET, PFET, SAL_SIZES, rule

ROOT = Path(__file__).parents[1]
DBU = 0.001
DEVICE = re.compile(r"^X(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sky130_fd_pr__\w+)\s+w=([\d.]+)\s+l=([\d.]+)(?:\s+m=(\d+))?$",
                    re.M)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, [sal.NAME])
    return out


def region(layer):
    return layer_region(LEAVES[sal.NAME].rects(), layer, DBU)


def point(x, y):
    spot = kdb.Point(round(x / DBU), round(y / DBU))
    return kdb.Region(kdb.Box(spot, spot + kdb.Vector(1, 1)))


# ------------------------------------------------------------------ frame and ports
def test_cell_is_on_the_bit_pitch():
    leaf = LEAVES[sal.NAME]
    assert leaf.width == BIT_PITCH.value == 5.52
    assert leaf.height() == sal.HEIGHT
    rects = leaf.rects()
    assert min(r.x0 for r in rects) >= 0.0 and max(r.x1 for r in rects) <= leaf.width
    assert min(r.y0 for r in rects) >= 0.0 and max(r.y1 for r in rects) <= leaf.height()


def test_ports_are_on_met1_inside_the_frame():
    leaf = LEAVES[sal.NAME]
    ports = leaf.ports()
    assert [port for port, _, _ in ports] == list(sal.PORTS) == ["STBY", "VL", "VPWR", "VGND"]
    for port, layer, rect in ports:
        assert layer == rect.layer == "MET1", port
        assert 0.0 <= rect.x0 < rect.x1 <= leaf.width and 0.0 <= rect.y0 < rect.y1 <= leaf.height(), port
    rails = {port: rect for port, _, rect in ports if port in ("VPWR", "VGND")}
    assert (rails["VGND"].x0, rails["VGND"].x1, rails["VGND"].y0) == (0.0, leaf.width, 0.0)
    assert (rails["VPWR"].x0, rails["VPWR"].x1, rails["VPWR"].y1) == (0.0, leaf.width, leaf.height())


# ------------------------------------------------------------------ devices
def test_sizes_are_legal_and_reasoned():
    assert set(SAL_SIZES) == {"chain", "switch"}
    for group, (nfet, pfet, length, reason) in SAL_SIZES.items():
        for width in (nfet, pfet):
            assert width is None or width >= MIN_WIDTH.value, group
        assert length >= rule("poly.1a") and reason


def test_devices_are_drawn_at_their_sizes():
    gates, nwell = region("POLY") & region("DIFF"), region("NWELL")
    drawn = {NFET: [], PFET: []}
    for gate in gates.each():
        box = gate.bbox()
        model = PFET if not (nwell & kdb.Region(box)).is_empty() else NFET
        drawn[model].append((round(box.width() * DBU, 3), round(box.height() * DBU, 3)))
    chain, _, chain_length, _ = SAL_SIZES["chain"]
    _, switch, switch_length, _ = SAL_SIZES["switch"]
    assert drawn[NFET] == [(chain, chain_length)]
    assert sorted(drawn[PFET]) == [(switch / sal.FINGERS, switch_length)] * sal.FINGERS
    assert round(sum(width for width, _ in drawn[PFET]), 6) == switch


def test_chain_reaches_vl_through_one_contact():
    li, mcons, met1 = region("LI"), region("MCON"), region("MET1")
    y_source = sal.CHAIN_Y + END_SD
    source = li.interacting(point(sal.CHAIN_X, y_source))
    assert source.count() == 1

    # the source's li1 holds its own licons only, and one mcon
    licons = region("LICON").interacting(source)
    assert {round(piece.bbox().center().y * DBU, 3) for piece in licons.each()} == {y_source}
    contacts = mcons.interacting(source)
    assert contacts.count() == 1

    # that mcon lands on the met1 of the VL pin
    vl = next(rect for port, _, rect in LEAVES[sal.NAME].ports() if port == "VL")
    vl_metal = met1.interacting(point((vl.x0 + vl.x1) / 2, (vl.y0 + vl.y1) / 2))
    assert not vl_metal.interacting(contacts).is_empty()


@pytest.mark.parametrize("sizes", [{"chain": 0.415}, {"switch": 0.83}])
def test_width_just_below_the_least_is_refused(sizes):
    with pytest.raises(DeviceError, match="below the least width of 0.42"):
        sal.build(**sizes)


# ------------------------------------------------------------------ views
def test_lef_names_vl_a_power_pin(built):
    text = (built / "lef" / f"{sal.NAME}.lef").read_text()
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == list(sal.PORTS)
    assert f"SIZE {sal.WIDTH:.3f} BY {sal.HEIGHT:.3f} ;" in text
    assert re.search(r"PIN VL\n    DIRECTION INOUT ;\n    USE POWER ;", text)
    assert re.search(r"PIN STBY\n    DIRECTION INPUT ;\n    USE SIGNAL ;", text)


def test_schematic_matches_the_drawn_devices():
    text = (ROOT / "cells" / f"{sal.NAME}.spice").read_text()
    devices = {name: (nets, model, float(w), float(l), int(m or 1))
               for name, *nets, model, w, l, m in DEVICE.findall(text)}
    chain, _, chain_length, _ = SAL_SIZES["chain"]
    _, switch, switch_length, _ = SAL_SIZES["switch"]
    assert devices == {
        "P": (["VL", "STBY", "VPWR", "VPWR"], PFET, switch / sal.FINGERS, switch_length, sal.FINGERS),
        "N": (["VPWR", "VPWR", "VL", "VGND"], NFET, chain, chain_length, 1),
    }

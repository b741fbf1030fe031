# ==============================================================================
# test_stack_cells.py : footer devices of the stack-factor bench
# ==============================================================================
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ovoid_seed.cli import build
from ovoid_seed.leaves import LEAVES, dff_tg, stack
from ovoid_seed.leaves.symmetry import layer_region
from ovoid_seed.pdk.devices import DeviceError

ROOT = Path(__file__).parents[1]
DBU = 0.001

# drawn width of each device, drain side first, and the length
WIDTHS = {"ovoid_stack_single": [0.84], "ovoid_stack_pair": [0.42, 0.42]}
LENGTH = 0.15


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, list(WIDTHS))
    return out


def gates(name):
    """Gate areas (poly over diffusion), top to bottom, as boxes in um."""
    rects = LEAVES[name].rects()
    region = layer_region(rects, "POLY", DBU) & layer_region(rects, "DIFF", DBU)
    boxes = [polygon.bbox() for polygon in region.each()]
    return sorted(([b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU] for b in boxes), key=lambda b: -b[1])


# ------------------------------------------------------------------ ports
@pytest.mark.parametrize("name", WIDTHS)
def test_ports_are_on_met1_inside_the_frame(name):
    leaf = LEAVES[name]
    ports = leaf.ports()
    assert [port for port, _, _ in ports] == list(stack.PORTS)
    for port, layer, rect in ports:
        assert layer == rect.layer == "MET1", port
        assert 0.0 <= rect.x0 < rect.x1 <= leaf.width and 0.0 <= rect.y0 < rect.y1 <= leaf.height(), port


@pytest.mark.parametrize("stacked", [False, True])
def test_frame_is_shared(stacked):
    assert LEAVES[stack.NAMES[stacked]].width == stack.WIDTH
    assert LEAVES[stack.NAMES[stacked]].height() == stack.HEIGHT


# ------------------------------------------------------------------ devices
@pytest.mark.parametrize("name", WIDTHS)
def test_devices_are_drawn_at_their_sizes(name):
    drawn = gates(name)
    assert [round(x1 - x0, 6) for x0, _, x1, _ in drawn] == WIDTHS[name]
    assert all(round(y1 - y0, 6) == LENGTH for _, y0, _, y1 in drawn)


def test_devices_are_the_register_footers():
    assert WIDTHS["ovoid_stack_single"] == [dff_tg.FOOTER]
    assert WIDTHS["ovoid_stack_pair"] == [dff_tg.split_footer(dff_tg.FOOTER)] * 2
    assert dff_tg.LENGTH == LENGTH


def test_pair_middle_is_plain_diffusion():
    rects = LEAVES["ovoid_stack_pair"].rects()
    upper, lower = gates("ovoid_stack_pair")
    middle = kdb.Box(round(lower[0] / DBU), round(lower[3] / DBU), round(lower[2] / DBU), round(upper[1] / DBU))
    assert round(upper[1] - lower[3], 6) == 0.21
    assert (kdb.Region(middle) & layer_region(rects, "LICON", DBU)).is_empty()


@pytest.mark.parametrize("stacked, footer", [(True, 0.83), (False, 0.415)])
def test_width_just_below_the_least_is_refused(stacked, footer):
    with pytest.raises(DeviceError, match="below the least width of 0.42"):
        stack.build(stacked, footer)


# ------------------------------------------------------------------ views
@pytest.mark.parametrize("name", WIDTHS)
def test_lef_lists_the_pins(built, name):
    text = (built / "lef" / f"{name}.lef").read_text()
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == list(stack.PORTS)
    assert f"SIZE {stack.WIDTH:.3f} BY {stack.HEIGHT:.3f} ;" in text


@pytest.mark.parametrize("name", WIDTHS)
def test_schematic_matches_the_drawn_devices(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    sizes = re.findall(r"^X\w+ .* w=([\d.]+) l=([\d.]+)$", text, re.M)
    assert [float(w) for w, _ in sizes] == WIDTHS[name]
    assert {float(l) for _, l in sizes} == {LENGTH}

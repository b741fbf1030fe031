# ==============================================================================
# test_devices.py : device, tap and via generators
# ==============================================================================
import pytest

from ovoid_seed.pdk.devices import DeviceError, mcon, mos_strip, poly_contact, tap, via1
from ovoid_seed.pdk.geometry import GridError, Rect
from ovoid_seed.pdk.rules import GRID, NFET, PFET

ITEMS = ["c", "g", "p", "g", "c", "g", "c"]


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def test_width_just_below_least_is_refused():
    with pytest.raises(DeviceError, match="below the least width of 0.42"):
        mos_strip(NFET, 1.0, 0.0, 0.415, ITEMS)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_least_width_is_accepted(device):
    strip = mos_strip(device, 1.0, 0.0, 0.42, ITEMS)
    x0, y0, x1, y1 = strip.diff
    assert x1 - x0 == pytest.approx(0.42)
    assert len(strip.gates) == 3 and len(strip.contacts) == 3


def test_off_grid_width_is_refused():
    with pytest.raises(GridError, match="off the 5 nm grid"):
        mos_strip(NFET, 1.0, 0.0, 0.4225, ITEMS)


def test_off_grid_coordinate_is_refused():
    with pytest.raises(GridError, match="off the 5 nm grid"):
        mos_strip(NFET, 1.0025, 0.0, 0.42, ITEMS)
    with pytest.raises(GridError):
        Rect("MET1", 0.0, 0.0, 0.1234, 0.2)


def test_unknown_device_and_bad_items_are_refused():
    with pytest.raises(DeviceError, match="is not drawn here"):
        mos_strip("sky130_fd_pr__nfet_nokit", 1.0, 0.0, 0.42, ITEMS)
    with pytest.raises(DeviceError, match="must begin and end"):
        mos_strip(NFET, 1.0, 0.0, 0.42, ["g", "c"])
    with pytest.raises(DeviceError, match="plain region must follow a gate"):
        mos_strip(NFET, 1.0, 0.0, 0.42, ["c", "p", "g", "c"])


def test_every_coordinate_is_on_the_grid():
    rects = mos_strip(PFET, 1.56, 0.525, 0.84, ITEMS).rects
    rects += mos_strip(NFET, 2.14, 2.40, 0.84, ["c", "g", "c"], vertical=False).rects
    rects += poly_contact(0.24, 0.885) + mcon(1.56, 0.57) + via1(1.61, 0.57) + tap("ntap", 0.18, 4.62, 0.93, 4.92)
    for rect in rects:
        assert all(on_grid(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1)), rect


def test_contacted_gate_pitch():
    strip = mos_strip(NFET, 1.0, 0.0, 0.42, ["c", "g", "c", "g", "p", "g", "c"])
    assert strip.contacts[0] == pytest.approx(0.145)
    assert strip.gates[0] - strip.contacts[0] == pytest.approx(0.215)   # licon.11 + half licon + half gate
    assert strip.gates[2] - strip.gates[1] == pytest.approx(0.36)       # poly.2 + gate length


def test_wide_strip_has_two_contacts_across():
    rects = mos_strip(NFET, 1.0, 0.0, 0.84, ["c", "g", "c"]).rects
    assert sum(1 for rect in rects if rect.layer == "LICON") == 4


def test_tap_too_short_is_refused():
    with pytest.raises(DeviceError, match="cannot hold a licon"):
        tap("ptap", 0.0, 0.0, 0.40, 0.30)
    with pytest.raises(DeviceError, match="not ntap or ptap"):
        tap("xtap", 0.0, 0.0, 1.0, 0.3)


def test_pfet_with_its_own_well_encloses_the_diffusion():
    strip = mos_strip(PFET, 1.0, 0.0, 0.42, ["c", "g", "c"], well=True)
    x0, y0, x1, y1 = strip.diff
    for layer in ("NWELL", "HVTP"):
        shape = next(rect for rect in strip.rects if rect.layer == layer)
        assert (x0 - shape.x0, y0 - shape.y0, shape.x1 - x1, shape.y1 - y1) == pytest.approx((0.18,) * 4)
    assert not any(rect.layer == "NWELL" for rect in mos_strip(NFET, 1.0, 0.0, 0.42, ["c", "g", "c"], well=True).rects)

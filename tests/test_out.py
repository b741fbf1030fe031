# ==============================================================================
# test_out.py : output stage of one column
# ==============================================================================
import klayout.db as kdb
import pytest

from ovoid_seed.leaves import LEAVES, out
from ovoid_seed.leaves.periphery import GROUND_SPINE, OUTPUT_TRACK, POWER_SPINE, Q_TRACK, RAIL, STBY_TRACK, STRAP
from ovoid_seed.leaves.symmetry import layer_region
from ovoid_seed.pdk.devices import DeviceError
from ovoid_seed.pdk.rules import BIT_PITCH, MET1_TRACK, OUT_SIZES, rule

DBU   = 0.001
LEAF  = LEAVES[out.NAME]
SPACE = rule("m1.2")          # m1.2 and m2.2 are both 0.14 um
VL_TRACK = (4.70, 4.96)       # the SAL block's VL strap through the cell


def region(layer):
    return layer_region(LEAF.rects(), layer, DBU)


def area(x0, y0, x1, y1):
    return kdb.Region(kdb.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))


def pin(name):
    return next(rect for port, _, rect in LEAF.ports() if port == name)


def centre_y(rect):
    return round((rect.y0 + rect.y1) / 2, 6)


# ------------------------------------------------------------------ frame
def test_frame_is_on_the_pitch_and_whole_tracks():
    assert LEAF.width == BIT_PITCH.value == 5.52
    assert LEAF.height() == out.HEIGHT
    assert abs(out.HEIGHT / MET1_TRACK - round(out.HEIGHT / MET1_TRACK)) < 1e-9
    rects = LEAF.rects()
    assert min(r.x0 for r in rects) >= 0.0 and max(r.x1 for r in rects) <= LEAF.width
    assert min(r.y0 for r in rects) >= 0.0 and max(r.y1 for r in rects) <= out.HEIGHT
    ground, power = pin("VGND"), pin("VPWR")
    assert (ground.x0, ground.y0, ground.x1, ground.y1) == (0.0, 0.0, LEAF.width, RAIL)
    assert (power.x0, power.y0, power.x1, power.y1) == (0.0, round(out.HEIGHT - RAIL, 6), LEAF.width, out.HEIGHT)


# ------------------------------------------------------------------ column interface
def test_met2_keeps_clear_of_the_column_tracks():
    met2 = region("MET2")
    keep_out = [
        (GROUND_SPINE - STRAP / 2, POWER_SPINE + STRAP / 2),
        VL_TRACK,
        (Q_TRACK - STRAP / 2, Q_TRACK + STRAP / 2),
        (STBY_TRACK - STRAP / 2, STBY_TRACK + STRAP / 2),
    ]
    for x0, x1 in keep_out:
        assert (met2 & area(x0 - SPACE, 0.0, x1 + SPACE, out.HEIGHT)).is_empty(), (x0, x1)


def test_met1_of_other_nets_keeps_clear_of_the_column_vias():
    met1 = region("MET1")
    stby, a = pin("STBY"), pin("A")
    ground, power = pin("VGND"), pin("VPWR")
    pads = [
        (stby, STBY_TRACK, centre_y(stby), 0.13, 0.16),
        (a, Q_TRACK, centre_y(a), 0.16, 0.13),
        (ground, GROUND_SPINE, RAIL / 2, 0.16, 0.13),
        (power, POWER_SPINE, out.HEIGHT - RAIL / 2, 0.16, 0.13),
    ]
    for own, x, y, half_x, half_y in pads:
        others = met1 - met1.interacting(area(own.x0, own.y0, own.x1, own.y1))
        zone = area(x - half_x - SPACE, y - half_y - SPACE, x + half_x + SPACE, y + half_y + SPACE)
        assert (others & zone).is_empty(), x


def test_pins_hold_the_landing_points():
    met1 = region("MET1")
    a, stby = pin("A"), pin("STBY")
    assert round((a.x0 + a.x1) / 2, 6) == Q_TRACK
    assert a.x1 - a.x0 >= 0.32 - 1e-9 and a.y1 - a.y0 >= 0.26 - 1e-9
    assert (area(Q_TRACK - 0.16, centre_y(a) - 0.13, Q_TRACK + 0.16, centre_y(a) + 0.13) - met1).is_empty()
    assert (stby.x0, stby.x1) == (0.0, LEAF.width) and stby.y1 - stby.y0 >= 0.23 - 1e-9
    via = rule("via.1a") / 2
    assert (area(STBY_TRACK - via, centre_y(stby) - via, STBY_TRACK + via, centre_y(stby) + via) - met1).is_empty()


def test_dout_reaches_the_bottom_edge_on_its_track():
    dout = pin("DOUT")
    assert dout.layer == "MET2" and (dout.x0, dout.x1, dout.y0) == (2.86, 3.12, 0.0)
    strap = region("MET2").interacting(area(dout.x0, 0.0, dout.x1, 0.001))
    vias = region("VIA") & strap
    assert vias.count() == 1
    assert round(vias.bbox().center().x * DBU, 6) == OUTPUT_TRACK


# ------------------------------------------------------------------ devices
def test_devices_are_drawn_at_their_sizes():
    gates, nwell = region("POLY") & region("DIFF"), region("NWELL")
    drawn = {"nfet": [], "pfet": []}
    for gate in gates.each():
        box = gate.bbox()
        kind = "pfet" if not (nwell & kdb.Region(box)).is_empty() else "nfet"
        drawn[kind].append((round(box.height() * DBU, 3), round(box.width() * DBU, 3)))
    standby, hold, gate, output = (OUT_SIZES[group] for group in ("standby", "hold", "gate", "output"))
    expected = {
        "nfet": [(standby[0], standby[2]), (gate[0], gate[2]), (gate[0], gate[2]), (output[0], output[2])],
        "pfet": [(standby[1], standby[2]), (hold[1], hold[2]), (gate[1], gate[2])]
                + [(output[1] / out.FINGERS, output[2])] * out.FINGERS,
    }
    for kind in drawn:
        assert sorted(drawn[kind]) == sorted(expected[kind]), kind
        assert round(sum(w * l for w, l in drawn[kind]), 6) == round(sum(w * l for w, l in expected[kind]), 6)


def test_most_width_is_drawn_and_one_step_more_refused():
    y_p = out.rows(out.widths())["y_p"]
    most = round(out.TOP_P - y_p, 2)
    gate = OUT_SIZES["gate"]
    out.build(gate=(gate[0], most, gate[2]))
    with pytest.raises(DeviceError, match="gate pfet width .* does not fit"):
        out.build(gate=(gate[0], round(most + 0.01, 2), gate[2]))


@pytest.mark.parametrize("sizes, message", [
    ({"standby": (0.42, 0.67, 0.15), "hold": (None, 0.67, 0.15)}, "standby pfet width .* does not fit"),
    ({"output": (0.91, 1.68, 0.15)}, "output nfet width .* does not fit"),
    ({"hold": (None, 0.50, 0.15)}, "share one strip"),
    ({"gate": (0.84, 0.84, 0.18)}, "spaced for"),
])
def test_sizes_the_drawing_cannot_hold_are_refused(sizes, message):
    with pytest.raises(DeviceError, match=message):
        out.build(**sizes)

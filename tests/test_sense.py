# ==============================================================================
# test_sense.py : precharge and sense slice
# ==============================================================================
import klayout.db as kdb
import pytest

from ovoid_seed.leaves import LEAVES, sense
from ovoid_seed.leaves.periphery import DATA_TRACK, GROUND_SPINE, POWER_SPINE, RAIL, STBY_TRACK, STRAP, TRACK
from ovoid_seed.leaves.symmetry import layer_region
from ovoid_seed.pdk.devices import DeviceError
from ovoid_seed.pdk.rules import BIT_PITCH, MIN_WIDTH, NFET, PFET, SENSE_SIZES, rule

DBU = 0.001
SPACE = rule("m2.2")                  # also m1.2
VIA_PAD_M1 = (0.32, 0.26)             # via1 met1 pad the column drops, long side along the row
VIA_PAD_M2 = (0.26, 0.32)             # its met2 pad, long side along the strap

# devices of each group in the schematic: (nfets, pfets)
COUNTS = {"precharge_gate": (2, 2), "precharge": (0, 2), "equaliser": (0, 1), "restore": (0, 2),
          "keeper": (4, 4), "output": (2, 2)}


def region(layer, rects=None):
    return layer_region(list(rects or LEAVES[sense.NAME].rects()), layer, DBU)


def area(x0, y0, x1, y1):
    return kdb.Region(kdb.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))


def centred(x, y, size):
    return area(x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def pins():
    return {name: rect for name, _, rect in LEAVES[sense.NAME].ports()}


def centre_y(rect):
    return (rect.y0 + rect.y1) / 2


# ------------------------------------------------------------------ frame
def test_frame_is_on_the_bit_pitch_and_whole_tracks():
    leaf = LEAVES[sense.NAME]
    assert leaf.width == BIT_PITCH.value == 5.52
    assert leaf.height() == sense.HEIGHT
    tracks = sense.HEIGHT / TRACK
    assert abs(tracks - round(tracks)) < 1e-9
    rects = leaf.rects()
    assert min(r.x0 for r in rects) >= 0.0 and max(r.x1 for r in rects) <= leaf.width
    assert min(r.y0 for r in rects) >= 0.0 and max(r.y1 for r in rects) <= leaf.height()


def test_rails_lines_and_bitlines_are_where_the_column_expects_them():
    width, height = sense.WIDTH, sense.HEIGHT
    found = pins()
    assert list(found) == list(sense.PORTS)
    rails = {name: (r.x0, r.y0, r.x1, r.y1) for name, r in found.items() if name in ("VGND", "VPWR")}
    assert rails == {"VGND": (0.0, 0.0, width, RAIL), "VPWR": (0.0, round(height - RAIL, 6), width, height)}
    for name in ("PCH", "STBY"):
        line = found[name]
        assert (line.layer, line.x0, line.x1) == ("MET1", 0.0, width) and line.y1 - line.y0 >= 0.23 - 1e-9
    for name, x0 in (("BL", 1.48), ("BLB", 3.78)):
        line = found[name]
        assert (line.layer, line.x0, line.x1, line.y1) == ("MET2", x0, x0 + STRAP, height)


# ------------------------------------------------------------------ column interface
def test_met2_keeps_clear_of_the_column_tracks():
    found = pins()
    d_pad, stby = found["D"], found["STBY"]
    y_d, y_stby = centre_y(d_pad), centre_y(stby)
    keep_out = [
        area(GROUND_SPINE - STRAP / 2, 0.0, POWER_SPINE + STRAP / 2, sense.HEIGHT),                 # supply spines
        area(sense.WIDTH + GROUND_SPINE - STRAP / 2, 0.0, sense.WIDTH + POWER_SPINE + STRAP / 2,    # next slice's
             sense.HEIGHT),
        area(DATA_TRACK - STRAP / 2, 0.0, DATA_TRACK + STRAP / 2, y_d + VIA_PAD_M2[1] / 2),          # D strap
        area(STBY_TRACK - STRAP / 2, 0.0, STBY_TRACK + STRAP / 2, y_stby + VIA_PAD_M2[1] / 2),       # STBY strap
    ]
    met2 = region("MET2")
    for zone in keep_out:
        assert (met2 & zone.sized(round(SPACE / DBU))).is_empty()


@pytest.mark.parametrize("net, x, y", [
    ("D", DATA_TRACK, None), ("STBY", STBY_TRACK, None), ("VGND", GROUND_SPINE, RAIL / 2),
    ("VPWR", POWER_SPINE, sense.HEIGHT - RAIL / 2)])
def test_via_landings_lie_on_their_own_met1(net, x, y):
    rect = pins()[net]
    y = centre_y(rect) if y is None else y
    pad = centred(x, y, VIA_PAD_M1)
    met1 = region("MET1")
    own = met1.interacting(area(rect.x0, rect.y0, rect.x1, rect.y1))
    assert (pad - own).is_empty(), f"the via pad on {net} is not on its met1"
    assert ((met1 - own) & pad.sized(round(SPACE / DBU))).is_empty(), f"other met1 near the via on {net}"


def test_d_pad_is_centred_on_the_data_track():
    d_pad = pins()["D"]
    assert abs((d_pad.x0 + d_pad.x1) / 2 - DATA_TRACK) < 1e-9
    assert d_pad.x1 - d_pad.x0 >= 0.32 - 1e-9 and d_pad.y1 - d_pad.y0 >= 0.26 - 1e-9


# ------------------------------------------------------------------ devices
def drawn(rects=None):
    """(width, length) of every gate, pfets and nfets apart."""
    gates, nwell = region("POLY", rects) & region("DIFF", rects), region("NWELL", rects)
    found = {NFET: [], PFET: []}
    for gate in gates.each():
        box = gate.bbox()
        model = PFET if not (nwell & kdb.Region(box)).is_empty() else NFET
        # horizontal strips: the gate runs across the strip in y
        found[model].append((round(box.height() * DBU, 3), round(box.width() * DBU, 3)))
    return {model: sorted(sizes) for model, sizes in found.items()}


def expected(sizes):
    table = {NFET: [], PFET: []}
    for group, (n_count, p_count) in COUNTS.items():
        nfet, pfet, length = sizes[group][:3]
        table[NFET] += [(nfet, length)] * n_count
        table[PFET] += [(pfet, length)] * p_count
    return {model: sorted(values) for model, values in table.items()}


def test_devices_are_drawn_at_their_sizes():
    assert set(COUNTS) == set(SENSE_SIZES)
    found = drawn()
    assert (len(found[NFET]), len(found[PFET])) == (8, 13)
    assert found == expected(SENSE_SIZES)


def test_slot_ends_are_drawn_at_their_widths():
    for sizes in ({"precharge": (None, MIN_WIDTH.value, 0.15), "output": (MIN_WIDTH.value, MIN_WIDTH.value, 0.15)},
                  {"output": (0.42, sense.SLOTS[("output", "pfet")][1], 0.15)}):
        rects, _ = sense.build(**sizes)
        assert drawn(rects) == expected({**SENSE_SIZES, **sizes})


@pytest.mark.parametrize("sizes, message", [
    ({"precharge": (None, 0.845, 0.15)}, "precharge pfet width 0.845 um does not fit"),
    ({"output": (0.42, round(sense.SLOTS[("output", "pfet")][1] + 0.005, 3), 0.15)}, "output pfet width 1.055"),
    ({"keeper": (0.425, 0.42, 0.15)}, "keeper nfet width 0.425 um does not fit"),
    ({"equaliser": (None, 0.415, 0.15)}, "below the least width of 0.42"),
    ({"restore": (None, 0.42, 0.16)}, "spaced for 0.15 um gates"),
])
def test_widths_the_drawing_cannot_hold_are_refused(sizes, message):
    with pytest.raises(DeviceError, match=message):
        sense.build(**sizes)

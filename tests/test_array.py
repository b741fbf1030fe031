# ==============================================================================
# test_array.py : tiling plan of the 2 x 2 array
# ==============================================================================
import itertools

import pytest

from ovoid_seed import array, column, strip_array
from ovoid_seed.leaves import supply


def parts(cell):
    return [part for part in array.plan() if part.cell == cell]


def test_no_two_parts_overlap():
    for one, other in itertools.combinations(array.plan(), 2):
        apart = (one.x + one.width <= other.x + 1e-6 or other.x + other.width <= one.x + 1e-6 or
                 one.y + one.height <= other.y + 1e-6 or other.y + other.height <= one.y + 1e-6)
        assert apart, (one, other)


def test_the_decoder_rows_stand_beside_the_bit_rows():
    strip, = parts(strip_array.NAMES[2])
    first_row = strip_array.plan(2)[-2]
    for col in parts(column.NAMES[2]):
        bits = [p for p in column.plan(2) if p.row is not None]
        assert col.y + bits[0].y == pytest.approx(strip.y + first_row.y)
        # and the control slice beside the column periphery
        control = next(p for p in strip_array.plan(2) if p.leaf == "ovoid_ctrl")
        assert col.y == pytest.approx(strip.y + control.y)


def test_each_bit_row_is_closed_at_both_ends_and_turned_like_it():
    rows = parts(supply.NAMES["row"])
    assert len(rows) == 4
    strip, = parts(strip_array.NAMES[2])
    columns = parts(column.NAMES[2])
    right = max(col.x + col.width for col in columns)
    assert sorted({part.x for part in rows}) == [0.0, pytest.approx(right)]
    assert strip.x == pytest.approx(supply.SIZES["row"][0])
    for part in rows:
        row = round((part.y - rows[0].y) / supply.SIZES["row"][1])
        assert part.flipped is (row % 2 == 0)


def test_the_tops_are_turned_to_meet_the_last_rows_vpwr_rail():
    # the last of two rows is upright, with VPWR at its top edge, so the tops are upside down
    for part in parts(supply.NAMES["col"]) + parts(supply.NAMES["corner"]):
        assert part.flipped


def test_ports_and_pins_agree():
    assert set(array.ports()) == set(array.pins())
    assert array.ports()[-2:] == ["VPWR", "VGND"]

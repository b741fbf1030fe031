# ==============================================================================
# test_strip.py : tiling plan of the decoder and control strip
# ==============================================================================
import pytest

from ovoid_seed import strip_array
from ovoid_seed.column import ColumnError
from ovoid_seed.leaves import LEAVES, addr, ctrl, dec
from ovoid_seed.leaves.strip import ADDRESS_TRACKS, track


def test_bits_follow_the_rows():
    assert [strip_array.bits(rows) for rows in (2, 8)] == [1, 3]


def test_a_size_that_is_not_drawn_is_refused():
    with pytest.raises(ColumnError, match="not drawn"):
        strip_array.plan(4)


@pytest.mark.parametrize("rows", strip_array.ROWS)
def test_slices_stack_from_the_latches_through_the_control_to_the_rows(rows):
    placements = strip_array.plan(rows)
    leaves = [p.leaf for p in placements]
    count = strip_array.bits(rows)
    assert leaves == [addr.NAME] * count + [ctrl.NAME] + [dec.NAME] * rows
    for below, above in zip(placements, placements[1:]):
        assert above.y == pytest.approx(below.y + LEAVES[below.leaf].height())
    # the latch under the control slice turns its VGND rail up to the control slice's
    latches = placements[:count]
    assert [p.flipped for p in reversed(latches)] == [bit % 2 == 0 for bit in range(count)]
    # the first decoder row is turned over like the first bit row of the column
    rows_ = [p for p in placements if p.leaf == dec.NAME]
    assert [p.flipped for p in rows_] == [row % 2 == 0 for row in range(rows)]


@pytest.mark.parametrize("rows", strip_array.ROWS)
def test_ports_list_every_row_line_and_address_bit(rows):
    ports = strip_array.ports(rows)
    assert ports[:4] == ["CLK", "REN", "STBY", "EVAL"]
    assert [p for p in ports if p.startswith("A")] == [f"A{bit}" for bit in range(strip_array.bits(rows))]
    assert len([p for p in ports if p.startswith("RWL")]) == rows
    assert ports[-2:] == ["VPWR", "VGND"]


def test_address_tracks_are_distinct_and_on_the_grid():
    xs = [track(index) for index in ADDRESS_TRACKS.values()]
    assert len(set(xs)) == 12
    assert track(0) == pytest.approx(0.23) and track(1) == pytest.approx(0.69)

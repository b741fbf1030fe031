# ==============================================================================
# test_hvtp.py : hvtp enclosure of pfet gates (hvtp.3) on drawn cases and on every built cell
# ==============================================================================
import klayout.db as kdb
import pytest

from ovoid_seed.cli import ARRAYS, build
from ovoid_seed.leaves import LEAVES
from ovoid_seed.pdk.hvtp import HvtpCheckError, check, main
from ovoid_seed.pdk.layers import LAYER

# cells with no pfet: the footer devices and the supply slices
NO_PFET = {"ovoid_stack_single", "ovoid_stack_pair", "ovoid_supply_row", "ovoid_supply_col", "ovoid_supply_corner"}


def _gds(path, hvtp_boxes, name="case", gates=((0.0, 0.0),)):
    """A pfet of 0.15 um by 0.42 um at each gate origin, in nwell, with hvtp boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, x0, y0, x1, y1):
        number, datatype = (int(value) for value in getattr(LAYER, layer))
        cell.shapes(layout.layer(number, datatype)).insert(kdb.DBox(x0, y0, x1, y1))

    for x, y in gates:
        put("NWELL", x - 1.0, y - 1.0, x + 1.15, y + 1.42)
        put("DIFF", x - 0.3, y, x + 0.45, y + 0.42)
        put("POLY", x, y - 0.13, x + 0.15, y + 0.55)
    for box in hvtp_boxes:
        put("HVTP", *box)
    layout.write(str(path))
    return path


def _around(enclosure, x=0.0, y=0.0):
    return (x - enclosure, y - enclosure, x + 0.15 + enclosure, y + 0.42 + enclosure)


# ------------------------------------------------------------------ cases that the test draws, at and around the limit
def test_enclosure_at_the_limit_passes(tmp_path):
    result = check(_gds(tmp_path / "at.gds", [_around(0.18)]))
    assert result.gates == 1 and result.misses == ()


def test_enclosure_just_under_the_limit_fails_with_its_figure(tmp_path):
    # hvtp 0.175 um beyond each side of the gate: all four edges miss, each by the drawn 0.175 um
    result = check(_gds(tmp_path / "under.gds", [_around(0.175)]))
    assert len(result.misses) == 4
    assert {miss.enclosure for miss in result.misses} == {0.175}
    assert main([str(tmp_path / "under.gds")]) == 1


def test_one_short_side_is_placed_on_its_edge(tmp_path):
    # hvtp 0.18 um beyond every side but the top, which it meets at 0.10 um: the miss lies on the
    # gate's top edge, at x = 0.075 (its middle) and y = 0.42
    x0, y0, x1, _ = _around(0.18)
    result = check(_gds(tmp_path / "top.gds", [(x0, y0, x1, 0.42 + 0.10)]))
    assert [(miss.x, miss.y, miss.enclosure) for miss in result.misses] == [(0.075, 0.42, 0.1)]


def test_hvtp_ending_on_the_gate_edge_fails(tmp_path):
    x0, y0, x1, _ = _around(0.18)
    result = check(_gds(tmp_path / "edge.gds", [(x0, y0, x1, 0.42)]))
    assert [(miss.y, miss.enclosure) for miss in result.misses] == [(0.42, 0.0)]


def test_gate_partly_outside_hvtp_fails(tmp_path):
    x0, y0, x1, _ = _around(0.18)
    result = check(_gds(tmp_path / "cut.gds", [(x0, y0, x1, 0.2)]))
    assert any(miss.enclosure == 0.0 and 0.2 < miss.y < 0.42 for miss in result.misses)


@pytest.mark.parametrize("order", [(0.18, 0.175), (0.175, 0.18)])
def test_of_two_gates_only_the_short_one_misses_in_either_order(tmp_path, order):
    gates = ((0.0, 0.0), (3.0, 0.0))
    boxes = [_around(enclosure, x, y) for enclosure, (x, y) in zip(order, gates)]
    result = check(_gds(tmp_path / "two.gds", boxes, gates=gates))
    short = gates[order.index(0.175)][0]
    assert result.gates == 2 and len(result.misses) == 4
    assert all(short - 0.2 < miss.x < short + 0.4 for miss in result.misses)


def test_gate_without_hvtp_is_not_judged(tmp_path):
    result = check(_gds(tmp_path / "none.gds", []))
    assert result.gates == 0 and result.misses == ()


# ------------------------------------------------------------------ inputs that cannot be judged
def test_missing_layout_fails(tmp_path):
    with pytest.raises(HvtpCheckError, match="does not exist"):
        check(tmp_path / "nokit.gds")
    assert main([str(tmp_path / "nokit.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
    with pytest.raises(HvtpCheckError, match="not a readable layout"):
        check(path)
    assert main([str(path)]) == 1


def test_layout_with_two_top_cells_fails(tmp_path):
    path = _gds(tmp_path / "two_tops.gds", [_around(0.18)])
    layout = kdb.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    with pytest.raises(HvtpCheckError, match="2 top cells"):
        check(path)


def test_no_layout_given_fails():
    assert main([]) == 1


# ------------------------------------------------------------------ the library
@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, list(LEAVES) + list(ARRAYS))
    return out / "gds"


@pytest.mark.parametrize("name", list(LEAVES) + list(ARRAYS))
def test_every_cell_meets_hvtp_3(library, name):
    result = check(library / f"{name}.gds")
    assert result.cell == name
    assert result.misses == ()
    assert (result.gates == 0) == (name in NO_PFET)

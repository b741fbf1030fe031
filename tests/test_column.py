# ==============================================================================
# test_column.py : tiling plan and joins of the columns
# ==============================================================================
import klayout.db as kdb
import pytest

from ovoid_seed import column
from ovoid_seed.cli import build
from ovoid_seed.leaves import LEAVES, dff_tg
from ovoid_seed.leaves.periphery import (CLOCK_TRACK, DATA_TRACK, GROUND_SPINE, OUTPUT_TRACK, POWER_SPINE, Q_TRACK,
                                         STBY_TRACK, VL_TRACK, WIDTH)
from ovoid_seed.pdk.rules import BIT_CELL, rule


# ------------------------------------------------------------------ plan
def test_slices_stack_from_the_sal_block_up_to_the_bit_cells():
    placements = column.plan(2)
    assert [(p.leaf, p.flipped, p.row) for p in placements] == [
        ("ovoid_sal", False, None), ("ovoid_out", True, None), ("ovoid_dff_tg_stack", False, None),
        ("ovoid_sense", False, None), (BIT_CELL.value, True, 0), (BIT_CELL.value, False, 1)]
    for below, above in zip(placements, placements[1:]):
        assert above.y == pytest.approx(below.y + below.height)


def test_neighbours_share_their_rails():
    """Each shared edge has the same supply on both sides: a flipped leaf shows its top rail below."""
    def edge_net(placement, top):
        rails = {net: placement.pin(net) for net in ("VPWR", "VGND")
                 if net in {pin for pin, _, _ in LEAVES[placement.leaf].ports()}}
        edge = placement.y + placement.height if top else placement.y
        if placement.leaf == column.REGISTER:
            return "VGND"
        return next(net for net, rail in rails.items() if (rail.y1 if top else rail.y0) == pytest.approx(edge))
    placements = column.plan(8)
    for below, above in zip(placements, placements[1:]):
        assert edge_net(below, True) == edge_net(above, False), (below.leaf, above.leaf)


@pytest.mark.parametrize("rows", [0, 1, 3, 64])
def test_a_size_that_is_not_drawn_is_refused(rows):
    with pytest.raises(column.ColumnError, match=f"rows {rows} is not drawn"):
        column.plan(rows)


def test_ports_run_row_by_row_after_the_periphery():
    assert column.ports(2) == ["CLK", "PCH", "STBY", "DOUT", "RWL0", "RWL1", "EQ0", "EQ1", "EQB0", "EQB1",
                               "VPWR", "VGND"]
    assert len(column.ports(8)) == 4 + 3 * 8 + 2


# ------------------------------------------------------------------ joins
def straps(rows):
    rects, _ = column.joins(rows)
    return {round((r.x0 + r.x1) / 2, 3): r for r in rects if r.layer == "MET2" and r.x1 - r.x0 < 0.3}


@pytest.mark.parametrize("rows", column.ROWS)
def test_every_met2_join_lies_on_its_track(rows):
    tracks = {GROUND_SPINE, POWER_SPINE, CLOCK_TRACK, DATA_TRACK, OUTPUT_TRACK, Q_TRACK, VL_TRACK, STBY_TRACK}
    rects, _ = column.joins(rows)
    for rect in rects:
        if rect.layer in ("MET2", "VIA"):
            assert round((rect.x0 + rect.x1) / 2, 3) in {round(t, 3) for t in tracks}, rect


def test_straps_reach_from_pin_to_pin():
    placements = column.plan(2)
    register = next(p for p in placements if p.leaf == column.REGISTER)
    sense = next(p for p in placements if p.leaf == "ovoid_sense")
    block = next(p for p in placements if p.leaf == "ovoid_sal")
    found = straps(2)
    data, supply = found[round(DATA_TRACK, 3)], found[round(VL_TRACK, 3)]
    assert data.y0 < (register.pin("D").y0 + register.pin("D").y1) / 2 < data.y1
    assert data.y0 < (sense.pin("D").y0 + sense.pin("D").y1) / 2 < data.y1
    assert supply.y0 < (block.pin("VL").y0 + block.pin("VL").y1) / 2 < supply.y1
    assert supply.y0 < (register.pin("VPWR").y0 + register.pin("VPWR").y1) / 2 < supply.y1
    assert found[round(OUTPUT_TRACK, 3)].y0 == 0.0


@pytest.mark.parametrize("rows", column.ROWS)
def test_vias_on_a_spine_keep_their_pitch(rows):
    rects, _ = column.joins(rows)
    register = next(p for p in column.plan(rows) if p.leaf == column.REGISTER)
    pitch = rule("via.1a") + rule("via.2")
    for x in (GROUND_SPINE, POWER_SPINE):
        ys = sorted((r.y0 + r.y1) / 2 for r in rects if r.layer == "VIA" and abs((r.x0 + r.x1) / 2 - x) < 1e-6)
        if x == GROUND_SPINE:
            ys = sorted(ys + [register.y + dff_tg.GROUND_VIA, register.y + register.height - dff_tg.GROUND_VIA])
        assert ys and all(b - a >= pitch - 1e-9 for a, b in zip(ys, ys[1:])), (x, ys)


def test_the_clock_line_spans_the_column_on_met3():
    _, pins = column.joins(2)
    line = pins["CLK"]
    assert line.layer == "MET3" and (line.x0, line.x1) == (0.0, WIDTH)
    assert line.y1 - line.y0 >= rule("m3.1")


@pytest.mark.parametrize("rows", column.ROWS)
def test_every_row_line_is_a_pin(rows):
    _, pins = column.joins(rows)
    assert set(pins) == set(column.ports(rows))


# ------------------------------------------------------------------ layout
def test_the_gds_holds_the_leaves_as_references(tmp_path):
    build(tmp_path, [column.NAMES[2]])
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "ovoid_column_2.gds"))
    top = layout.cell("ovoid_column_2")
    children = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    assert children == {"ovoid_sal", "ovoid_out", "ovoid_dff_tg_stack", "ovoid_sense", BIT_CELL.value}
    assert top.bbox().height() * layout.dbu == pytest.approx(column.height(2))

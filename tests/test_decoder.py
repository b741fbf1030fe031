# ==============================================================================
# test_decoder.py : word line rise against a hand estimate
# ==============================================================================
import pytest

from ovoid_seed.characterise.decoder import (CORNERS, RISE_FACTOR, DecoderCheckError, Hand, judgement, rise_estimate,
                                             worst)
from ovoid_seed.characterise.read import ReadCheckError, bench_values
from ovoid_seed.characterise.row_bench import SEGMENT_OHM, text

VDD = 1.6
FLAT = [(round(0.01 * n, 2), 100e-6) for n in range(161)]      # the driver's sweep steps 10 mV


# ------------------------------------------------------------------ hand estimate
def test_constant_current_gives_c_dv_over_i_plus_the_line():
    # 64 x 2 fF from 0.16 to 1.44 V at 100 uA: 128e-15 * 1.28 / 100e-6 = 1.6384 ns;
    # the line: 0.9 * 64 * 3 ohm * 128 fF = 22.1 ps
    hand = rise_estimate(FLAT, 2e-15, VDD)
    assert hand.driver == pytest.approx(1.6384e-9)
    assert hand.line == pytest.approx(0.9 * 64 * SEGMENT_OHM * 128e-15)
    assert hand.rise == pytest.approx(hand.driver + hand.line)


def test_twice_the_cells_twice_the_driver_time():
    assert rise_estimate(FLAT, 2e-15, VDD, 128).driver == pytest.approx(2 * rise_estimate(FLAT, 2e-15, VDD).driver)


def test_an_empty_row_is_refused():
    with pytest.raises(DecoderCheckError, match="at least one"):
        rise_estimate(FLAT, 2e-15, VDD, 0)


# ------------------------------------------------------------------ factor of two
def hand(rise=1e-9):
    return Hand(2e-15, rise, 0.0)


@pytest.mark.parametrize("measured_ns, missed", [(1.99, False), (2.01, True), (0.501, False), (0.499, True)])
def test_factor_of_two_just_inside_and_just_past(measured_ns, missed):
    assert RISE_FACTOR == 2.0
    assert judgement(measured_ns, hand()).missed is missed


def test_the_key_names_the_figure_corner_and_count():
    assert judgement(1.0, hand()).key == "study:decoder:rwl_rise_64:ss_n40C_1v60:1"


# ------------------------------------------------------------------ worst corner
def values(row, figures):
    return {(row, where): value for where, value in zip(CORNERS, figures)}


@pytest.mark.parametrize("figures, expected", [((1.0, 2.0, 3.0), ("ss_n40C_1v60", 3.0)),
                                               ((3.0, 2.0, 1.0), ("tt_025C_1v80", 3.0)),
                                               ((1.0, 3.0, 2.0), ("ss_100C_1v60", 3.0))])
def test_the_greatest_is_picked_in_either_order(figures, expected):
    assert worst(values("rwl_rise_64", figures), "rwl_rise_64") == expected


@pytest.mark.parametrize("figures, expected", [((-0.1, 0.2, 0.3), ("tt_025C_1v80", -0.1)),
                                               ((0.3, 0.2, -0.1), ("ss_n40C_1v60", -0.1))])
def test_the_least_is_picked_in_either_order(figures, expected):
    assert worst(values("eq_order_up_64", figures), "eq_order_up_64", min) == expected


def test_a_missing_corner_fails():
    partial = values("rwl_rise_64", (1.0, 2.0, 3.0))
    del partial[("rwl_rise_64", "ss_100C_1v60")]
    with pytest.raises(DecoderCheckError, match="no rwl_rise_64 at ss_100C_1v60"):
        worst(partial, "rwl_rise_64")


def test_a_garbled_or_missing_values_file_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\nrwl_rise_64,ss_n40C_1v60,fast\n")
    with pytest.raises(ReadCheckError, match="not a number"):
        bench_values(garbled)
    with pytest.raises(ReadCheckError, match="does not exist"):
        bench_values(tmp_path / "none.csv")


# ------------------------------------------------------------------ row bench
def test_the_row_bench_chains_every_cell_and_ends_at_the_far_nodes():
    deck = text(3)
    assert "Rrwl1 RWL RWL_1" in deck and "Rrwl3 RWL_2 RWL_F" in deck
    assert "Xbit3 EQ_F EQB_F RWL_F VPWR VPWR VPWR VGND ovoid_bit_gdi" in deck
    assert deck.count("ovoid_bit_gdi") == 3
    # 5.52 um of 0.23 um line at 0.125 ohm a square
    assert SEGMENT_OHM == pytest.approx(3.0)


def test_a_row_of_no_cells_is_refused():
    with pytest.raises(ValueError):
        text(0)

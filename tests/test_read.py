# ==============================================================================
# test_read.py : read figures against the bitline
# ==============================================================================
import math

import pytest

from ovoid_seed.characterise.read import (DELAY_FACTOR, ENERGY_SHARE, Figures, Hand, ReadCheckError, _held,
                                          bench_figure, bench_figures, bench_values, discharge_time, judgements,
                                          opened, path_delay, within_factor)

VDD = 1.8
FLAT = [(0.0, 50e-6), (0.9, 50e-6), (1.8, 50e-6)]


# ------------------------------------------------------------------ discharge time
def test_constant_current_gives_c_dv_over_i():
    # 10 fF from 1.8 V to 0.9 V at 50 uA: 10e-15 * 0.9 / 50e-6 = 180 ps
    assert discharge_time(FLAT, 10e-15, 1.8, 0.9) == pytest.approx(180e-12)


def test_twice_the_current_halves_the_time():
    double = [(v, 2 * i) for v, i in FLAT]
    assert discharge_time(double, 10e-15, 1.8, 0.9) == pytest.approx(discharge_time(FLAT, 10e-15, 1.8, 0.9) / 2)


def test_a_current_falling_with_the_voltage_is_integrated_as_one_over_i():
    # I = k V from 0.9 to 1.8 V gives C / k * ln(2)
    curve = [(0.9 + 0.009 * n, 1e-4 * (0.9 + 0.009 * n)) for n in range(101)]
    assert discharge_time(curve, 1e-15, 1.8, 0.9) == pytest.approx(1e-15 / 1e-4 * math.log(2), rel=1e-4)


def test_path_delay_adds_each_stage_on_its_own_swing():
    curves = {"down": FLAT, "up": [(v, 25e-6) for v, _ in FLAT]}
    stages = (("n1", "down", 1.0, 0.5), ("n2", "up", 0.0, 0.5))
    times = path_delay(stages, {"n1": 10e-15, "n2": 10e-15}, curves, 1.8)
    # 10 fF over 0.9 V at 50 uA and at 25 uA
    assert times == {"n1:down": pytest.approx(180e-12), "n2:up": pytest.approx(360e-12)}


@pytest.mark.parametrize("curve, why", [
    ([(0.0, 1e-5), (1.0, 1e-5)], "covers"),
    ([(0.0, 1e-5), (1.8, 1e-5), (0.9, 1e-5)], "does not rise"),
    ([(0.0, 1e-5), (0.9, 0.0), (1.8, 1e-5)], "no current"),
    ([(0.0, 1e-5)], "does not rise"),
])
def test_a_sweep_that_cannot_give_the_time_is_refused(curve, why):
    with pytest.raises(ReadCheckError, match=why):
        discharge_time(curve, 1e-15, 1.8, 0.9)


def test_an_empty_swing_or_no_capacitance_is_refused():
    with pytest.raises(ReadCheckError, match="empty"):
        discharge_time(FLAT, 1e-15, 0.9, 0.9)
    with pytest.raises(ReadCheckError, match="not positive"):
        discharge_time(FLAT, 0.0, 1.8, 0.9)


# ------------------------------------------------------------------ limits
def test_factor_of_two_just_inside_and_just_past():
    assert within_factor(1.99, 1.0, DELAY_FACTOR) and within_factor(1.0, 1.99, DELAY_FACTOR)
    assert not within_factor(2.01, 1.0, DELAY_FACTOR) and not within_factor(1.0, 2.01, DELAY_FACTOR)
    assert not within_factor(-1.0, 1.0, DELAY_FACTOR)


def hand(delay8=300e-12, delay2=100e-12, c8=20e-15, c2=8e-15):
    return Hand({2: c2, 8: c8}, {2: delay2, 8: delay8}, {2: delay2 / 2, 8: delay8 / 2}, {}, {}, VDD)


def figures(delay8=400e-12, delay2=200e-12, energy8=None, energy2=100e-15):
    if energy8 is None:
        energy8 = energy2 + 12e-15 * VDD ** 2
    return Figures({2: delay2, 8: delay8}, {2: energy2, 8: energy8})


def missed(items):
    return {item.figure: item.missed for item in items}


def test_figures_that_agree_miss_nothing():
    assert missed(judgements(figures(), hand())) == {"delay_8": False, "delay_rows": False, "energy_rows": False}


def test_a_delay_twice_the_estimate_misses_on_either_side():
    assert missed(judgements(figures(delay8=610e-12, delay2=410e-12), hand()))["delay_8"]
    assert missed(judgements(figures(delay8=140e-12, delay2=30e-12), hand()))["delay_8"]


def test_the_row_difference_of_the_delay_is_judged_in_both_orders():
    # the 8-row column reading faster than the 2-row one is no bitline effect
    assert missed(judgements(figures(delay8=400e-12, delay2=450e-12), hand()))["delay_rows"]
    assert not missed(judgements(figures(delay8=400e-12, delay2=200e-12), hand()))["delay_rows"]


def test_energy_growth_just_inside_and_just_past_its_share():
    estimate = 12e-15 * VDD ** 2
    inside = figures(energy8=100e-15 + estimate * (1 + ENERGY_SHARE * 0.99))
    past = figures(energy8=100e-15 + estimate * (1 + ENERGY_SHARE * 1.01))
    below = figures(energy8=100e-15 + estimate * (1 - ENERGY_SHARE * 1.01))
    assert not missed(judgements(inside, hand()))["energy_rows"]
    assert missed(judgements(past, hand()))["energy_rows"]
    assert missed(judgements(below, hand()))["energy_rows"]


def test_a_swapped_energy_counts_as_a_miss():
    swapped = figures(energy8=100e-15, energy2=100e-15 + 12e-15 * VDD ** 2)
    assert missed(judgements(swapped, hand()))["energy_rows"]


def test_keys_name_the_study_and_corner():
    keys = [item.key for item in judgements(figures(), hand())]
    assert keys == ["study:read:delay_8:tt_025C_1v80:1", "study:read:delay_rows:tt_025C_1v80:1",
                    "study:read:energy_rows:tt_025C_1v80:1"]


# ------------------------------------------------------------------ signoff's figures
VALUES = """row,where,value,unit,netlist
read_delay_2,tt_025C_1v80,0.3,ns,layout
read_delay_8,tt_025C_1v80,0.5,ns,layout
read_energy_2,tt_025C_1v80,90,fJ,layout
read_energy_8,tt_025C_1v80,120,fJ,layout
read_delay_8,ss_100C_1v60,0.8,ns,layout
"""


def test_figures_are_read_at_the_typical_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    found = bench_figures(bench_values(path))
    assert found.delay == {2: pytest.approx(0.3e-9), 8: pytest.approx(0.5e-9)}
    assert found.energy == {2: pytest.approx(90e-15), 8: pytest.approx(120e-15)}


@pytest.mark.parametrize("text, why", [
    (VALUES.replace("0.5,ns", "failed,ns"), "not a number"),
    (VALUES + "read_delay_2,tt_025C_1v80,0.4,ns,layout\n", "twice"),
    ("row,value\nread_delay_2,0.3\n", "no columns"),
    (VALUES.replace("read_energy_8,tt_025C_1v80,120", "read_energy_8,tt_025C_1v80,-1"), "not a positive"),
])
def test_garbled_figures_are_refused(tmp_path, text, why):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReadCheckError, match=why):
        bench_figures(bench_values(path))


def test_missing_figures_are_refused(tmp_path):
    with pytest.raises(ReadCheckError, match="does not exist"):
        bench_values(tmp_path / "values.csv")
    with pytest.raises(ReadCheckError, match="hold no read_delay_2 at tt_025C_1v80"):
        bench_figure({}, "read_delay_2")


# ------------------------------------------------------------------ netlist
NETLIST = """* extracted
.subckt ovoid_column_2 CLK PCH STBY DOUT RWL0 RWL1
+ EQ0 EQ1 EQB0 EQB1 VPWR VGND
X0 BL RWL0 a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 BLB RWL1 b VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_inner_nets_are_opened_as_ports():
    text, ports = opened(NETLIST, "ovoid_column_2", ("BL", "BLB"))
    assert ports[-2:] == ["BL", "BLB"] and ports[:4] == ["CLK", "PCH", "STBY", "DOUT"] and len(ports) == 14
    assert ".subckt ovoid_column_2 CLK" in text and "\n+ EQ0" not in text


def test_a_missing_net_or_cell_is_refused():
    with pytest.raises(ReadCheckError, match="no net BLX"):
        opened(NETLIST, "ovoid_column_2", ("BLX",))
    with pytest.raises(ReadCheckError, match="no subcircuit"):
        opened(NETLIST, "ovoid_column_8", ("BL",))


def test_ports_are_held_as_the_capacitance_run_needs():
    assert [_held(port, "c", "BL") for port in ("EQB3", "EQ3", "RWL0", "PCH", "BL", "BLB", "DOUT")] == \
        ["VPWR", "0", "0", "0", "RAMP", "VPWR", "DOUT"]
    assert _held("BL", "c") == _held("BLB", "c", "BL") == "VPWR" and _held("BLB", "c", "BLB") == "RAMP"
    with pytest.raises(ReadCheckError, match="not one the check drives"):
        _held("D", "c")

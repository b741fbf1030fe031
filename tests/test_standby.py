# ==============================================================================
# test_standby.py : standby study figures and their cross-checks
# ==============================================================================
import math
from pathlib import Path

import pytest

from ovoid_seed.study import standby
from ovoid_seed.study.ngspice import corner, run
from ovoid_seed.study.standby import (
    BUDGET, FLOOR_SHARE, GMIN, GMIN_DEEP, MARGIN, PARTS_FLOOR, PARTS_SHARE, Leakage, Parts, Retention, Stack, State,
    StandbyError, Subthreshold, blocks, budget, check_parts, device_power, drv_results, floor_limited,
    hand_stack_factor, judgements, kit_leakage, planned_vl, printed, search_start, subthreshold, worst_sample,
    worst_state)

ROOT = Path(__file__).parents[1]
TT = corner("tt_025C_1v80")
SS = corner("ss_100C_1v60")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    for cell in ("ovoid_stack_single", "ovoid_stack_pair", "ovoid_dff_tg", "ovoid_dff_tg_stack",
                 "sky130_fd_sc_hd__dfxtp_1"):
        if not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file():
            pytest.fail(f"run signoff extract for {cell} before this test (make views does)")


# ------------------------------------------------------------------ floor and parts
def test_floor_just_inside_and_just_past_five_percent():
    assert not floor_limited(1.0, 1.0 + FLOOR_SHARE * 0.99)
    assert floor_limited(1.0, 1.0 + FLOOR_SHARE * 1.01)
    assert floor_limited(1.0, 1.0 - FLOOR_SHARE * 1.01)


@pytest.mark.parametrize("nominal, lower", [(0.0, 1.0), (1.0, -1.0), (-2.0, -2.0)])
def test_a_figure_that_is_not_a_current_is_floor_limited(nominal, lower):
    assert floor_limited(nominal, lower)


def parts(total, gate=0.0):
    return Parts(total * 0.2, total * 0.3, total * 0.5 - gate, gate)


def test_parts_just_inside_and_just_past_their_tolerance():
    supply = 1e-12
    edge = PARTS_SHARE * supply + PARTS_FLOOR
    check_parts(parts(supply + 0.99 * edge), supply, "inside")
    check_parts(parts(supply - 0.99 * edge), supply, "inside")
    with pytest.raises(StandbyError, match="add up"):
        check_parts(parts(supply + 1.01 * edge), supply, "past")
    with pytest.raises(StandbyError, match="add up"):
        check_parts(parts(supply - 1.01 * edge), supply, "past")


def test_parts_refuse_a_negative_supply_and_gate_tunnelling():
    with pytest.raises(StandbyError, match="not a leakage"):
        check_parts(parts(1e-12), -1e-12, "negative")
    with pytest.raises(StandbyError, match="gate tunnelling"):
        check_parts(parts(1e-12, gate=0.1e-12), 1e-12, "gate")


def device(**given):
    values = dict.fromkeys(standby.PARAMETERS, 0.0)
    values.update(given)
    return values


def test_device_power_of_an_off_nfet_by_hand():
    # drain at 1.8 V, gate, source and bulk at 0: 1 pA of channel, 2 fA of junction, 3 fA of GIDL
    power = device_power(device(id=1e-12, vds=1.8, ibd=-2e-15, igidl=3e-15), 1.8)
    assert power.channel == pytest.approx(1.8e-12)
    assert power.junction == pytest.approx(3.6e-15)
    assert power.gidl == pytest.approx(5.4e-15)


def test_device_power_is_the_same_with_source_and_drain_swapped():
    forward = device_power(device(id=1e-12, vds=1.8, vgs=0.0, vbs=0.0), 1.8)
    reverse = device_power(device(id=1e-12, vds=-1.8, vgs=-1.8, vbs=-1.8), 1.8)
    assert reverse.channel == pytest.approx(forward.channel)


def test_an_on_device_with_microvolts_across_it_takes_no_channel_power():
    on = device_power(device(id=1e-8, vds=5e-5, vgs=1.6), 1.6)
    weak = device_power(device(id=1e-12, vds=5e-5, vgs=0.2), 1.6)
    assert on.channel == 0.0 and weak.channel == pytest.approx(5e-17)


# ------------------------------------------------------------------ printed figures
def test_printed_values_and_points():
    text = "point a\nx = 1.5\ny = -2e-3\npoint b\nx = 7\nnoise line\n"
    assert blocks(text) == {"a": {"x": 1.5, "y": -2e-3}, "b": {"x": 7.0}}


@pytest.mark.parametrize("text, message", [
    ("x = 1\nx = 2\n", "twice"),
    ("x = nan\n", "x = nan"),
    ("x = 1.2.3\n", "not a number"),
])
def test_garbled_printed_values_fail(text, message):
    with pytest.raises(StandbyError, match=message):
        printed(text)


def test_a_point_printed_twice_fails():
    with pytest.raises(StandbyError, match="twice"):
        blocks("point a\nx = 1\npoint a\nx = 2\n")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(StandbyError, match="signoff extract"):
        standby.netlist_text("ovoid_dff_tg", tmp_path)


# ------------------------------------------------------------------ stack factor
def test_stack_factor_floor_marks():
    good = Stack(TT, {GMIN: (2e-13, 5e-15), GMIN_DEEP: (2e-13, 3e-15), GMIN_DEEP / 10: (2e-13, 3e-15)},
                 (1.7e-13, 2.4e-15), 0.07)
    assert not good.floor_limited and good.x(GMIN_DEEP) == pytest.approx(200 / 3)
    moved = Stack(TT, {**good.supply, GMIN_DEEP / 10: (2e-13, 3e-15 * (1 - FLOOR_SHARE * 1.1))}, good.channel, 0.07)
    assert moved.floor_limited
    outside = Stack(TT, good.supply, good.channel, -0.29)
    assert outside.floor_limited
    backwards = Stack(TT, {**good.supply, GMIN: (-1e-10, 3e-15)}, good.channel, 0.07)
    assert backwards.floor_limited


def test_hand_stack_factor_grows_with_dibl_and_body_effect():
    plain = Subthreshold(1e-13, 0.09, 0.05, 0.25)
    stronger = Subthreshold(1e-13, 0.09, 0.08, 0.25)
    x, vx = hand_stack_factor(plain, plain, 1.8, 25)
    assert x > 2 and 0 < vx < 0.2
    assert hand_stack_factor(stronger, stronger, 1.8, 25)[0] > x
    assert hand_stack_factor(plain, Subthreshold(1e-13, 0.09, 0.05, 0.35), 1.8, 25)[0] > x


def test_subthreshold_refuses_a_missing_or_negative_current():
    currents = {"off": 1e-13, "gate": 1e-12, "drain": 5e-14, "source": 2e-14}
    assert subthreshold(currents, 1.8, 25).slope == pytest.approx(0.1)
    with pytest.raises(StandbyError, match="not a positive current"):
        subthreshold({**currents, "drain": -1e-15}, 1.8, 25)
    with pytest.raises(StandbyError, match="not a positive current"):
        subthreshold({key: v for key, v in currents.items() if key != "gate"}, 1.8, 25)
    with pytest.raises(StandbyError, match="does not rise"):
        subthreshold({**currents, "gate": currents["off"]}, 1.8, 25)


def test_stack_factor_against_the_hand_calculation_at_tt(tmp_path):
    """X of the channel currents at gmin 1e-18 against the hand calculation from the devices' own
    subthreshold slope, DIBL and body coefficients, within a factor of 1.5."""
    stack = standby.stack_factor(TT, tmp_path)
    hand, middle, _, _ = standby.hand_calculation(TT, tmp_path)
    assert not stack.floor_limited
    assert 1 / 1.5 < hand / stack.x_channel < 1.5
    assert middle == pytest.approx(stack.middle_v, abs=0.02)
    # the supply figure at gmin 1e-15 reads the simulator's floor
    assert stack.x(GMIN) < 0.8 * stack.x(GMIN_DEEP)


# ------------------------------------------------------------------ leakage
def test_leakage_at_vpwr_is_the_sum_of_the_devices_own_terms(tmp_path):
    """Each state's supply power against the devices' channel, junction and GIDL terms, in one run."""
    states = standby.leakage(TT, tmp_path, [TT.vdd])
    assert len(states) == 12
    for state, figure in states.items():
        assert figure.held and not figure.garbled, state
        assert figure.parts.total == pytest.approx(figure.supply, rel=PARTS_SHARE)
    # GIDL of the high-threshold pfets carries the registers' leakage at tt
    stacked = states[State("stack", 1, TT.vdd, "vpwr")]
    assert stacked.parts.gidl > 0.9 * stacked.supply


def figure(supply, held=True, garbled=""):
    return Leakage(supply, Parts(supply, 0, 0, 0), supply, held, 0.0, garbled)


def states_for(where, stacked, plain):
    level, full = planned_vl(where), round(where.vdd, 4)
    found = {}
    for stored in (0, 1):
        found[State("stack", stored, level, "vpwr")] = figure(stacked[stored])
        found[State("plain", stored, full, "vpwr")] = figure(plain[stored])
    return found


def test_budget_picks_the_worse_state_in_both_orders():
    first = budget(TT, states_for(TT, (2e-12, 1e-12), (10e-12, 10e-12)))
    second = budget(TT, states_for(TT, (1e-12, 2e-12), (10e-12, 10e-12)))
    assert (first.ratio, first.stored) == (pytest.approx(0.2), 0)
    assert (second.ratio, second.stored) == (pytest.approx(0.2), 1)
    assert worst_state({0: 0.3, 1: 0.3}) == 0


def test_budget_of_a_floor_limited_figure_is_not_a_number():
    found = states_for(TT, (2e-12, 1e-12), (10e-12, 10e-12))
    found[State("stack", 1, planned_vl(TT), "vpwr")] = Leakage(1e-12, Parts(1e-12, 0, 0, 0), 2e-12, True, 0.0)
    share = budget(TT, found)
    assert share.ratio is None and "floor-limited" in share.why


def retention_of(where, worst):
    return Retention(where, worst - 0.05, {1: worst - 0.1, 2: worst})


def result(where, ratio, worst):
    states = states_for(where, (ratio * 10e-12, ratio * 10e-12), (10e-12, 10e-12))
    return standby.CornerResult(where, None, states, retention_of(where, worst), {0: 1.0, 1: 1.0})


@pytest.mark.parametrize("ratio, missed", [(BUDGET * 0.99, False), (BUDGET * 1.01, True)])
def test_budget_just_inside_and_just_past(ratio, missed):
    items = [item for item in judgements([result(SS, ratio, 0.5)], 64) if item.figure == "register_standby_ideal"]
    assert [item.missed for item in items] == [missed]


@pytest.mark.parametrize("gap, missed", [(MARGIN * 1.01, False), (MARGIN * 0.99, True)])
def test_planned_margin_just_inside_and_just_past(gap, missed):
    items = [item for item in judgements([result(TT, 0.1, planned_vl(TT) - gap)], 64)
             if item.figure == "planned_margin"]
    assert [item.missed for item in items] == [missed]


def test_kit_liberty_leakage_by_reading_the_file():
    # the values below were labelled by reading dfxtp_1's leakage_power groups in the kit's
    # sky130_fd_sc_hd__tt_025C_1v80.lib (0.0080516 and 0.0083967 nW)
    found = kit_leakage(TT)
    assert found == {0: pytest.approx(8.0516), 1: pytest.approx(8.3967)}


def test_kit_liberty_of_a_kit_that_is_not_there(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StandbyError, match="no Liberty"):
        kit_leakage(TT)


# ------------------------------------------------------------------ retention voltage
def test_worst_sample_in_both_orders():
    assert worst_sample({3: 0.6, 7: 0.8, 9: 0.7}) == (7, 0.8)
    assert worst_sample({9: 0.7, 7: 0.8, 3: 0.6}) == (7, 0.8)
    assert worst_sample({5: 0.8, 2: 0.8}) == (2, 0.8)
    with pytest.raises(StandbyError, match="no DRV"):
        worst_sample({})


def test_search_start_lies_on_the_bench_grid():
    start = search_start(0.55, 1.8)
    assert start >= 0.55 + standby.DRV_ABOVE
    assert start - 1.8 / standby.DRV_STEPS < 0.55 + standby.DRV_ABOVE
    assert (1.8 - start) / (1.8 / standby.DRV_STEPS) == pytest.approx(round((1.8 - start) / (1.8 / 16)))
    assert search_start(1.7, 1.8) == 1.8


@pytest.mark.parametrize("text, result", [
    ("drv_1 = 0.55\n", {"drv_1": 0.55}),
    ("drv_1 = unbracketed\ndrv_1 = -1\n", {"drv_1": None}),
])
def test_drv_results(text, result):
    assert drv_results(text, ["drv_1"]) == result


@pytest.mark.parametrize("text, message", [
    ("", "nothing"),
    ("drv_1 = 0.5\ndrv_1 = 0.6\n", "2 times"),
    ("drv_1 = abc\n", "abc"),
])
def test_garbled_drv_results_fail(text, message):
    with pytest.raises(StandbyError, match=message):
        drv_results(text, ["drv_1"])


def kept(where, level, folder):
    """Both stored values after the DRV bench's two standbys at one VL, nominal models."""
    netlist = standby.netlist_text("ovoid_dff_tg_stack")
    body = standby.bench_part("drv").replace(".param vl      = {vdd}", f".param vl      = {level}")
    deck = (standby.header(where) + netlist + body +
            ".meas tran kept_one find v(q) at=1.0015m\n.meas tran kept_zero find v(q) at=2.007m\n.end\n")
    values = printed(run(deck, folder))
    return values["kept_one"] > 0.9 * where.vdd and values["kept_zero"] < 0.1 * where.vdd


def test_nominal_drv_is_held_at_it_and_lost_a_step_below(tmp_path):
    drv = standby.drv_nominal(TT, tmp_path)
    step = TT.vdd / standby.DRV_STEPS / 16
    assert kept(TT, drv, tmp_path / "at")
    assert not kept(TT, drv - step, tmp_path / "below")


def test_top_devices_in_both_orders():
    big, small = Parts(3, 0, 0, 0), Parts(1, 0, 0, 0)
    assert [name for name, _ in standby.top_devices({"x1": small, "x2": big}, 2)] == ["x2", "x1"]
    assert [name for name, _ in standby.top_devices({"x2": big, "x1": small}, 2)] == ["x2", "x1"]
    assert [name for name, _ in standby.top_devices({"x9": big, "x3": big}, 1)] == ["x3"]


def test_report_names_every_corner_and_marks_what_is_not_a_number():
    level, full = planned_vl(TT), round(TT.vdd, 4)
    states = {}
    for key in standby.REGISTERS:
        for stored in (0, 1):
            for wells in ("vpwr", "vl"):
                states[State(key, stored, full, wells)] = figure(10e-12)
                states[State(key, stored, level, wells)] = figure(1e-12)
    states[State("plain", 1, level, "vl")] = figure(1e-12, held=False)
    states[State("stack", 0, full, "vpwr")].by_device.update({"x1": Parts(8e-12, 0, 0, 0), "x2": Parts(2e-12, 0, 0, 0)})
    stack = Stack(TT, {GMIN: (2e-13, 5e-15), GMIN_DEEP: (2e-13, 3e-15), GMIN_DEEP / 10: (2e-13, 3e-15)},
                  (1.7e-13, 2.4e-15), 0.07)
    result = standby.CornerResult(TT, stack, states, Retention(TT, 0.5, {1: 0.55, 2: 0.6}), {0: 8.0, 1: 8.4}, (70.0, 0.07))
    items = judgements([result], 2)
    text = standby.report([result], 2, items)
    assert "| tt_025C_1v80 | 2e-13 | 3e-15 | 40 | 66.67 |" in text
    assert "state not held" in text and "| x1 |" in text and "| 1.3 |" in text
    assert "study:standby:register_standby_ideal:tt_025C_1v80:2: met" in text


# ------------------------------------------------------------------ SAL block
def test_source_at_interpolates_in_log_current():
    rows = [(1.0, 1e-9), (1.1, 1e-11), (1.2, 1e-13)]
    assert standby.source_at(rows, 1e-10) == pytest.approx(1.05)
    assert standby.source_at(rows, 1e-12) == pytest.approx(1.15)
    with pytest.raises(StandbyError, match="never carries"):
        standby.source_at(rows, 1e-14)
    with pytest.raises(StandbyError, match="not a current"):
        standby.source_at(rows, 0.0)


@pytest.mark.parametrize("text, message", [
    ("v-sweep i(vcopy)\n0 1e-3\n", "no sweep"),
    ("v-sweep i(vcopy)\n0 1e-3\n0.1 x\n", "not two numbers"),
])
def test_garbled_chain_sweep_fails(tmp_path, text, message):
    path = tmp_path / "chain_iv.txt"
    path.write_text(text)
    with pytest.raises(StandbyError, match=message):
        standby.chain_curve(path)
    with pytest.raises(StandbyError, match="wrote no"):
        standby.chain_curve(tmp_path / "missing.txt")


def sal_of(where, column_power, loaded_vl=1.2, pfet=1e-15, bench_vl=1.2, hand_vl=1.2):
    columns = {standby.Column(key, stored, wells): standby.ColumnFigure(figure(column_power[stored]), 1.4)
               for key in ("plain", "stack") for stored in (0, 1) for wells in ("vpwr", "vl")}
    return standby.Sal(columns, loaded_vl, hand_vl, 40e-12, pfet, 1, bench_vl, 0.1)


def sal_result(where, worst, **given):
    states = states_for(where, (1e-12, 1e-12), (10e-12, 10e-12))
    power = given.pop("power", (1e-12, 1e-12))
    return standby.CornerResult(where, None, states, retention_of(where, worst), {0: 1.0, 1: 1.0}, None,
                                sal_of(where, power, **given))


def picked(items, name):
    return [item.missed for item in items if item.figure == name]


def test_sal_budget_picks_the_worse_state_in_both_orders():
    first = judgements([sal_result(SS, 0.5, power=(6e-12, 4e-12))], 64)
    second = judgements([sal_result(SS, 0.5, power=(4e-12, 6e-12))], 64)
    texts = [next(item.text for item in items if item.figure == "register_standby") for items in (first, second)]
    assert "Q = 0: 0.6" in texts[0] and "Q = 1: 0.6" in texts[1]


@pytest.mark.parametrize("power, missed", [(BUDGET * 0.99 * 10e-12, False), (BUDGET * 1.01 * 10e-12, True)])
def test_sal_budget_just_inside_and_just_past(power, missed):
    assert picked(judgements([sal_result(TT, 0.5, power=(power, power))], 64), "register_standby") == [missed]


@pytest.mark.parametrize("gap, missed", [(MARGIN * 1.01, False), (MARGIN * 0.99, True)])
def test_sal_margin_just_inside_and_just_past(gap, missed):
    items = judgements([sal_result(TT, 1.2 - gap, loaded_vl=1.2)], 64)
    assert picked(items, "sal_margin") == [missed]


@pytest.mark.parametrize("pfet, missed", [(0.099 * 40e-12, False), (0.101 * 40e-12, True)])
def test_stby_pfet_off_current_just_inside_and_just_past(pfet, missed):
    assert picked(judgements([sal_result(TT, 0.5, pfet=pfet)], 64), "stby_off") == [missed]


@pytest.mark.parametrize("hand, missed", [(1.2 - 0.049, False), (1.2 + 0.051, True)])
def test_vl_against_the_chain_drop_just_inside_and_just_past(hand, missed):
    assert picked(judgements([sal_result(TT, 0.5, hand_vl=hand)], 64), "vl_hand") == [missed]


def test_vl_of_the_retention_bench_against_the_chains_own_drop_at_tt(tmp_path):
    """VL of the retention bench on the extracted cells against VPWR less the chain's drop at the
    load, from the I-V of a copy of the chain's device in the same run, within 50 mV; and the
    loaded column's VL of the operating point against both."""
    sal = standby.sal_figures(TT, tmp_path)
    assert sal.kept == 1
    assert abs(sal.bench_vl - sal.hand_vl) < standby.VL_CHECK
    assert sal.loaded_vl == pytest.approx(sal.bench_vl, abs=0.01)
    assert sal.pfet_a < standby.STBY_SHARE * sal.chain_a


def test_corners_are_the_configurations_and_the_gidl_corner(tmp_path):
    names = [where.name for where in standby.corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95"]
    with pytest.raises(standby.StudyError, match="does not exist"):
        standby.corners(tmp_path / "none.toml")

# ==============================================================================
# test_evaluation.py : evaluation study figures and their cross-checks
# ==============================================================================
import math
from pathlib import Path

import pytest

from ovoid_seed.study import evaluation as study
from ovoid_seed.study.evaluation import (
    StudyError, bias_ratio, corners_of, fit_time_constant, offset_netlist, small_offset_quantile, spread,
    uniformity_bounds, uniformity_met)
from ovoid_seed.study.ngspice import SimulationError, corner, fet_models, measure, model_library, run

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "ovoid_bit_tg.spice"


# ------------------------------------------------------------------ time constant
def test_fit_recovers_a_known_time_constant():
    tau, t0 = 5.3, 12.0
    deltas = [0.1, 0.3, 1.0, 3.0, 10.0]
    times = [t0 - tau * math.log(d) for d in deltas]
    fitted, start = fit_time_constant(deltas, times)
    assert fitted == pytest.approx(tau, rel=1e-9) and start == pytest.approx(t0, rel=1e-9)


def test_fit_order_of_points_does_not_matter():
    deltas = [0.1, 0.3, 1.0, 3.0]
    times = [9.0, 7.1, 5.2, 3.0]
    forward = fit_time_constant(deltas, times)
    backward = fit_time_constant(deltas[::-1], times[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("deltas, times, message", [
    ([0.1, 1.0], [2.0, 1.0], "three or more"),
    ([0.1, 1.0, 10.0], [1.0, 2.0, 3.0], "does not grow"),
    ([0.1, 0.0, 10.0], [3.0, 2.0, 1.0], "positive offsets"),
    ([0.1, 1.0, 10.0], [3.0, float("nan"), 1.0], "finite"),
    ([1.0, 1.0, 1.0], [3.0, 2.0, 1.0], "differ"),
])
def test_bad_fit_input_fails(deltas, times, message):
    with pytest.raises(StudyError, match=message):
        fit_time_constant(deltas, times)


# ------------------------------------------------------------------ bias
def test_bias_is_nominal_over_sigma_in_both_orders():
    offsets = [-12.0, 3.0, 9.0, -1.0, 4.0]
    _, sigma = spread(offsets)
    assert bias_ratio(-0.5, offsets) == pytest.approx(0.5 / sigma)
    assert bias_ratio(-0.5, offsets[::-1]) == bias_ratio(-0.5, offsets)
    assert bias_ratio(0.5, offsets) == bias_ratio(-0.5, offsets)


def missed(results, figure, samples):
    return [item for item in study.report(results, samples)[1] if item.figure == figure and item.missed]


def test_bias_just_past_its_limit_is_a_miss():
    offsets = [-10.0, 10.0]
    _, sigma = spread(offsets)
    result = study.CornerResult(corner("tt_025C_1v80"), 0.1001 * sigma, 0.2, 2.0, 6.0, offsets)
    assert [item.key for item in missed([result], "bias", 2)] == ["study:evaluation_bit_tg:bias:tt_025C_1v80:2"]
    result.nominal_mv = 0.0999 * sigma
    assert not missed([result], "bias", 2)


def test_worst_corner_is_keyed_in_both_orders():
    offsets = [-10.0, 10.0]
    _, sigma = spread(offsets)
    fair = study.CornerResult(corner("tt_025C_1v80"), 0.01 * sigma, 0.2, 2.0, 6.0, offsets)
    biased = study.CornerResult(corner("ss_n40C_1v60"), 0.2 * sigma, 5.0, 20.0, 0.1, offsets)
    for order in ([fair, biased], [biased, fair]):
        assert [item.where for item in missed(order, "bias", 2)] == ["ss_n40C_1v60"]


def test_mismatch_deck_sets_the_seed_before_every_reset():
    """ngspice draws the mismatch again at each reset, so each needs its sample's seed first."""
    text = study.mismatch_deck(corner("tt_025C_1v80"), SCHEMATIC.read_text(), 5, 2)
    lines = [line.strip() for line in text.splitlines()]
    # two bracket runs and the loop body of the bisection, for each sample
    resets = [k for k, line in enumerate(lines) if line == "reset"]
    assert [lines[k - 1] for k in resets] == ["setseed 5"] * 3 + ["setseed 6"] * 3
    assert lines.count(f"repeat {study.STEPS}") == 2


def test_zero_sigma_fails():
    with pytest.raises(StudyError, match="sigma is zero"):
        bias_ratio(0.1, [2.0, 2.0, 2.0])
    with pytest.raises(StudyError, match="two or more"):
        bias_ratio(0.1, [2.0])


# ------------------------------------------------------------------ uniformity
def test_uniformity_bounds_at_64_samples_are_the_specification_rows():
    low, high = uniformity_bounds(64)
    assert (low, high) == pytest.approx((0.3125, 0.6875))


def test_uniformity_count_just_past_each_bound_fails():
    low, high = uniformity_bounds(256)
    inside_low, inside_high = math.ceil(low * 256), math.floor(high * 256)
    assert uniformity_met(inside_low, 256) and uniformity_met(inside_high, 256)
    assert not uniformity_met(inside_low - 1, 256)
    assert not uniformity_met(inside_high + 1, 256)


def test_bounds_at_256_samples_exclude_a_widened_pull_down():
    low, high = uniformity_bounds(256)
    assert (low, high) == pytest.approx((0.40625, 0.59375))
    assert not low <= 0.22 <= high


def test_impossible_counts_fail():
    with pytest.raises(StudyError):
        uniformity_met(65, 64)
    with pytest.raises(StudyError):
        uniformity_bounds(0)


# ------------------------------------------------------------------ resolve-time quantile
def test_macro_quantile_per_bit():
    assert study.macro_quantile(1) == pytest.approx(0.999)
    assert study.macro_quantile(64) == pytest.approx(1 - 0.001 / 64)
    with pytest.raises(StudyError):
        study.macro_quantile(0)


def test_small_offset_quantile_of_a_centred_normal():
    # P(|x| < a) = 0.001 for a standard normal gives a = 0.0012533
    assert small_offset_quantile(0.0, 1.0, 0.001) == pytest.approx(0.0012533, rel=1e-3)
    assert small_offset_quantile(0.0, 2.0, 0.001) == pytest.approx(2 * 0.0012533, rel=1e-3)


def test_quantile_needs_a_positive_sigma():
    with pytest.raises(StudyError):
        small_offset_quantile(0.0, 0.0, 0.001)


# ------------------------------------------------------------------ netlist and corners
def test_offset_source_sits_at_inverter_b_of_the_schematic():
    text = offset_netlist(SCHEMATIC.read_text())
    assert "Voffset q_offset q {offset}" in text
    moved = [line for line in text.splitlines() if " q_offset " in line and line.startswith("X")]
    assert {line.split()[0] for line in moved} == {"XPB", "XNB"}


@pytest.mark.parametrize("cell, gate, output", [("ovoid_bit_pt", "db", "qb"), ("ovoid_bit_gdi", "q", "qb")])
def test_offset_source_sits_at_inverter_b_of_each_candidate(cell, gate, output):
    text = offset_netlist((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    assert f"Voffset {gate}_offset {gate} {{offset}}" in text
    moved = [line.split() for line in text.splitlines() if f" {gate}_offset " in line and line.startswith("X")]
    assert {words[0] for words in moved} == {"XPB", "XNB"}
    assert all(output in (words[1].lower(), words[3].lower()) for words in moved)


def test_two_gates_on_inverter_b_fail():
    netlist = (".subckt ovoid_bit_gdi A\nX1 qb q eq 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
               "X2 qb x VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n.ends\n")
    with pytest.raises(StudyError, match="one gate"):
        offset_netlist(netlist, "ovoid_bit_gdi")


@pytest.mark.parametrize("netlist, message", [
    ("* nothing\n", "no single subcircuit"),
    (".subckt ovoid_bit_tg A\nX1 a q nb 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "found 1"),
    (".subckt ovoid_bit_tg A\nX1 nb q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nX2 0 q nb 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n", "no .ends"),
])
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(StudyError, match=message):
        offset_netlist(netlist)


def test_corners_come_from_the_locked_limits():
    names = [where.name for where in corners_of(ROOT / "signoff" / "ovoid_cells.limits.toml")]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60"]


def test_missing_or_disagreeing_limits_fail(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        corners_of(tmp_path / "none.toml")
    wrong = tmp_path / "wrong.toml"
    wrong.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.62\ntemp = 25\n')
    with pytest.raises(StudyError, match="disagrees"):
        corners_of(wrong)


def test_unknown_process_section_fails():
    with pytest.raises(SimulationError, match="no section nokit"):
        fet_models("nokit", False)


def test_an_unbracketed_sample_is_counted_and_judged():
    assert study.sample_offset("offset_3 = unbracketed\noffset_3 = 199.8\n", "offset_3") is None
    assert study.sample_offset("offset_4 = -12.5\n", "offset_4") == -12.5
    with pytest.raises(SimulationError, match="not a number"):
        study.sample_offset("offset_5 = abc\n", "offset_5")
    offsets = [-10.0, 10.0, 5.0]
    held = study.CornerResult(corner("ss_n40C_1v60"), 0.0, 2.0, 20.0, 0.1, offsets, 1)
    assert [item.key for item in missed([held], "bracketed", 4)] == ["study:evaluation_bit_tg:bracketed:ss_n40C_1v60:4"]
    held.unbracketed = 0
    assert not missed([held], "bracketed", 4)


def test_echoed_bracket_failure_fails():
    with pytest.raises(SimulationError, match="does not flip"):
        study.echoed("offset_3 = unbracketed\noffset_3 = 0.01\n", "offset_3")
    with pytest.raises(SimulationError, match="not a number"):
        study.echoed("offset_3 = abc\n", "offset_3")
    with pytest.raises(SimulationError, match="0 times"):
        study.echoed("", "offset_3")


# ------------------------------------------------------------------ second simulations
@pytest.fixture(scope="module")
def netlist():
    return SCHEMATIC.read_text()


def test_fet_models_equal_the_whole_library(tmp_path):
    """The FET part of a library section gives the currents of the whole section."""
    circuit = ("Xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nVd d 0 1.8\nVg g 0 0.6\n"
               ".op\n.control\nrun\nlet current = -i(vd)\nprint current\n.endc\n.end\n")
    part = run(f"* part\n{fet_models('ss', False)}{circuit}", tmp_path / "part")
    whole = run(f"* whole\n.lib {model_library()} ss\n{circuit}", tmp_path / "whole")
    assert measure(part, "current") == pytest.approx(measure(whole, "current"), rel=1e-6)


def test_energy_counts_the_charge_that_the_eq_driver_delivers(tmp_path):
    """A 2 fF capacitor on EQ alone: the driver delivers C x VPWR once, so C x VPWR^2 of supply energy."""
    where = corner("tt_025C_1v80")
    dummy = ".subckt ovoid_bit_tg EQ EQB RWL BL BLB VPWR VGND\nCeq EQ VGND 2f\nRkeep EQB VGND 1g\n.ends\n"
    energy = study.evaluation_energy_fj(where, dummy, 6.0, tmp_path / "cap")
    assert energy == pytest.approx(2.0 * where.vdd ** 2, rel=0.02)


def test_missing_bench_body_fails():
    with pytest.raises(StudyError, match="does not exist"):
        study.bench_body("no_bench", "ovoid_bit_tg")


def test_energy_slope_equals_the_eq_operating_point_power(tmp_path, netlist):
    """R10: the evaluation energy grows with the EVAL width by VPWR times the EQ current."""
    where = corner("tt_025C_1v80")
    short = study.evaluation_energy_fj(where, netlist, 4.0, tmp_path / "e4")
    long = study.evaluation_energy_fj(where, netlist, 6.0, tmp_path / "e6")
    power_uw = where.vdd * study.equalised_supply_current(where, netlist, tmp_path / "op") * 1e6
    assert (long - short) / 2.0 == pytest.approx(power_uw, rel=0.10)
    assert power_uw > 1.0, "the equalised pair draws crowbar current"


def test_time_constant_against_the_growth_of_one_transient(tmp_path, netlist):
    """The fitted tau is checked against the growth rate of |Q - QB| in one transient."""
    where = corner("tt_025C_1v80")
    result = study.run_corner(where, netlist, 0, tmp_path)
    applied = (result.nominal_mv + 1.0) * 1e-3
    fall = study.bench_time_ns("t_rise") + study.bench_time_ns("t_edge") + study.bench_time_ns("t_eq")
    deck = (study._header(where, False, netlist) + study.stimulus(20.0, 5) +
            f".control\nalterparam offset = {applied}\nreset\nrun\n"
            "let d = abs(v(xdut.q) - v(xdut.qb))\n"
            f"meas tran t_small when d=0.01 rise=1 td={fall + 0.1}n\n"
            f"meas tran t_large when d=0.1 rise=1 td={fall + 0.1}n\n.endc\n.end\n")
    text = run(deck, tmp_path / "growth")
    growth_ns = (measure(text, "t_large") - measure(text, "t_small")) * 1e9 / math.log(10)
    assert result.tau_ns == pytest.approx(growth_ns, rel=0.15)


def test_resolve_time_just_past_its_budget_is_a_miss():
    offsets = [-10.0, -3.0, 4.0, 11.0]
    mean, sigma = spread(offsets)
    small = small_offset_quantile(mean, sigma, 1 - study.macro_quantile(64))
    tau = 5.0
    result = study.CornerResult(corner("ss_n40C_1v60"), 0.0, tau, 0.0, 0.1, offsets)
    result.t0_ns = 50.01 + tau * math.log(small)
    assert result.t_res_ns(64) == pytest.approx(50.01)
    assert [item.key for item in missed([result], "t_res_8x8", 4)] == ["study:evaluation_bit_tg:t_res_8x8:ss_n40C_1v60:4"]
    result.t0_ns -= 0.02
    assert not missed([result], "t_res_8x8", 4)


def test_larger_macros_wait_longer_by_the_log_of_their_size():
    """Per bit the small-offset quantile scales with 0.001 / bits, so t_res grows by tau ln 64 from 8 x 8 to 64 x 64
    for a centred normal."""
    result = study.CornerResult(corner("ss_n40C_1v60"), 0.0, 5.0, 20.0, 0.1, [-20.0, -5.0, 5.0, 20.0])
    assert result.t_res_ns(4) < result.t_res_ns(64) < result.t_res_ns(4096)
    assert result.t_res_ns(4096) - result.t_res_ns(64) == pytest.approx(5.0 * math.log(64), rel=1e-3)

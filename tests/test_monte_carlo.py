# ==============================================================================
# test_monte_carlo.py : Monte Carlo study, its decks and second methods
# ==============================================================================
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ovoid_seed.study import evaluation
from ovoid_seed.study import monte_carlo as mc
from ovoid_seed.study.evaluation import StudyError
from ovoid_seed.study.figures import majority_probability, one_probability
from ovoid_seed.study.ngspice import SimulationError, corner, cores, fet_models, measure, run

ROOT = Path(__file__).parents[1]
SCHEMATIC = ROOT / "cells" / "ovoid_bit_tg.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ovoid_bit_tg.spice"
CELL = "ovoid_bit_tg"


# ------------------------------------------------------------------ grid and names
def test_grid_holds_every_condition_once_with_the_reference():
    names = [where.name for where in mc.grid()]
    assert len(names) == len(set(names)) == 18 and mc.REFERENCE in names
    assert "ss_n40C_1v62" in names and "tt_125C_1v98" in names
    assert all(corner(name).name == name for name in names)


@pytest.mark.parametrize("process, temp, vdd, name", [
    ("tt", 25.0, 1.8, "tt_025C_1v80"), ("ss", -40.0, 1.62, "ss_n40C_1v62"), ("ss", 125.0, 1.98, "ss_125C_1v98")])
def test_condition_names_are_the_kit_corner_names(process, temp, vdd, name):
    assert mc.condition_name(process, temp, vdd) == name


# ------------------------------------------------------------------ echoed transients
def echo(label, t1, t2, r1, r2, last):
    return f"{label} = {t1} {t2} {r1} {r2} {last}\n"


def test_crossing_is_interpolated_between_the_last_two_points():
    text = echo("e_1", 9e-9, 10e-9, 0.7, 0.9, -1.5)
    result = mc.outcome(text, "e_1", 0.8, 7.0)
    assert result.decision == 0 and result.resolve_ns == pytest.approx(9.5 - 7.0)
    assert mc.outcome(echo("e_1", 9e-9, 10e-9, 0.7, 0.9, 1.5), "e_1", 0.8, 7.0).decision == 1


def test_a_run_that_stops_on_a_repeated_breakpoint_crosses_there():
    result = mc.outcome(echo("s_0", 5.5e-10, 5.5e-10, 0.03, 0.03, -0.05), "s_0", 0.02, 0.525)
    assert result.decision == 0 and result.resolve_ns == pytest.approx(0.025)
    assert mc.outcome(echo("s_0", 5.5e-10, 5.5e-10, 0.01, 0.01, 0.01), "s_0", 0.02, 0.525).resolve_ns is None


def test_a_run_that_ends_below_the_threshold_is_unresolved():
    assert mc.outcome(echo("e_1", 9e-9, 10e-9, 0.5, 0.79, 1.2), "e_1", 0.8, 7.0).resolve_ns is None


@pytest.mark.parametrize("text, message", [
    ("", "0 times"),
    (echo("e_1", 1e-9, 2e-9, 0.1, 0.9, 1) * 2, "2 times"),
    ("e_1 = 1e-9 2e-9 0.1 nan-ish 1\n", "not five numbers"),
    ("e_1 = 1e-9 2e-9 0.1\n", "not five numbers"),
    (echo("e_1", 2e-9, 1.9e-9, 0.1, 0.9, 1), "do not advance"),
    (echo("e_1", 1e-9, 2e-9, 0.85, 0.9, 1), "before its last step"),
])
def test_missing_garbled_or_truncated_echo_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        mc.outcome(text, "e_1", 0.8, 0.0)


def test_missing_or_garbled_transfer_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        mc.read_transfer(tmp_path / "transfer_q.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 2e3 9\n" * 20)
    with pytest.raises(SimulationError, match="frequency and gain"):
        mc.read_transfer(garbled)


# ------------------------------------------------------------------ equaliser noise share
@pytest.mark.parametrize("cell, expected", [("ovoid_bit_tg", False), ("ovoid_bit_pt", False), ("ovoid_bit_gdi", True)])
def test_only_the_gdi_cell_pulls_down_to_eq(cell, expected):
    assert mc.pulls_down_to_eq((ROOT / "cells" / f"{cell}.spice").read_text(), cell) is expected


def test_noise_point_of_the_gdi_cell_holds_eq_low_and_the_equaliser_on():
    cell = "ovoid_bit_gdi"
    deck = mc.analysis_deck(cell, (ROOT / "cells" / f"{cell}.spice").read_text(), corner(mc.REFERENCE))
    assert "Beq EQ 0 V = 0\n" in deck and "Beqb EQB 0 V = (1 - v(shape)) * v(vpwr)" in deck
    assert "PWL(0 1 " in deck, "the shape holds EQB low from the DC point"
    tg = mc.analysis_deck(CELL, SCHEMATIC.read_text(), corner(mc.REFERENCE))
    assert "Beq EQ 0 V = v(shape) * v(vpwr)" in tg


def test_equaliser_devices_of_schematic_and_extracted_cell():
    assert mc.equaliser_devices(SCHEMATIC.read_text(), CELL) == {"xep", "xen"}
    with pytest.raises(StudyError, match="no device"):
        mc.equaliser_devices(SCHEMATIC.read_text().replace(" EQB ", " XX ").replace(" EQ ", " YY "), CELL)


def summary(parts):
    return "".join(f"onoise_total.m.xdut.{name}.msky130_fd_pr__nfet_01v8 = {value}\n" for name, value in parts.items())


def test_equaliser_share_by_hand():
    text = summary({"x1": 3e-4, "x2": 4e-4})
    assert mc.equaliser_share(text, 5e-4, {"x2"}) == pytest.approx(16 / 25)
    assert mc.equaliser_share(text, 5e-4, {"x1"}) == pytest.approx(9 / 25)


@pytest.mark.parametrize("parts, total, message", [
    ({}, 5e-4, "no noise part"),
    ({"x1": 3e-4, "x2": 1e-4}, 5e-4, "add up"),
    ({"x1": 3e-4, "x3": 4e-4}, 5e-4, "no noise part of x2"),
])
def test_garbled_noise_summary_fails(parts, total, message):
    with pytest.raises(SimulationError, match=message):
        mc.equaliser_share(summary(parts), total, {"x2"})


# ------------------------------------------------------------------ decks
def test_mismatch_deck_draws_each_sample_and_sets_every_condition():
    conditions = mc.grid()[:3]
    text = mc.mismatch_deck(CELL, SCHEMATIC.read_text(), "tt", range(4, 6), conditions,
                            {where.name: 30.0 for where in conditions}, {where.name: 12.0 for where in conditions})
    lines = text.splitlines()
    resets = [k for k, line in enumerate(lines) if line == "reset"]
    assert [lines[k - 2] for k in resets] == ["setseed 4", "setseed 4", "setseed 5", "setseed 5"]
    assert text.count("mc_source") == 2
    assert text.count("alter vvpwr dc = 1.62") == 4 and text.count("option temp = -40.0") == 12
    # per sample and condition: one evaluation from each start, and the search's two transients from Q = 1,
    # each with its second run for a transient that stopped at its start
    assert text.count("if length(time) lt 3") == 24 and text.count("tran 50p 30.000n") == 48
    assert text.count("alter v.xdut.voffset dc = 0") == 6


def test_noise_sources_follow_eq():
    lines = mc.noise_sources(1e-7, 2e-7, 10)
    assert "trrandom(2 10p 0 1.000000e-07 0)" in lines[0]
    assert any("v(EQ) / v(VPWR)" in line and "2.000000e-07" in line for line in lines)


# ------------------------------------------------------------------ figures from outcomes
def calibrated(where="tt_025C_1v80", tau=0.2, t0=1.6):
    return mc.Calibrated(corner(where), -0.1, tau, t0)


def outcomes_for(name, offsets, tau=0.2, t0=1.6):
    found = {}
    for sample, (one, zero) in offsets.items():
        for q, offset in ((1, one), (0, zero)):
            resolve = None if offset is None else t0 - tau * math.log(abs(offset))
            found[(name, sample, q)] = mc.Outcome(int((offset or 1) > 0), resolve)
    return found


BOUND = 25.0


def session_for(name, offsets, tau=0.2, t0=1.6, bound=BOUND):
    """Outcomes from the offsets of both starts, and the searched offset of the start from Q = 1."""
    searched = {(name, k): (one if one is not None and abs(one) < bound else None) for k, (one, _) in offsets.items()}
    return mc.Session(outcomes_for(name, offsets, tau, t0), searched, {name: bound})


def test_searched_offset_is_read_with_its_sense():
    assert mc.searched("o_1 = 0.5\n", "o_1", 1, 12.0) == pytest.approx(6.0)
    assert mc.searched("o_1 = 0.5\n", "o_1", 0, 12.0) == pytest.approx(-6.0)
    assert mc.searched("o_1 = far\n", "o_1", 1, 12.0) is None


def test_search_bound_is_whole_millivolts_past_its_sigmas():
    assert mc.search_bound(4.0) == math.ceil(mc.SEARCH_SIGMAS * 4.0)
    assert mc.search_bound(4.1) >= mc.SEARCH_SIGMAS * 4.1
    with pytest.raises(StudyError):
        mc.search_bound(0.0)


def test_search_bound_keeps_its_floor_for_a_quiet_cell():
    assert mc.search_bound(0.5) == mc.SEARCH_FLOOR_MV
    just_past = mc.SEARCH_FLOOR_MV / mc.SEARCH_SIGMAS + 0.01
    assert mc.search_bound(just_past) == math.ceil(mc.SEARCH_SIGMAS * just_past) > mc.SEARCH_FLOOR_MV


def test_search_steps_reach_a_fraction_of_sigma_n():
    assert mc.search_steps(12.0, 3.0) == mc.SEARCH_STEPS
    steps = mc.search_steps(12.0, 0.5)
    assert 12.0 / 2 ** steps <= 0.5 / mc.SEARCH_FINE < 12.0 / 2 ** (steps - 1)
    with pytest.raises(StudyError):
        mc.search_steps(12.0, 0.0)


@pytest.mark.parametrize("text, message", [("", "0 times"), ("o_1 = 1.5\n", "outside"), ("o_1 = 0\n", "outside"),
                                           ("o_1 = near\n", "neither")])
def test_garbled_search_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        mc.searched(text, "o_1", 1, 12.0)


def test_history_in_both_orders_and_its_sense():
    name = "tt_025C_1v80"
    where = [corner(name)]
    follows = outcomes_for(name, {1: (2.0, -2.0), 2: (3.0, 3.0)})
    assert mc.history(follows, where, range(1, 3)) == ([1], [1])
    against = outcomes_for(name, {1: (-2.0, 2.0), 2: (3.0, 3.0)})
    assert mc.history(against, where, range(1, 3)) == ([1], [])
    unresolved = outcomes_for(name, {1: (None, -2.0), 2: (3.0, 3.0)})
    assert mc.history(unresolved, where, range(1, 3)) == ([], [])


def test_probability_from_the_searched_offset_and_certain_beyond_it():
    name = "tt_025C_1v80"
    offsets = {1: (2.0, 2.0), 2: (-3.0, -3.0), 3: (4.0, None), 4: (-1.0, -1.0), 5: (80.0, 80.0), 6: (-60.0, -60.0)}
    figures = mc.condition_figures(calibrated(), 2.0, session_for(name, offsets), range(1, 7))
    assert figures.probability[1] == pytest.approx(one_probability(2.0, 2.0), rel=1e-9)
    assert figures.probability[2] == pytest.approx(one_probability(-3.0, 2.0), rel=1e-9)
    assert figures.probability[5] == 1.0 and figures.probability[6] == 0.0
    assert figures.unresolved == 1 and figures.evaluations == 12 and figures.near == 4


def test_search_too_short_for_the_noise_fails():
    name = "tt_025C_1v80"
    offsets = {1: (2.0, 2.0), 2: (-3.0, -3.0)}
    with pytest.raises(StudyError, match="sigma_n"):
        mc.condition_figures(calibrated(), BOUND / mc.SEARCH_SIGMAS + 0.01, session_for(name, offsets), range(1, 3))


def test_an_evaluation_just_past_t_res_is_unresolved_and_never_a_flip():
    name = "tt_025C_1v80"
    offsets = {k: (value, value) for k, value in enumerate((-9.0, -4.0, -2.0, -1.0, 1.0, 2.0, 4.0, 9.0) * 4, start=1)}
    late = session_for(name, offsets)

    t_res = mc.condition_figures(calibrated(), 2.0, late, range(1, 33)).t_res_ns
    late.outcomes[(name, 4, 1)] = mc.Outcome(1, t_res + 1e-6)
    figures = mc.condition_figures(calibrated(), 2.0, late, range(1, 33))
    assert figures.unresolved == 1 and (4, 1) not in figures.decisions and 4 not in figures.probability
    mc.reliability({name: figures}, name)
    # the sample has no reference bit without its evaluation from Q = 1, so its other start is not judged either
    assert figures.flips == 0 and figures.judged == 62

    late.outcomes[(name, 4, 1)] = mc.Outcome(1, t_res - 1e-3)
    assert mc.condition_figures(calibrated(), 2.0, late, range(1, 33)).unresolved == 0


def test_reliability_against_a_hand_calculation():
    reference, other = "tt_025C_1v80", "ss_n40C_1v62"
    sure = {1: (20.0, 20.0), 2: (-20.0, -20.0)}
    moved = {1: (1.0, 1.0), 2: (-20.0, -20.0)}
    figures = {reference: mc.condition_figures(calibrated(reference), 2.0, session_for(reference, sure), range(1, 3)),
               other: mc.condition_figures(calibrated(other), 2.0, session_for(other, moved), range(1, 3))}
    bits = mc.reliability(figures, reference)
    assert bits == {1: 1, 2: 0}
    p, q = one_probability(1.0, 2.0), one_probability(-20.0, 2.0)
    assert figures[other].delivered[1] == pytest.approx((1 - p + q) / 2, rel=1e-9)
    assert figures[other].delivered[3] == pytest.approx(
        (1 - majority_probability(p, 3) + majority_probability(q, 3)) / 2, rel=1e-9)
    assert figures[other].flips == 0


def test_uniformity_just_past_each_bound():
    low, high = evaluation.uniformity_bounds(256)
    inside = {(k, 1): int(k <= math.ceil(low * 256)) for k in range(1, 257)}
    assert not mc.uniformity_item(inside, 256, "ovoid_bit_tg").missed
    outside = {(k, 1): int(k < math.ceil(low * 256)) for k in range(1, 257)}
    assert mc.uniformity_item(outside, 256, "ovoid_bit_tg").missed


def test_uniformity_bounds_at_256_samples_admit_the_clean_cell_and_exclude_0_22():
    """The clean cell's fraction at 256 samples is that of the CI-count study run (0.500)."""
    low, high = evaluation.uniformity_bounds(256)
    assert low <= 0.500 <= high and not low <= 0.22 <= high


# ==============================================================================
# second simulations
# ==============================================================================
CONDITION = "tt_n40C_1v62"          # reorders more bits than any other grid condition at 64 samples
SAMPLES = range(1, 13)
SEARCH_CHECK_MV = 25.0              # wide, so that most samples are bisected


def draws(process, seeds, folder):
    """The mismatch part of one device's threshold shift for each seed, at one process corner."""
    device = "Vd d 0 1.8\nXm d d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    probe = "let shift = @m.xm.msky130_fd_pr__nfet_01v8[delvto]\n"
    nominal = run(f"* nominal\n{fet_models(process, False)}{device}.control\nop\n{probe}print shift\n.endc\n.end\n",
                  folder / f"{process}_nominal")
    control = "".join(f"setseed {seed}\nmc_source\nop\n{probe}echo \"shift_{seed} = $&shift\"\n" for seed in seeds)
    text = run(f"* draws\n{fet_models(process, True)}{device}.control\n{control}.endc\n.end\n", folder / process)
    base = float(re.search(r"^shift = (\S+)", nominal, re.M).group(1))
    return [evaluation.echoed(text, f"shift_{seed}") - base for seed in seeds]


def two_start_agree(netlist, where, sample, folder):
    body = evaluation.bench_body("two_start", "ovoid_bit_tg")
    body = body.replace("reset\n", f"setseed {sample}\nreset\n")
    deck = (f"* two_start\n{fet_models(where.process, True)}.temp {where.temp}\n.option gmin=1e-15\n"
            f".param vdd={where.vdd}\n{netlist}\n{body}.end\n")
    text = run(deck, folder / f"two_start_{sample}")
    return round(float(re.search(r"^agree = (\S+)", text, re.M).group(1)))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every simulation of the checks below, side by side, one thread a run."""
    out = tmp_path_factory.mktemp("monte_carlo")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} does not exist; run make views first")
    netlist = EXTRACTED.read_text()
    reference, other = corner(mc.REFERENCE), corner(CONDITION)
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = {
            "draws": {process: pool.submit(draws, process, (1, 2, 3), out / "draws") for process in ("tt", "ss")},
            "calibrated": {w.name: pool.submit(mc.calibrate, CELL, netlist, w, out) for w in (reference, other)},
            "bisected": {w.name: pool.submit(evaluation.mismatch_session, w, netlist, SAMPLES.start, len(SAMPLES),
                                             out / "bisected") for w in (reference, other)},
            "agree": {k: pool.submit(two_start_agree, netlist, other, k, out) for k in SAMPLES[:6]},
            "noise": pool.submit(mc.analyse_noise, CELL, netlist, reference, out),
        }
        calibrated = {name: future.result() for name, future in futures["calibrated"].items()}
        windows = {name: item.window_ns for name, item in calibrated.items()}
        noise = mc.noise_study(CELL, netlist, calibrated[mc.REFERENCE], (8, 16), out)
        session = pool.submit(mc.mismatch_session, CELL, netlist, "tt", SAMPLES, [reference, other], windows, out,
                              {mc.REFERENCE: SEARCH_CHECK_MV, CONDITION: SEARCH_CHECK_MV}).result()
        split = pool.submit(mc.split_gain, CELL, netlist, reference, calibrated[mc.REFERENCE].flip_mv,
                            noise.equalised_v, out / "split")
        results = {"outcomes": session.outcomes, "offsets": session.offsets, "calibrated": calibrated, "noise": noise,
                   "split": split.result(),
                   "netlist": netlist, "out": out}
        for key in ("draws", "bisected", "agree"):
            results[key] = {name: future.result() for name, future in futures[key].items()}
    return results


def test_sample_k_draws_the_same_shifts_at_tt_and_ss(runs):
    tt, ss = runs["draws"]["tt"], runs["draws"]["ss"]
    assert tt == pytest.approx(ss, rel=1e-4)
    assert len({round(value, 9) for value in tt}) == 3 and all(abs(value) > 1e-4 for value in tt)


def test_history_equals_two_start_agree_over_the_same_samples(runs):
    outcomes = runs["outcomes"]
    for sample, agree in runs["agree"].items():
        one, zero = outcomes[(CONDITION, sample, 1)], outcomes[(CONDITION, sample, 0)]
        resolved_alike = one.resolve_ns is not None and zero.resolve_ns is not None and one.decision == zero.decision
        assert agree == int(resolved_alike), f"sample {sample}"


def test_nominal_flip_agrees_with_the_evaluation_study_in_size_and_sense(runs):
    """The layout bias that the evaluation study's bench finds by 16 bisection steps, from the other bench timing."""
    where = corner(mc.REFERENCE)
    control = "\n".join([".control", "set noaskquit"] + evaluation.bisection("flip", 16) + [".endc", ".end"])
    deck = evaluation._header(where, False, runs["netlist"]) + evaluation.stimulus(evaluation.T_SIGN_NS, 50) + control
    flip = evaluation.echoed(run(deck + "\n", runs["out"] / "nominal"), "flip")
    assert runs["calibrated"][mc.REFERENCE].flip_mv == pytest.approx(flip, abs=0.01)
    assert abs(flip) > 0.05


def test_noiseless_reliability_by_bisected_offsets(runs):
    """Direct evaluations counted against the sign of the bisected flip offsets, at the reference and at CONDITION."""
    outcomes, bisected = runs["outcomes"], runs["bisected"]
    study_flips = bisection_flips = 0
    for index, sample in enumerate(SAMPLES):
        ref_bit = int(bisected[mc.REFERENCE][index] < 0)
        other_bit = int(bisected[CONDITION][index] < 0)
        bisection_flips += ref_bit != other_bit
        for q in (1, 0):
            assert outcomes[(mc.REFERENCE, sample, q)].decision == ref_bit, f"sample {sample}"
            assert outcomes[(CONDITION, sample, q)].decision == other_bit, f"sample {sample}"
            study_flips += outcomes[(CONDITION, sample, q)].decision != outcomes[(mc.REFERENCE, sample, q)].decision
    assert study_flips == 2 * bisection_flips


def test_searched_offset_against_the_evaluation_bisection(runs):
    """The study's search, from its own bench timing, against the evaluation study's 12-step bisection."""
    offsets, bisected = runs["offsets"], runs["bisected"]
    for name in (mc.REFERENCE, CONDITION):
        for index, sample in enumerate(SAMPLES):
            flip = bisected[name][index]
            found = offsets[(name, sample)]
            if abs(flip) < SEARCH_CHECK_MV - 0.5:
                assert found == pytest.approx(-flip, abs=0.6), f"{name} sample {sample}"
            elif abs(flip) > SEARCH_CHECK_MV + 0.5:
                assert found is None, f"{name} sample {sample}"


def test_sampled_sources_against_the_noise_analysis(runs):
    """rms of Q - QB with EQ held high and the calibrated sources on, against the noise analysis."""
    noise = runs["noise"]
    sources = mc.noise_sources(noise.sigma_loop, noise.sigma_equaliser, noise.step_ps)
    head = mc.deck_head(CELL, runs["netlist"], "tt", False, released_ns=1e6, extra=sources)
    deck = head + (".control\nset noaskquit\n" + "\n".join(mc.condition(corner(mc.REFERENCE))) +
                   f"\ntran {noise.step_ps}p 60n\nlet split = v(xdut.q) - v(xdut.qb)\nlet power = split * split\n"
                   "meas tran level avg split from=5n to=60n\nmeas tran square avg power from=5n to=60n\n"
                   ".endc\n.end\n")
    text = run(deck, runs["out"] / "rms")
    rms_mv = math.sqrt(measure(text, "square") - measure(text, "level") ** 2) * 1e3
    assert rms_mv == pytest.approx(noise.output_mv * math.sqrt(noise.captured), rel=0.15)


def test_effective_noise_against_kt_over_c(runs):
    """sigma_n worth an initial split of Q and QB, against kT/C of the extracted nodes, within a factor of 2."""
    noise, split = runs["noise"], runs["split"]
    assert 0.8 < split < 1.3, "an offset at inverter B is worth about as much initial split"
    kt_over_c_mv = math.sqrt(1.380649e-23 * (25 + 273.15) / noise.capacitance_f) * 1e3
    output_side_mv = noise.curve.sigma_mv * split
    assert 0.5 < output_side_mv / kt_over_c_mv < 2.0


def test_majority_formula_against_a_direct_count(runs):
    """Repeated noisy evaluations of a few samples at the reference, against Phi and the majority of three."""
    noise, cal, offsets = runs["noise"], runs["calibrated"][mc.REFERENCE], runs["offsets"]
    sigma = noise.curve.sigma_mv
    chosen = [(sample, one_probability(offsets[(mc.REFERENCE, sample)], sigma)) for sample in SAMPLES
              if offsets[(mc.REFERENCE, sample)] is not None and abs(offsets[(mc.REFERENCE, sample)]) < 1.5 * sigma]
    assert len(chosen) >= 2, "the first samples hold two near their flip point"
    repeats = 24
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        counted = list(pool.map(lambda item: mc.noisy_evaluations(
            CELL, runs["netlist"], corner(mc.REFERENCE), noise, item[0], repeats, 200001, cal.window_ns,
            runs["out"] / f"direct_{item[0]}"), chosen[:2]))
    for (sample, p), decisions in zip(chosen, counted):
        ones = sum(decisions)
        assert abs(ones - repeats * p) <= 3 * math.sqrt(repeats * p * (1 - p)) + 1, f"sample {sample}"
        groups = [decisions[k:k + 3] for k in range(0, repeats, 3)]
        majority = sum(sum(group) >= 2 for group in groups)
        three = majority_probability(p, 3)
        assert abs(majority - len(groups) * three) <= 3 * math.sqrt(len(groups) * three * (1 - three)) + 1


# ------------------------------------------------------------------ noise point of the gate-diffusion-input cell
def test_noise_point_of_a_latched_pair_fails_and_of_the_symmetric_pair_holds(tmp_path):
    cell = "ovoid_bit_gdi"
    schematic = (ROOT / "cells" / f"{cell}.spice").read_text()
    where = corner(mc.REFERENCE)
    assert abs(mc.analyse_noise(cell, schematic, where, tmp_path / "plain").equalised_v - 0.8) < 0.3
    biased = re.sub(r"(?m)^(XNA\s.*?)w=0\.42", r"\1w=0.84", schematic)
    assert biased != schematic
    with pytest.raises(StudyError, match="latched"):
        mc.analyse_noise(cell, biased, where, tmp_path / "biased")


def test_gdi_decisions_do_not_follow_the_eq_fall_time(tmp_path, monkeypatch):
    """Review finding V2: the same samples decide alike for an EQ fall of 50 ps and of 2 ns."""
    cell = "ovoid_bit_gdi"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} does not exist; run make views first")
    where = corner(mc.REFERENCE)
    decisions = {}
    for edge in (0.05, 2.0):
        monkeypatch.setattr(mc, "T_EDGE_NS", edge)
        session = mc.mismatch_session(cell, netlist.read_text(), where.process, range(1, 13), [where],
                                      {where.name: mc.eq_fall_ns() + 20.0}, tmp_path / str(edge))
        assert all(item.resolve_ns is not None for item in session.outcomes.values())
        decisions[edge] = {key: item.decision for key, item in session.outcomes.items()}
    assert decisions[0.05] == decisions[2.0]
    assert 0 < sum(decisions[0.05].values()) < len(decisions[0.05])

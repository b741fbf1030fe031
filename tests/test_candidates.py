# ==============================================================================
# test_candidates.py : selection rule of the bit cell
# ==============================================================================
import copy
import json

import pytest

from ovoid_seed.study import candidates
from ovoid_seed.study.candidates import BIAS_LIMIT, TIE, CandidateError, candidate, choose, exclusions, read_candidate

CORNERS = candidates.CORNERS


def figures(cell, one_worst=0.10, energy=60.0, **changes):
    table = {
        "cell": cell, "samples": 64, "reference_samples": 256, "evaluation_samples": 64,
        "uniformity": {"value": 0.5, "low": 0.40625, "high": 0.59375},
        "uniqueness": {"value": 0.5, "three_sigma": 0.02},
        "bias": {corner: 0.01 for corner in CORNERS},
        "sigma_ratio": {"reference": 0.1, "worst": 0.2, "worst_at": "ss_n40C_1v62"},
        "no_noise": {"worst": 0.08, "worst_at": "tt_n40C_1v62", "mean": 0.03},
        "one_evaluation": {"worst": one_worst, "worst_at": "tt_n40C_1v62", "mean": 0.05},
        "delivered": {"count": 15, "worst": 0.09, "worst_at": "tt_n40C_1v62", "mean": 0.04},
        "least_majority": None, "history": 0, "unresolved": 0, "evaluations": 2304,
        "t_res_ns": {"corner": "ss_n40C_1v60", "macro": "8x8", "value": 30.0},
        "energy_fj": energy, "eq_power_uw": {corner: 1.0 for corner in CORNERS},
    }
    for path, value in changes.items():
        place = table
        parts = path.split("__")
        for part in parts[:-1]:
            place = place[part]
        place[parts[-1]] = value
    return table


def made(cell, one_worst=0.10, energy=60.0, **changes):
    return candidate(figures(cell, one_worst, energy, **changes), 28.15)


# ------------------------------------------------------------------ the lowest flip rate
@pytest.mark.parametrize("first, second, expected", [(0.08, 0.12, "a"), (0.12, 0.08, "b")])
def test_lowest_one_evaluation_flip_rate_is_chosen_in_either_order(first, second, expected):
    chosen, reason = choose([made("a", first), made("b", second)])
    assert chosen.cell == expected and "lowest worst-condition flip rate" in reason


def test_rate_is_the_worst_condition_of_one_evaluation_not_the_delivered_word():
    low_word = made("a", 0.12, delivered__worst=0.01)
    low_native = made("b", 0.08, delivered__worst=0.09)
    assert choose([low_word, low_native])[0].cell == "b"


@pytest.mark.parametrize("energies, expected", [((50.0, 70.0), "a"), ((70.0, 50.0), "b")])
def test_a_tie_goes_to_lower_energy_in_either_order(energies, expected):
    chosen, reason = choose([made("a", 0.10, energies[0]), made("b", 0.10 + TIE / 2, energies[1])])
    assert chosen.cell == expected and "ties with" in reason


def test_just_past_the_tie_the_rate_decides_over_energy():
    chosen, _ = choose([made("a", 0.10, 90.0), made("b", 0.10 + 1.01 * TIE, 10.0)])
    assert chosen.cell == "a"


# ------------------------------------------------------------------ bounds
@pytest.mark.parametrize("changes, missed", [
    ({"uniformity__value": 0.40625 - 1e-6}, "uniformity"),
    ({"uniformity__value": 0.59375 + 1e-6}, "uniformity"),
    ({"uniqueness__value": 0.5 + 0.02 + 1e-6}, "uniqueness"),
    ({"uniqueness__value": 0.5 - 0.02 - 1e-6}, "uniqueness"),
    ({"bias__ss_n40C_1v60": BIAS_LIMIT + 1e-6}, "bias"),
])
def test_a_cell_just_past_a_bound_is_excluded_even_with_the_lowest_rate(changes, missed):
    past = made("a", 0.01, **changes)
    assert any(missed in text for text in exclusions(past))
    assert choose([past, made("b", 0.20)])[0].cell == "b"


@pytest.mark.parametrize("changes", [
    {"uniformity__value": 0.40625}, {"uniformity__value": 0.59375}, {"uniqueness__value": 0.75, "uniqueness__three_sigma": 0.25},
    {"bias__tt_025C_1v80": BIAS_LIMIT},
])
def test_a_cell_on_a_bound_is_eligible(changes):
    assert exclusions(made("a", **changes)) == []


def test_no_eligible_cell_fails():
    with pytest.raises(CandidateError, match="no candidate meets"):
        choose([made("a", bias__tt_025C_1v80=0.5), made("b", uniformity__value=0.9)])


def test_candidates_at_other_sample_counts_fail():
    with pytest.raises(CandidateError, match="different sample counts"):
        choose([made("a"), made("b", samples=1024)])


def test_a_candidate_given_twice_fails():
    with pytest.raises(CandidateError, match="twice"):
        choose([made("a"), made("a")])


# ------------------------------------------------------------------ missing or garbled figures
@pytest.mark.parametrize("path, value, message", [
    ("one_evaluation__worst", "0.1", "not a number"),
    ("one_evaluation__worst", float("nan"), "not a number"),
    ("energy_fj", True, "not a number"),
    ("history", 1.5, "not a count"),
    ("least_majority", 4, "odd count"),
    ("one_evaluation__worst_at", 3, "not a name"),
])
def test_garbled_figure_fails(path, value, message):
    with pytest.raises(CandidateError, match=message):
        made("a", **{path: value})


def test_a_cell_without_a_name_fails():
    with pytest.raises(CandidateError, match="not a name"):
        made("")


@pytest.mark.parametrize("key", ["energy_fj", "one_evaluation", "least_majority", "bias", "eq_power_uw"])
def test_missing_figure_fails(key):
    table = figures("a")
    del table[key]
    with pytest.raises(CandidateError, match="no "):
        candidate(table, 28.15)


def test_missing_corner_fails():
    table = figures("a")
    del table["bias"]["ss_100C_1v60"]
    with pytest.raises(CandidateError, match="ss_100C_1v60"):
        candidate(table, 28.15)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(CandidateError, match="do not exist"):
        read_candidate(tmp_path / "none.json", 28.15)
    broken = tmp_path / "broken.json"
    broken.write_text('{"cell": "a", ')
    with pytest.raises(CandidateError, match="garbled"):
        read_candidate(broken, 28.15)


# ------------------------------------------------------------------ command
def write_figures(folder, table):
    path = folder / f"{table['cell']}.json"
    path.write_text(json.dumps(table))
    return path


def test_command_agrees_with_the_rule_table_or_fails(tmp_path, monkeypatch, capsys):
    named = candidates.BIT_CELL.value
    others = [name for name in ("ovoid_bit_tg", "ovoid_bit_pt", "ovoid_bit_gdi") if name != named]
    paths = [write_figures(tmp_path, figures(named, 0.05)), write_figures(tmp_path, figures(others[0], 0.10))]
    report = tmp_path / "candidates.txt"
    assert candidates.main([str(p) for p in paths] + ["--run", "a test", "--report", str(report)]) == 0
    assert f"chosen: {named}" in report.read_text() and "from the figures of a test" in report.read_text()
    swapped = [write_figures(tmp_path, figures(named, 0.10)), write_figures(tmp_path, figures(others[0], 0.05))]
    assert candidates.main([str(p) for p in swapped] + ["--run", "a test"]) == 1
    assert f"names {named} as the bit cell" in capsys.readouterr().out


def test_command_refuses_a_cell_that_is_not_a_leaf(tmp_path):
    paths = [write_figures(tmp_path, figures("nocell")), write_figures(tmp_path, figures("ovoid_bit_tg"))]
    with pytest.raises(CandidateError, match="not a leaf"):
        candidates.main([str(p) for p in paths] + ["--run", "a test"])


def test_report_lists_every_figure_of_every_cell():
    items = [made("a", 0.08), made("b", 0.12, bias__ss_n40C_1v60=0.3)]
    chosen, reason = choose(copy.copy(items))
    lines = candidates.report(items, chosen, reason, "a test")
    text = "\n".join(lines)
    for label in ("area um2", "uniformity", "uniqueness", "sigma_n / sigma", "flip without noise",
                  "flip one evaluation", "flip delivered N=15", "least N", "history", "unresolved",
                  "t_res 8x8", "bias / sigma", "energy", "EQ power at ss_n40C_1v60"):
        assert label in text, label
    assert "b: excluded, bias 0.300" in text and "chosen: a" in text


# ------------------------------------------------------------------ the committed choice
def test_rule_table_names_the_cell_that_the_committed_report_chose():
    from pathlib import Path

    from ovoid_seed.leaves import LEAVES
    report = Path(__file__).parents[1] / "doc" / "reports" / "candidates.txt"
    chosen = [line.split(": ", 1)[1] for line in report.read_text().splitlines() if line.startswith("chosen: ")]
    assert chosen == [candidates.BIT_CELL.value] and chosen[0] in LEAVES

# ==============================================================================
# test_keys.py : keyed study misses against the pending list
# ==============================================================================
from pathlib import Path

import pytest

from ovoid_seed.study.keys import PendingError, judge, judged, read_pending

ROOT = Path(__file__).parents[1]


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_pending(path)


def item(figure="uniformity", count=64, missed=True, where="tt_025C_1v80", study="monte_carlo"):
    return judged(study, figure, where, count, missed, f"{figure} at {count}")


# ------------------------------------------------------------------ pending list
def test_project_pending_list_reads():
    rows = read_pending(ROOT / "signoff" / "pending")
    assert rows and all(reason for reason in rows.values())


def test_rows_comments_and_blank_lines(tmp_path):
    rows = pending(tmp_path, "# heading\n\nplan:cell:x        not drawn yet\n"
                             "study:monte_carlo:history:all:64   two samples follow their start\n")
    assert rows == {"plan:cell:x": "not drawn yet", "study:monte_carlo:history:all:64": "two samples follow their start"}


@pytest.mark.parametrize("text, message", [
    ("plan:cell:x\n", "has no reason"),
    ("plan cell x is missing\n", "not a key"),
    ("study:monte_carlo:history:all:n64   reason\n", "not a study key"),
    ("study:monte_carlo:history:64   reason\n", "not a study key"),
    ("plan:cell:x  one\nplan:cell:x  two\n", "listed twice"),
])
def test_garbled_pending_fails(tmp_path, text, message):
    with pytest.raises(PendingError, match=message):
        pending(tmp_path, text)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(PendingError, match="does not exist"):
        read_pending(tmp_path / "none")


def test_key_of_a_judgement_has_its_form():
    assert item().key == "study:monte_carlo:uniformity:tt_025C_1v80:64"
    with pytest.raises(PendingError):
        judged("monte_carlo", "Bad Figure", "all", 64, True, "")
    with pytest.raises(PendingError):
        judged("monte_carlo", "history", "all", 0, True, "")


# ------------------------------------------------------------------ judging a run
def test_listed_miss_passes():
    assert judge([item()], {item().key: "listed"}) == []


def test_unlisted_miss_fails():
    faults = judge([item()], {})
    assert len(faults) == 1 and faults[0].startswith("unlisted miss study:monte_carlo:uniformity")


def test_listed_row_with_no_miss_fails():
    met = item(missed=False)
    faults = judge([met], {met.key: "stale"})
    assert faults == [f"listed row {met.key} has no miss in this run"]


def test_listed_row_of_a_figure_the_run_does_not_know_fails():
    faults = judge([item(missed=False)], {"study:monte_carlo:uniformty:tt_025C_1v80:64": "misspelt"})
    assert len(faults) == 1 and "has no miss" in faults[0]


def test_rows_of_another_count_or_study_are_left_alone():
    rows = {"study:monte_carlo:uniformity:tt_025C_1v80:1024": "judged by the full study",
            "study:evaluation:bias:tt_025C_1v80:64": "another study", "plan:cell:x": "own row"}
    assert judge([item(missed=False)], rows) == []


def test_a_figure_missing_at_one_count_needs_exactly_its_own_key():
    at_ci, at_full = item(count=64, missed=True), item(count=1024, missed=False)
    rows = {at_ci.key: "misses at 64 samples"}
    assert judge([at_ci], rows) == [] and judge([at_full], rows) == []
    both = {**rows, at_full.key: "said to miss at 1,024 samples as well"}
    assert judge([at_ci], both) == []
    assert judge([at_full], both) == [f"listed row {at_full.key} has no miss in this run"]
    assert judge([at_ci], {at_full.key: "only the other count"})[0].startswith(f"unlisted miss {at_ci.key}")


def test_a_run_that_judged_nothing_or_twice_fails():
    with pytest.raises(PendingError, match="no figure"):
        judge([], {})
    with pytest.raises(PendingError, match="more than once"):
        judge([item(), item()], {})

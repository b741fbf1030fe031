# ==============================================================================
# candidates.py : selection of the bit cell among the candidates
# ==============================================================================
"""Chooses the macro's bit cell from the Monte Carlo figures of each candidate.

A candidate is eligible when it meets uniformity, uniqueness and the bias
bound. The eligible cell with the lowest worst-condition flip rate with
noise for one evaluation is chosen; rates within TIE of the lowest are a
tie, which goes to the lower evaluation energy. Each candidate's figures
are the figures.json that python -m ovoid_seed.study.monte_carlo leaves in
its out folder. The command writes the report and fails when the rule
table names another cell than the one chosen.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ovoid_seed.leaves import LEAVES
from ovoid_seed.pdk.rules import BIT_CELL
from ovoid_seed.study.evaluation import BIAS_LIMIT

# ------------------------------------------------------------------ rule
TIE        = 0.0005    # flip fractions closer than this (0.05 % of the bits) are a tie
CORNERS    = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60")


class CandidateError(ValueError):
    """A candidate's figures are missing or garbled, or no candidate can be chosen."""


@dataclass(frozen=True)
class Candidate:
    cell:           str
    area_um2:       float
    samples:        int
    reference:      int
    uniformity:     float
    uniformity_low: float
    uniformity_high: float
    uniqueness:     float
    uniqueness_3s:  float
    bias:           dict[str, float]
    ratio_ref:      float
    ratio_worst:    float
    ratio_at:       str
    quiet_worst:    float       # reliability without noise
    quiet_at:       str
    quiet_mean:     float
    one_worst:      float       # one evaluation with noise
    one_at:         str
    one_mean:       float
    count:          int         # majority count of the delivered word
    word_worst:     float
    word_at:        str
    word_mean:      float
    least:          int | None
    history:        int
    unresolved:     int
    evaluations:    int
    t_res_ns:       float
    energy_fj:      float
    eq_power_uw:    dict[str, float]


# ==============================================================================
# reading
# ==============================================================================
def _number(table: dict, path: str, integer: bool = False) -> float:
    value = table
    for part in path.split("."):
        if not isinstance(value, dict) or part not in value:
            raise CandidateError(f"the figures have no {path}")
        value = value[part]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CandidateError(f"{path} is {value!r}, not a number")
    if integer and value != int(value):
        raise CandidateError(f"{path} is {value!r}, not a count")
    return int(value) if integer else float(value)


def _text(table: dict, path: str) -> str:
    value = table
    for part in path.split("."):
        if not isinstance(value, dict) or part not in value:
            raise CandidateError(f"the figures have no {path}")
        value = value[part]
    if not isinstance(value, str) or not value:
        raise CandidateError(f"{path} is {value!r}, not a name")
    return value


def _per_corner(table: dict, name: str) -> dict[str, float]:
    found = table.get(name)
    if not isinstance(found, dict):
        raise CandidateError(f"the figures have no {name} per corner")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise CandidateError(f"{name} has no value at {', '.join(missing)}")
    return {corner: _number(found, corner) for corner in CORNERS}


def candidate(table: dict, area_um2: float) -> Candidate:
    """A candidate from the figures of its Monte Carlo run."""
    if not isinstance(table, dict):
        raise CandidateError("the figures are not a table")
    least = table.get("least_majority", "missing")
    if least == "missing":
        raise CandidateError("the figures have no least_majority")
    if least is not None and (isinstance(least, bool) or not isinstance(least, int) or least < 1 or least % 2 == 0):
        raise CandidateError(f"least_majority is {least!r}, not an odd count or null")
    return Candidate(
        _text(table, "cell"), area_um2, _number(table, "samples", True), _number(table, "reference_samples", True),
        _number(table, "uniformity.value"), _number(table, "uniformity.low"), _number(table, "uniformity.high"),
        _number(table, "uniqueness.value"), _number(table, "uniqueness.three_sigma"), _per_corner(table, "bias"),
        _number(table, "sigma_ratio.reference"), _number(table, "sigma_ratio.worst"),
        _text(table, "sigma_ratio.worst_at"),
        _number(table, "no_noise.worst"), _text(table, "no_noise.worst_at"), _number(table, "no_noise.mean"),
        _number(table, "one_evaluation.worst"), _text(table, "one_evaluation.worst_at"),
        _number(table, "one_evaluation.mean"),
        _number(table, "delivered.count", True), _number(table, "delivered.worst"), _text(table, "delivered.worst_at"),
        _number(table, "delivered.mean"), least, _number(table, "history", True), _number(table, "unresolved", True),
        _number(table, "evaluations", True), _number(table, "t_res_ns.value"), _number(table, "energy_fj"),
        _per_corner(table, "eq_power_uw"))


def read_candidate(path: Path, area_um2: float) -> Candidate:
    if not path.is_file():
        raise CandidateError(f"figures {path} do not exist; run the Monte Carlo study of the cell first")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CandidateError(f"figures {path} are garbled: {error}") from None
    return candidate(table, area_um2)


# ==============================================================================
# rule
# ==============================================================================
def exclusions(item: Candidate) -> list[str]:
    """The bounds that a candidate misses; empty when it is eligible."""
    found = []
    if not item.uniformity_low <= item.uniformity <= item.uniformity_high:
        found.append(f"uniformity {item.uniformity:.4f} outside {item.uniformity_low:.4f} to {item.uniformity_high:.4f}")
    if abs(item.uniqueness - 0.5) > item.uniqueness_3s:
        found.append(f"uniqueness {item.uniqueness:.4f} beyond 0.5 +- {item.uniqueness_3s:.4f}")
    worst = max(item.bias, key=lambda corner: (item.bias[corner], corner))
    if item.bias[worst] > BIAS_LIMIT:
        found.append(f"bias {item.bias[worst]:.3f} of sigma at {worst}, over {BIAS_LIMIT}")
    return found


def choose(items: list[Candidate]) -> tuple[Candidate, str]:
    """The chosen candidate and the reason, by the rule of the module."""
    if not items:
        raise CandidateError("no candidate to choose from")
    names = [item.cell for item in items]
    if len(set(names)) != len(names):
        raise CandidateError(f"a candidate is given twice: {', '.join(sorted(names))}")
    counts = {(item.samples, item.reference) for item in items}
    if len(counts) != 1:
        raise CandidateError(f"the candidates were run at different sample counts: {sorted(counts)}")
    eligible = [item for item in items if not exclusions(item)]
    if not eligible:
        raise CandidateError("no candidate meets uniformity, uniqueness and the bias bound")
    lowest = min(item.one_worst for item in eligible)
    tied = [item for item in eligible if item.one_worst - lowest <= TIE]
    chosen = min(tied, key=lambda item: (item.energy_fj, item.cell))
    reason = (f"{chosen.cell} has the lowest worst-condition flip rate with noise for one evaluation among the "
              f"cells that meet uniformity, uniqueness and the bias bound, {100 * chosen.one_worst:.2f} % at "
              f"{chosen.one_at}")
    if len(tied) > 1:
        others = ", ".join(item.cell for item in tied if item is not chosen)
        reason += f"; it ties with {others} within {100 * TIE:.2f} % and takes less energy ({chosen.energy_fj:.2f} fJ)"
    return chosen, reason


# ==============================================================================
# report
# ==============================================================================
def report(items: list[Candidate], chosen: Candidate, reason: str, run: str) -> list[str]:
    def row(label: str, values: list[str]) -> str:
        return f"{label:<34}" + "".join(f"{value:>18}" for value in values)

    def percent(value: float) -> str:
        return f"{100 * value:.2f}"

    lines = [f"# Generated by python -m ovoid_seed.study.candidates from the figures of {run}.",
             f"# Monte Carlo study of each cell on its extracted netlist with the same seeds: {items[0].samples} "
             f"samples over the grid, {items[0].reference} at tt_025C_1v80; flip rates are expected fractions of "
             "the bits against the reference word, in %.",
             "",
             "## Candidates",
             row("figure", [item.cell for item in items])]
    lines += [
        row("area um2", [f"{item.area_um2:.2f}" for item in items]),
        row("uniformity", [f"{item.uniformity:.4f}" for item in items]),
        row("uniqueness", [f"{item.uniqueness:.4f}" for item in items]),
        row("sigma_n / sigma at tt_025C_1v80", [f"{item.ratio_ref:.3f}" for item in items]),
        row("sigma_n / sigma, greatest", [f"{item.ratio_worst:.3f}" for item in items]),
        row("  at", [item.ratio_at for item in items]),
        row("flip without noise, worst", [percent(item.quiet_worst) for item in items]),
        row("  at", [item.quiet_at for item in items]),
        row("flip without noise, mean", [percent(item.quiet_mean) for item in items]),
        row("flip one evaluation, worst", [percent(item.one_worst) for item in items]),
        row("  at", [item.one_at for item in items]),
        row("flip one evaluation, mean", [percent(item.one_mean) for item in items]),
        row(f"flip delivered N={items[0].count}, worst", [percent(item.word_worst) for item in items]),
        row("  at", [item.word_at for item in items]),
        row(f"flip delivered N={items[0].count}, mean", [percent(item.word_mean) for item in items]),
        row("least N meeting both targets", [str(item.least) if item.least else "none" for item in items]),
        row("history, samples", [f"{item.history} of {item.samples}" for item in items]),
        row("unresolved, evaluations", [f"{item.unresolved} of {item.evaluations}" for item in items]),
        row("t_res 8x8 at ss_n40C_1v60, ns", [f"{item.t_res_ns:.2f}" for item in items]),
    ]
    lines += [row(f"bias / sigma at {corner}", [f"{item.bias[corner]:.3f}" for item in items]) for corner in CORNERS]
    lines.append(row("energy at tt_025C_1v80, fJ", [f"{item.energy_fj:.2f}" for item in items]))
    lines += [row(f"EQ power at {corner}, uW", [f"{item.eq_power_uw[corner]:.3f}" for item in items])
              for corner in CORNERS]
    lines += ["", "## Choice"]
    for item in items:
        missed = exclusions(item)
        lines.append(f"{item.cell}: {'excluded, ' + '; '.join(missed) if missed else 'eligible'}")
    lines += [f"chosen: {chosen.cell}", f"# {reason}"]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("figures", type=Path, nargs="+", help="figures.json of each candidate's Monte Carlo run")
    parser.add_argument("--run", required=True, help="the run that made the figures, named in the report")
    parser.add_argument("--report", type=Path, help="write the report here as well as to the output")
    arguments = parser.parse_args(argv)
    items = []
    for path in arguments.figures:
        item = read_candidate(path, math.nan)
        if item.cell not in LEAVES:
            raise CandidateError(f"candidate {item.cell} is not a leaf that the package draws")
        leaf = LEAVES[item.cell]
        items.append(replace(item, area_um2=leaf.width * leaf.height()))
    chosen, reason = choose(items)
    lines = report(items, chosen, reason, arguments.run)
    if BIT_CELL.value != chosen.cell:
        lines.append(f"# the rule table names {BIT_CELL.value} as the bit cell, not the chosen {chosen.cell}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.report:
        arguments.report.write_text(text)
    return 0 if BIT_CELL.value == chosen.cell else 1


if __name__ == "__main__":
    sys.exit(main())

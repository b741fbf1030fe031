# ==============================================================================
# test_rules.py : rule table
# ==============================================================================
import re

import pytest

from ovoid_seed.pdk.rules import BIT_PITCH, BIT_SIZES, MET1_TRACK, MET2_TRACK, MIN_WIDTH, ROW_PITCH, RULES, rule


def test_every_rule_carries_a_kit_rule_name():
    for name, entry in RULES.items():
        assert re.fullmatch(r"[a-z0-9]+\.[0-9]+[a-z]?", name), name
        assert entry.value > 0 and entry.about


@pytest.mark.parametrize("name, value", [("licon.1", 0.17), ("poly.2", 0.21), ("difftap.9", 0.34), ("m1.6", 0.083)])
def test_rule_values(name, value):
    assert rule(name) == value


def test_unknown_rule_fails():
    with pytest.raises(KeyError, match="not in the rule table"):
        rule("licon.99")


def test_pitches_lie_on_the_hd_routing_grid():
    assert abs(BIT_PITCH.value / MET2_TRACK - round(BIT_PITCH.value / MET2_TRACK)) < 1e-9
    assert abs(ROW_PITCH.value / MET1_TRACK - round(ROW_PITCH.value / MET1_TRACK)) < 1e-9
    assert BIT_PITCH.value * ROW_PITCH.value <= 30.0


def test_least_width_is_difftap_2():
    assert MIN_WIDTH.value == rule("difftap.2") == 0.42


def test_every_bit_cell_size_is_legal_and_reasoned():
    for group, (nfet, pfet, length, reason) in BIT_SIZES.items():
        for width in (nfet, pfet):
            assert width is None or width >= MIN_WIDTH.value, group
        assert length >= rule("poly.1a") and reason


def test_eval_width_is_the_benches_width():
    from pathlib import Path

    from ovoid_seed.pdk.rules import EVAL_WIDTH_NS
    for bench in ("puf_eval.inc", "two_start.inc", "puf_offset.sp"):
        text = (Path(__file__).parents[1] / "benches" / bench).read_text()
        assert f".param t_eq    = {EVAL_WIDTH_NS.value:g}n" in text, bench

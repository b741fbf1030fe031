# ==============================================================================
# test_characterise.py : characteriser, Liberty and Verilog writers
# ==============================================================================
import math
from pathlib import Path

import pytest

from ovoid_seed.characterise import register as reg
from ovoid_seed.characterise.bench import RAMP, ClockedCell, Waveform
from ovoid_seed.characterise.kit_liberty import LibertyReadError, cell_text, interpolate, parse
from ovoid_seed.study.ngspice import SimulationError, corner
from ovoid_seed.views.liberty import LibertyError, library
from ovoid_seed.views.verilog import VerilogError, specify, with_specify

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
TT = corner("tt_025C_1v80")


def rc_cell():
    return ClockedCell("rc_register", CASES / "rc_register.spice", "CLK", ("D",), {"Q": "D"})


# ------------------------------------------------------------------ hand calculations
def ramp_response(t, ramp, tau):
    """Output of an RC driven by a 0-to-1 ramp of length ramp."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - (tau / ramp) * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)


def crossing(level, ramp, tau):
    low, high = 0.0, 20 * tau + ramp
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp, tau) < level else (low, middle)
    return low


def test_rc_delay_and_transition_against_their_formula(tmp_path):
    slew, load = 0.01, 0.005                     # ns, pF
    tau = 10e3 * load * 1e-12 * 1e9              # ns
    ramp = slew * RAMP
    benches = reg.Benches(rc_cell(), TT, tmp_path)
    rise_delay, _, rise_transition, fall_transition = benches.clock_to_output(slew, load)
    assert rise_delay == pytest.approx(crossing(0.5, ramp, tau) - ramp / 2, rel=0.02)
    expected = crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)
    assert rise_transition == pytest.approx(expected, rel=0.02)
    assert fall_transition == pytest.approx(expected, rel=0.02)
    assert rise_delay == pytest.approx(math.log(2) * tau, rel=0.15)


def test_capacitance_is_charge_over_swing(tmp_path):
    benches = reg.Benches(rc_cell(), TT, tmp_path)
    measured = benches.capacitance("D")
    assert measured["rise"] == pytest.approx(0.002, rel=0.01)
    assert measured["fall"] == pytest.approx(0.002, rel=0.01)


def test_setup_holds_on_its_own_edge_and_fails_just_short(tmp_path):
    """A second simulation at each found setup: the register captures there and not 50 ps short of it."""
    cell = ClockedCell("ovoid_dff_tg", ROOT / "build" / "extracted" / "ovoid_dff_tg.spice", "CLK", ("D",), {"Q": "D"})
    if not cell.netlist.is_file():
        pytest.fail("run signoff extract for ovoid_dff_tg before this test (make views does)")
    benches = reg.Benches(cell, TT, tmp_path)
    for new in (1, 0):
        setup = benches.setup_time(new)
        final, _ = benches._capture(1 - new, new, 6.0 - (setup + 0.01), [(1.0, 2.0), (6.0, None)], "check")
        assert abs(final - new * TT.vdd) < 0.1 * TT.vdd, f"D {'rising' if new else 'falling'} is not captured at its setup"
        final, delay = benches._capture(1 - new, new, 6.0 - (setup - 0.05), [(1.0, 2.0), (6.0, None)], "check")
        reference = benches._reference_delay(new)
        missed = abs(final - new * TT.vdd) >= 0.1 * TT.vdd or delay is None or delay > 1.1 * reference
        assert missed, f"D {'rising' if new else 'falling'} is still captured 50 ps short of its setup"


# ------------------------------------------------------------------ searches and picks
def test_bisection_finds_a_known_threshold():
    assert reg.bisect(lambda x: x >= 0.3, 0.0, 1.0, steps=16) == pytest.approx(0.3, abs=2e-5)


def test_bisection_that_cannot_decide_fails():
    with pytest.raises(reg.CharacterisationError, match="passes already"):
        reg.bisect(lambda x: True, 0.0, 1.0)
    with pytest.raises(reg.CharacterisationError, match="fails still"):
        reg.bisect(lambda x: False, 0.0, 1.0)


def test_worst_leakage_in_both_orders():
    states = {(0, 0, 0): 3.0, (1, 1, 1): 7.0, (0, 1, 1): 5.0}
    assert reg.worst_leakage(states) == ((1, 1, 1), 7.0)
    assert reg.worst_leakage(dict(reversed(list(states.items())))) == ((1, 1, 1), 7.0)
    with pytest.raises(reg.CharacterisationError):
        reg.worst_leakage({})


def test_overlapping_edges_are_refused():
    with pytest.raises(ValueError, match="overlaps"):
        Waveform(0.0).ramp(1.0, 1.8, 0.5).ramp(1.1, 0.0, 0.5)


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        ClockedCell("nokit_cell", tmp_path / "none.spice", "CLK", ("D",), {"Q": "D"}).ports()
    with pytest.raises(SimulationError, match="no subcircuit nokit_cell"):
        ClockedCell("nokit_cell", CASES / "rc_register.spice", "CLK", ("D",), {"Q": "D"}).ports()


# ------------------------------------------------------------------ Liberty and Verilog
def register_figures():
    figures = reg.Register(TT, reg.Grid(slews=(0.1, 0.5), loads=(0.005, 0.02)))
    figures.rise_delay = [[0.30, 0.40], [0.35, 0.45]]
    figures.fall_delay = [[0.20, 0.30], [0.25, 0.35]]
    figures.rise_transition = [[0.10, 0.20], [0.12, 0.22]]
    figures.fall_transition = [[0.08, 0.18], [0.10, 0.20]]
    figures.setup = {"rise": -0.02, "fall": 0.11}
    figures.hold = {"rise": 0.06, "fall": -0.04}
    figures.pulse = {"high": 0.12, "low": 0.19}
    figures.capacitance = {"CLK": {"rise": 0.0027, "fall": 0.0028}, "D": {"rise": 0.0065, "fall": 0.0066}}
    figures.leakage = {(0, 0, 0): 0.014, (1, 1, 1): 0.011}
    figures.floor_limited = [(1, 1, 1)]
    figures.clock_energy = {"rise": 0.023, "fall": 0.033}
    figures.data_energy = {"!CLK": {"rise": 0.005, "fall": 0.025}, "CLK": {"rise": -0.001, "fall": 0.001}}
    return figures


def test_liberty_and_specify_carry_the_figures():
    text = library("ovoid_cells__tt_025C_1v80", TT, [("ovoid_dff_tg", 56.5, register_figures())])
    assert "floor-limited" in text and 'when : "CLK&D&Q";' in text
    block = specify(text, "ovoid_dff_tg")
    assert "(posedge CLK => (Q +: D)) = (0.4500, 0.3500);" in block
    assert "$setuphold(posedge CLK, D, 0.1100, 0.0600);" in block
    assert "$width(posedge CLK, 0.1200);" in block and "$width(negedge CLK, 0.1900);" in block
    model = (ROOT / "cells" / "ovoid_dff_tg.v").read_text()
    assert with_specify(model, text, "ovoid_dff_tg", "tt_025C_1v80").count("specify") == 2


def test_table_with_a_missing_entry_fails():
    figures = register_figures()
    figures.rise_delay[1] = [0.35]
    with pytest.raises(LibertyError, match="does not fit"):
        library("nokit_lib", TT, [("ovoid_dff_tg", 56.5, figures)])
    with pytest.raises(LibertyError, match="no cell"):
        library("nokit_lib", TT, [])


def test_specify_of_a_liberty_without_its_figures_fails():
    text = library("ovoid_cells__tt_025C_1v80", TT, [("ovoid_dff_tg", 56.5, register_figures())])
    with pytest.raises(VerilogError, match="no cell nokit_dff"):
        specify(text, "nokit_dff")
    with pytest.raises(VerilogError, match="no hold_rising"):
        specify(text.replace("hold_rising", "hold_falling"), "ovoid_dff_tg")
    with pytest.raises(VerilogError, match="not a number"):
        specify(text.replace('values ("0.110000")', 'values ("x")'), "ovoid_dff_tg")


# ------------------------------------------------------------------ kit Liberty reader
KIT_TEXT = '''library (nokit) {
  cell ("nokit_dff") {
    area : 20.0;
    pin ("Q") {
      timing () {
        timing_type : "rising_edge";
        cell_rise ("t") {
          index_1("0.0, 1.0");
          index_2("0.0, 2.0");
          values("1.0, 3.0", \\
                 "2.0, 4.0");
        }
      }
    }
  }
}
'''


def test_kit_table_interpolation_by_hand():
    cell = parse(cell_text(KIT_TEXT, "nokit_dff"))
    table = cell.one("pin", name="Q").one("timing").one("cell_rise")
    assert interpolate(table, 0.5, 1.0) == pytest.approx(2.5)      # mean of the four corners
    assert interpolate(table, 1.0, 0.0) == pytest.approx(2.0)
    assert float(cell.attributes["area"]) == 20.0


def test_garbled_kit_liberty_fails():
    with pytest.raises(LibertyReadError, match="no cell"):
        cell_text(KIT_TEXT, "nokit_other")
    with pytest.raises(LibertyReadError):
        parse('cell ("x") { area : 1.0; pin ("Q") { ')

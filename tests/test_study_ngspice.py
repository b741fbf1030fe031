# ==============================================================================
# test_study_ngspice.py : ngspice runner, corners, measures, equaliser sweep
# ==============================================================================
import pytest

from ovoid_seed.study import equaliser
from ovoid_seed.study.ngspice import SimulationError, corner, measure, run


@pytest.mark.parametrize("name, process, temp, vdd", [
    ("tt_025C_1v80", "tt", 25.0, 1.80), ("ss_n40C_1v60", "ss", -40.0, 1.60), ("ff_100C_1v95", "ff", 100.0, 1.95)])
def test_corner_names(name, process, temp, vdd):
    where = corner(name)
    assert (where.process, where.temp, where.vdd) == (process, temp, vdd)


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "tt_25C_1.80", "tt_025_1v80", ""])
def test_garbled_corner_fails(name):
    with pytest.raises(ValueError, match="PROCESS_TEMPC_VvMV"):
        corner(name)


def test_measure_reads_one_value():
    assert measure("x\nresidual_mv          =  -1.250000e+01\n", "residual_mv") == -12.5


@pytest.mark.parametrize("text, message", [
    ("nothing here\n", "no value"),
    ("residual_mv = failed\n", "not a number"),
    ("residual_mv = 1\nresidual_mv = 2\n", "2 times"),
])
def test_missing_or_garbled_measure_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        measure(text, "residual_mv")


def test_deck_sizes_only_the_equaliser_nfet():
    text = equaliser.deck(equaliser.SCHEMATIC.read_text(), corner("ss_n40C_1v60"), 1.26, 1, 2.0)
    assert "XEN   Q   EQ  QB VGND sky130_fd_pr__nfet_01v8     w=1.26" in text
    devices = [line for line in text.splitlines() if line.startswith("X") and "w=1.26" in line]
    assert len(devices) == 1 and ".temp -40.0" in text


def test_deck_without_equaliser_fails():
    with pytest.raises(ValueError, match="no single equaliser"):
        equaliser.deck("* empty\n", corner("tt_025C_1v80"), 0.84, 1, 2.0)


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        measure(run("* broken\n.tran 1n\nV1 a 0\n.end\n", tmp_path / "broken"), "x")


def test_residual_against_a_second_measurement(tmp_path):
    """The residual figure is checked against v(Q) and v(QB) measured apart, from both starts."""
    where = corner("ss_n40C_1v60")
    base = equaliser.deck(equaliser.SCHEMATIC.read_text(), where, 0.42, 1, 2.0)
    extra = ".meas tran vq find v(x1.q) at=2.55n\n.meas tran vqb find v(x1.qb) at=2.55n\n.end\n"
    text = run(base.replace(".end\n", extra), tmp_path / "q1")
    difference = 1000 * (measure(text, "vq") - measure(text, "vqb"))
    assert measure(text, "residual_mv") == pytest.approx(difference, rel=0.01)
    assert difference > 0.1, "Q was held high, so Q stays above QB while the loop still remembers it"
    other = equaliser.residual(where, 0.42, 0, 2.0, tmp_path / "q0")
    assert other == pytest.approx(-difference, rel=0.01)

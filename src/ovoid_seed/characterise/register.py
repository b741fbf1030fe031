# ==============================================================================
# register.py : measurements of an edge-triggered register
# ==============================================================================
"""Clock-to-output tables, constraints, pin capacitance, leakage and energy.

Each measurement is one transient (or one per bisection step) in its own run
folder. Times are in ns, capacitance in pF, energy in pJ and leakage in nW.
A setup or hold is the least time at which the new value is captured and the
clock-to-output delay grows by at most 10 %; a pulse width is the least width
at which the value is captured.
"""

from __future__ import annotations

import itertools
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ovoid_seed.characterise.bench import DELAY_AT, SLEW_HIGH, SLEW_LOW, ClockedCell, Waveform, deck
from ovoid_seed.study.ngspice import Corner, SimulationError, measure, run

DEGRADE      = 0.10     # clock-to-output push-out that marks a setup or hold
BISECTION    = 12       # steps of every constraint search
GMIN_CHECK   = 10.0     # a leakage is floor-limited if gmin / 10 moves it by 5 % or more
FLOOR_SHARE  = 0.05
CONSTRAINT_SLEW = 0.1   # ns, slew of both pins in the setup and hold searches
PULSE_SLEW   = 0.01     # ns, clock slew of the pulse-width searches
DATA_SLEW    = 0.1      # ns, slew of the data input in the delay tables


class CharacterisationError(RuntimeError):
    """A measurement that cannot be formed."""


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...] = (0.01, 0.1, 0.5, 1.5)
    loads: tuple[float, ...] = (0.0005, 0.005, 0.02, 0.06)


@dataclass
class Register:
    """Every figure of one register at one corner."""
    corner:            Corner
    grid:              Grid
    rise_delay:        list[list[float]] = field(default_factory=list)
    fall_delay:        list[list[float]] = field(default_factory=list)
    rise_transition:   list[list[float]] = field(default_factory=list)
    fall_transition:   list[list[float]] = field(default_factory=list)
    setup:             dict[str, float] = field(default_factory=dict)   # "rise" and "fall" of D
    hold:              dict[str, float] = field(default_factory=dict)
    pulse:             dict[str, float] = field(default_factory=dict)   # "high" and "low"
    capacitance:       dict[str, dict[str, float]] = field(default_factory=dict)
    leakage:           dict[tuple[int, int, int], float] = field(default_factory=dict)   # (CLK, D, Q): nW
    floor_limited:     list[tuple[int, int, int]] = field(default_factory=list)
    clock_energy:      dict[str, float] = field(default_factory=dict)   # "rise", "fall": pJ
    data_energy:       dict[str, dict[str, float]] = field(default_factory=dict)   # "!CLK"/"CLK" -> rise, fall


# ==============================================================================
# searches
# ==============================================================================
def bisect(passes: Callable[[float], bool], low: float, high: float, steps: int = BISECTION) -> float:
    """The least value in [low, high] for which passes holds, to (high - low) / 2**steps.

    passes must fail at low and hold at high; otherwise the search cannot decide.
    """
    if passes(low):
        raise CharacterisationError(f"the search passes already at its low end {low:g}")
    if not passes(high):
        raise CharacterisationError(f"the search fails still at its high end {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if passes(middle) else (middle, high)
    return high


def worst_leakage(states: dict[tuple[int, int, int], float]) -> tuple[tuple[int, int, int], float]:
    """The state that leaks most."""
    if not states:
        raise CharacterisationError("no leakage state was measured")
    state = max(states, key=lambda key: states[key])
    return state, states[state]


# ==============================================================================
# benches
# ==============================================================================
class Benches:
    """Benches of one clocked cell at one corner, one run folder each."""

    def __init__(self, cell: ClockedCell, where: Corner, out: Path) -> None:
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise CharacterisationError(f"{cell.name}: this register bench takes one data input and one output")
        self.cell, self.where, self.out = cell, where, out
        self.data = cell.inputs[0]
        self.output = next(iter(cell.outputs))
        self.vdd = where.vdd
        self.count = itertools.count()

    def run(self, drives, load_pf, stop_ns, measures, gmin=1e-15, label="run", analysis=None) -> str:
        analysis = analysis or f".tran 5p {stop_ns:.4f}n"
        text = deck(self.cell, self.where, drives, load_pf, analysis, measures, gmin)
        return run(text, self.out / f"{label}_{next(self.count)}")

    # ---------------------------------------------------------------- clock-to-output
    def clock_to_output(self, slew: float, load: float) -> tuple[float, float, float, float]:
        """Rise delay, fall delay, rise and fall transition of the output, in ns."""
        unit = 2.0 + 2 * slew / (SLEW_HIGH - SLEW_LOW)
        clock = Waveform(0.0)
        for k in (1, 4, 7):
            clock.ramp(k * unit, self.vdd, slew).ramp((k + 1) * unit, 0.0, slew)
        data = Waveform(0.0).ramp(2.5 * unit, self.vdd, DATA_SLEW).ramp(5.5 * unit, 0.0, DATA_SLEW)
        half, low, high = DELAY_AT * self.vdd, SLEW_LOW * self.vdd, SLEW_HIGH * self.vdd
        c, q = self.cell.clock.lower(), self.output.lower()
        rise_from, fall_from = 3.5 * unit, 6.5 * unit
        measures = [
            f".meas tran rise_delay trig v({c}) val={half} td={rise_from}n rise=1 targ v({q}) val={half} td={rise_from}n rise=1",
            f".meas tran fall_delay trig v({c}) val={half} td={fall_from}n rise=1 targ v({q}) val={half} td={fall_from}n fall=1",
            f".meas tran rise_tran trig v({q}) val={low} td={rise_from}n rise=1 targ v({q}) val={high} td={rise_from}n rise=1",
            f".meas tran fall_tran trig v({q}) val={high} td={fall_from}n fall=1 targ v({q}) val={low} td={fall_from}n fall=1",
        ]
        text = self.run({self.cell.clock: clock, self.data: data}, load, 8.5 * unit, measures, label="delay")
        return tuple(measure(text, name) * 1e9 for name in ("rise_delay", "fall_delay", "rise_tran", "fall_tran"))

    # ---------------------------------------------------------------- constraints
    def _capture(self, before: int, new: int, data_at: float | None, clock_edges: list[tuple[float, float]],
                 label: str, after: float | None = None, clock_slew: float = CONSTRAINT_SLEW) -> tuple[float, float | None]:
        """Final output and the delay from the last rising clock edge, for one sequence.

        The data starts at before, moves to new at data_at and, for a hold
        search, back at after. clock_edges are (rise, fall) pairs in ns.
        """
        slew = CONSTRAINT_SLEW
        clock = Waveform(0.0)
        for rise, fall in clock_edges:
            clock.ramp(rise, self.vdd, clock_slew)
            if fall is not None:
                clock.ramp(fall, 0.0, clock_slew)
        data = Waveform(before * self.vdd)
        if data_at is not None:
            data.ramp(data_at, new * self.vdd, slew)
        if after is not None:
            data.ramp(after, before * self.vdd, slew)
        last_rise = clock_edges[-1][0]
        stop = last_rise + 4.0
        q, c, half = self.output.lower(), self.cell.clock.lower(), DELAY_AT * self.vdd
        edge = "rise" if new else "fall"
        measures = [f".meas tran final find v({q}) at={stop - 0.01}n",
                    f".meas tran delay trig v({c}) val={half} td={last_rise - 0.5}n rise=1 "
                    f"targ v({q}) val={half} td={last_rise - 0.5}n {edge}=1"]
        text = self.run({self.cell.clock: clock, self.data: data}, 0.005, stop, measures, label=label)
        final = measure(text, "final")
        try:
            delay = measure(text, "delay") * 1e9
        except SimulationError:
            delay = None                                   # the output never crossed
        return final, delay

    def _reference_delay(self, new: int) -> float:
        final, delay = self._capture(1 - new, new, 3.0, [(1.0, 2.0), (6.0, None)], "reference")
        if delay is None or abs(final - new * self.vdd) > 0.1 * self.vdd:
            raise CharacterisationError(f"{self.cell.name} does not capture {new} with ample setup")
        return delay

    def setup_time(self, new: int) -> float:
        reference = self._reference_delay(new)
        edge = 6.0

        def passes(setup: float) -> bool:
            final, delay = self._capture(1 - new, new, edge - setup, [(1.0, 2.0), (edge, None)], "setup")
            return abs(final - new * self.vdd) < 0.1 * self.vdd and delay is not None and delay <= (1 + DEGRADE) * reference

        return bisect(passes, -1.0, 2.5)

    def hold_time(self, new: int) -> float:
        """Hold of a data edge to new after the edge that captures the other value."""
        old = 1 - new
        reference = self._reference_delay(old)
        edge = 6.0

        def passes(hold: float) -> bool:
            final, delay = self._capture(new, old, 3.0, [(1.0, 2.0), (edge, None)], "hold", after=edge + hold)
            return abs(final - old * self.vdd) < 0.1 * self.vdd and delay is not None and delay <= (1 + DEGRADE) * reference

        return bisect(passes, -1.5, 2.0)

    def pulse_width(self, level: str) -> float:
        """Least high or low clock pulse, between 50 % points, that still loads a new
        value, the greater of loading a 1 and loading a 0."""
        def search(new: int) -> float:
            def passes(width: float) -> bool:
                if level == "high":
                    edges = [(1.0, 2.0), (5.0, 5.0 + width)]
                    final, _ = self._capture(1 - new, new, 3.0, edges, "pulse", clock_slew=PULSE_SLEW)
                else:
                    edges = [(1.0, 5.0 - width), (5.0, None)]
                    final, _ = self._capture(1 - new, new, 2.5, edges, "pulse", clock_slew=PULSE_SLEW)
                return abs(final - new * self.vdd) < 0.1 * self.vdd

            return bisect(passes, 0.02, 2.0)

        return max(search(1), search(0))

    # ---------------------------------------------------------------- capacitance, leakage, energy
    def capacitance(self, pin: str) -> dict[str, float]:
        """Charge over swing from the pin's driver, rise and fall, in pF."""
        drive = Waveform(0.0).ramp(2.0, self.vdd, CONSTRAINT_SLEW).ramp(5.0, 0.0, CONSTRAINT_SLEW)
        others = {other: 0.0 for other in (self.cell.clock, self.data) if other != pin}
        measures = [f".meas tran charge_rise integ i(vin_{pin.lower()}) from=1.5n to=3.5n",
                    f".meas tran charge_fall integ i(vin_{pin.lower()}) from=4.5n to=6.5n"]
        text = self.run({pin: drive, **others}, 0.005, 7.0, measures, label=f"cap_{pin.lower()}")
        rise = -measure(text, "charge_rise") / self.vdd * 1e12
        fall = measure(text, "charge_fall") / self.vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise CharacterisationError(f"{pin}: charge over swing is not positive ({rise:g}, {fall:g} pF)")
        return {"rise": rise, "fall": fall}

    def _state_sequence(self, clock_level: int, data_level: int, stored: int) -> tuple[Waveform, Waveform]:
        """Inputs that leave the register storing stored, then hold CLK and D."""
        clock = Waveform(0.0).ramp(2.0, self.vdd, 0.1)
        data = Waveform(stored * self.vdd)
        if clock_level == 0:
            clock.ramp(4.0, 0.0, 0.1)
        if data_level != stored:
            data.ramp(6.0, data_level * self.vdd, 0.1)
        return clock, data

    def _supply_current(self, text: str, name: str) -> float:
        return -sum(measure(text, f"{name}_{pin.lower()}") for pin, level in self.cell.supplies.items() if level == "vdd")

    def leakage_state(self, state: tuple[int, int, int], gmin: float) -> float:
        """Leakage power in nW with CLK, D and the stored value as state.

        Nodes between stacked devices settle on leakage currents over ms, so the
        state is held for 20 ms and the supply current is averaged over its last 2 ms.
        """
        clock, data = self._state_sequence(*state)
        measures = [f".meas tran leak_{pin.lower()} avg i(v{pin.lower()}) from=18m to=20m"
                    for pin, level in self.cell.supplies.items() if level == "vdd"]
        text = self.run({self.cell.clock: clock, self.data: data}, 0.005, 0.0, measures, gmin, label="leak",
                        analysis=".tran 10p 20m 0 0.5m")
        return self._supply_current(text, "leak") * self.vdd * 1e9

    def energies(self, leak_nw: float) -> tuple[dict[str, float], dict[str, dict[str, float]]]:
        """Supply energy of clock edges with the output steady, and of data edges
        with the clock low and high, less leakage, in pJ."""
        supplies = [pin for pin, level in self.cell.supplies.items() if level == "vdd"]

        def window(text_name: str, start: float, stop: float) -> list[str]:
            return [f".meas tran {text_name}_{pin.lower()} integ i(v{pin.lower()}) from={start}n to={stop}n" for pin in supplies]

        def energy(text: str, name: str, span: float) -> float:
            charge = -sum(measure(text, f"{name}_{pin.lower()}") for pin in supplies)
            return charge * self.vdd * 1e12 - leak_nw * 1e-9 * span * 1e-9 * 1e12

        # clock edges with D equal to the stored value
        clock = Waveform(0.0)
        for rise in (2.0, 8.0):
            clock.ramp(rise, self.vdd, 0.1).ramp(rise + 3.0, 0.0, 0.1)
        text = self.run({self.cell.clock: clock, self.data: 0.0}, 0.005, 14.0,
                        window("clock_rise", 7.5, 10.5) + window("clock_fall", 10.5, 13.5), label="energy_clock")
        clock_energy = {"rise": energy(text, "clock_rise", 3.0), "fall": energy(text, "clock_fall", 3.0)}

        data_energy = {}
        for condition, clock_level in (("!CLK", 0), ("CLK", 1)):
            clock = Waveform(0.0).ramp(2.0, self.vdd, 0.1)
            if clock_level == 0:
                clock.ramp(4.0, 0.0, 0.1)
            data = Waveform(0.0).ramp(7.0, self.vdd, 0.1).ramp(11.0, 0.0, 0.1)
            text = self.run({self.cell.clock: clock, self.data: data}, 0.005, 15.0,
                            window("data_rise", 6.5, 10.0) + window("data_fall", 10.5, 14.0), label="energy_data")
            data_energy[condition] = {"rise": energy(text, "data_rise", 3.5), "fall": energy(text, "data_fall", 3.5)}
        return clock_energy, data_energy


# ==============================================================================
# whole register
# ==============================================================================
STATES = [(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]


def characterise(cell: ClockedCell, where: Corner, out: Path, grid: Grid = Grid(), workers: int = 1) -> Register:
    """Every figure of a register at one corner, its runs spread over workers."""
    result = Register(where, grid)
    benches = Benches(cell, where, out)
    points = [(slew, load) for slew in grid.slews for load in grid.loads]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        delays = pool.map(lambda point: benches.clock_to_output(*point), points)
        constraints = {
            ("setup", "rise"): pool.submit(benches.setup_time, 1), ("setup", "fall"): pool.submit(benches.setup_time, 0),
            ("hold", "rise"): pool.submit(benches.hold_time, 1), ("hold", "fall"): pool.submit(benches.hold_time, 0),
            ("pulse", "high"): pool.submit(benches.pulse_width, "high"), ("pulse", "low"): pool.submit(benches.pulse_width, "low"),
        }
        capacitance = {pin: pool.submit(benches.capacitance, pin) for pin in (cell.clock, benches.data)}
        leakage = {(state, gmin): pool.submit(benches.leakage_state, state, gmin)
                   for state in STATES for gmin in (1e-15, 1e-15 / GMIN_CHECK)}
        table = dict(zip(points, delays))
        for (kind, edge), future in constraints.items():
            getattr(result, kind)[edge] = future.result()
        result.capacitance = {pin: future.result() for pin, future in capacitance.items()}
        for state in STATES:
            nominal, lower = leakage[(state, 1e-15)].result(), leakage[(state, 1e-15 / GMIN_CHECK)].result()
            result.leakage[state] = nominal
            if abs(nominal - lower) >= FLOOR_SHARE * abs(nominal):
                result.floor_limited.append(state)
    for slew in grid.slews:
        rows = [table[(slew, load)] for load in grid.loads]
        result.rise_delay.append([row[0] for row in rows])
        result.fall_delay.append([row[1] for row in rows])
        result.rise_transition.append([row[2] for row in rows])
        result.fall_transition.append([row[3] for row in rows])
    average = sum(result.leakage.values()) / len(result.leakage)
    result.clock_energy, result.data_energy = benches.energies(average)
    return result

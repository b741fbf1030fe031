# ==============================================================================
# standby.py : stack factor, register leakage and retention voltage
# ==============================================================================
"""Standby study of the read register, beside sky130_fd_sc_hd__dfxtp_1.

The study reads the netlists that `signoff extract` writes and runs, at
each corner of the configuration and at ff_n40C_1v95, one thread a run:

- the stack bench (benches/stack.sp): the off-current of one footer nfet
  and of two in series at gmin 1e-15, 1e-18 and 1e-19, with each device's
  channel current, and runs of the kit's nfet_01v8 at the footer's width
  and half of it, whose subthreshold slope, DIBL and body coefficients
  give a hand calculation of the stack factor X;
- the states of the leakage bench (benches/leakage.sp), each register
  storing 0 and 1 with CLK and D at VGND, at a range of register supplies
  VL, with the pfet wells on VPWR and on VL, at gmin 1e-16 and 1e-17. Each
  state's supply power is split into channel, junction and GIDL parts from
  the devices' own currents: with every input at VGND the supplies deliver
  exactly the power that the devices take, so the parts are the sums of
  the devices' |Vds Id|, junction and GIDL terms and must add up to the
  supplies' figure;
- the DRV bench (benches/drv.sp) over mismatch samples, sample k drawn by
  setseed k and mc_source at every corner. ngspice draws the mismatch again
  at every reset, so setseed k comes before each.

A leakage figure whose tenfold lower gmin moves it by 5 % or more is
reported as floor-limited, never as a number.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ovoid_seed.characterise.compare import kit_liberty
from ovoid_seed.characterise.kit_liberty import cell_text, parse
from ovoid_seed.pdk.rules import SAL_DROP
from ovoid_seed.study.evaluation import BENCHES, StudyError, corners_of
from ovoid_seed.study.keys import PENDING, Judged, judge, judged, read_pending
from ovoid_seed.study.ngspice import Corner, SimulationError, corner, cores, fet_models, run

# ------------------------------------------------------------------ study settings
LIMITS       = Path("signoff/ovoid_cells.limits.toml")
EXTRACTED    = Path("build/extracted")
EXTRA_CORNER = "ff_n40C_1v95"   # where GIDL carries the register's leakage
GMIN         = 1e-15            # signoff's, and the stack factor's first figure
GMIN_LEAK    = 1e-16            # the leakage sweep, whose stacked register leaks tens of fW at low VL
GMIN_DEEP    = 1e-18            # the stack factor, whose pair leaks a few fA
FLOOR_SHARE  = 0.05             # a tenfold lower gmin moving a figure this much marks it floor-limited
PARTS_SHARE  = 0.01             # the parts must add up to the supplies' figure within this share
PARTS_FLOOR  = 2e-15            # W, and this much: the operating point leaves about 1 fW unsettled
HELD         = 0.9              # a stored 1 is held above HELD x VL, a 0 below (1 - HELD) x VL
VL_STEP      = 0.1              # V, the leakage sweep from VPWR down
VL_FLOOR     = 0.5              # V, its lowest level, under the nominal DRV at every corner
DRV_STEPS    = 16               # the DRV search steps down by VPWR / 16
DRV_ABOVE    = 0.3              # V, a sample's search starts this far above the nominal DRV
CHUNK        = 16               # mismatch samples a session
FIRST_SEED   = 1
BUDGET       = 0.5              # stacked register at the planned VL over the plain one at VPWR
BUDGET_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
MARGIN       = 0.1              # V, the planned VL over the worst DRV
STUDY        = "standby"
TOP_DEVICES  = 4                # devices a register and state in the report

# ngspice keeps a device's currents from the last Newton iteration of an operating point, so a
# device that is on, with a few uV across it, can show nA that its node does not carry (10 nA at
# 53 uV, 0.5 pW, in ovoid_dff_tg at tt_025C_1v80 and VL 1.6 V). Such a device takes its few uV
# times the pA of its node, so the channel term of a device whose gate drive exceeds ON_DRIVE of
# VL and whose Vds is under ON_VDS is left out. A short transient from the point settles the
# devices but not the stacked nodes, whose capacitive currents then reach pA, and tighter
# tolerances made the point diverge.
ON_DRIVE     = 0.5
ON_VDS       = 1e-3             # V

STACKED, PLAIN, KIT = "ovoid_dff_tg_stack", "ovoid_dff_tg", "sky130_fd_sc_hd__dfxtp_1"
# nodesets of each state: "q" at the stored value, "qb" at its inverse, 0 and 1 at VGND and VPWR
# (the clock and master nodes with CLK and D at VGND)
OWN_NODES = {"s1": "qb", "s3": "qb", "m1": 0, "m2": 1, "m3": 0, "clkb": 1, "clkp": 0}
REGISTERS = {
    "plain": (PLAIN, OWN_NODES),
    "stack": (STACKED, OWN_NODES),
    "kit":   (KIT, {"a_891_413": "q", "a_1059_315": "qb", "a_27_47": 1, "a_193_47": 0}),
}
PARAMETERS = ("id", "isub", "ibd", "ibs", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd",
              "vds", "vgs", "vbs")


class StandbyError(RuntimeError):
    """A figure of the standby study cannot be formed from what ran."""


# ==============================================================================
# netlists
# ==============================================================================
@dataclass(frozen=True)
class Device:
    name:  str       # instance in the cell, such as x3
    model: str       # sky130_fd_pr__nfet_01v8
    nodes: tuple[str, str, str, str]
    line:  str


def netlist_text(cell: str, folder: Path = EXTRACTED) -> str:
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise StandbyError(f"netlist {path} does not exist; run signoff extract for {cell} first")
    return path.read_text()


def ports(text: str, cell: str) -> list[str]:
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.+)$", text)
    if not found:
        raise StandbyError(f"the netlist has no subcircuit {cell}")
    return found.group(1).split()


def devices(text: str) -> list[Device]:
    """The kit FETs of a netlist, in its order."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and re.match(r"sky130_fd_pr__\w*fet\w*$", fields[5]):
            found.append(Device(fields[0].lower(), fields[5], tuple(f.lower() for f in fields[1:5]), line))
    if not found:
        raise StandbyError("the netlist holds no kit FET")
    return found


def probe(instance: str, device: Device, parameter: str) -> str:
    return f"@m.{instance}.{device.name}.m{device.model}[{parameter}]"


def printed(text: str) -> dict[str, float]:
    """Every 'name = number' that ngspice printed; a name printed twice or a garbled value fails."""
    values: dict[str, float] = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise StandbyError(f"ngspice printed {name} = {value!r}, which is not a number") from None
        if not math.isfinite(number):
            raise StandbyError(f"ngspice printed {name} = {value}")
        if name in values:
            raise StandbyError(f"ngspice printed {name} twice")
        values[name] = number
    return values


def blocks(text: str) -> dict[str, dict[str, float]]:
    """The printed values after each 'point LABEL' echo, by label."""
    found: dict[str, dict[str, float]] = {}
    parts = re.split(r"(?m)^point (\S+)\s*$", text)
    for label, body in zip(parts[1::2], parts[2::2]):
        if label in found:
            raise StandbyError(f"point {label} was printed twice")
        found[label] = printed(body)
    return found


def value(values: dict[str, float], name: str) -> float:
    if name not in values:
        raise StandbyError(f"ngspice printed no value for {name}")
    return values[name]


def header(where: Corner, mismatch: bool = False, discrete: bool = False) -> str:
    return (f"* standby study {where.name}\n{fet_models(where.process, mismatch, discrete)}"
            f".temp {where.temp}\n.option gmin={GMIN:g}\n.param vdd={where.vdd}\n")


def bench_part(name: str, upto: str = ".control") -> str:
    """The elements of a bench, from after its title to its control block."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise StandbyError(f"bench {path} does not exist")
    text = path.read_text().split("\n", 1)[1]
    if upto not in text:
        raise StandbyError(f"bench {path} has no {upto}")
    return text[:text.index(upto)]


# ==============================================================================
# power parts of one state
# ==============================================================================
@dataclass(frozen=True)
class Parts:
    """Power taken by the devices of one register, in W."""
    channel:  float
    junction: float
    gidl:     float
    gate:     float

    @property
    def total(self) -> float:
        return self.channel + self.junction + self.gidl + self.gate


def device_power(values: dict[str, float], supply: float) -> Parts:
    """Power of one device by mechanism, from its own currents and voltages.

    ngspice gives a pfet's voltages and currents in the nfet sense, and the
    channel current in the direction of the drain-source voltage that the
    device sees (source and drain swap when vds is negative), so the channel
    term is |vds id|, left out for a device that is on (gate drive over
    ON_DRIVE of the register's supply, Vds under ON_VDS). Junction and GIDL
    terms keep the physical drain and source, and impact ionisation flows
    from whichever is the drain.
    """
    vds, vgs, vbs = values["vds"], values["vgs"], values["vbs"]
    vbd, vgd, vgb = vbs - vds, vgs - vds, vgs - vbs
    drive = vgs if vds >= 0 else vgs - vds          # from the side that acts as source
    on = drive > ON_DRIVE * supply and abs(vds) < ON_VDS
    channel = 0.0 if on else abs(values["id"] * vds) + values["isub"] * max(vds - vbs, -vbs)
    junction = values["ibd"] * vbd + values["ibs"] * vbs
    gidl = values["igidl"] * (-vbd) + values["igisl"] * (-vbs)
    gate = (values["igs"] * vgs + values["igd"] * vgd + values["igb"] * vgb
            + values["igcs"] * vgs + values["igcd"] * vgd)
    return Parts(channel, junction, gidl, gate)


def register_power(values: dict[str, float], instance: str, cell_devices: list[Device],
                   supply: float) -> tuple[Parts, dict[str, Parts]]:
    """Sum of the device parts of one placed register, whose supply is at supply volts, and each
    device's own parts."""
    sums = [0.0, 0.0, 0.0, 0.0]
    each = {}
    for device in cell_devices:
        own = {parameter: value(values, probe(instance, device, parameter)) for parameter in PARAMETERS}
        parts = each[device.name] = device_power(own, supply)
        for k, part in enumerate((parts.channel, parts.junction, parts.gidl, parts.gate)):
            sums[k] += part
    return Parts(*sums), each


def check_parts(parts: Parts, supply: float, label: str) -> None:
    """The parts must add up to the supplies' power; their gate part must be nil."""
    if supply <= 0:
        raise StandbyError(f"{label}: the supplies deliver {supply:.4g} W, not a leakage")
    if abs(parts.total - supply) > PARTS_SHARE * supply + PARTS_FLOOR:
        raise StandbyError(f"{label}: the devices' parts add up to {parts.total:.5g} W against "
                           f"{supply:.5g} W from the supplies")
    if abs(parts.gate) > PARTS_SHARE * supply:
        raise StandbyError(f"{label}: gate tunnelling takes {parts.gate:.4g} W, which the split does not name")


def floor_limited(nominal: float, lower: float) -> bool:
    """True where the run at a tenfold lower gmin moves the figure by FLOOR_SHARE or more."""
    if nominal <= 0 or lower <= 0:
        return True
    return abs(lower - nominal) >= FLOOR_SHARE * nominal


# ==============================================================================
# stack factor
# ==============================================================================
@dataclass
class Stack:
    corner:        Corner
    supply:        dict[float, tuple[float, float]]   # gmin: (single, pair) in A
    channel:       tuple[float, float]                 # at GMIN_DEEP: single, the pair's upper device
    middle_v:      float                               # the pair's middle node at GMIN_DEEP

    def x(self, gmin: float) -> float:
        single, pair = self.supply[gmin]
        return single / pair

    @property
    def x_channel(self) -> float:
        return self.channel[0] / self.channel[1]

    @property
    def floor_limited(self) -> bool:
        """X at GMIN_DEEP against the tenfold lower gmin, and a middle node outside the rails."""
        if not 0.0 <= self.middle_v <= self.corner.vdd:
            return True
        if any(current <= 0 for pair in self.supply.values() for current in pair):
            return True
        return floor_limited(self.x(GMIN_DEEP), self.x(GMIN_DEEP / 10))


def stack_deck(where: Corner, single: str, pair: str) -> str:
    single_devices, pair_devices = devices(single), devices(pair)
    upper = [d for d in pair_devices if d.nodes[0] == "d"]
    middle = [d for d in pair_devices if d.nodes[0] != "d"]
    if len(single_devices) != 1 or len(upper) != 1 or len(middle) != 1:
        raise StandbyError("the stack cells must hold one device and two in series with the upper one on D")
    node = upper[0].nodes[2]
    lines = [".control"]
    for gmin in (GMIN, GMIN_DEEP, GMIN_DEEP / 10):
        lines += [f"option gmin={gmin:g}", "op", f"echo point {gmin:g}",
                  "let single = -i(vsingle)", "let pair = -i(vpair)", "print single pair"]
        if gmin == GMIN_DEEP:
            lines += [f"let channel_single = {probe('xsingle', single_devices[0], 'id')}",
                      f"let channel_pair = {probe('xpair', upper[0], 'id')}",
                      f"let middle = v(xpair.{node})",
                      "print channel_single channel_pair middle"]
    lines += [".endc"]
    return (header(where) + single + pair + bench_part("stack") + "\n".join(lines) + "\n.end\n")


def stack_factor(where: Corner, folder: Path) -> Stack:
    single, pair = netlist_text("ovoid_stack_single"), netlist_text("ovoid_stack_pair")
    found = blocks(run(stack_deck(where, single, pair), folder / "stack", "stack"))
    supply = {}
    for gmin in (GMIN, GMIN_DEEP, GMIN_DEEP / 10):
        values = found.get(f"{gmin:g}")
        if values is None:
            raise StandbyError(f"{where.name}: the stack bench printed nothing at gmin {gmin:g}")
        supply[gmin] = (value(values, "single"), value(values, "pair"))
    deep = found[f"{GMIN_DEEP:g}"]
    return Stack(where, supply, (value(deep, "channel_single"), value(deep, "channel_pair")), value(deep, "middle"))


# ------------------------------------------------------------------ hand calculation
@dataclass(frozen=True)
class Subthreshold:
    """One device's own figures at Vgs = 0: current at Vds = VPWR, slope, DIBL and body coefficient."""
    current: float     # A
    slope:   float     # V a decade
    dibl:    float     # V of threshold a V of Vds
    body:    float     # V of threshold a V of source-bulk bias


STEP_GATE, LOW_DRAIN, STEP_SOURCE = 0.1, 0.1, 0.1


def subthreshold(currents: dict[str, float], vdd: float, temp: float) -> Subthreshold:
    """Coefficients from four channel currents: off (Vgs 0, Vds VPWR), gate (Vgs 0.1 V),
    drain (Vds 0.1 V) and source (source and bulk bias of 0.1 V at the same Vgs and Vds).

    The drain run's current is divided by 1 - exp(-Vds / vT), the share that
    a low Vds leaves of the subthreshold current.
    """
    for name in ("off", "gate", "drain", "source"):
        if currents.get(name, 0.0) <= 0:
            raise StandbyError(f"the {name} current of the device run is {currents.get(name)!r}, not a positive current")
    if currents["gate"] <= currents["off"]:
        raise StandbyError("the device's current does not rise with its gate voltage")
    thermal = 8.617333e-5 * (temp + 273.15)
    slope = STEP_GATE / math.log10(currents["gate"] / currents["off"])
    drain = currents["drain"] / (1 - math.exp(-LOW_DRAIN / thermal))
    dibl = slope * math.log10(currents["off"] / drain) / (vdd - LOW_DRAIN)
    body = slope * math.log10(currents["off"] / currents["source"]) / STEP_SOURCE
    return Subthreshold(currents["off"], slope, dibl, body)


def hand_stack_factor(single: Subthreshold, half: Subthreshold, vdd: float, temp: float) -> tuple[float, float]:
    """X and the middle node's voltage, from the devices' coefficients.

    The upper device of the pair sees Vgs = -Vx, Vds = VPWR - Vx and a source
    bias of Vx; the lower one Vgs = 0 and Vds = Vx. Their currents are equal,
    which sets Vx by bisection; X is the single device's current over theirs.
    """
    thermal = 8.617333e-5 * (temp + 273.15)

    def upper(vx: float) -> float:   # log10 of the current over the half device's at Vds = VPWR
        return (-vx * (1 + half.body) - half.dibl * vx) / half.slope

    def lower(vx: float) -> float:
        return -half.dibl * (vdd - vx) / half.slope + math.log10(1 - math.exp(-vx / thermal))

    low, high = 1e-9, vdd / 2
    if upper(low) < lower(low) or upper(high) > lower(high):
        raise StandbyError("the stack's middle node has no solution between VGND and VPWR / 2")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if upper(middle) > lower(middle) else (low, middle)
    vx = (low + high) / 2
    return single.current / (half.current * 10 ** upper(vx)), vx


def device_deck(where: Corner, device: Device) -> str:
    """Four operating points of one kit nfet of the cell's geometry, at GMIN_DEEP."""
    geometry = " ".join(device.line.split()[6:])
    vdd = where.vdd
    points = [("off", 0, vdd, 0), ("gate", STEP_GATE, vdd, 0), ("drain", 0, LOW_DRAIN, 0),
              ("source", STEP_SOURCE, vdd + STEP_SOURCE, STEP_SOURCE)]
    lines = [f"Vd d 0 {vdd}", "Vg g 0 0", "Vs s 0 0", f"X1 d g s 0 {device.model} {geometry}", ".control",
             f"option gmin={GMIN_DEEP:g}"]
    for name, gate, drain, source in points:
        lines += [f"alter vg dc={gate}", f"alter vd dc={drain}", f"alter vs dc={source}", "op",
                  f"let {name} = @m.x1.m{device.model}[id]", f"print {name}"]
    lines += [".endc"]
    return header(where) + "\n".join(lines) + "\n.end\n"


def hand_calculation(where: Corner, folder: Path) -> tuple[float, float, Subthreshold, Subthreshold]:
    """X from the subthreshold formula at one corner, with the coefficients of the stack cells' own devices."""
    single = devices(netlist_text("ovoid_stack_single"))[0]
    half = next(d for d in devices(netlist_text("ovoid_stack_pair")) if d.nodes[0] == "d")
    figures = []
    for label, device in (("single", single), ("half", half)):
        values = printed(run(device_deck(where, device), folder / f"device_{label}", "stack"))
        figures.append(subthreshold({name: value(values, name) for name in ("off", "gate", "drain", "source")},
                                    where.vdd, where.temp))
    x, vx = hand_stack_factor(figures[0], figures[1], where.vdd, where.temp)
    return x, vx, figures[0], figures[1]


# ==============================================================================
# leakage
# ==============================================================================
@dataclass(frozen=True)
class State:
    register: str     # plain, stack or kit
    stored:   int
    vl:       float
    wells:    str     # "vpwr" or "vl"


@dataclass
class Leakage:
    """One state's figures: supply power, its parts and the tenfold check."""
    supply:  float         # W
    parts:   Parts
    lower:   float         # W at GMIN_LEAK / 10
    held:    bool
    q:       float
    garbled: str = ""      # why the point's figures do not agree, if they do not
    by_device: dict[str, Parts] = field(default_factory=dict)

    @property
    def floor_limited(self) -> bool:
        return floor_limited(self.supply, self.lower)

    @property
    def resolved(self) -> bool:
        return self.held and not self.garbled and not self.floor_limited

    @property
    def why(self) -> str:
        """Why the figure is not a number: the state lost, garbled or floor-limited."""
        if not self.held:
            return f"state not held (Q at {self.q:.3g} V)"
        return self.garbled or ("floor-limited" if self.floor_limited else "")


def vl_levels(vdd: float) -> list[float]:
    """The register supplies of the leakage sweep, from VPWR down in VL_STEP."""
    levels, level = [], vdd
    while level >= VL_FLOOR - 1e-9:
        levels.append(round(level, 4))
        level -= VL_STEP
    return levels


def nodeset_level(level: str | int, stored: int) -> int:
    return stored if level == "q" else 1 - stored if level == "qb" else int(level)


def leakage_deck(where: Corner, netlists: dict[str, str], levels: list[float]) -> str:
    """Every register in both states on one supply VL and one well supply, each through its own
    ammeters, with one operating point a supply and well tie from the nodesets of its state."""
    elements = ["Vvgnd VGND 0 0", "Vclk CLK 0 0", "Vd D 0 0", f"Vvl VL 0 {where.vdd}", f"Vwell WELL 0 {where.vdd}"]
    probes: dict[str, list[str]] = {}
    for key, (cell, slave) in REGISTERS.items():
        order = ports(netlists[cell], cell)
        for stored in (0, 1):
            name = f"{key}{stored}"
            nodes = {"CLK": "CLK", "D": "D", "VGND": "VGND", "VNB": "VGND", "Q": f"q_{name}",
                     "VPWR": f"l_{name}", "VPB": f"w_{name}"}
            if set(order) - set(nodes):
                raise StandbyError(f"{cell} has ports {order} that the leakage bench does not drive")
            elements += [f"Vl_{name} VL l_{name} 0", f"Vw_{name} WELL w_{name} 0",
                         f"X{name} {' '.join(nodes[p] for p in order)} {cell}"]
            sets = [f"v(q_{name})={stored * where.vdd}"]
            sets += [f"v(x{name}.{node})={nodeset_level(level, stored) * where.vdd}" for node, level in slave.items()]
            elements.append(".nodeset " + " ".join(sets))
            probes[name] = [probe(f"x{name}", device, parameter) for device in devices(netlists[cell])
                            for parameter in PARAMETERS]
    control = [".control"]
    for gmin in (GMIN_LEAK, GMIN_LEAK / 10):
        control.append(f"option gmin={gmin:g}")
        for wells in ("vpwr", "vl"):
            for level in levels[1 if wells == "vl" else 0:]:
                control += [f"alter vvl dc={level}", f"alter vwell dc={level if wells == 'vl' else where.vdd}",
                            "op", f"echo point {gmin:g}_{wells}_{level}", "let well = v(well)", "print well"]
                for name in probes:
                    # each ammeter's current flows from the common node into the register
                    control += [f"let supply_{name} = i(vl_{name}) * {level} + i(vw_{name}) * v(well)",
                                f"let q_{name} = v(q_{name})", f"print supply_{name} q_{name}"]
                    if gmin == GMIN_LEAK:
                        control += [f"print {' '.join(probes[name][k:k + 30])}" for k in range(0, len(probes[name]), 30)]
    control.append(".endc")
    text = "".join(netlists[cell] + "\n" for cell in (PLAIN, STACKED, KIT))
    return header(where, discrete=True) + text + "\n".join(elements) + "\n" + "\n".join(control) + "\n.end\n"


def judged_point(supply: float, lower: float, parts: Parts, q: float, stored: int, level: float, label: str,
                 by_device: dict[str, Parts]) -> Leakage:
    """One state's figures, marked garbled where its parts do not add up and not held where Q has
    left its level."""
    try:
        check_parts(parts, supply, label)
        garbled = ""
    except StandbyError as error:
        garbled = str(error).split(": ", 1)[1]
    held = q >= HELD * level if stored else q <= (1 - HELD) * level
    return Leakage(supply, parts, lower, held, q, garbled, by_device)


def leakage(where: Corner, folder: Path, levels: list[float] | None = None) -> dict[State, Leakage]:
    netlists = {cell: netlist_text(cell) for cell in (PLAIN, STACKED, KIT)}
    levels = levels or vl_levels(where.vdd)
    found = blocks(run(leakage_deck(where, netlists, levels), folder / "leakage", "leakage"))
    result: dict[State, Leakage] = {}
    for wells in ("vpwr", "vl"):
        for level in levels:
            # at VPWR both well ties are one point, run with the wells on VPWR
            point = f"{'vpwr' if level == levels[0] else wells}_{level}"
            nominal, lower = found.get(f"{GMIN_LEAK:g}_{point}"), found.get(f"{GMIN_LEAK / 10:g}_{point}")
            if nominal is None or lower is None:
                raise StandbyError(f"{where.name}: the leakage bench printed nothing for {point}")
            for key, (cell, _) in REGISTERS.items():
                for stored in (0, 1):
                    name = f"{key}{stored}"
                    supply = value(nominal, f"supply_{name}")
                    parts, each = register_power(nominal, f"x{name}", devices(netlists[cell]), level)
                    result[State(key, stored, level, wells)] = judged_point(
                        supply, value(lower, f"supply_{name}"), parts, value(nominal, f"q_{name}"), stored, level,
                        f"{where.name} {key} Q = {stored} at VL {level} V", each if level == levels[0] else {})
    return result


# ==============================================================================
# retention voltage
# ==============================================================================
def drv_search(start: float | None, label: str) -> list[str]:
    """The DRV bench's search, from start (VPWR when None), echoing its result as label."""
    text = (BENCHES / "drv.sp").read_text()
    found = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)
    if not found:
        raise StandbyError("bench drv has no .control block")
    block = found.group(1)
    if block.count("let level = $full") != 1 or block.count('echo "drv_v =') != 2 or "repeat 4" not in block:
        raise StandbyError("bench drv has no single search from VPWR with its two results")
    if start is not None:
        block = block.replace("let level = $full", f"let level = {start:.6f}")
    block = block.replace('echo "drv_v =', f'echo "{label} =')
    return [line for line in block.splitlines() if line != "set noaskquit"]


def drv_deck(where: Corner, netlist: str, samples: list[int] | None, start: float | None) -> str:
    """One session: the nominal register (samples None) or each sample of a list."""
    control = [".control", "set noaskquit"]
    if samples is None:
        control += drv_search(None, "drv_nominal")
    else:
        for sample in samples:
            # reset draws the mismatch again, so the seed is set before each one
            steps = [line for step in drv_search(start, f"drv_{sample}")
                     for line in ([f"setseed {sample}", step] if step.strip() == "reset" else [step])]
            control += [f"setseed {sample}", "mc_source"] + steps
    control.append(".endc")
    return header(where, mismatch=samples is not None) + netlist + bench_part("drv") + "\n".join(control) + "\n.end\n"


def drv_results(text: str, labels: list[str]) -> dict[str, float | None]:
    """Each label's DRV in V, or None where the register lost a value at the search's first level."""
    results: dict[str, float | None] = {}
    for label in labels:
        lines = re.findall(rf"(?m)^{re.escape(label)} = (\S+)\s*$", text)
        if not lines:
            raise StandbyError(f"the DRV search printed nothing for {label}")
        if "unbracketed" in lines:
            results[label] = None
            continue
        if len(lines) != 1:
            raise StandbyError(f"the DRV search printed {label} {len(lines)} times")
        try:
            results[label] = float(lines[0])
        except ValueError:
            raise StandbyError(f"the DRV search printed {label} = {lines[0]!r}") from None
    return results


def search_start(nominal: float, vdd: float) -> float:
    """The lowest level of the bench's grid (VPWR less whole steps of VPWR / 16) at least DRV_ABOVE
    over the nominal DRV, so that a sample meets the levels that a search from VPWR would."""
    step = vdd / DRV_STEPS
    k = max(0, math.floor((vdd - nominal - DRV_ABOVE) / step + 1e-9))
    return vdd - k * step


@dataclass
class Retention:
    corner:   Corner
    nominal:  float
    samples:  dict[int, float]
    restarted: list[int] = field(default_factory=list)   # searched again from VPWR

    @property
    def worst(self) -> tuple[int, float]:
        return worst_sample(self.samples)

    @property
    def resolution(self) -> float:
        return self.corner.vdd / DRV_STEPS / 16


def worst_sample(values: dict[int, float]) -> tuple[int, float]:
    """The sample with the greatest DRV, the lowest index among equals."""
    if not values:
        raise StandbyError("no DRV sample was searched")
    sample = min(values, key=lambda k: (-values[k], k))
    return sample, values[sample]


def drv_nominal(where: Corner, folder: Path) -> float:
    text = run(drv_deck(where, netlist_text(STACKED), None, None), folder / "drv_nominal", "drv")
    nominal = drv_results(text, ["drv_nominal"])["drv_nominal"]
    if nominal is None:
        raise StandbyError(f"{where.name}: the nominal register keeps no value at VPWR")
    return nominal


def drv_session(where: Corner, folder: Path, samples: list[int], start: float | None) -> dict[int, float | None]:
    """DRV of each sample, None where its search from start was not bracketed."""
    tag = "vpwr" if start is None else "from"
    text = run(drv_deck(where, netlist_text(STACKED), samples, start), folder / f"drv_{tag}_{samples[0]}", "drv")
    found = drv_results(text, [f"drv_{k}" for k in samples])
    return {k: found[f"drv_{k}"] for k in samples}


def retention(where: Corner, folder: Path, count: int, pool: ThreadPoolExecutor) -> Retention:
    """The nominal DRV, then every sample searched from just above it, in sessions on the pool.

    A sample whose search does not bracket its DRV from there is searched again from VPWR.
    """
    nominal = pool.submit(drv_nominal, where, folder).result()
    start = search_start(nominal, where.vdd)
    chunks = [list(range(first, min(first + CHUNK, FIRST_SEED + count)))
              for first in range(FIRST_SEED, FIRST_SEED + count, CHUNK)]
    found: dict[int, float | None] = {}
    for future in [pool.submit(drv_session, where, folder, chunk, start) for chunk in chunks]:
        found.update(future.result())
    again = sorted(k for k, result in found.items() if result is None)
    if again:
        for k, result in pool.submit(drv_session, where, folder, again, None).result().items():
            if result is None:
                raise StandbyError(f"{where.name}: sample {k} keeps no value at VPWR")
            found[k] = result
    return Retention(where, nominal, {k: v for k, v in found.items() if v is not None}, again)


# ==============================================================================
# column with the SAL block
# ==============================================================================
SAL          = "ovoid_sal"
LOAD         = 40e-12           # A, the retention bench's load on VL
VL_CHECK     = 0.05             # V, VL against VPWR less the chain's drop at the load
COLUMN_GUESS = 0.7              # share of VPWR that VL starts from at the operating point
IV_STEP      = 0.001            # V, the sweep of the chain copy's source
STBY_SHARE   = 0.1              # the STBY pfet's off-current under this share of the chain's current


@dataclass(frozen=True)
class Column:
    """A register on its own SAL block in standby."""
    register: str     # plain or stack
    stored:   int
    wells:    str     # "vpwr" or "vl"


@dataclass
class ColumnFigure:
    leakage: Leakage   # power from VPWR of the SAL block and the register together
    vl:      float


@dataclass
class Sal:
    """The SAL block's figures at one corner."""
    columns:   dict[Column, ColumnFigure]
    loaded_vl: float                  # VL of the stacked register storing 1 under LOAD
    hand_vl:   float                  # VPWR less the chain's drop at LOAD, from the chain's own I-V
    chain_a:   float                  # the loaded chain's own current
    pfet_a:    float                  # the STBY pfet's off-current there
    kept:      int                    # the retention bench's figures
    bench_vl:  float
    wake_ns:   float


def sal_parts(sal_devices: list[Device]) -> tuple[Device, list[Device]]:
    """The chain nfet and the STBY pfet's fingers of the SAL block."""
    chain = [d for d in sal_devices if "nfet" in d.model]
    stby = [d for d in sal_devices if "pfet" in d.model]
    if len(chain) != 1 or not stby:
        raise StandbyError("ovoid_sal must hold one chain nfet and the STBY pfet")
    return chain[0], stby


def column_deck(where: Corner, netlists: dict[str, str]) -> str:
    """Every register in both states, with its wells on VPWR and on VL, each on its own SAL block
    with STBY high, and one stacked register storing 1 with VL under LOAD."""
    sal_devices = devices(netlists[SAL])
    chain, stby = sal_parts(sal_devices)
    elements = ["Vvgnd VGND 0 0", "Vclk CLK 0 0", "Vd D 0 0", f"Vstby STBY 0 {where.vdd}", f"Vvpwr VPWR 0 {where.vdd}"]
    probes: dict[str, list[str]] = {}
    names: dict[str, Column | None] = {}
    for key in ("plain", "stack"):
        cell, slave = REGISTERS[key]
        for stored in (0, 1):
            for wells in ("vpwr", "vl", "load"):
                if wells == "load" and (key, stored) != ("stack", 1):
                    continue
                name = f"{key}{stored}{wells}"
                names[name] = None if wells == "load" else Column(key, stored, wells)
                well = f"vl_{name}" if wells == "vl" else f"w_{name}"
                elements += [f"Vs_{name} VPWR p_{name} 0", f"Xs{name} STBY vl_{name} p_{name} VGND {SAL}",
                             f"Xr{name} CLK D q_{name} vl_{name} VGND {well} {cell}"]
                if wells != "vl":
                    elements.append(f"Vw_{name} VPWR w_{name} 0")
                if wells == "load":
                    elements.append(f"Iload_{name} vl_{name} 0 {LOAD:g}")
                sets = [f"v(q_{name})={stored * COLUMN_GUESS * where.vdd:.4f}", f"v(vl_{name})={COLUMN_GUESS * where.vdd:.4f}"]
                sets += [f"v(xr{name}.{node})={nodeset_level(level, stored) * COLUMN_GUESS * where.vdd:.4f}"
                         for node, level in slave.items()]
                elements.append(".nodeset " + " ".join(sets))
                probes[name] = ([probe(f"xr{name}", d, p) for d in devices(netlists[cell]) for p in PARAMETERS] +
                                [probe(f"xs{name}", d, p) for d in sal_devices for p in PARAMETERS])
    control = [".control"]
    for gmin in (GMIN_LEAK, GMIN_LEAK / 10):
        control += [f"option gmin={gmin:g}", "op", f"echo point {gmin:g}"]
        for name, column in names.items():
            supply = f"i(vs_{name}) * {where.vdd}" + (f" + i(vw_{name}) * {where.vdd}" if column is None or column.wells != "vl" else "")
            control += [f"let supply_{name} = {supply}", f"let q_{name} = v(q_{name})", f"let vl_{name} = v(vl_{name})",
                        f"print supply_{name} q_{name} vl_{name}"]
            if gmin == GMIN_LEAK:
                control += [f"print {' '.join(probes[name][k:k + 30])}" for k in range(0, len(probes[name]), 30)]
        if gmin == GMIN_LEAK:
            fingers = " + ".join(f"abs({probe('xsstack1load', d, 'id')})" for d in stby)
            control += [f"let chain_a = {probe('xsstack1load', chain, 'id')}", f"let pfet_a = {fingers}",
                        "print chain_a pfet_a"]
    control.append(".endc")
    text = "".join(netlists[cell] + "\n" for cell in (PLAIN, STACKED, SAL))
    return header(where) + text + "\n".join(elements) + "\n" + "\n".join(control) + "\n.end\n"


def source_at(rows: list[tuple[float, float]], current: float) -> float:
    """The source voltage at which a device whose current falls with it carries current, by
    linear interpolation in log current between the two points around it."""
    if current <= 0:
        raise StandbyError(f"a chain current of {current:.4g} A is not a current")
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        if i0 >= current >= i1 > 0:
            share = (math.log(i0) - math.log(current)) / (math.log(i0) - math.log(i1)) if i0 != i1 else 0.0
            return v0 + share * (v1 - v0)
    raise StandbyError(f"the chain's I-V never carries {current:.4g} A")


def chain_curve(path: Path) -> list[tuple[float, float]]:
    """(source voltage, current) of the chain copy's sweep, the current as a positive figure."""
    if not path.is_file():
        raise StandbyError(f"the column run wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        # the device's current flows from its source into the sweep source
        rows = [(float(a), float(b)) for a, b in lines[1:]]
    except ValueError:
        raise StandbyError(f"{path.name} holds a line that is not two numbers") from None
    if len(rows) < 2:
        raise StandbyError(f"{path.name} holds no sweep")
    return rows


def retention_bench(where: Corner, netlists: dict[str, str], folder: Path) -> tuple[int, float, float, float]:
    """kept, vl_v and wake_ns of the retention bench on the extracted cells, and in the same run
    VPWR less the chain's drop at LOAD, from the I-V of a copy of the chain's device with gate and
    drain at VPWR over its source voltage."""
    chain, _ = sal_parts(devices(netlists[SAL]))
    geometry = " ".join(chain.line.split()[6:])
    copy = ["Vcopy SOURCE 0 0", f"Xcopy VPWR VPWR SOURCE VGND {chain.model} {geometry}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run", "echo sweep of the chain copy",
            f"dc vcopy 0 {where.vdd} {IV_STEP}", "wrdata chain_iv.txt i(vcopy)", ".endc"]
    deck = (header(where) + netlists[STACKED] + "\n" + netlists[SAL] + "\n" + bench_part("retention", ".end") +
            "\n".join(copy) + "\n.end\n")
    # ngspice evaluates the bench's measures again after the sweep, where they fail
    text = run(deck, folder / "retention", "retention")
    if "sweep of the chain copy" not in text:
        raise StandbyError(f"{where.name}: the retention run stopped before the chain's sweep")
    values = printed(text.split("sweep of the chain copy")[0])
    hand = source_at(chain_curve(folder / "retention" / "chain_iv.txt"), LOAD)
    return int(value(values, "kept")), value(values, "vl_v"), value(values, "wake_ns"), hand


def sal_figures(where: Corner, folder: Path) -> Sal:
    netlists = {cell: netlist_text(cell) for cell in (PLAIN, STACKED, SAL)}
    column_folder = folder / "column"
    found = blocks(run(column_deck(where, netlists), column_folder, "column"))
    nominal, lower = found.get(f"{GMIN_LEAK:g}"), found.get(f"{GMIN_LEAK / 10:g}")
    if nominal is None or lower is None:
        raise StandbyError(f"{where.name}: the column run printed no operating point")
    sal_devices = devices(netlists[SAL])
    columns = {}
    for key in ("plain", "stack"):
        cell = REGISTERS[key][0]
        for stored in (0, 1):
            for wells in ("vpwr", "vl"):
                name = f"{key}{stored}{wells}"
                vl = value(nominal, f"vl_{name}")
                supply = value(nominal, f"supply_{name}")
                register, each = register_power(nominal, f"xr{name}", devices(netlists[cell]), vl)
                block, own = register_power(nominal, f"xs{name}", sal_devices, vl)
                parts = Parts(register.channel + block.channel, register.junction + block.junction,
                              register.gidl + block.gidl, register.gate + block.gate)
                figure = judged_point(supply, value(lower, f"supply_{name}"), parts, value(nominal, f"q_{name}"),
                                      stored, vl, f"{where.name} {key} Q = {stored} on its SAL block",
                                      {**each, **{f"sal.{k}": v for k, v in own.items()}})
                columns[Column(key, stored, wells)] = ColumnFigure(figure, vl)
    kept, bench_vl, wake, hand = retention_bench(where, netlists, folder)
    return Sal(columns, value(nominal, "vl_stack1load"), hand, value(nominal, "chain_a"), abs(value(nominal, "pfet_a")),
               kept, bench_vl, wake)


# ==============================================================================
# budget and report
# ==============================================================================
def planned_vl(where: Corner) -> float:
    return round(where.vdd - SAL_DROP.value, 4)


@dataclass
class Budget:
    corner: Corner
    ratio:  float | None     # worst state, None where a figure is not a number
    stored: int | None
    why:    str = ""


def budget(where: Corner, states: dict[State, Leakage], wells: str = "vpwr") -> Budget:
    """The stacked register at the planned VL over the plain one at VPWR, worst state; the stacked
    register's wells on VPWR (the baseline) or on VL."""
    level = planned_vl(where)
    ratios = {}
    for stored in (0, 1):
        try:
            low = states[State("stack", stored, level, wells)]
            full = states[State("plain", stored, round(where.vdd, 4), "vpwr")]
        except KeyError:
            raise StandbyError(f"{where.name}: the leakage sweep holds no point at the planned VL {level} V") from None
        for label, figure in (("stacked register at the planned VL", low), ("plain register at VPWR", full)):
            if not figure.resolved:
                return Budget(where, None, stored, f"the {label} with Q = {stored} is {figure.why}")
        ratios[stored] = low.supply / full.supply
    stored = worst_state(ratios)
    return Budget(where, ratios[stored], stored)


def sal_budget(where: Corner, states: dict[State, Leakage], sal: Sal, register: str = "stack",
               wells: str = "vpwr") -> Budget:
    """A register on its drawn SAL block (the power that VPWR delivers to both) over the plain
    register at VPWR, worst state."""
    ratios = {}
    for stored in (0, 1):
        low = sal.columns[Column(register, stored, wells)].leakage
        full = states[State("plain", stored, round(where.vdd, 4), "vpwr")]
        for label, figure in ((f"column of the {register} register on its SAL block", low),
                              ("plain register at VPWR", full)):
            if not figure.resolved:
                return Budget(where, None, stored, f"the {label} with Q = {stored} is {figure.why}")
        ratios[stored] = low.supply / full.supply
    stored = worst_state(ratios)
    return Budget(where, ratios[stored], stored)


def worst_state(ratios: dict[int, float]) -> int:
    """The stored value with the greatest ratio, 0 among equals."""
    if not ratios:
        raise StandbyError("no state was compared")
    return min(ratios, key=lambda k: (-ratios[k], k))


def kit_leakage(where: Corner) -> dict[int, float]:
    """dfxtp_1's Liberty leakage in pW with CLK and D low, by stored Q."""
    if not os.environ.get("PDK_ROOT"):
        raise StandbyError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = kit_liberty(where.name)
    if not path.is_file():
        raise StandbyError(f"the kit has no Liberty {path.name}")
    cell = parse(cell_text(path.read_text(), KIT))
    found: dict[int, list[float]] = {0: [], 1: []}
    for group in cell.find("leakage_power"):
        when = group.attributes.get("when", "").strip('"').replace(" ", "")
        for stored, condition in ((0, "!CLK&!D&!Q"), (1, "!CLK&!D&Q")):
            if when == condition:
                found[stored].append(float(group.attributes["value"]) * 1e3)
    for stored, values in found.items():
        if len(values) != 1:
            raise StandbyError(f"{path.name}: dfxtp_1 has {len(values)} leakage_power groups when CLK and D are "
                               f"low and Q = {stored}")
    return {stored: values[0] for stored, values in found.items()}


def top_devices(parts: dict[str, Parts], count: int = 0) -> list[tuple[str, Parts]]:
    """The devices that take the most power, greatest first, by name among equals."""
    return sorted(parts.items(), key=lambda item: (-item[1].total, item[0]))[:count or TOP_DEVICES]


def number(figure: Leakage) -> str:
    return f"{figure.supply * 1e12:.4g}" if figure.resolved else figure.why


@dataclass
class CornerResult:
    corner:    Corner
    stack:     Stack
    states:    dict[State, Leakage]
    retention: Retention
    kit:       dict[int, float]
    hand:      tuple[float, float] | None = None
    sal:       Sal | None = None


def report(results: list[CornerResult], count: int, judged_items: list[Judged]) -> str:
    lines = ["# Standby study", "",
             f"python -m ovoid_seed.study.standby, {count} mismatch samples a corner for the DRV, "
             f"seeds {FIRST_SEED} to {FIRST_SEED + count - 1}. Leakage powers in pW at gmin {GMIN_LEAK:g}, "
             f"each checked at {GMIN_LEAK / 10:g}; X at gmin {GMIN_DEEP:g}, checked at {GMIN_DEEP / 10:g}.", ""]
    lines += ["## Stack factor", "",
              "| corner | single (A) | pair (A) | X at 1e-15 | X | X of the channel currents | X from the subthreshold formula | middle node (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        stack = result.stack
        single, pair = stack.supply[GMIN_DEEP]
        x = "floor-limited" if stack.floor_limited else f"{stack.x(GMIN_DEEP):.4g}"
        channel = "floor-limited" if stack.floor_limited else f"{stack.x_channel:.4g}"
        hand = f"{result.hand[0]:.4g}" if result.hand else "-"
        lines.append(f"| {result.corner.name} | {single:.4g} | {pair:.4g} | {stack.x(GMIN):.4g} | {x} | {channel} | "
                     f"{hand} | {stack.middle_v * 1e3:.4g} |")
    lines += ["", "## Leakage at VPWR", "",
              "| corner | register | Q | total | channel | junction | GIDL | kit Liberty |", "|---|---|---|---|---|---|---|---|"]
    for result in results:
        vdd = round(result.corner.vdd, 4)
        for key in REGISTERS:
            for stored in (0, 1):
                figure = result.states[State(key, stored, vdd, "vpwr")]
                parts = figure.parts
                kit = f"{result.kit[stored]:.4g}" if key == "kit" else "-"
                lines.append(f"| {result.corner.name} | {REGISTERS[key][0]} | {stored} | {number(figure)} | "
                             f"{parts.channel * 1e12:.4g} | {parts.junction * 1e12:.4g} | {parts.gidl * 1e12:.4g} | {kit} |")
    lines += ["", "## Devices that carry the leakage at VPWR", "",
              f"The {TOP_DEVICES} devices of each register and state that take the most power at "
              f"{results[0].corner.name}, with their channel, junction and GIDL parts in pW (the device "
              "names are those of the extracted netlists).", "",
              "| register | Q | device | model | total | channel | junction | GIDL |", "|---|---|---|---|---|---|---|---|"]
    first = results[0]
    for key in REGISTERS:
        models = {d.name: d.model for d in devices(netlist_text(REGISTERS[key][0]))}
        for stored in (0, 1):
            figure = first.states[State(key, stored, round(first.corner.vdd, 4), "vpwr")]
            for name, parts in top_devices(figure.by_device):
                lines.append(f"| {REGISTERS[key][0]} | {stored} | {name} | {models[name].replace('sky130_fd_pr__', '')} | "
                             f"{parts.total * 1e12:.4g} | {parts.channel * 1e12:.4g} | {parts.junction * 1e12:.4g} | "
                             f"{parts.gidl * 1e12:.4g} |")
    lines += ["", "## Leakage at reduced VL", "",
              "Total of the stacked and the plain register, Q = 0 / Q = 1, with the pfet wells on VPWR and on VL. "
              "A level marked * lies under the worst DRV of the corner's samples.", ""]
    for result in results:
        levels = sorted({state.vl for state in result.states}, reverse=True)
        _, worst = result.retention.worst
        lines += [f"### {result.corner.name}", "", "| VL (V) | stacked, wells on VPWR | stacked, wells on VL | "
                  "plain, wells on VPWR | plain, wells on VL |", "|---|---|---|---|---|"]
        for level in levels:
            cells = []
            for key, wells in (("stack", "vpwr"), ("stack", "vl"), ("plain", "vpwr"), ("plain", "vl")):
                wells = "vpwr" if level == levels[0] else wells
                cells.append(" / ".join(number(result.states[State(key, stored, level, wells)]) for stored in (0, 1)))
            lines.append(f"| {level:g}{'*' if level < worst else ''} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["## Standby budget", "",
              f"The stacked register at the planned VL (VPWR - {SAL_DROP.value:g} V, an ideal source) over the plain "
              f"register at VPWR, in the state where the ratio is greatest (target at most {BUDGET} at "
              f"{' and '.join(BUDGET_CORNERS)}, with the wells on VPWR).", "",
              "| corner | planned VL (V) | wells on VPWR | wells on VL |", "|---|---|---|---|"]
    for result in results:
        cells = []
        for wells in ("vpwr", "vl"):
            share = budget(result.corner, result.states, wells)
            cells.append(f"{share.ratio:.4g} (Q = {share.stored})" if share.ratio is not None else share.why)
        lines.append(f"| {result.corner.name} | {planned_vl(result.corner):g} | {cells[0]} | {cells[1]} |")
    lines += ["", "## Column with the SAL block", "",
              f"Each register on its own drawn SAL block with STBY high, CLK and D at VGND: VL with the register's "
              f"own load, the power that VPWR delivers to both (pW, Q = 0 / Q = 1) and its ratio to the plain "
              f"register at VPWR (worst state). Under the retention bench's load of {LOAD * 1e12:g} pA: VL, VPWR "
              f"less the chain's drop at that load from a copy of its device (same run as the bench), the STBY pfet's "
              f"off-current over the chain's current, the bench's result and the wake (STBY falling to VL within "
              f"5 % of VPWR).", "",
              "| corner | register, wells | VL (V) | power | channel | junction | GIDL | ratio |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result.sal is None:
            continue
        for key in ("stack", "plain"):
            for wells in ("vpwr", "vl"):
                figures = [result.sal.columns[Column(key, stored, wells)] for stored in (0, 1)]
                share = sal_budget(result.corner, result.states, result.sal, key, wells)
                ratio = f"{share.ratio:.4g}" if share.ratio is not None else share.why

                def both(part: str) -> str:
                    return " / ".join(f"{getattr(f.leakage.parts, part) * 1e12:.4g}" for f in figures)

                lines.append(f"| {result.corner.name} | {REGISTERS[key][0]}, {wells} | "
                             f"{' / '.join(f'{f.vl:.4g}' for f in figures)} | "
                             f"{' / '.join(number(f.leakage) for f in figures)} | {both('channel')} | "
                             f"{both('junction')} | {both('gidl')} | {ratio} |")
    lines += ["", "| corner | VL under load (V) | from the chain's I-V (V) | STBY pfet off over chain | "
              "bench kept | bench VL (V) | wake (ns) |", "|---|---|---|---|---|---|---|"]
    for result in results:
        sal = result.sal
        if sal is None:
            continue
        lines.append(f"| {result.corner.name} | {sal.loaded_vl:.4g} | {sal.hand_vl:.4g} | "
                     f"{sal.pfet_a / sal.chain_a:.3g} | {sal.kept} | {sal.bench_vl:.4g} | {sal.wake_ns:.3g} |")
    lines += ["", "## Retention voltage of ovoid_dff_tg_stack", "",
              "| corner | nominal (V) | worst (V) | worst sample | mean (V) | resolution (V) | searched again from VPWR |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        retention = result.retention
        sample, worst = retention.worst
        mean = sum(retention.samples.values()) / len(retention.samples)
        lines.append(f"| {result.corner.name} | {retention.nominal:.4g} | {worst:.4g} | {sample} | {mean:.4g} | "
                     f"{retention.resolution:.4g} | {len(retention.restarted)} |")
    lines += ["", "## Targets", ""]
    for item in judged_items:
        lines.append(f"- {item.key}: {'MISS' if item.missed else 'met'}, {item.text}")
    return "\n".join(lines) + "\n"


def judgements(results: list[CornerResult], count: int) -> list[Judged]:
    items = []
    for result in results:
        where = result.corner
        level = planned_vl(where)
        sample, worst = result.retention.worst
        margin = level - worst
        items.append(judged(STUDY, "planned_margin", where.name, count, margin < MARGIN - 1e-9,
                            f"planned VL {level:g} V over the worst DRV {worst:.4g} V (sample {sample}): "
                            f"{margin:.4g} V, target at least {MARGIN} V"))
        if where.name in BUDGET_CORNERS:
            share = budget(where, result.states)
            if share.ratio is None:
                items.append(judged(STUDY, "register_standby_ideal", where.name, count, True,
                                    f"not a number: {share.why}"))
            else:
                items.append(judged(STUDY, "register_standby_ideal", where.name, count, share.ratio > BUDGET,
                                    f"stacked register at the planned VL {level:g} V (ideal source) over the plain "
                                    f"one at VPWR, Q = {share.stored}: {share.ratio:.4g}, target at most {BUDGET}"))
        sal = result.sal
        if sal is None:
            continue
        if where.name in BUDGET_CORNERS:
            share = sal_budget(where, result.states, sal)
            if share.ratio is None:
                items.append(judged(STUDY, "register_standby", where.name, count, True, f"not a number: {share.why}"))
            else:
                items.append(judged(STUDY, "register_standby", where.name, count, share.ratio > BUDGET,
                                    f"stacked register on the drawn SAL block over the plain one at VPWR, "
                                    f"Q = {share.stored}: {share.ratio:.4g}, target at most {BUDGET}"))
        margin = sal.loaded_vl - worst
        items.append(judged(STUDY, "sal_margin", where.name, count, margin < MARGIN - 1e-9,
                            f"VL {sal.loaded_vl:.4g} V under {LOAD * 1e12:g} pA over the worst DRV {worst:.4g} V: "
                            f"{margin:.4g} V, target at least {MARGIN} V"))
        items.append(judged(STUDY, "stby_off", where.name, count, sal.pfet_a >= STBY_SHARE * sal.chain_a,
                            f"STBY pfet off-current {sal.pfet_a:.3g} A against the chain's {sal.chain_a:.3g} A, "
                            f"target under {STBY_SHARE:g} of it"))
        gap = abs(sal.bench_vl - sal.hand_vl)
        items.append(judged(STUDY, "vl_hand", where.name, count, gap > VL_CHECK,
                            f"VL of the retention bench {sal.bench_vl:.4g} V against VPWR less the chain's drop at "
                            f"{LOAD * 1e12:g} pA from its own I-V, {sal.hand_vl:.4g} V: {gap * 1e3:.3g} mV apart, "
                            f"target at most {VL_CHECK * 1e3:g} mV"))
    return items


# ==============================================================================
# command
# ==============================================================================
def corners(limits: Path = LIMITS) -> list[Corner]:
    """The configuration's corners, then EXTRA_CORNER."""
    return corners_of(limits) + [corner(EXTRA_CORNER)]


def study(count: int, out: Path, hand_at: str = "tt_025C_1v80") -> list[CornerResult]:
    where_all = corners()
    with ThreadPoolExecutor(max_workers=cores()) as pool, ThreadPoolExecutor(max_workers=len(where_all)) as leads:
        def one(where: Corner) -> CornerResult:
            folder = out / where.name
            stack = pool.submit(stack_factor, where, folder)
            states = pool.submit(leakage, where, folder)
            hand = pool.submit(hand_calculation, where, folder) if where.name == hand_at else None
            sal = pool.submit(sal_figures, where, folder)
            held = retention(where, folder, count, pool)
            return CornerResult(where, stack.result(), states.result(), held, kit_leakage(where),
                                hand.result()[:2] if hand else None, sal.result())

        return list(leads.map(one, where_all))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ovoid_seed.study.standby", description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=64, help="mismatch samples a corner for the DRV (default 64)")
    parser.add_argument("--out", type=Path, default=Path("build/study/standby"), help="run folders")
    parser.add_argument("--report", type=Path, help="also write the report here")
    arguments = parser.parse_args(argv)
    if arguments.samples < 1:
        parser.error("--samples must be at least 1")
    try:
        rows = read_pending(PENDING)
        results = study(arguments.samples, arguments.out)
        items = judgements(results, arguments.samples)
        faults = judge(items, rows)
    except (StandbyError, StudyError, SimulationError, OSError, ValueError) as error:
        print(f"standby study: {error}", file=sys.stderr)
        return 1
    text = report(results, arguments.samples, items)
    print(text)
    if arguments.report:
        arguments.report.write_text(text)
    for fault in faults:
        print(f"standby study: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

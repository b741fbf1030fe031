# ==============================================================================
# leaves : full-custom leaf slices
# ==============================================================================
"""Registry of the leaf cells that the package draws."""

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass
from types import ModuleType

from ovoid_seed.leaves import addr, bit_gdi, bit_pt, bit_tg, ctrl, dec, dff_tg, out, sal, sense, stack, supply
from ovoid_seed.pdk.geometry import Rect


@dataclass(frozen=True)
class Leaf:
    name:       str
    width:      float
    height:     Callable[[], float]
    rects:      Callable[[], list[Rect]]
    ports:      Callable[[], list[tuple[str, str, Rect]]]
    directions: dict[str, str]   # signal pins; supplies and wells are named in the LEF writer


def _bit(cell: ModuleType) -> Leaf:
    return Leaf(cell.NAME, cell.WIDTH, lambda: cell.HEIGHT,
                lambda: [rect for group in cell.shapes().values() for rect in group], cell.ports,
                {"EQ": "INPUT", "EQB": "INPUT", "RWL": "INPUT", "BL": "OUTPUT", "BLB": "OUTPUT"})


def _register(stacked: bool) -> Leaf:
    return Leaf(dff_tg.NAMES[stacked], dff_tg.WIDTH, lambda: dff_tg.build(stacked)[2],
                lambda: list(dff_tg.build(stacked)[0]), lambda: list(dff_tg.build(stacked)[1]),
                {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT"})


def _stack(stacked: bool) -> Leaf:
    return Leaf(stack.NAMES[stacked], stack.WIDTH, lambda: stack.HEIGHT,
                lambda: list(stack.build(stacked)[0]), lambda: list(stack.build(stacked)[1]),
                {"D": "INOUT", "G": "INPUT"})


def _sal() -> Leaf:
    return Leaf(sal.NAME, sal.WIDTH, lambda: sal.HEIGHT, lambda: list(sal.build()[0]), lambda: list(sal.build()[1]),
                {"STBY": "INPUT"})


def _slice(cell: ModuleType, directions: dict[str, str]) -> Leaf:
    return Leaf(cell.NAME, cell.WIDTH, lambda: cell.HEIGHT, lambda: list(cell.build()[0]),
                lambda: list(cell.build()[1]), directions)


def _supply(kind: str) -> Leaf:
    return Leaf(supply.NAMES[kind], supply.SIZES[kind][0], lambda: supply.SIZES[kind][1],
                lambda: list(supply.build(kind)[0]), lambda: list(supply.build(kind)[1]), {})


LEAVES = {leaf.name: leaf for leaf in (
    _bit(bit_tg),
    _bit(bit_pt),
    _bit(bit_gdi),
    _register(False),
    _register(True),
    _stack(False),
    _stack(True),
    _sal(),
    _slice(sense, {"BL": "INPUT", "BLB": "INPUT", "PCH": "INPUT", "STBY": "INPUT", "D": "OUTPUT"}),
    _slice(out, {"A": "INPUT", "STBY": "INPUT", "DOUT": "OUTPUT"}),
    _slice(dec, {**{f"S{bit}": "INPUT" for bit in range(6)}, "RE": "INPUT", "EV": "INPUT", "RWL": "OUTPUT",
                 "EQ": "OUTPUT", "EQB": "OUTPUT"}),
    _slice(ctrl, {"CLK": "INPUT", "REN": "INPUT", "STBY": "INPUT", "EVAL": "INPUT", "GCLK": "OUTPUT", "RE": "OUTPUT",
                  "PCH": "OUTPUT", "EV": "OUTPUT"}),
    _slice(addr, {"CLK": "INPUT", "A": "INPUT", "AT": "OUTPUT", "AF": "OUTPUT"}),
    _supply("row"),
    _supply("col"),
    _supply("corner"),
)}

# ==============================================================================
# geometry.py : grid-checked rectangles and their transforms
# ==============================================================================
"""Shapes as (layer, x0, y0, x1, y1) rectangles in um, checked on the grid."""

from __future__ import annotations

from dataclasses import dataclass

from ovoid_seed.pdk.rules import GRID


class GridError(ValueError):
    """A coordinate lies off the manufacturing grid."""


def on_grid(value: float, what: str = "coordinate") -> float:
    """The value rounded to 1 pm, refused unless it lies on the 5 nm grid."""
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise GridError(f"{what} {value:.6f} um is off the {GRID * 1000:.0f} nm grid (x.1b)")
    return round(steps * GRID, 6)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0:    float
    y0:    float
    x1:    float
    y1:    float

    def __post_init__(self) -> None:
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, on_grid(getattr(self, name), f"{self.layer} {name}"))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"{self.layer} rectangle ({self.x0}, {self.y0}, {self.x1}, {self.y1}) is empty")

    def mirrored(self, axis_x: float) -> "Rect":
        """The rectangle mirrored about the vertical line x = axis_x."""
        return Rect(self.layer, 2 * axis_x - self.x1, self.y0, 2 * axis_x - self.x0, self.y1)

    def moved(self, dx: float = 0.0, dy: float = 0.0) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def box(layer: str, x: float, y: float, width: float, height: float) -> Rect:
    """A rectangle of the given size centred on (x, y)."""
    return Rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

# ==============================================================================
# leaves : full-custom leaf slices
# ==============================================================================
"""Registry of the leaf cells that the package draws."""

from __future__ import annotations

from dataclasses import dataclass
from types import ModuleType

from ovoid_seed.leaves import bit_tg


@dataclass(frozen=True)
class Leaf:
    module:     ModuleType
    directions: dict[str, str]   # signal pins; VPWR and VGND are supplies

    @property
    def name(self) -> str:
        return self.module.NAME


LEAVES = {
    bit_tg.NAME: Leaf(bit_tg, {"EQ": "INPUT", "EQB": "INPUT", "RWL": "INPUT", "BL": "OUTPUT", "BLB": "OUTPUT"}),
}

# ==============================================================================
# pdk : layer map, cross-sections and the package's gdsfactory PDK
# ==============================================================================
"""The package's own gdsfactory PDK, activated before any geometry is made.

gdsfactory otherwise imports the module named by the environment variable
PDK (sky130A on these machines) as the active PDK, and fails.
"""

from __future__ import annotations

from functools import partial

import gdsfactory as gf
from gdsfactory.pdk import Pdk

from ovoid_seed.pdk.layers import LAYER
from ovoid_seed.pdk.rules import rule

# ------------------------------------------------------------------ cross-sections
CROSS_SECTIONS = {
    "diff": partial(gf.cross_section.cross_section, layer=LAYER.DIFF, width=rule("difftap.2")),
    "poly": partial(gf.cross_section.cross_section, layer=LAYER.POLY, width=rule("poly.1a")),
    "li1":  partial(gf.cross_section.cross_section, layer=LAYER.LI,   width=rule("li.1")),
    "met1": partial(gf.cross_section.cross_section, layer=LAYER.MET1, width=rule("m1.1")),
    "met2": partial(gf.cross_section.cross_section, layer=LAYER.MET2, width=rule("m2.1")),
}

PDK = Pdk(name="ovoid_sky130", layers=LAYER, cross_sections=CROSS_SECTIONS)


def activate() -> Pdk:
    """Make the package's PDK the active one and return it."""
    PDK.activate()
    return PDK


activate()

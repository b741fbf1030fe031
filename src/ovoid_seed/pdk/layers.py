# ==============================================================================
# layers.py : layer map read from the kit's KLayout table
# ==============================================================================
"""Layer map of sky130A, read at import from $PDK_ROOT's sky130A.lyp.

No layer number is typed in the package. Each entry of the kit's layer
properties file is named "layer.purpose - L/D" (a few just "layer - L/D") with a source "L/D@1", and
the map below is keyed by the layer and purpose names of that table.
"""

from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from gdsfactory.technology import LayerMap


class LayerTableError(RuntimeError):
    """The kit's layer table is missing, garbled or lacks a layer."""


# ------------------------------------------------------------------ layers used
# (attribute name, kit layer name, kit purpose)
USED = (
    ("NWELL",     "nwell",      "drawing"),
    ("DIFF",      "diff",       "drawing"),
    ("TAP",       "tap",        "drawing"),
    ("NSDM",      "nsdm",       "drawing"),
    ("PSDM",      "psdm",       "drawing"),
    ("HVTP",      "hvtp",       "drawing"),
    ("POLY",      "poly",       "drawing"),
    ("NPC",       "npc",        "drawing"),
    ("LICON",     "licon1",     "drawing"),
    ("LI",        "li1",        "drawing"),
    ("LI_PIN",    "li1",        "pin"),
    ("LI_LABEL",  "li1",        "label"),
    ("MCON",      "mcon",       "drawing"),
    ("MET1",      "met1",       "drawing"),
    ("MET1_PIN",  "met1",       "pin"),
    ("MET1_LABEL", "met1",      "label"),
    ("VIA",       "via",        "drawing"),
    ("MET2",      "met2",       "drawing"),
    ("MET2_PIN",  "met2",       "pin"),
    ("MET2_LABEL", "met2",      "label"),
    ("VIA2",      "via2",       "drawing"),
    ("MET3",      "met3",       "drawing"),
    ("MET3_PIN",  "met3",       "pin"),
    ("MET3_LABEL", "met3",      "label"),
    ("BOUNDARY",  "prBoundary", "boundary"),
)

_ENTRY = re.compile(r"^\s*([A-Za-z0-9_]+)(?:\.([A-Za-z0-9_]+))?\s*-\s*(\d+)/(\d+)\s*$")
_SOURCE = re.compile(r"^\s*(\d+)/(\d+)@\d+\s*$")


def default_table() -> Path:
    """Path of the kit's layer table under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayerTableError("PDK_ROOT is not set, so the kit's layer table sky130A.lyp cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def read_table(path: Path) -> dict[tuple[str, str], tuple[int, int]]:
    """Every (layer, purpose) of a KLayout layer properties file, with its GDS numbers."""
    path = Path(path)
    if not path.is_file():
        raise LayerTableError(f"layer table {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LayerTableError(f"layer table {path} is not readable XML: {error}") from error

    table: dict[tuple[str, str], tuple[int, int]] = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None and source is None:
            continue
        named = _ENTRY.match(name or "")
        sourced = _SOURCE.match(source or "")
        if not named or not sourced:
            raise LayerTableError(f"layer table {path}: cannot read entry name={name!r} source={source!r}")
        numbers = (int(named.group(3)), int(named.group(4)))
        if numbers != (int(sourced.group(1)), int(sourced.group(2))):
            raise LayerTableError(f"layer table {path}: entry {name!r} disagrees with its source {source!r}")
        # a few entries (urpm, boundary) carry no purpose
        table[(named.group(1), named.group(2) or "")] = numbers
    if not table:
        raise LayerTableError(f"layer table {path} holds no layer entries")
    return table


def build_layer_map(path: Path | None = None) -> type[LayerMap]:
    """A gdsfactory LayerMap of the layers the generators draw."""
    path = Path(path) if path else default_table()
    table = read_table(path)
    fields = {}
    for attribute, layer, purpose in USED:
        if (layer, purpose) not in table:
            raise LayerTableError(f"layer table {path} has no layer {layer}.{purpose}")
        fields[attribute] = table[(layer, purpose)]
    return type("LayerMapSky130", (LayerMap,), fields)


LAYER = build_layer_map()

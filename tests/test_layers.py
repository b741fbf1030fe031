# ==============================================================================
# test_layers.py : layer map read from the kit's table
# ==============================================================================
import re
from pathlib import Path

import pytest

from ovoid_seed.pdk.layers import LAYER, LayerTableError, build_layer_map, default_table, read_table

CASES = Path(__file__).parent / "cases"


def test_met1_matches_the_kit_table_text():
    text = default_table().read_text()
    found = re.search(r"<name>met1\.drawing - (\d+)/(\d+)</name>", text)
    assert found, "the kit table names met1.drawing"
    assert tuple(LAYER.MET1) == (int(found.group(1)), int(found.group(2)))


def test_every_used_layer_is_distinct():
    numbers = [tuple(getattr(LAYER, name)) for name in LAYER.__members__]
    assert len(numbers) == len(set(numbers))


def test_missing_table_fails(tmp_path):
    with pytest.raises(LayerTableError, match="does not exist"):
        read_table(tmp_path / "nokit.lyp")


def test_garbled_entry_fails():
    with pytest.raises(LayerTableError, match="cannot read entry"):
        read_table(CASES / "garbled.lyp")


def test_entry_disagreeing_with_source_fails():
    with pytest.raises(LayerTableError, match="disagrees"):
        read_table(CASES / "disagrees.lyp")


def test_unknown_layer_fails():
    with pytest.raises(LayerTableError, match="has no layer diff.drawing"):
        build_layer_map(CASES / "no_diff.lyp")


def test_not_xml_fails(tmp_path):
    path = tmp_path / "broken.lyp"
    path.write_text("<layer-properties><properties>")
    with pytest.raises(LayerTableError, match="not readable XML"):
        read_table(path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayerTableError, match="PDK_ROOT is not set"):
        default_table()

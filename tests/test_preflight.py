import os
from pathlib import Path

from whisar.preflight import SOURCES, missing_items

ROOT = Path(__file__).resolve().parents[1]


def test_wrong_kit_name_is_reported(tmp_path):
    print("preflight: the made-up kit nokit must be missing")
    (tmp_path / "sky130A").mkdir()
    missing = missing_items(ROOT, str(tmp_path), "nokit", tools=[])
    assert missing == [f"kit nokit under {tmp_path}"]


def test_missing_tool_is_reported():
    missing = missing_items(ROOT, os.environ.get("PDK_ROOT"), "sky130A",
                            tools=["no-such-tool-whisar"], sources=[])
    assert "tool no-such-tool-whisar" in missing


def test_missing_source_is_reported(tmp_path):
    missing = missing_items(tmp_path, os.environ.get("PDK_ROOT"), "sky130A", tools=[], sources=SOURCES)
    assert "source spice/whisar_adc.spice" in missing


def test_unset_pdk_root_is_reported():
    assert "PDK_ROOT is not set" in missing_items(ROOT, None, "sky130A", tools=[], sources=[])


def test_project_is_complete():
    print("preflight: this checkout has every tool, kit file and source")
    assert missing_items(ROOT, os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")) == []

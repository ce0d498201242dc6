"""Every bench corner file, temperature table and supply equals the corner table in specs/."""
import importlib.util
import re
from pathlib import Path

import pytest
import yaml

from knitphase import ROOT

TABLE = yaml.safe_load((ROOT / "specs" / "corners.yaml").read_text())
BLOCKS = sorted(p.parent.parent.parent.name for p in ROOT.glob("blocks/*/cace/templates/corner_*.spice"))
BLOCKS = sorted(set(BLOCKS))


def test_table_is_complete():
    assert {"tt", "ss", "ff", "mc"} <= set(TABLE)
    for c, v in TABLE.items():
        assert set(v) == {"mos", "cap", "temp", "vdd"}, c
    # the extreme corners are extreme: slow hot, fast cold
    assert TABLE["ss"]["temp"] > TABLE["tt"]["temp"] > TABLE["ff"]["temp"]


@pytest.mark.parametrize("block", BLOCKS)
def test_corner_files_equal_the_table(block):
    tdir = ROOT / "blocks" / block / "cace" / "templates"
    files = {p.stem[len("corner_"):]: p.read_text() for p in tdir.glob("corner_*.spice")}
    assert set(files) == set(TABLE), f"{block}: corner files {sorted(files)} vs table {sorted(TABLE)}"
    for c, text in files.items():
        v = TABLE[c]
        libs = re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.M)
        assert ("cornerMOSlv.lib", v["mos"]) in libs, (block, c)
        assert ("cornerCAP.lib", v["cap"]) in libs, (block, c)
        temps = [float(x) for x in re.findall(r"^\.temp\s+(\S+)", text, re.M)]
        assert temps == [v["temp"]], (block, c)


@pytest.mark.parametrize("block", BLOCKS)
def test_datasheet_corners_are_in_the_table(block):
    sheet = yaml.safe_load((ROOT / "blocks" / block / "cace" / f"{block}.yaml").read_text())
    used = set(sheet["default_conditions"]["corner"]["enumerate"])
    for p in sheet["parameters"].values():
        used |= set((p.get("conditions") or {}).get("corner", {}).get("enumerate", []))
    assert used <= set(TABLE), used - set(TABLE)


@pytest.mark.parametrize("block", BLOCKS)
def test_script_temperatures_equal_the_table(block):
    """A script that needs the temperature (kT) keeps its own table: it must be the corner table's."""
    for py in (ROOT / "blocks" / block / "cace" / "scripts").glob("*.py"):
        if "TEMP" not in py.read_text():
            continue
        spec = importlib.util.spec_from_file_location(py.stem, py)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        assert mod.TEMP == {c: float(v["temp"]) for c, v in TABLE.items()}, py.name


@pytest.mark.parametrize("block", BLOCKS)
def test_bench_supplies_equal_the_table(block):
    """Every bench drives vdd (and the clock highs) at the table's supply."""
    vdd = {v["vdd"] for v in TABLE.values()}
    assert len(vdd) == 1, "one supply per corner set: a per-corner supply needs a vdd condition"
    vdd = vdd.pop()
    for sch in (ROOT / "blocks" / block / "cace" / "templates").glob("*.sch"):
        text = sch.read_text()
        m = re.search(r"\{name=Vdd value=\"([^\"]+)\"", text)
        assert m and float(m.group(1)) == vdd, sch.name
        for hi in re.findall(r"PULSE\(([\d.]+) ([\d.]+) ", text):
            assert max(map(float, hi)) == vdd, (sch.name, hi)

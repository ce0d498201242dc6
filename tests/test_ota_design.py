"""docs/hand/ota_design.py's own mechanics, on the project's OTA schematic: its two netlist edits change
exactly what they say (the reference transfer to one unit; booster B out, an ideal VCVS in), and its
per-device noise split counts every PSP source once (the devices' squares add up to ngspice's own
input-referred density), so the hand analysis's noise table covers the whole noise."""
import importlib.util
import re

import pytest

from knitphase import ROOT

spec = importlib.util.spec_from_file_location("ota_design", ROOT / "docs/hand/ota_design.py")
od = importlib.util.module_from_spec(spec)
spec.loader.exec_module(od)


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    od.WORK = tmp_path_factory.mktemp("ota_design")
    return od.netlists()


def test_reference_transfer_at_one_unit(raw):
    ref1 = (od.WORK / "ota_ref1.spice").read_text().splitlines()
    lines = raw.splitlines()
    assert len(ref1) == len(lines)
    changed = {a.split()[0]: (a, b) for a, b in zip(lines, ref1) if a != b}
    assert set(changed) == {"XMB1", "XMB2", "XMB1C", "XMB2C"}
    for a, b in changed.values():
        w, ng = (float(re.search(r" w=([0-9.]+)u", a).group(1)), int(re.search(r" ng=(\d+)", a).group(1)))
        assert ng == 8
        assert float(re.search(r" w=([0-9.]+)u", b).group(1)) == pytest.approx(w / ng)
        assert " ng=1 " in b and re.sub(r" w=\S+| ng=\d+", "", a) == re.sub(r" w=\S+| ng=\d+", "", b)


def test_ideal_booster_b_replaces_booster_b_only(raw):
    text = od.ideal_b(raw, 0.45, 0.46, "t").read_text().splitlines()
    gone = set(raw.splitlines()) - set(text)
    assert len(gone) == 18 and all(re.match(r"XBB[AB]", line) for line in gone)
    added = set(text) - set(raw.splitlines())
    assert sorted(line.split()[:3] for line in added) == [["BidlBa", "g4a", "vss"], ["BidlBb", "g4b", "vss"]]


def test_noise_split_adds_up(raw):
    _, d, _ = od.run("noise_in", od.noise_in_deck(od.WORK / "ota_sch.spice"))
    dev, vin, vout, gain2 = od.contributions(d)
    assert sum(sum(g.values()) for g in dev.values()) == pytest.approx(vin ** 2, rel=0.01)
    n_mos = sum(1 for line in raw.splitlines() if re.match(r"X\S+ .* sg13_lv_[np]mos ", line))
    assert len([k for k in dev if not k.startswith("C")]) == n_mos      # every transistor has its entry
    assert all(g["flicker"] > 0 and g["thermal"] > 0 for k, g in dev.items() if k in ("M1A", "M1B"))

"""The OTA's bench templates: the committed .sch and corner files are what make_benches.py writes,
the networks are the model's (specs/taps.yaml), and the step's timing is the 80 MS/s clocking."""
import importlib.util
import math

import pytest

from knitphase import ROOT

TPL = ROOT / "blocks" / "ota" / "cace" / "templates"
spec = importlib.util.spec_from_file_location("ota_make_benches", TPL / "make_benches.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)


def test_committed_templates_are_what_the_generator_writes(tmp_path):
    mb.main(tmp_path)
    made = {p.name: p.read_text() for p in tmp_path.iterdir()}
    committed = {p.name: p.read_text() for p in TPL.iterdir() if p.suffix in (".sch", ".spice")}
    assert set(made) == set(committed)
    for name, text in made.items():
        assert text == committed[name], f"{name}: rerun blocks/ota/cace/templates/make_benches.py"


def test_networks_are_the_models():
    sub, adb = mb.NET["sub"], mb.NET["adb"]
    assert sub["sub"] == 0                                      # the worst loop factor (subfilter 0, 2)
    assert sub["cf"] == pytest.approx(1.3552e-12) and sub["csum"] == pytest.approx(2.2915e-12, rel=1e-4)
    assert sub["beta"] == pytest.approx(55 / (55 + 93 + 100 / 24.64))
    assert sub["cload"] == pytest.approx(1e-12)
    assert adb["cf"] == pytest.approx(1e-12) and adb["cload"] == pytest.approx(2e-12) and adb["csum"] == 0
    assert adb["beta"] == pytest.approx(1000 / 1100)
    # the bottom-plate step makes the ideal output the largest core step
    assert 2 * mb.DV * sub["csum"] / sub["cf"] == pytest.approx(mb.VSTEP) and mb.VSTEP == pytest.approx(0.4)


def test_step_timing():
    rst, bpa, bpb, tstop, tstep = mb.step_waves()
    assert mb.NREG >= 6
    assert tstep == pytest.approx((mb.NREG + 2) * mb.T_NS + mb.P2_RISE)
    assert tstop == pytest.approx(tstep + mb.HOLD_NS)
    # the reset opens before every step and the measured step is the plates' last edge
    pts = [tuple(map(float, p.replace("n", "").split())) for p in
           (" ".join(bpa[4:-1].split()[i:i + 2]) for i in range(0, len(bpa[4:-1].split()), 2))]
    assert pts[-1] == (pytest.approx(tstep + mb.EDGE_NS), pytest.approx(mb.DV))
    assert "PULSE" in (TPL / "ota_step.sch").read_text()
    assert f"12.5n {mb.NREG + 3})" in (TPL / "ota_step.sch").read_text()     # the cell's clocks then rest
    assert math.isclose(mb.T_NS - mb.P1_FALL - mb.EDGE_NS, 6.72) and math.isclose(mb.P2_FALL - mb.P2_RISE - mb.EDGE_NS, 5.76)

"""The model's finite-gain charge-transfer factor against ngspice.

tests/cases/charge_transfer.cir is one non-inverting switched-capacitor charge transfer (ideal
switches, opamp = VCVS of gain A0, parasitic CP at the summing node). Its exact result is
out = +(CS/CF)*VIN / (1 + (1 + (CS+CP)/CF)/A0), so its gain error v(out)/ideal - 1 must equal
transfer_gain(A0, CS, CF, CP) - 1. The deck runs A0 = 100 (40 dB), 1000 (60 dB) and 1e9 (its floor).
"""
import re
import shutil
import subprocess

import pytest

from knitphase import ROOT

from knitphase.model import transfer_gain

DECK = ROOT / "tests/cases/charge_transfer.cir"
TOL = 0.10                  # |measured - model| <= TOL * |model|
GAINS = {"40dB": 100.0, "60dB": 1000.0}
FLOOR_A0 = 1e9
T_READ = 29e-9              # the deck's read instant (its tran stop), inside phase 2
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a plain SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def deck_params():
    """name -> value of every `.param` line of the deck (plain numbers only)."""
    params = {}
    for line in DECK.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                params[name.lower()] = spice_number(value)
    return params


P = deck_params()
CSUM, CF, CP = P["cs1"] + P["cs2"] + P["cs3"], P["cf"], P["cp"]


def model_error(a0):
    return transfer_gain(a0, CSUM, CF, CP) - 1.0


def agree(measured, model, tol=TOL):
    return abs(measured - model) <= tol * abs(model)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """a0 -> (t_end, vout_end, err_end) printed by the deck."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = tmp_path_factory.mktemp("charge_transfer")
    shutil.copy(DECK, run / DECK.name)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run([ngspice, "-b", DECK.name], cwd=run, capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    num = r"([-+]?\d\.\d+e[-+]\d+)"
    rows = re.findall(r"RESULT a0 (\S+)\s+t_end\s*=\s*" + num + r"\s+vout_end\s*=\s*" + num
                      + r"\s+err_end\s*=\s*" + num, proc.stdout)
    out = {float(a): tuple(map(float, v)) for a, *v in rows}
    assert set(out) == {*GAINS.values(), FLOOR_A0}, proc.stdout[-3000:]
    return out


def test_deck_params_are_the_intended_bench():
    assert CSUM / CF == pytest.approx(2.0) and CP == pytest.approx(0.2e-12)
    assert model_error(1000.0) == pytest.approx(-3.2e-3, rel=0.01)   # (1 + 2.2)/1000, to first order


@pytest.mark.parametrize("name", GAINS)
def test_measured_error_matches_formula(measured, name):
    a0 = GAINS[name]
    t_end, vout, err = measured[a0]
    assert t_end == pytest.approx(T_READ, rel=1e-9)
    ideal = P["vin"] * CSUM / CF
    assert vout > 0 and vout == pytest.approx(ideal * (1 + err), rel=1e-9)   # non-inverting
    assert agree(err, model_error(a0)), (name, err, model_error(a0))


@pytest.mark.parametrize("name", GAINS)
def test_tolerance_catches_factor_2_and_sign(measured, name):
    a0 = GAINS[name]
    err = measured[a0][2]
    model = model_error(a0)
    assert not agree(err, 2 * model)       # a model twice too large
    assert not agree(err, model / 2)       # or half
    assert not agree(err, -model)          # or of the wrong sign


def test_floor_is_100x_below_60dB(measured):
    floor = measured[FLOOR_A0][2]
    assert 100 * abs(floor) <= abs(measured[GAINS["60dB"]][2]), floor

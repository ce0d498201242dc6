import numpy as np
import pytest

from knitphase.measure import coherent_fft, sine_record


def test_pure_tone_with_known_noise():
    n, c, a = 1024, 293, 0.3
    rng = np.random.default_rng(1)
    sigma = 1e-4
    x = sine_record(n, c, a, 0.3) + rng.normal(0, sigma, n)
    r = coherent_fft(x, c)
    expect = 10 * np.log10(a * a / 2 / sigma**2)
    assert abs(r["sndr_db"] - expect) < 0.5
    assert abs(r["signal_amp"] - a) < 1e-4


def test_harmonic_spur_and_thd():
    n, c, a = 256, 73, 1.0
    h2 = 1e-3                                     # -60 dBc second harmonic
    k = np.arange(n)
    x = a * np.sin(2 * np.pi * c * k / n) + h2 * np.sin(2 * np.pi * 2 * c * k / n + 1.0) + 0.5
    r = coherent_fft(x, c)
    assert r["max_spur_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert r["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)
    assert r["thd_db"] == pytest.approx(-60.0, abs=0.01)
    assert r["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert r["spur_bin"] == n - 2 * c            # 146 folds to 110


def test_rejects_noncoherent():
    with pytest.raises(ValueError):
        coherent_fft(np.zeros(256), 64)


def test_two_part_samples_round_trip():
    """The benches print y as yh = floor(1e4 y), yl = (1e4 y - yh) 1e6, each with 6 digits."""
    from knitphase.measure import two_part
    y = np.array([1.1708123456, -0.5130461234, -1.19999, 0.0, 3.2e-7])
    yh = np.floor(y * 1e4)
    yl = (y * 1e4 - yh) * 1e6
    yl6 = np.array([float(f"{v:.6g}") for v in yl])          # what echo prints
    assert np.max(np.abs(two_part(yh, yl6) - y)) < 1e-10

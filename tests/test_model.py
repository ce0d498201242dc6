"""knitphase.model held against independent formulas: a direct DTFT of the taps, the noise-gain sum,
the single-pole settling filter, the one-path offset pattern, the holding-skew error (eq. 7's
mechanism), the finite-gain factor. Each comparison is tight enough to catch a factor of 2, a
swapped sign and a swapped edge; each has a case that must fail."""
import numpy as np
import pytest

from knitphase import model as M
from knitphase.measure import power_spectrum

T = M.load_taps()


def _db(a, b):
    return 20 * np.log10(np.abs(a) / np.abs(b))


@pytest.mark.parametrize("fs", [320e6, 400e6])
def test_ideal_time_domain_equals_dtft(fs):
    """The time-domain model with ideal parameters gives |H| of a direct DTFT within 0.01 dB at
    every image of every tone."""
    assert M.dtft_deviation(T, M.Params(fs_out=fs), n_in=1024, ntones=9) < 0.01


def test_dtft_check_can_fail():
    """One unit more on the centre tap moves some image of the model by more than 0.01 dB from the
    DTFT of the committed taps: the check above can fail."""
    bad = M.Taps(**{**T.__dict__, "taps": [v + (1 if n == 7 else 0) for n, v in enumerate(T.taps)]})
    assert M.dtft_deviation(bad, M.Params(), n_in=1024, ntones=9, h=T.h) > 0.01


def test_search_reproduces_the_committed_taps():
    """The integer program of docs/hand/tap_search.py, run on the committed taps' subfilter sums,
    returns the committed taps and feedback capacitors (the taps are the method's, not typed in)."""
    import importlib.util
    from knitphase import ROOT
    spec = importlib.util.spec_from_file_location("tap_search", ROOT / "docs/hand/tap_search.py")
    ts = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ts)
    c = T.taps
    sums = (c[0] + c[4] + c[8] + c[12], c[1] + c[5] + c[9] + c[13], c[3] + c[7] + c[11])
    ratio, c8 = ts.solve_sums(sums, 64)
    f, gain = ts.feedback(sums, c8, 96)
    assert ts.full_taps(c8) == c and f == T.feedback
    assert M.ideal_figures(T.h)["rejection_db"] == pytest.approx(20 * np.log10(ratio), abs=0.3)


def test_taps_symmetric_integer_equal_dc_gains():
    c, f = T.taps, T.feedback
    assert len(c) == 15 and c == c[::-1]
    assert all(isinstance(v, int) and v != 0 for v in c)
    s = [sum(c[n] for n in range(m, 15, 4)) for m in range(4)]
    # S_m / F_m equal for all m, exactly (integers): zeros at fs_in and 2 fs_in
    assert all(s[m] * f[0] == s[0] * f[m] for m in range(4)), (s, f)
    assert f[0] == f[2]


def test_input_offset_lands_on_the_zeros():
    """An input offset (the DAC's) puts no tone at 80/160 MHz with equal subfilter DC gains; one
    unit off on tap 0 (subfilter 0 alone) makes one above -80 dBc at 10 mV."""
    good = M.measure_tones(T, M.Params(os_in=0.01))
    assert good["pattern_dbc"] < -200
    bad = M.Taps(**{**T.__dict__, "taps": [v + (1 if n in (0, 14) else 0) for n, v in enumerate(T.taps)]})
    b = M.measure_tones(bad, M.Params(os_in=0.01))
    assert b["pattern_dbc"] > -80 and b["pattern_bin"] in (256, 512)


def test_one_path_offset_pattern():
    """A subfilter offset o on one of four paths is o at every fourth output sample: tones of
    amplitude o/2 at fs_out/4 and o/4 at fs_out/2 (one-sided)."""
    o, n_in = 1e-3, 256
    y = M.run(np.zeros(n_in), T, M.Params(os_sub=[o, 0, 0, 0]))
    ps = power_spectrum(y)
    a80, a160 = np.sqrt(2 * ps[n_in]), np.sqrt(ps[2 * n_in])   # Nyquist bin is not doubled
    assert a80 == pytest.approx(o / 2, rel=1e-9) and a160 == pytest.approx(o / 4, rel=1e-9)
    assert not a80 == pytest.approx(o, rel=0.1)               # a factor of 2 fails


def test_finite_gain_enters_each_subfilter_as_transfer_gain():
    """DC input: slot m of the output is transfer_gain(A0, sum|C_m|, C_F,m, C_pi) times ideal."""
    a0 = 10 ** (40 / 20)
    p = M.Params(a0_sub=a0)
    y = M.run(np.full(64, 0.1), T, p).reshape(-1, 4)[0]
    y0 = M.run(np.full(64, 0.1), T, M.Params()).reshape(-1, 4)[0]
    for m in range(4):
        csum = sum(abs(T.taps[n]) for n in range(m, 15, 4)) * T.unit_ff
        g = M.transfer_gain(a0, csum, T.feedback[m] * T.unit_ff, p.cpi_core)
        assert y[m] / y0[m] == pytest.approx(g, rel=1e-12)
        assert abs((y[m] / y0[m] - 1) / (g - 1) - 1) < 0.05       # the error itself, sign included


def test_mux_settling_is_a_first_order_filter():
    """MUX incomplete settling out[n] = out[n-1] + a (v[n] - out[n-1]) scales the passband tone by
    |a / (1 - (1 - a) e^{-j 2 pi f / fs})|."""
    p = M.Params(ugb_mux=300e6)
    a = M.settled(p.ugb_mux, 0.0, p.c_mux, p.cpi_mux, p.t_mux)
    assert 0.5 < a < 0.9999
    r, r0 = M.measure_response(T, p), M.measure_response(T, M.Params())
    f = p.fs_in - r["f_in"]
    pred = np.abs(a / (1 - (1 - a) * np.exp(-2j * np.pi * f / p.fs_out)))
    assert np.allclose(r["pass"] / r0["pass"], pred, rtol=1e-6)
    assert not np.allclose(r["pass"] / r0["pass"], pred ** 2, rtol=1e-3)


def test_noise_gains():
    """White sampled noise at each point of the chain: the model's output variance against the
    sum of squared weights it passes (16384 samples: 1.1 % standard error; 5 % allowed)."""
    g = M.noise_gains(T)
    for src, exp in (("in", g["in"]), ("adb", sum(v for k, v in g.items() if k.startswith("adb"))),
                     ("sub", g["sub"]), ("mux", g["mux"])):
        y = M.run(np.zeros(4096), T, M.Params(**{f"noise_{src}": 1e-3}, seed=3))
        assert np.var(y) / 1e-6 == pytest.approx(exp, rel=0.05), src
        assert not np.var(y) / 1e-6 == pytest.approx(2 * exp, rel=0.05)


def _skew_error(skew, n_in=256):
    cyc = int(round(23e6 / 80e6 * n_in)) | 1
    x = 0.3 * np.sin(2 * np.pi * cyc * np.arange(n_in) / n_in)
    y0 = M.run(x, T, M.Params())
    y = M.run(x, T, M.Params(skew=skew))
    return y0, y - y0


@pytest.mark.parametrize("skew", [[0, 5e-12, -3e-12, 2e-12], [0, 10e-12, 0, 0], [1e-12, -1e-12, 1e-12, -1e-12]])
def test_skew_error_is_the_moved_edges(skew):
    """A hold that starts skew_n late keeps the previous sample for skew_n: an error of area
    -skew_n (y_n - y_{n-1}) at n T. Its spectrum over the nominal hold's is the model's error
    record's spectrum, bin by bin, in amplitude and sign (second order: (2 pi f skew)^2)."""
    skew = np.array(skew)
    fs = 320e6
    y0, e = _skew_error(skew)
    n = len(e)
    area = -skew[np.arange(n) % 4] * (y0 - np.roll(y0, 1))             # V s at n T
    k = np.arange(n // 2 + 1)
    f = k * fs / n
    zoh = (1 - np.exp(-2j * np.pi * k / n)) / (2j * np.pi * np.where(k == 0, 1, f))
    pred = np.fft.rfft(area)[1:] / zoh[1:]
    got = np.fft.rfft(e)[1:]
    big = np.abs(pred) > 1e-3 * np.abs(pred).max()
    assert np.max(np.abs(got[big] - pred[big])) < 0.02 * np.abs(pred).max()
    # swapped edge (the skew of the next slot) and swapped sign both fail
    area2 = -skew[(np.arange(n) + 1) % 4] * (y0 - np.roll(y0, 1))
    pred2 = np.fft.rfft(area2)[1:] / zoh[1:]
    if np.any(skew != np.roll(skew, 1)):
        assert np.max(np.abs(got[big] - pred2[big])) > 0.2 * np.abs(pred).max()
    assert np.max(np.abs(got[big] + pred[big])) > 0.2 * np.abs(pred).max()


def test_skew_tones_follow_eq7():
    """Eq. (7) of the paper in the held output (the model's record times the nominal hold):
    total skew-tone power over the signal = (2 pi f0)^2 var(skew), signal bin excluded."""
    skew = np.array([0, 5e-12, -3e-12, 2e-12])
    y0, e = _skew_error(skew)
    n = len(e)
    pe, ps = M.held_power(e), M.held_power(y0)
    want = int(np.argmax(ps))
    pe[want] = 0.0
    f0 = want * 320e6 / n
    assert pe.sum() / ps[want] == pytest.approx((2 * np.pi * f0) ** 2 * np.var(skew), rel=0.05)


def test_model_faults_are_caught(monkeypatch, capsys):
    """The planted model faults (a notch-setting tap +20 %, one C_F a unit off) fail the model rows;
    a fault that changes nothing is reported NOT CAUGHT (the check can say no)."""
    assert M.faults(T) == 0
    monkeypatch.setattr(M, "FAULTS", {"none": lambda t: t})
    assert M.faults(T) == 1
    assert "NOT CAUGHT" in capsys.readouterr().out

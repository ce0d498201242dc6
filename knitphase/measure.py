"""Tone measures on coherently sampled records (numpy only).

coherent_fft(samples, cycles): the record holds exactly `cycles` periods of the tone
(cycles coprime with len(samples)), so no window is used and the tone sits in one bin.
"""
import numpy as np


def two_part(yh, yl):
    """Samples printed by the benches as yh = floor(1e4 y), yl = (1e4 y - yh) 1e6 (ngspice `echo`
    keeps 6 significant digits), read back as y = 1e-4 yh + 1e-10 yl."""
    return 1e-4 * np.asarray(yh, dtype=float) + 1e-10 * np.asarray(yl, dtype=float)


def _fold(k, n):
    k %= n
    return n - k if k > n // 2 else k


def power_spectrum(x):
    """One-sided power per bin of a record (a sine of amplitude A gives A^2/2 in its bin); DC zeroed."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    p = 2.0 * np.abs(np.fft.rfft(x - x.mean()) / n) ** 2
    p[0] = 0.0
    if n % 2 == 0:
        p[-1] /= 2.0                      # Nyquist bin is not doubled
    return p


def coherent_fft(samples, cycles, harmonics=9):
    """SNDR, SFDR, largest spur and THD of a coherent record.

    Returns dict(sndr_db, sfdr_dbc, max_spur_dbc, thd_db, signal_amp, noise_floor_db, spur_bin).
    DC is excluded; every non-signal bin (including harmonics) counts as noise + distortion.
    """
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if not 0 < cycles < n // 2:
        raise ValueError("cycles must lie in (0, n/2)")
    if np.gcd(int(cycles), n) != 1:
        raise ValueError("cycles and record length must be coprime")
    p = power_spectrum(x)
    psig = p[cycles]
    rest = p.copy()
    rest[cycles] = 0.0
    pnd = rest.sum()
    kspur = int(np.argmax(rest))
    hb = sorted({_fold(h * cycles, n) for h in range(2, harmonics + 1)} - {0, cycles})
    pthd = sum(p[k] for k in hb)
    tiny = 1e-300
    return dict(
        sndr_db=10 * np.log10(psig / max(pnd, tiny)),
        sfdr_dbc=10 * np.log10(psig / max(rest[kspur], tiny)),
        max_spur_dbc=10 * np.log10(max(rest[kspur], tiny) / psig),
        thd_db=10 * np.log10(max(pthd, tiny) / psig),
        signal_amp=float(np.sqrt(2 * psig)),
        noise_floor_db=10 * np.log10(max(pnd, tiny) / psig / max(len(p) - 2, 1)),
        spur_bin=kspur,
    )


def sine_record(n, cycles, amp=1.0, phase=0.0):
    k = np.arange(n)
    return amp * np.sin(2 * np.pi * cycles * k / n + phase)

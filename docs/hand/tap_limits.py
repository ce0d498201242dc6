"""Hand analysis for the tap rows: the filter's response from the JSSC 2004 Table I weights,
and the stop-band floor that independent tap weight errors leave (fixed seed, counted runs).
Run: python docs/hand/tap_limits.py  (prints the numbers quoted in docs/hand-analysis.md)."""
import numpy as np

# Table I (fF): tap capacitors with sign, and each polyphase subfilter's summing capacitor
C = {0: 192.2, 4: -442, 8: 487.2, 12: 242, 1: 440.2, 5: -155.7, 9: -155.7, 13: 440.2,
     2: 242, 6: 487.2, 10: -442, 14: 192.2, 3: -171.1, 7: 911.3, 11: -171.1}
CSUM = {0: 767.7, 1: 911.3, 2: 767.7, 3: 911.3}
h = np.array([C[n] / CSUM[n % 4] for n in range(15)])
FS = 320e6


def H(f, taps):
    n = np.arange(len(taps))
    return np.abs(np.exp(-2j * np.pi * np.outer(f, n) / FS) @ taps)


def bands(taps):
    fp = np.linspace(56e6, 58e6, 41)
    stop = np.concatenate([np.linspace(a, a + 2e6, 41) for a in (22e6, 102e6, 136e6)])
    hp = H(fp, taps)
    return 20 * np.log10(hp.min() / H(stop, taps).max()), 20 * np.log10(hp.max() / hp.min()), hp.mean()


rej, droop, gain = bands(h)
print(f"weights h = {np.round(h, 4).tolist()}")
print(f"ideal: stop-band rejection {rej:.1f} dB, passband droop {droop:.2f} dB, passband gain {gain:.3f}")
unit = np.array([abs(C[n]) for n in range(15)]) / 96.0
print(f"tap sizes in 96 fF units: {np.round(unit, 2).tolist()}, spread {unit.max() / unit.min():.1f}")
rng = np.random.default_rng(1)
for eps in (0.005, 0.01, 0.02, 0.05):
    r = [bands(h * (1 + eps * rng.standard_normal(15)))[0] for _ in range(2000)]
    print(f"independent tap errors sigma {eps * 100:.1f} %: rejection median {np.median(r):.1f} dB, "
          f"1st percentile {np.percentile(r, 1):.1f} dB")
for eps in (0.01, 0.02):
    # worst case: every tap off by +-eps, signs chosen at random, 2000 draws
    r = [bands(h * (1 + eps * rng.choice([-1, 1], 15)))[0] for _ in range(2000)]
    print(f"tap errors of +-{eps * 100:.0f} % (random sign): worst rejection {min(r):.1f} dB")
# eq. (2): offset budget
A = 0.3
for snr in (45, 60):
    print(f"eq.(2): A = {A} V, SNR_os = {snr} dB -> sigma_os = {A / np.sqrt(2) * 10 ** (-snr / 20) * 1e3:.3f} mV")

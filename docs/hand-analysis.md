# Hand analysis

The numbers quoted here are printed by the scripts in `docs/hand/` (fixed seeds, counted draws); each
section names its command. Run them from the repository root with the project's venv
(`.venv/bin/python docs/hand/<script>.py`); `budgets.py` reads the kit numbers that `cap_kit.py` and the
tap's `make BLOCK=tap sim` measured.

## First milestone: taps, model, budgets, opamps, the table fixed

### Taps (`docs/hand/tap_search.py`, `specs/taps.yaml`)

Table I's weights rounded to whole units of one capacitor lose the notches (about 25 dB at 97 fF units,
36 dB at 48 fF), and Table I's four subfilters have equal DC gains, which put exact zeros at 80 and
160 MHz where an input offset lands. The taps are therefore designed as integers with that equality kept.

**Method.** The taps are symmetric, so H(w) = e^{-j7w} A(w) with A(w) = h7 + 2 sum_{k<7} h_k cos((7-k) w),
linear in the taps. Tap n is c_n units in subfilter m = n mod 4 over that subfilter's feedback
capacitor C_F,m: h_n = c_n / C_F,m. Equal DC gains ask S_m / C_F,m = g for every m, S_m the subfilter's
tap sum. Fixing the three sums (S0 = S2, S1, S3) fixes every C_F,m = S_m / g up to the common gain g, and
A(w)/g = sum_n (c_n / S_m(n)) cos(...) is then linear in the integer taps, with the sums as linear
equalities. For every triple of sums an integer linear program (scipy's `milp`, HiGHS) maximises the
rejection ratio P/delta: P <= A/g <= P 10^(0.5/20) over 56-58 MHz (droop <= 0.5 dB), |A/g| <= delta over
22-24, 102-104 and 136-138 MHz (21 points a band; every result is re-measured on 401), |c| <= 64; the
ratio is reached by a Dinkelbach sequence of MILPs min(lambda delta - P). g is then the largest p/q that
makes every C_F an integer (<= 96 units) at a passband gain near 1. The search is exhaustive over the
26011 triples with sums 8..44 (`tap_search.py --smin 8 --smax 44 --jobs 7`: 41 min on 7 cores). The
continuous optimum with the same constraints (a linear program) is 51.5 dB.

The ten best (many are the same weights with a subfilter's units and C_F scaled together):

| rejection (dB) | droop (dB) | gain | sums S0, S1, S3 | taps c0..c7 | C_F |
|---|---|---|---|---|---|
| 50.49 | 0.488 | 0.941 | 37, 28, 14 | 14, 23, 21, -5, -37, -9, 39, 24 | 74, 56, 74, 28 |
| 50.49 | 0.488 | 0.941 | 37, 28, 28 | 14, 23, 21, -10, -37, -9, 39, 48 | 74, 56, 74, 56 |
| 50.28 | 0.486 | 1.051 | 33, 18, 33 | 12, 14, 18, -10, -30, -5, 33, 53 | 55, 30, 55, 55 |
| 50.28 | 0.486 | 1.051 | 33, 36, 33 | 12, 28, 18, -10, -30, -10, 33, 53 | 55, 60, 55, 55 |
| 50.28 | 0.486 | 0.876 | 11, 18, 33 | 4, 14, 6, -10, -10, -5, 11, 53 | 22, 36, 22, 66 |
| 50.28 | 0.486 | 0.876 | 11, 36, 33 | 4, 28, 6, -10, -10, -10, 11, 53 | 22, 72, 22, 66 |
| 50.28 | 0.486 | 0.876 | 22, 18, 33 | 8, 14, 12, -10, -20, -5, 22, 53 | 44, 36, 44, 66 |
| 50.28 | 0.486 | 0.876 | 22, 36, 33 | 8, 28, 12, -10, -20, -10, 22, 53 | 44, 72, 44, 66 |
| 50.28 | 0.486 | 0.876 | 44, 18, 33 | 16, 14, 24, -10, -40, -5, 44, 53 | 88, 36, 88, 66 |
| 50.28 | 0.486 | 0.876 | 44, 36, 33 | 16, 28, 24, -10, -40, -10, 44, 53 | 88, 72, 88, 66 |

The best rejection is 50.49 dB. The committed taps (50.28 dB) are chosen among the top ten for nearly
equal feedback capacitors (55, 60, 55, 55 units: equal loop factors, hence equal settling and equal
finite-gain errors), a passband gain of 1.05 and a spread of 5.3 (the best one has a 5-unit tap and
C_F from 28 to 74 units).

| n | subfilter | phase | units | fF | weight | Table I fF | Table I weight |
|---|---|---|---|---|---|---|---|
| 0 | 0 | A | 12 | 296 | 0.2182 | 192.2 | 0.2504 |
| 1 | 1 | A | 28 | 690 | 0.4667 | 440.2 | 0.4830 |
| 2 | 2 | B | 18 | 444 | 0.3273 | 242.0 | 0.3152 |
| 3 | 3 | B | -10 | -246 | -0.1818 | -171.1 | -0.1878 |
| 4 | 0 | A | -30 | -739 | -0.5455 | -442.0 | -0.5757 |
| 5 | 1 | A | -10 | -246 | -0.1667 | -155.7 | -0.1709 |
| 6 | 2 | B | 33 | 813 | 0.6000 | 487.2 | 0.6346 |
| 7 | 3 | B | 53 | 1306 | 0.9636 | 911.3 | 1.0000 |
| 8 | 0 | A | 33 | 813 | 0.6000 | 487.2 | 0.6346 |
| 9 | 1 | A | -10 | -246 | -0.1667 | -155.7 | -0.1709 |
| 10 | 2 | B | -30 | -739 | -0.5455 | -442.0 | -0.5757 |
| 11 | 3 | B | -10 | -246 | -0.1818 | -171.1 | -0.1878 |
| 12 | 0 | A | 18 | 444 | 0.3273 | 242.0 | 0.3152 |
| 13 | 1 | A | 28 | 690 | 0.4667 | 440.2 | 0.4830 |
| 14 | 2 | B | 12 | 296 | 0.2182 | 192.2 | 0.2504 |

| subfilter | phase | tap sum (units) | C_F (units) | C_F (fF) | DC gain | Table I C_sum fF | Table I DC gain |
|---|---|---|---|---|---|---|---|
| 0 | A | 33 | 55 | 1355 | 0.6000 | 767.7 | 0.6245 |
| 1 | A | 36 | 60 | 1478 | 0.6000 | 911.3 | 0.6244 |
| 2 | B | 33 | 55 | 1355 | 0.6000 | 767.7 | 0.6245 |
| 3 | B | 33 | 55 | 1355 | 0.6000 | 911.3 | 0.6245 |

Unit: cap_cmim 4.0 x 4.0 um = 24.64 fF (measured, cap_typ; 1.500 fF/um2 + 40 aF/um of perimeter), unit mismatch sigma 0.256 % (A_C = 1.02 %um / side, mean of the measured sides; measured 0.269 %).
Spread (largest / smallest tap): 53 / 10 = 5.3; with C_F: 60 / 10 = 6.0 (Table I: 5.9 over taps, 8 with C_sum).
Total per side: taps 335 units + C_F 225 units = 560 units = 13.80 pF (Table I: 5.17 + 3.36 pF).
Ideal at 320 MS/s: rejection 22-24 MHz 51.1 dB, 102-104 MHz 50.3 dB, 136-138 MHz 50.4 dB; droop 0.49 dB; gain 1.051; images of an input offset at fs_in, 2 fs_in: -315, -305 dB
Ideal at 400 MS/s: rejection 28-30 MHz 51.1 dB, 128-130 MHz 50.3 dB, 170-172 MHz 50.4 dB; droop 0.49 dB; gain 1.051; images of an input offset at fs_in, 2 fs_in: -315, -305 dB
Table I (continuous weights) at 320 MS/s: rejection 46.2 dB, droop 0.53 dB, gain 1.087
Unit mismatch alone (200 seeds): rejection median 50.0 dB, worst 48.6 dB, 1st percentile 48.9 dB; the images it moves (F4's mismatch tones, dBc of the passband): median -69.5, 99th percentile -63.5, worst -62.9 dBc

The unit is a 4 x 4 um cap_cmim: its size is set by the noise budget below (at 3 um the output noise
was 332 uVrms with the same circuit and 475 uVrms with the paper's 0.48/0.7 pF ADB/MUX capacitors and
the tap's gates in every loop). At 400 MS/s the same taps give the same response, with every band scaled
by 400/320 (passband 70-72.5 MHz, as the paper's Table III).

**The tap rows re-derived.** T1: the worst sign pattern of +-e on all 15 integer taps (2000 draws)
leaves 45.9 dB at e = 0.2 %, 44.4 dB at 0.3 % and 41.8 dB at 0.5 %; T1 and T5 are halved to 0.25 %
(about 45 dB), so that the taps' deterministic errors take at most 5 of F1's 10 dB. T2: eq. (2) below
gives 0.212 mV a path; the subfilter's third of that variance, 80 % of it for the taps, each weighted by
its h_n (sum h_n^2 <= 0.995 in any subfilter), allows 0.109 mV a tap: T2 stays 0.106 mV and T6 0.32 mV.
The tap cell is characterised as a 16-unit tap of the 4 x 4 um unit (16 x 24.64 fF = 394 fF; it was
4 units of 8 x 8 um, 389 fF, the same charge, switch load and settling); the filter's taps scale their gates with their
capacitor (same RC), so the cell's figures stand for them.

### The model (`knitphase/model.py`; `make BLOCK=filter model`)

A sample-accurate numpy model of the four-ADB time-interleaved polyphase interpolator and its
counterclockwise MUX: held input x[k] at 80 MS/s (plus an offset); two serial ADB lines, one per phase
group, each of two one-period delays with autozero (a tap of delay 3 takes the second ADB through a
passive one-period branch delay); subfilter m sums c_n/C_F,m times its taps' inputs, reset each cycle;
the MUX reads subfilter m into slot 4k + m through one of four holding capacitors flipped around one
opamp. Every transfer carries its finite-gain factor 1/(1 + (1 + (sum C + C_pi)/C_F)/A0) and its
single-pole settling 1 - e^{-t beta 2 pi UGB} (ADBs and subfilters start from their autozero reset: a
gain error; the MUX moves from the previous sample: a first-order filter), every path its offset, every
capacitor unit its own mismatch draw, every MUX path its hold skew (the output is the held waveform's
spectrum over the nominal hold's: exact for any skew). Output at 320 and 400 MS/s; the figures come from
coherent multitone records (`measure_response`, `measure_tones`, knitphase.measure).

It is held against independent references (tests/test_model.py, tests/test_model_transfer.py): the
time-domain response against a direct DTFT of the taps (within 0.01 dB at every image of every tone;
measured 1e-11 dB; one unit more on the centre tap must and does break it); the finite-gain factor
against an ngspice charge-transfer stage with a VCVS opamp at A0 = 40 and 60 dB, and its settling 1 - e^{-t beta 2 pi UGB} against the same stage with a single-pole opamp (A0 100 dB, UGB 500 MHz: -5.2615e-2 and -2.7971e-3 at 3 and 6 ns against -5.2621e-2 and -2.7976e-3; 2x, 1/2 the bandwidth and beta = 1 fail the 2 % tolerance). With 10 Ohm switches the same stage settles 2 % slower in tau (the 20 Ohm x 2 pF in the loop): the model's settling holds the opamp alone, not the switches' RC, so OA2/MA2 are the opamp's share and the gates' RC (the tap's 0.45 ns) must be added to the loop when the subfilter is designed (measured errors
-3.1008e-2 and -3.1898e-3 against the formula's -3.1008e-2 and -3.1898e-3; 2x, half and the opposite
sign fail the 10 % tolerance); white noise at each node against the sum of squared weights it passes
(5 %); one path's offset against its o/2 and o/4 tones at 80 and 160 MHz (exact); the MUX settling
against |a / (1 - (1 - a) e^{-jwT})|; the skew error bin by bin against the moved-edge area
-skew_n (y_n - y_(n-1)) over the nominal hold (2 %, with the swapped edge and the swapped sign failing),
and its total against eq. (7). `make test` prints the model's ideal figures per band (rows M1-M8).

### Offset, eq. (2) (`docs/hand/budgets.py`)

| SNR_os (dB) | sigma_os per path, output (mV) |
|---|---|
| 45 | 1.193 |
| 60 | 0.212 |
| 66 | 0.106 |

Path budget at SNR_os = 60 dB (F3 <= -60 dBc): sigma 0.212 mV at the output, split in thirds of its variance: ADBs, subfilter, MUX path 0.122 mV each.
| subfilter | weight of ADB 1 offset | weight of ADB 2 offset |
|---|---|---|
| 0 | +0.382 | +0.927 |
| 1 | +0.133 | +0.300 |
| 2 | +0.273 | -0.327 |
| 3 | +0.782 | -0.182 |

Per block, input-referred sigma allowed (with autozero, the residue): ADB 0.176 mV (rms weight 0.696), subfilter 0.122 mV, MUX path 0.122 mV.

Without autozero the path sigma is 3.15 mV: SNR_os 37 dB. Largest fixed-pattern tone (80 or 160 MHz), model Monte Carlo, 200 draws, dBc of a 0.3 V output tone:
| offsets | median | 99th percentile | worst |
|---|---|---|---|
| autozero (budget) | -62.9 | -54.3 | -52.7 |
| no autozero (opamp 2 mV) | -39.0 | -31.0 | -30.3 |

Eq. (2) sizes the path sigma so that the rms tone is SNR_os below the signal: with autozero the median
die has its largest fixed-pattern tone at -63 dBc, the worst 1 % at -54 dBc. F3 is held on the extracted
layout without mismatch (systematic offsets: symmetry), F4 is the Monte Carlo row. Without autozero the
opamps' own offset (2 mV sigma, kit-notes) puts the tones near -39 dBc: the autozero is kept. An offset at
the filter input (DAC, T/H) lands on the taps' exact zeros at 80 and 160 MHz and makes no tone
(the model: below -200 dBc at 10 mV); one unit off on one tap breaks the zero (above -80 dBc).

### Noise, eqs. (3)-(6) (`docs/hand/budgets.py`)

Switch loops: two gates of R_on = 571 Ohm (tap noise_ac bench, tt) with the kit's noise factor F = 1.37, widened 4x in the ADBs and 4x in the MUX; in the subfilters each branch's gates scale with its capacitor (R C = 0.45 ns, the tap cell's); opamp gamma 1.5, unity-gain frequency core 950 MHz, MUX 1100 MHz; C_pi 100 fF; C_s(ADB) 1000 fF, C_H(MUX) 1000 fF.

| block | kT/C (nV2) | switch R (nV2) | opamp (nV2) | sum (nV2) |
|---|---|---|---|---|
| ADB (one) | 8.29 | 15.98 | 3.96 | 28.23 |
| subfilter 0 | 16.46 | 7.92 | 4.44 | 28.82 |
| subfilter 1 | 12.71 | 8.58 | 4.49 | 25.78 |
| subfilter 2 | 16.46 | 7.92 | 4.44 | 28.82 |
| subfilter 3 | 14.23 | 9.08 | 4.63 | 27.94 |
| MUX | 8.29 | 18.50 | 7.60 | 34.39 |

At the output (320 MS/s, whole Nyquist band; ADB and input noise weighted by the taps they pass):
| corner | T/H (nV2) | ADBs (nV2) | subfilters (nV2) | MUX (nV2) | total (nV2) | total (uVrms) | SNR at 0.6 Vpp (dB) |
|---|---|---|---|---|---|---|---|
| tt | 6.4 | 26.8 | 27.8 | 34.4 | 95.5 | 309 | 56.7 |
| ss | 8.5 | 35.5 | 36.9 | 45.6 | 126.6 | 356 | 55.5 |

Model check (tt): the same sources injected into the time-domain model, 65536 output samples: 309 uVrms against 309 uVrms by hand.
Table II of the paper (2.5 V, 1 Vpp): ADB 53.8, PF 10.3, MUX 9.1, total 73 nV2 (271 uVrms).

Each block's noise is eq. (3) (ADB, MUX) or eq. (4) (subfilters) in nV2 differential, with the kit's
measured switch noise factor. Instead of eq. (5)-(6)'s input-referred form with an ENBW, each block's
sampled noise is carried to the output by the weights it passes (knitphase.model.noise_gains: an ADB's
noise reaches a subfilter through its taps of that delay and beyond; the input's through all taps), and
the time-domain model with the same sources injected gives the same total (309 uVrms). The total, 309
uVrms at tt and 356 uVrms at ss 125 C, gives SNR 56.7 / 55.5 dB at 0.6 Vpp: F5's 50 dB has 5.5 dB left
for distortion, skew and jitter; the stretch row S1 (350 uVrms) holds at tt and misses by 6 uVrms at ss.

### Skew, eq. (7) (`docs/hand/budgets.py`)

| f_out (MS/s) | f0 (MHz) | SNR (dB) | period M | sigma / T (1e-3) | sigma (ps) |
|---|---|---|---|---|---|
| 320 | 57.00 | 60 | 4 | 1.032 | 3.22 |
| 320 | 57.00 | 60 | 8 | 0.955 | 2.98 |
| 320 | 57.00 | 66 | 4 | 0.517 | 1.62 |
| 320 | 57.00 | 66 | 8 | 0.479 | 1.50 |
| 320 | 57.00 | 66 | inf (jitter) | 0.448 | 1.40 |
| 400 | 71.25 | 60 | 4 | 1.032 | 2.58 |
| 400 | 71.25 | 60 | 8 | 0.955 | 2.39 |
| 400 | 71.25 | 66 | 4 | 0.517 | 1.29 |
| 400 | 71.25 | 66 | 8 | 0.479 | 1.20 |
| 400 | 71.25 | 66 | inf (jitter) | 0.448 | 1.12 |

Model Monte Carlo (320 MS/s, M = 4, sigma 1.62 ps, 100 draws, held output): skew-tone SNR mean-power 66.0 dB (eq. 7: 66.0 dB), worst 60.4 dB.

With four MUX paths (M = 4) the skew tones of a 57 MHz output fall at 23, 103 and 137 MHz: on the
stop-band images. Held at -66 dBc (6 dB under F4, room for unit mismatch and opamp spread), the MUX
phases may have 1.62 ps of skew sigma at 320 MS/s and 1.29 ps at 400 MS/s; random jitter 1.40 / 1.12 ps.
The model's Monte Carlo of the same skew (held output) agrees with eq. (7): 66.0 dB in mean power. In
the model's record (the held spectrum over the nominal hold) skew tones read up to 2.3 dB higher than in
the held output (the hold's sinc is divided out): a bench that reads the record is conservative.

### Swing (`docs/hand/budgets.py`, from the model)

| input tone | ADBs (V) | sub 0 | sub 1 | sub 2 | sub 3 | MUX |
|---|---|---|---|---|---|---|
| 22-24 MHz (the input band) | 0.300 | 0.323 | 0.325 | 0.323 | 0.323 | 0.325 |
| 0-40 MHz (any input) | 0.300 | 0.339 | 0.331 | 0.339 | 0.398 | 0.398 |

For a 0.3 V peak input (0.6 Vpp differential); per side half of it about 0.6 V common mode.

### Power and area (`docs/hand/budgets.py`)

| block | gm1 (mS) | power (mW) |
|---|---|---|
| ADBs + subfilters (8 opamps) | 12.5 | 32.0 |
| MUX (1 opamp) | 7.5 | 2.4 |
| T/H (1 opamp, test) | 12.5 | 4.0 |
| clock generator (CV2f, 21 phases) |  | 2.6 |
| total analog (F6 <= 60 mW) |  | 40.9 |
| test buffer (apart): two followers, 1.5 x peak into 50 Ohm |  | 10.8 |

| block | area (mm2) |
|---|---|
| tap and feedback capacitors | 0.0358 |
| ADB capacitors | 0.0107 |
| MUX capacitors | 0.0107 |
| opamps (9) | 0.0432 |
| switches | 0.0080 |
| clock generator | 0.0300 |
| core (S3 <= 0.5 mm2) | 0.138 |

The opamps' gm is the one their unity-gain frequency needs into their load, at gm/Id = 12 with 1.6x for
bias, CMFB and gain-boost amplifiers; the clock generator is CV^2f of 21 phases at 0.5 pF each. 41 mW
against F6's 60 mW; the test buffer is reported apart. 0.14 mm2 against the 0.5 mm2 stretch row.

### The opamp requirement (`docs/hand/opamp_req.py --runs 50`)

By the method of the 1988 decimator paper: the response's deviation against each opamp's DC gain and
bandwidth, in the model, for the core opamps (four ADBs, four subfilters) and the MUX opamp separately,
with a spread between opamps (A0: sigma 1.3 dB, UGB: 5 %, the paper's Monte Carlo) and 50 draws a point.
A point keeps the rows when the rejection stays within 2 dB of the taps', the droop within 0.1 dB, the
tones that differences between paths make (the image change against the same circuit without spread)
and the offset images (10 mV at the input) at or below -66 dBc. At 320 MS/s:

| opamps | A0 (dB) | rejection (dB) | droop (dB) | path tones (dBc) | offset images (dBc) | gain change (%) | rows kept |
|---|---|---|---|---|---|---|---|
| core | 30 | 32.44 | 0.463 | -37.3 | -58.7 | -11.220 | no |
| core | 40 | 41.08 | 0.460 | -46.6 | -68.5 | -3.784 | no |
| core | 50 | 46.68 | 0.459 | -55.0 | -78.4 | -1.222 | no |
| core | 55 | 48.38 | 0.459 | -60.0 | -83.4 | -0.690 | no |
| core | 58 | 49.11 | 0.459 | -62.9 | -86.4 | -0.489 | no |
| core | 60 | 49.51 | 0.459 | -64.9 | -88.4 | -0.389 | no |
| core | 62 | 49.83 | 0.459 | -66.9 | -90.3 | -0.309 | yes |
| core | 64 | 50.10 | 0.459 | -68.9 | -92.3 | -0.246 | yes |
| core | 66 | 50.30 | 0.459 | -70.9 | -94.3 | -0.195 | yes |
| core | 70 | 50.40 | 0.459 | -74.9 | -98.3 | -0.123 | yes |
| core | 80 | 50.52 | 0.459 | -84.9 | -108.3 | -0.039 | yes |
| mux | 30 | 50.58 | 0.459 | -204.9 | -228.3 | -3.362 | yes |
| mux | 40 | 50.58 | 0.459 | -204.9 | -228.3 | -1.088 | yes |
| mux | 50 | 50.58 | 0.459 | -204.9 | -228.3 | -0.347 | yes |
| mux | 55 | 50.58 | 0.459 | -204.9 | -228.3 | -0.195 | yes |
| mux | 58 | 50.58 | 0.459 | -204.9 | -228.3 | -0.138 | yes |
| mux | 60 | 50.58 | 0.459 | -204.9 | -228.3 | -0.110 | yes |
| mux | 62 | 50.58 | 0.459 | -204.9 | -228.3 | -0.087 | yes |
| mux | 64 | 50.58 | 0.459 | -204.9 | -228.3 | -0.069 | yes |
| mux | 66 | 50.58 | 0.459 | -204.9 | -228.3 | -0.055 | yes |
| mux | 70 | 50.58 | 0.459 | -204.9 | -228.3 | -0.035 | yes |
| mux | 80 | 50.58 | 0.459 | -204.9 | -228.3 | -0.011 | yes |

| opamps | UGB (MHz) | settling error | rejection (dB) | droop (dB) | path tones (dBc) | offset images (dBc) | gain change (%) | rows kept |
|---|---|---|---|---|---|---|---|---|
| core | 200 | 8.2e-02 | 30.52 | 0.460 | -38.0 | -62.9 | -7.129 | no |
| core | 300 | 2.4e-02 | 38.07 | 0.459 | -46.3 | -71.0 | -1.866 | no |
| core | 400 | 6.7e-03 | 45.15 | 0.459 | -54.0 | -79.6 | -0.506 | no |
| core | 450 | 3.6e-03 | 48.24 | 0.459 | -58.1 | -84.0 | -0.265 | no |
| core | 500 | 1.9e-03 | 50.30 | 0.459 | -62.2 | -88.5 | -0.140 | no |
| core | 550 | 1.0e-03 | 50.71 | 0.459 | -66.4 | -93.1 | -0.074 | yes |
| core | 600 | 5.5e-04 | 50.66 | 0.459 | -70.7 | -97.7 | -0.039 | yes |
| core | 700 | 1.6e-04 | 50.60 | 0.459 | -79.5 | -107.0 | -0.011 | yes |
| core | 800 | 4.5e-05 | 50.58 | 0.459 | -88.5 | -116.5 | -0.003 | yes |
| mux | 300 | 2.3e-02 | 41.20 | 0.468 | -43.8 | -228.4 | -1.383 | no |
| mux | 400 | 6.6e-03 | 45.83 | 0.462 | -52.2 | -228.4 | -0.394 | no |
| mux | 500 | 1.9e-03 | 48.78 | 0.460 | -60.9 | -228.3 | -0.114 | no |
| mux | 600 | 5.3e-04 | 50.20 | 0.459 | -69.7 | -228.3 | -0.033 | yes |
| mux | 700 | 1.5e-04 | 50.45 | 0.459 | -78.7 | -228.3 | -0.010 | yes |
| mux | 1000 | 3.5e-06 | 50.57 | 0.459 | -106.3 | -228.3 | -0.000 | yes |
| mux | 1500 | 6.5e-09 | 50.58 | 0.459 | -152.7 | -228.3 | -0.000 | yes |
| mux | 2000 | 1.2e-11 | 50.58 | 0.459 | -198.9 | -228.3 | -0.000 | yes |

How accurate the MUX's settling must be: an error common to the four paths only filters (the MUX
output follows out[n] = out[n-1] + a (v[n] - out[n-1]): at 1e-2 it moves no image by more than
-86 dBc); a difference between paths makes images, and the loop bandwidths of four paths differ:

| settling error e | bandwidth spread | rejection (dB) | droop (dB) | image change (dBc) |
|---|---|---|---|---|
| 1e-02 | 0% | 50.65 | 0.462 | -85.7 |
| 1e-02 | 5% | 46.11 | 0.463 | -50.4 |
| 1e-02 | 20% | 30.74 | 0.472 | -31.9 |
| 3e-03 | 0% | 50.60 | 0.460 | -96.1 |
| 3e-03 | 5% | 48.84 | 0.460 | -59.0 |
| 3e-03 | 20% | 35.21 | 0.465 | -36.9 |
| 1e-03 | 0% | 50.58 | 0.459 | -105.6 |
| 1e-03 | 5% | 50.01 | 0.459 | -67.5 |
| 1e-03 | 20% | 39.01 | 0.462 | -41.6 |
| 3e-04 | 0% | 50.58 | 0.459 | -116.1 |
| 3e-04 | 5% | 50.38 | 0.459 | -77.5 |
| 3e-04 | 20% | 42.68 | 0.461 | -46.7 |
| 1e-04 | 0% | 50.58 | 0.459 | -125.6 |
| 1e-04 | 5% | 50.50 | 0.459 | -85.3 |
| 1e-04 | 20% | 45.41 | 0.460 | -51.4 |

With 5 % bandwidth spread the settling error must be at most 1e-3 (-67.5 dBc); 20 % spread would need
far less than 1e-4. All opamps together, raised until the rows hold:

All opamps at once, at the ss 125 C figures (worst of 50 draws): core A0 66 dB, UGB 666 MHz; MUX A0 30 dB, UGB 726 MHz: rejection 50.32 dB (ideal 50.58), droop 0.459 dB, path tones -69.5 dBc, offset images -93.7 dBc -> rows kept.
BLOCKS 320 MS/s at the ss requirement point: ADB delay gain error -0.0551 %; subfilter transfer gain errors -0.163, -0.122, -0.163, -0.127 %; MUX gain error -3.36 % (common to the paths), MUX settling error 1.1e-04 of each step
REQUIREMENT 320 MS/s at tt (ss 125 C keeps 6 dB less gain and 70% of the bandwidth): core opamp A0 >= 72 dB, UGB >= 951 MHz; MUX opamp A0 >= 36 dB, UGB >= 1037 MHz
All opamps at once, at the ss 125 C figures (worst of 50 draws): core A0 64 dB, UGB 880 MHz; MUX A0 30 dB, UGB 1100 MHz: rejection 50.10 dB (ideal 50.58), droop 0.459 dB, path tones -68.5 dBc, offset images -92.1 dBc -> rows kept.
BLOCKS 400 MS/s at the ss requirement point: ADB delay gain error -0.0694 %; subfilter transfer gain errors -0.194, -0.151, -0.194, -0.157 %; MUX gain error -3.36 % (common to the paths), MUX settling error 5.0e-05 of each step
REQUIREMENT 400 MS/s at tt (ss 125 C keeps 6 dB less gain and 70% of the bandwidth): core opamp A0 >= 70 dB, UGB >= 1257 MHz; MUX opamp A0 >= 36 dB, UGB >= 1571 MHz

So the core opamps need 66 dB and 670 MHz at ss 125 C, about 72 dB and 950 MHz at tt: the gain-boosted
telescopic of kit-notes (65-72 dB, 1.56 mW) is at its edge, and a two-stage (62-71 dB, 3.8 mW) below it
at ss. The gain is set by the spread between the eight core opamps, not by the mean: 1.3 dB of sigma
turns the 0.16 % finite-gain error into path differences of about 0.03 %. The MUX opamp needs only 30 dB
(its error is common) but 730 MHz-1.1 GHz of bandwidth, matched between the paths.

### The table fixed (`specs/specs.yaml`)

The brief's rows are confirmed, none revised: the taps give 50.3 dB ideal against F1's 40 dB, the droop
is 0.49 dB against F2's 1 dB, the noise budget leaves F5 5.5 dB, the power budget is 41 mW against F6's
60 mW. Every block's rows are derived from them with the reason written beside each limit (M: the
model's rows, gating now; OA core opamp, MA MUX opamp, AD ADB, SF subfilter, MX MUX, CK clock generator,
TH test T/H, BF test buffer: in the unmet list until the block is built; T: the tap, re-derived above).
The corner table (specs/corners.yaml) holds tt 27 C, ss 125 C and ff -40 C at 1.2 V, and ss 125 C at
1.14 V and ff -40 C at 1.26 V (the supply's +-5 %); every bench's corner files follow it.

## Core opamp (blocks/ota)

The numbers of this part are printed by `taskset -c 3,4,5 .venv/bin/python docs/hand/ota_design.py`
(about 20 s on three cores: the project's schematic `blocks/ota/xschem/ota.sch` netlisted by xschem, the
kit's corner sections of specs/corners.yaml, the benches' CMFB servo, Monte Carlo seeds 1..16), except
the rows' measured values, which are the benches' (`taskset -c 3,4,5 make -o .venv/.stamp BLOCK=ota sim
FORM=short`, build/ota/results_schematic_short.json: short form, 8 Monte Carlo draws).

The cell: a fully differential folded cascode with an NMOS input pair (M1, 158.4/0.2 um each, tail M0),
PMOS folding sources M3 (on vbp) and M7 (on the CMFB node), PMOS cascodes M4 driven by booster B, NMOS
cascodes M5 driven by booster A, NMOS sinks M6; both boosters single-ended folded cascodes that hold
their cascode's source at a reference (booster B: the folding node fa at fref; booster A: sa at sref);
a switched-capacitor CMFB on M7; every bias from the 20 uA pin.

### The rows and where their limits come from

| row | figure | limit | where the limit comes from (specs/specs.yaml) | schematic worst (short form) | status |
|---|---|---|---|---|---|
| OA1 | DC gain, the smallest over \|vod\| <= 0.4 V | >= 66 dB | opamp_req.py: eight core opamps with sigma 1.3 dB of A0 between them; 66 dB keeps the path tones at -69.5 dBc and the rejection within 0.3 dB | 59.0 dB ss_lv (ss 62.4, tt 67.6) | unmet |
| OA2 | unity-gain frequency into the subfilter load (crossover / the model's beta) | >= 670 MHz | settling to 1e-3 in the 5.5 ns window with 5 % spread between opamps; 666 MHz together with OA1 (320 MS/s) | 474 MHz ss_lv (ss 489, tt 614) | unmet |
| OA3 | phase margin, the smaller of the subfilter and ADB loops | >= 60 deg | the single-pole settling the model and OA2 assume (overshoot under 10 %) | 61.3 deg ff_hv (ADB loop) | met |
| OA4 | output range, differential peak within 6 dB of the peak gain | >= 0.6 V | 1.5 x the largest subfilter output, 0.40 V (model swings) | 0.422 V ss_lv (ss 0.470, tt 0.539) | unmet |
| OA5 | power with CMFB and bias | <= 4 mW | eight core opamps, 32 mW of F6's 60 mW | 3.19 mW ff_hv | met |
| OA6 | 0.1 % settling of the 0.4 V step | <= 5.5 ns | the core's half period less the gaps, 6.25 - 0.75 ns | 5.34 ns ss_lv | met |
| OA7 | systematic offset | \|x\| <= 1 mV | half the kit's random sigma, so that an asymmetry shows | 7.7e-10 mV | met |
| OA8 | Monte Carlo offset | \|x\| <= 11 mV | a third of the 0.1 V a side OA4 leaves over the model's swing, over the noise gain 2.69 | 5.65 mV mc8 (sigma 3.2 mV) | met |
| OA9 | Monte Carlo output CM one phase after the step | \|x\| <= 20 mV | 20 mV of the 0.2 V a side around the step; the switches' overdrive | 11.2 mV mc6 (sigma 6.6 mV) | met |
| OA10 | ADB network output noise, 10 MHz-20 GHz | <= 52 nV2 | F5 with 3 dB kept: 126.6 + 11.0 (x - 1) <= 225 nV2 at ss, x <= 9.98 times the budget's 3.96 nV2 (x 398/300) | 82.2 nV2 ss_lv (ss 78.9, tt 53.5) | unmet |

### Why a folded cascode: the headroom

At tt the output stack sits at (Vds against the kit's PSP Vdsat): sink M6 0.146 / 0.156 V, NMOS cascode
M5 0.453 / 0.165 V, PMOS cascode M4 0.416 / 0.173 V, folding sources M3 and M7 0.186 / 0.192 V; the tail
M0 0.211 / 0.152 V. The levels: sref 0.147 V (the sinks' Vds, held by booster A: v(sa) 0.146 V), fref at
vdd - 0.185 V (booster B: v(fa) at vdd - 0.186 V), vcna 0.599 V, vcpb 0.391 V, vbp 0.640 V. The sinks
and the folding sources are set at the edge of their Vdsat (-10 and -6 mV at tt, -18 and -27 mV at
ss_lv), because every millivolt they keep is taken from the output: the output may rise to v(fa) -
Vdsat4 = 0.840 V and fall to v(sa) + Vdsat5 = 0.311 V, +0.242 / -0.288 V a side about its 0.598 V common
mode at tt, and +0.161 / -0.216 V at ss_lv (1.14 V). The bench's 6-dB range (OA4) reads 0.539 V
differential peak at tt and 0.422 V at ss_lv: the same window, with the 6-dB criterion
a little looser than Vds = Vdsat.

A telescopic stack of the same devices (tail + input + two cascodes + load) sums 0.810 V of Vdsat at tt
and 0.961 V at ss_lv: with its input common mode free (0.539 V in, 0.640 V out) it would leave 0.195 V a
side at tt and 0.090 V at ss_lv. A switched-capacitor stage resets its summing node to the output's level
(the autozero's unity feedback), and with equal input and output common mode the output can fall only
Vgs1 - Vdsat1 - Vdsat5 below it, whatever that common mode: 0.094 V at tt, 0.030 V at ss_lv (kit-notes'
measured gain-boosted telescopic, 6-dB criterion: +-0.14-0.18 V). Against the model's 0.2 V a side the
telescopic is out; the folded cascode's pair stands beside the output stack, not under it. Its price is
the folding current: 1007 uA a side in M3 + M7 at tt, for 413 uA in the output branch and 594 uA of
the pair's.

The mirrors are whole numbers of a unit, but a unit's current follows its finger width in the kit's
model: M6 (7 um fingers) carries 23.6 uA per unit, 18 % more than MB0's 4 um unit at the same Vds (413
uA where sizes.yaml's 17.5 units say 0.35 mA), M0 (4.6 um) 12 % more (1188 uA for 52.9 units); MB1 and
the PMOS M3 (4 and 3.7 um fingers) are within 1.6 %. The CMFB's M7 takes the difference up (637 uA a
side for 32 units), and M3's 18.5 units were tuned for the tt common mode; the error is systematic,
common to every draw, and costs neither OA8 nor OA9, but the currents in sizes.yaml's comments are the
unit counts', not the circuit's.

### Booster B is in the signal path

The folding node's resistance ro_f = 1/(gds1 + gds3 + gds7) is 566 Ohm at tt (601 at ss_lv, 530 at ff_hv):
gds1 0.442 + gds3 0.484 + gds7 0.842 mS at tt, the folding sources at their Vdsat giving most of it. With
gm4 5.16 mS, gm4 ro_f = 2.92 (2.63-3.10): an unboosted PMOS cascode would lose 23 % (22-25 %) of the
pair's signal current into ro_f. Booster B keeps it out where it has gain, and its gain in the loop is
33.0 dB at 1 kHz (35.5 at ff_hv), 17.2 dB at 10 MHz and 1.7 dB at 100 MHz, 1.5 dB at the ADB loop's
crossover (booster A: 34.6, 17.5, 3.4, 2.1 dB). Around the crossover the folding node therefore carries
signal voltage, and M1's gate-drain capacitance returns it to the input. In the ADB network (1 pF
flip-around, 2 pF load, Middlebrook's double injection as the loop-gain bench), real against booster B replaced
by an ideal inverting VCVS (gain 300, at the real circuit's gate level):

| corner | booster B | A0 (dB) | crossover (MHz) | phase margin (deg) | C_in 10 MHz / crossover (fF) | G_in at crossover (uS) |
|---|---|---|---|---|---|---|
| tt | schematic | 69.3 | 402 | 63.7 | 356 / 423 | -290 |
| tt | ideal, gain 300 | 78.2 | 538 | 87.0 | 208 / 208 | +1 |
| ff_hv | schematic | 73.5 | 471 | 61.3 | 393 / 471 | -409 |
| ff_hv | ideal, gain 300 | 82.0 | 626 | 86.6 | 226 / 226 | +1 |

With the real booster B the loop keeps 63.7 degrees instead of 87.0 at tt (61.3 instead of 86.6 at ff_hv),
crosses at 402 MHz instead of 538, and its input admittance at the crossover is 423 fF with a negative
conductance of -290 uS instead of 208 fF; the DC gain is 69.3 dB instead of 78.2. The phase margin in the
benches, 61.3 degrees at ff_hv (OA3, 1.3 degrees over its limit), is this; booster B is therefore biased
for speed (1.5 units, a short-L mirror), and the margin it leaves is what holds OA2 back (below).

### The SC CMFB and the reference transfer at 8 units

The SC CMFB's steady state obeys out CM - vcm = v(cmfb) - v(vbp) (gain 1): a current imbalance dI
between the PMOS folding sources and the NMOS tail and sinks leaves dI / gm7 of common-mode error (gm7
12.30 mS for both sides at tt: 1 % of the 2015 uA folding current costs 1.6 mV). The PMOS side is
mirrored from MB2, fed by MB1 from the NMOS reference, so MB1/MB2's mismatch is an error no loop
corrects. Over 16 mismatch draws (mos_tt_mismatch, setseed 1..16; the static common mode of the CMFB's
steady state, the DC unity loop):

| reference transfer | mean (mV) | sigma (mV) | worst (mV) |
|---|---|---|---|
| MB1, MB2, MB1C, MB2C at 8 units (the schematic) | -0.47 | 4.92 | -10.53 |
| the same at 1 unit each | -1.39 | 10.89 | -20.19 |

At one unit the worst draw reaches OA9's 20 mV with nothing left for the step; at 8 units it takes half.
The offset is not touched (2.7 / 2.8 mV sigma). The bench's OA9 (one phase after a step, the CMFB
clocked) reads sigma 6.6 mV, worst 11.2 mV over its 8 draws.

### Noise

At 10 MHz (tt) the input-referred density is 7.02 nV/rtHz (49.3 nV2/Hz, the devices' squares summed to
the same). Per block, each device's PSP sources squared and summed (thermal: idid, igig (the channel
noise's part correlated with the induced gate noise, which PSP carries on its own node into the drain
current) and the gate resistance; flicker):

| block | share (%) | of it flicker (nV2/Hz of the total) |
|---|---|---|
| booster B (both, 18 devices) | 53.8 | 9.86 of 26.52 |
| booster A (both) | 19.9 | 2.67 of 9.80 |
| folding sources M7 (cmfb) | 9.9 | 1.76 of 4.90 |
| input pair M1 | 6.6 | 0.64 of 3.26 |
| folding sources M3 (vbp) | 5.8 | 1.04 of 2.87 |
| sinks M6 | 4.0 | 0.50 of 1.95 |
| tail, cascodes, bias, CMFB | 0.0 | |

The top devices are booster B's PMOS folding sources (16.3 % and 15.0 %, both sides together) and its NMOS
input pair (7.7 % and 7.6 %). A third of the density (16.5 of 49.3 nV2/Hz) is flicker, even at 10 MHz: the
boosters' devices are a few um wide. The total is 18.8 times the pair's own channel noise (itself 0.82 x 2
4kT/gm1, gm1 10.35 mS), where the budget's telescopic assumed 1.5. The reason is the folding node again: a
booster's input noise moves its source node, booster B's through 1/ro_f, so referred to the input it is
divided by gm1 ro_f = 5.9 only (booster A's by gm1/gds6 = 15.0). In the ADB network the output noise from
10 MHz to 20 GHz is 53.2 nV2 (231 uVrms; the bench: 53.5 nV2), 13.4 times the budget's opamp term of 3.96
nV2 (4/3 kT gamma / C_eff with gamma 1.5, C_pi 100 fF, beta 0.91).

The input capacitance: the loop's beta at 1 kHz is 0.674 (the model's 0.909), C_F/beta - C_F = 483 fF a
side (the loop-gain bench's cin); from the input current it is 356 fF at 10 MHz and 423 fF at the
crossover, and 208 fF at both with booster B ideal: the difference is booster B's (the folding node's
signal through M1's gate-drain capacitance), the rest the pair's, all against the model's C_pi of 100 fF,
with a noise gain 1/beta to match.

### Slewing and the sink current

The 0.4 V differential step moves each output 0.2 V into C_eff = 2.55 pF a side at tt (the 1 pF load,
C_F in series with C_sum and C_in, and the OTA's own 642 fF at 300 MHz: CMFB capacitors, cascode
drains). The falling side is sunk by M6 (413 uA; half the tail, 594 uA, is more), the rising side sourced
by half the tail: 1.23 ns falling, 0.86 ns rising at tt, 1.27 / 0.91 ns at ss_lv. The first input step
(133 mV differential) asks gm1 v_id/2 = 689 uA a side at tt (550 uA at ss_lv), more than the sink gives:
the falling output slews for about 1.2 ns of the 5.5 ns window, and the bench settles in 3.89 ns (tt) and
5.34 ns (ss_lv). At half the sink current the slewing alone would take twice as long, which is why M6 is
17.5 units and why the sink, not the tail, sets the output branch's current.

### The rows that stand unmet (schematic), and what it would take

- **OA1 (59.0 dB at ss_lv, 62.4 at ss, 67.6 at tt; >= 66 dB).** The gain at vod = 0 is 63.7 dB at ss_lv,
  59.0 dB the smallest over the swing: the upper side has 0.161 V of range at ss_lv, less than the 0.2 V a
  side the swing asks, so M4 nears its Vdsat. Booster B's 33 dB sets the gain at vod = 0: with it ideal
  the gain is 78.2 dB at tt instead of 69.3. It would take booster B gain without losing its speed (its
  gain is already down to 1.7 dB at 100 MHz and 1.5 dB at the crossover), or a higher folding-node
  resistance (folding sources with more Vds, taken from the output range, or longer, with more capacitance
  at the folding node), and range at ss_lv (OA4).
- **OA2 (474 MHz at ss_lv, 489 at ss, 614 at tt; >= 670 MHz).** The subfilter loop's crossover at ss over
  beta_model. More input gm at ss would raise it (power: 3.19 mW of 4 mW at ff_hv), but it raises the ADB
  loop's crossover at ff_hv too, where the phase margin is 61.3 degrees against OA3's 60: the margin
  booster B takes (87 degrees with it ideal) is in the way, and so is its share of the input capacitance.
  The circuit itself settles within OA6 at every corner (5.34 ns at ss_lv): OA2 is the model's single-pole
  requirement with 5 % spread between opamps; the row is kept as derived.
- **OA4 (0.422 V at ss_lv, 0.470 at ss, 0.539 at tt; >= 0.6 V).** At 1.14 V the four-device output stack
  leaves the output 0.360 .. 0.736 V (+0.161 / -0.216 V about its 0.576 V common mode); 0.3 V a side needs
  lower Vdsat in all four (wider devices: capacitance at the folding node and the output, which OA2/OA3
  pay) or a second stage (kit-notes: +-0.4 V, 3.8 mW, its pole in the ADB loop). The measured range covers
  the model's own largest swing, 0.40 V, without OA4's 1.5 x margin.
- **OA10 (82.2 nV2 at ss_lv, 78.9 at ss, 53.5 at tt; <= 52 nV2).** Booster B makes 53.8 % of the input
  noise at tt and booster A 19.9 %; a third of the density is flicker. A higher folding-node resistance
  divides booster B's noise power by (gm1 ro_f)^2 (now 5.9^2); larger booster devices cut their flicker,
  more booster current their thermal noise; less input capacitance (booster B's Miller half) raises beta.
  Each of these is the same booster-B and folding-node trade as OA1-OA3.

### On the extracted layout

Benches 1 and 2 (loop gain, step) rerun on the Magic R+C extraction at the five corners (`make BLOCK=ota
postsim`; the DC swing, noise and Monte Carlo are the schematic's). The first layout lost 4 degrees of
phase margin in the ADB loop (57.8 at ff_hv) and 0.35 ns of settling at ss_lv (5.69 ns). Two layout faults
showed in the extracted netlist: the folding nodes carried 93 fF of wiring a side, and the inputs were
routed asymmetrically (inp-ibias 2.72 fF against inn-ibias 0.05 fF, inn-vdd 0.96 against 0.12): in the
step the output common mode dips about 25 mV and recovers over about 10 ns, and through the unequal
couplings that came back into the differential output. The reworked layout (blocks/ota/layout/README.md)
has the input pair as a row that a half turn maps onto itself with A and B swapped, shielded input
channels, every input coupling within 10 % of its mirror (checked in the pex step by
`blocks/ota/layout/parasitics.py`, which fails on an asymmetry), the folding nodes at 64 fF (about 55 fF
of it the devices' own strips: fewer or shorter fingers, not routing, would go lower) and the signal
lines' series resistance cut (input pin to gates 12 Ohm, was 32). Extracted, short form:

| corner | tt | ss | ff | ss_lv | ff_hv |
|---|---|---|---|---|---|
| phase margin, ADB loop (deg) | 63.3 | 65.7 | 61.6 | 66.4 | 60.5 |
| UGB, subfilter (MHz) | 546 | 434 | 641 | 420 | 658 |
| 0.1 % settling (ns) | 4.35 | 5.33 | 3.91 | 5.74 | 3.91 |

OA3 holds on the extracted layout (60.5 degrees at ff_hv); OA6 does not at ss_lv (5.74 ns against 5.5;
OA6E in the unmet list). Removing every extracted capacitor raises the ff_hv margin by only 0.4 degree;
extracting without resistance gives 61.6 degrees: the input lines' resistance costs about 1 degree, the
output lines' 1.4. The extracted crossover stays about 18 % under the schematic's even without wiring C
and R: the devices' own extracted capacitance. The slow corner needs speed that the ADB loop's margin at
the fast corner does not leave while the bias current is constant over corners (the 20 uA pin is a bench
source here; the bias generator, a later block, may give a current that rises at the slow corner).

`tests/test_ota_design.py` (2 s) holds the script's mechanics: its netlist edits change exactly the four
reference devices and exactly booster B's 18 devices, and its per-device noise split adds up to ngspice's
own input-referred density (every PSP source counted once).

## Before the milestone

The numbers of this part are printed by `python3 docs/hand/tap_limits.py` (fixed seed, counted
draws), except where a bench result is named.

## The filter from Table I (first look; the first milestone fixes the table)

Table I's capacitors over their subfilter's summing capacitor give the 15 weights
h = [0.2504, 0.483, 0.3152, -0.1878, -0.5757, -0.1709, 0.6346, 1.0, 0.6346, -0.1709, -0.5757,
-0.1878, 0.3152, 0.483, 0.2504] (symmetric, linear phase). At 320 MS/s output, with the images of
a 22-24 MHz input at 80 MS/s falling at 22-24, 102-104 and 136-138 MHz, the ideal response has
**46.2 dB** stop-band rejection and **0.53 dB** passband droop over 56-58 MHz. In 96 fF units the
taps are 1.6 to 9.5 units (spread 5.9).

## tap

The tap branch carries one weight: its charge Cs (vin - vcm) = units x Cunit x vin goes into a
subfilter's accumulator each input cycle. Its rows (specs/specs.yaml T1-T8) follow.

**T1, weight gain error <= 0.5 %** (the Table I derivation; re-derived to 0.25 % for the integer taps at the first milestone, above). The stop-band sits on the multi-notch zeros, so it is the
figure most sensitive to weight errors. Independent errors of sigma 0.5 % leave a median of 45.0 dB
and a 1st percentile of 40.5 dB; 1 % gives 42.3 / 37.0 dB. The worst sign pattern of +-0.5 % errors
on all 15 taps (2000 random sign draws) leaves 40.1 dB, F1's limit. A deterministic tap error
common to all weights only scales the gain; one that differs with the unit count does not, so the
bound is put on the absolute error of every tap at every corner: |e| <= 0.5 %. A 20 % error in one
of four units (the planted fault, +5 % of the weight) must and does break it.

**T2, offset <= 0.106 mV.** Eq. (2) at SNR_os = 60 dB (the -60 dBc fixed-pattern row) with
A = 0.3 V (0.6 Vpp differential) gives sigma_os = A/sqrt(2) 10^(-60/20) = 0.212 mV for a polyphase
path. A path sums up to four taps (Table I: four per subfilter), independent, so each tap gets
0.212/sqrt(4) = 0.106 mV, input-referred and differential. (At 45 dB the paper's 2 mV becomes
1.19 mV at our amplitude.)
By symmetry the two sides' charge injection cancels in the difference, so the offset of a good
cell is tiny at every corner and the row is really a symmetry check of schematic and layout; the
mismatch part is T6. It does fail when the symmetry breaks: the planted fault p1e2x (the p side's
p1e nMOS switch at twice its width) measures 18.2 mV at ff (short form), 170 times the limit.

**T3, SNDR >= 56 dB.** F5 asks 50 dB for the filter: noise plus distortion at most 1e-5 of the
signal power. The tap's distortion and settling error may take a quarter of it (-6 dB), the rest
left to the kT/C noise, the opamps and the MUX: 56 dB. The tap's harmonics add coherently through
the filter with the same weighting as the signal, so the tap's figure is the filter's share.

The figure is taken with the input held, as every tap of the filter sees it: the DAC's output is
held at 80 MS/s (the paper's Sec. II; its test chip puts a T/H in front for that reason, Sec. IV-E)
and the ADB outputs a tap samples are held. The bench holds it exactly: a staircase of the sine's
sample values, stepped inside p2 while the input switch is open (the former bench T/H set a floor of
73 dB: see Bench floors below). With the sine driving the tap directly the input switch tracks a moving signal, and the
signal-dependent Ron of the transmission gate gives HD3 of about -50 dBc at 23 MHz (-69 dBc at
2.8 MHz): that stress case is measured (fft_track) and printed in the datasheet, and it is the
reason a tap must never sample an unheld signal in this filter.

**T4, largest spur <= -60 dBc.** The tone rows (F3, F4) are -60 dBc; a tap harmonic that falls in
the output band passes with the signal's weight, so a single tap must meet them alone.

**T5, T6, Monte Carlo.** Every mismatch sample must hold T1 (0.5 %); that implies sigma <= 0.17 %,
where 99.9 % of filters keep 42-43 dB. The offset of every sample must be within 3 x 0.106 =
0.32 mV (the 3 sigma point of T2's budget). Since the cell moved to 16 units of 4 um, T5 is held on the extracted netlist like T6: the kit draws one capacitance factor per cap_cmim instance whatever its m, so the schematic's single m = 16 instance varies like one 4 um unit (0.25 % a side) instead of sixteen (0.0625 %); in the full form 4 of 32 schematic seeds passed 0.25 % (worst +0.330 %), the extracted worst is -0.108 %.

Where the offset comes from (`docs/hand/offset_attribution.py`, schematic, tt mismatch, 32 seeds,
zero input; mismatch switched on one switch group at a time with the model's `mm_ok` flag):

| mismatch on | sigma (mV) |
|---|---|
| all devices | 0.195 |
| S2, top-plate TG (opens first, p1e) | 0.138 |
| S4, output TG (p2, into the virtual ground) | 0.141 |
| S1 input TG / S3 bottom-plate TG / sampling caps | 0.0006 / 0.0074 / 0 |
| all, threshold and mobility terms only (dL = 0) | 0.056 |
| all, length term only | 0.135 |

The offset is the mismatch of the channel charge that the two constant-voltage switches, S2 and
S4, leave on each side; the switches at signal nodes (S1, S3) inject nothing differential, as
bottom-plate sampling intends. The kit's length mismatch (2 nm absolute, one draw per instance,
not scaled by area or by ng) dominates. Its per-instance draw is what separates schematic from
layout: the schematic's switch is one `sg13_lv_nmos ng=6` instance, one length error for all six
fingers, while the extracted netlist has six finger devices with six independent errors, as six
gates are in silicon; the length term then averages down by sqrt(6). Measured: schematic weight-bench
Monte Carlo (32 seeds) sigma 0.195 mV, worst 0.43 mV, as the attribution above (0.195 mV) says;
extracted 0.105 mV, worst 0.244 mV (the 4 x 8 um cell; the 16 x 4 um cell, full form: extracted worst 0.216 mV at mc20). (Before the fixture's Cf lost its own mismatch draw, the same
seeds drew other samples: 0.129 mV schematic, 0.095 mV extracted.) T6 is
therefore held on the extracted netlist, which is also where the brief binds its rows; the
schematic figure is printed in the datasheet.

The 0.106 mV budget itself is conservative, and stays: it adds each tap's input-referred offset
at the path input with unit weight. A path's output offset is the sum of its taps' charges, sum q_i,
against a signal of A |sum C_i e^{-jwd_i}|; Table I's path 0 has |sum C_i e^{-jwd_i}| = 10.3 units
(990 fF) at 57 MHz, 2.5 times a 4-unit tap's Cs. Referred that way, four 4-unit taps of offset
sigma s give a path sigma of 0.79 s, and eq. (2)'s 0.212 mV allows s = 0.27 mV.

**T7, T8, kT/C.** Per side, phase 1 freezes kT/Cs of charge noise on Cs when p1e opens; phase 2's
transfer through S3 and S4 adds an independent kT/Cs when p2 opens. Referred to the input that is
2kT/Cs a side, **4kT/Cs differential**: with Cs = 16 x 24.64 fF = 394 fF, 205 uVrms at 300 K.
The transient estimate of a variance from M independent samples has a relative standard deviation
sqrt(2/M); the transient (trnoise sources sized from the held-on switch's `.noise` PSD) must agree
with the `.noise` figure within 3 sqrt(2/M) (26.5 % at M = 256, 13.3 % at M = 1024).
The kit's transistor noise model is not an equilibrium resistor: a held-on transmission gate's
PSD is about 1.4-1.46 x 4kT Ron (kit-notes; measured here in the noise_ac bench), so `.noise`
integrates to that factor times 4kT/Cs, not to 4kT/Cs itself. T8 therefore holds `.noise`
against F x 4kT/Cs, F measured from the same gate's PSD and its Ron, within 10 %.

## Bench floors: what each tap bench can resolve

A figure says something about the cell only when the bench that measured it reads much less with a
perfect cell in its place. Every tap bench therefore also runs, at the same corners and seeds, with
the ideal equivalent (`blocks/tap/cace/ideal/tap_ideal.spice`: each transmission gate an ideal,
noiseless conductance that follows its nMOS clock, each Cs a cap_cmim without its mismatch draw);
whatever it reports there is the fixture's own: stimulus, integrator, clocks, simulator, sample
printing, FFT. The rule (knitphase/specs.py): a figure within 10 dB (a factor of 3) of its floor is
printed as the bound it proves, not as the cell's value; a gated row fails when its floor is not
20 dB (a factor of 10) beyond its limit. For the transient noise row T7, whose figure is a ratio of
two noise measurements, the floor is the fixture's own noise power as a share of the cell's (the
ideal equivalent is noiseless but for the cap model's 55 mOhm series resistor).

What the bench changes were, and why (each measured with the ideal equivalent, short form, tt):

| bench element | before | floor before | now | floor now | limit the floor must clear |
|---|---|---|---|---|---|
| held input (T3, T4) | bench T/H: 1 S x V(p2)/1.2 into 1 pF | 73.0 dB SNDR, -83.5 dBc | exact staircase (PWL, stepped inside p2) | 142.5 dB, -150.3 dBc | >= 76 dB, <= -80 dBc |
| integrator gain (T1) | VCVS 1e5 | -0.0040 % (the static error -(Cs/Cf)/A) | VCVS 1e7 | -0.000044 % | \|x\| <= 0.05 % |
| fixture Cf in Monte Carlo (T5) | drew its own unit mismatch | 0.061 % sigma, worst 0.137 % (16 seeds, ideal tap), added to the cell's | `mm_ok=0` | -0.000044 % at every seed | \|x\| <= 0.05 % |
| sample printing (all) | `echo`, 6 digits: 1e-5 V steps | about 110 dB SNDR, 1e-5 on the weight | two-part samples, 1e-10 V | below the floors above | |
| offset (T2, T6) | | | | 0.0001 mV | \|x\| <= 0.0106 mV, 0.032 mV |
| transient kT/C (T7) | | | | 1.5 uV: 0.004 % of the cell's noise power | <= 2.65 % (M = 256), 1.33 % (M = 1024) |
| .noise against F kT/Cs (T8) | | | | -0.16 % on the ideal loop | \|x\| <= 1 % |

The floors are themselves held against hand formulas that know the answer
(`blocks/tap/cace/crosscheck.py`, run by the `sim` step after the floor run, fails on a
disagreement): the gain-error floor against -(Cs/Cf)/A = -units/A = -4e-5 % (y is read across Cf
while the summing node sits y/A below vcm, so Cs keeps Cs y/A), measured -4.43e-5 % at every corner
and seed (ratio 1.11, allowed 1 +- 0.4 since the supply corners: the solver's own scatter on this 4e-7 floor is about +-12 %, ss_lv 1.23; the rest, 4e-8 of the weight, is the solver's tolerance);
the ideal loop's resistance read from its AC pole against 2/gsw = 200 Ohm, measured 200.3 Ohm
(allowed 5 %); and the ideal cell's transient noise against its `.noise`, 1.51 against 1.71 uV
(allowed 30 %; the 20 ps noise step against the ideal loop's 78 ps time constant takes about a
fifth of the variance). Each tolerance catches a factor of 2 and a swapped sign.

The T/H's floor was not distortion of the cell: its held value depends on where the solver's time
points fall on the 80 ps p2 edge, where the T/H is a linear RC whose time constant runs from 1 ps to
infinity; that acts as a sampling jitter (73 dB at 22.8 MHz is 1.6 ps rms). With the exact staircase
the cell's own figures appear: held-input SNDR 108.6-112.4 dB on the schematic and 96.6-107.4 dB
on the extracted netlist (full form, 1024 samples), against 70-75 dB printed before. These are lower bounds of the
cell's SNDR, not its value: the transistor netlist's own simulation error (ngspice reltol 1e-3) is
in them, and it grows with the integrator gain (schematic, tt: 118.0 dB at A = 1e5, 112.7 dB at 1e7,
107.8 dB at 1e9; at 1e7 and reltol 1e-4, 113.8 dB against 110.3 dB at 1e-3, both with 6-digit
printing). Every one of them is over 40 dB beyond T3's 56 dB.
Without the fixture's Cf mismatch the Monte Carlo gain error (T5, 32 seeds) is the cell's own: sigma
0.073 % on the schematic (one Cs draw per side: 0.125 %/sqrt(2) = 0.088 % expected) and 0.044 %
extracted (four unit draws per side: 0.044 % expected), against 0.108 % and 0.083 % printed before. Likewise the gain error the datasheet
printed before (-0.004 to -0.008 %) was mostly the integrator's -0.004 %: the cell's own is now measured,
+0.0003 to -0.0005 % on the schematic and -0.002 to -0.003 % extracted, and the offset
of the schematic (0.0001 mV) sits at the bench floor, so it is printed as a bound (|x| < 0.0002 mV).

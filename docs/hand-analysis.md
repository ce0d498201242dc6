# Hand analysis

The numbers quoted here are printed by `python3 docs/hand/tap_limits.py` (fixed seed, counted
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

**T1, weight gain error <= 0.5 %.** The stop-band sits on the multi-notch zeros, so it is the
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
0.32 mV (the 3 sigma point of T2's budget).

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
extracted 0.105 mV, worst 0.244 mV. (Before the fixture's Cf lost its own mismatch draw, the same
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
2kT/Cs a side, **4kT/Cs differential**: with Cs = 4 x 97.3 fF = 389 fF, 206 uVrms at 300 K.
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
and seed (ratio 1.11, allowed 1 +- 0.25; the rest, 4e-8 of the weight, is the solver's tolerance);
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

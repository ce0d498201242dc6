# tap: datasheet

Written by `python -m knitphase.datasheet --block tap --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit 06719eb; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners (`specs/corners.yaml`): tt = mos_tt, cap_typ, 27 C, 1.2 V; ss = mos_ss, cap_wcs, 125 C, 1.2 V; ff = mos_ff, cap_bcs, -40 C, 1.2 V; mc<k> = mos_tt_mismatch, cap_typ_mismatch, 27 C, 1.2 V, seed k. Common mode 0.6 V, 80 MS/s.

Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its ideal equivalent (`blocks/tap/cace/ideal/`: ideal switches, mismatch-free capacitors), so what it reports there is the bench's own floor (stimulus, integrator, clocks, simulator, FFT). Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.

## Cell

Size 69.630 x 19.800 um (`tap.lef`). Parameters (symbol defaults): units = 4, wu = 8e-6, wn = 12e-6, wp = 24e-6, ngn = 6, ngp = 12, lsw = 0.13e-6.

Pins: inp (in), inn (in), vcm (inout), p1 (in), p1b (in), p1e (in), p1eb (in), p2 (in), p2b (in), outp (inout), outn (inout), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | floor there | extracted worst | margin | corner | floor there | floor 20 dB / 10x beyond limit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| T1 | Weight gain error (transferred charge / (units x Cunit x Vin) - 1), corners | \|x\| <= 0.5 % | derived from F1 (>= 40 dB) and F2 | -0.0004621 | 0.5 | ff | -4.431e-05 | -0.003052 | 0.497 | ff | -4.431e-05 | ok | met |
| T2 | Charge-injection offset, input-referred differential, corners | \|x\| <= 0.106 mV | derived from F3 (<= -60 dBc) by eq. (2) | \|x\| < 0.0002089 mV, at the bench floor -0.0001016 | 0.106 | ss | -0.0001016 | -0.001278 | 0.105 | ff | 5.761e-06 | ok | met |
| T3 | SNDR of the transferred samples, 0.6 Vpp differential at 22-24 MHz held at 80 MS/s | >= 56 dB | derived from F5 (>= 50 dB) | 108.6 | 52.6 | ff | 141.5 | 96.59 | 40.6 | ff | 141.5 | ok | met |
| T4 | Largest spur of the transferred samples | <= -60 dBc | derived from F3/F4 (<= -60 dBc) | -114.4 | 54.4 | ff | -151.5 | -99.12 | 39.1 | ff | -151.5 | ok | met |
| T5 | Monte Carlo weight gain error, every run (mismatch sections, fixed seed) | \|x\| <= 0.5 % | derived from F1 and F4 | 0.1653 | 0.335 | mc17 | -4.428e-05 | -0.1105 | 0.389 | mc28 | -4.428e-05 | ok | met |
| T6 | Monte Carlo offset, every run | \|x\| <= 0.32 mV | derived from F3 by eq. (2) | (held on extracted) |  |  |  | -0.2436 | 0.0764 | mc21 | -9.019e-05 | ok | met |
| T7 | Sampled kT/C noise, transient (sized trnoise-waveform sources) over the .noise figure, minus 1 | \|x\| <= 3 sqrt(2/M) % | brief: kT/C from sized trnoise sources, checked against .noise | 0.9009 (M = 1024) | 12.4 | tt | 0.003826 % | (held on schematic) |  |  |  | ok | met |
| T8 | Static .noise integrated across Cs over F kT/Cs (F = loop PSD / 4kT R_loop), minus 1 | \|x\| <= 10 % | brief: checked against .noise on a static case | 0.9489 | 9.05 | tt | -0.1649 | (held on schematic) |  |  |  | ok | met |

## Figures per corner (floor: the same bench, ideal equivalent)

| figure | schematic tt | schematic ss | schematic ff | extracted tt | extracted ss | extracted ff | floor tt | floor ss | floor ff |
|---|---|---|---|---|---|---|---|---|---|
| weight (ideal = units) | 4.00001 | 4.00000 | 3.99998 | 3.99992 | 3.99991 | 3.99988 | 4.00000 | 4.00000 | 4.00000 |
| gain error (%) | +0.000282 | -0.000121 | -0.000462 | -0.00195 | -0.00225 | -0.00305 | -4.43e-05 | -4.44e-05 | -4.43e-05 |
| offset, input-referred diff. (mV) | -2.94e-05 | +0.000107 | -3.85e-06 | -0.000731 | -0.000562 | -0.00128 | -9.02e-05 | -0.000102 | +5.76e-06 |
| INL over +-0.3 V (mV) | 0.000483 | 0.00109 | 0.00101 | 0.00131 | 0.00119 | 0.00358 | 2.23e-05 | 2.28e-05 | 1.8e-05 |
| SNDR, held input (dB) | 111.97 | 112.40 | 108.58 | 100.38 | 107.41 | 96.59 | 141.89 | 143.01 | 141.54 |
| largest spur, held input (dBc) | -124.21 | -122.70 | -114.39 | -109.78 | -108.61 | -99.12 | -150.75 | -153.46 | -151.45 |
| THD, held input (dB) | -119.20 | -120.73 | -112.47 | -108.56 | -108.46 | -98.72 | -150.30 | -151.20 | -150.95 |
| output amplitude, diff. (V) | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 |
| SNDR, tracking input (dB, stress case) | 50.65 |  |  | 50.89 |  |  | 94.53 |  |  |
| largest spur, tracking input (dBc) | -50.75 |  |  | -50.96 |  |  | -111.53 |  |  |

## kT/C noise (schematic, tt; floor: the ideal equivalent)

| figure | schematic tt | floor tt |
|---|---|---|
| p1 loop noise across Cs, .noise (uVrms) | 121.33 | 0.85 |
| Cs per side (fF) | 389.1 | 389.1 |
| held-on TG noise resistance S/4kT (Ohm) | 571 | 0 |
| loop resistance from the .noise pole (Ohm) | 833 | 200 |
| noise factor F = S_loop / 4kT R_loop | 1.369 | 0.000 |
| ideal 4kT/Cs, input-referred diff. (uVrms) | 206.4 | 206.4 |
| .noise integrated, 2 phases x 2 sides (uVrms) | 242.7 | 1.7 |
| transient, sampled (uVrms) | 243.74 | 1.51 |
| .noise over 4kT/Cs - 1 (%) | +38.2 | -100.0 |
| transient over 4kT/Cs - 1 (%) | +39.5 | -100.0 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: T5)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | +0.02739 | 0.07346 | +0.1653 | mc17 |
| offset (mV) | +0.05271 | 0.1945 | +0.4334 | mc17 |

## Monte Carlo, extracted (32 runs, fixed seeds 1..32; rows held: T5, T6)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | -0.008144 | 0.0439 | -0.1105 | mc28 |
| offset (mV) | -0.01777 | 0.1053 | -0.2436 | mc21 |

## Monte Carlo, floor (32 runs, fixed seeds 1..32; rows held: none, printed only)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | -4.428e-05 | 0 | -4.428e-05 | mc1 |
| offset (mV) | -9.019e-05 | 0 | -9.019e-05 | mc1 |

## Spectrum of the transferred samples (held input)

![coherent FFT, schematic, extracted and the bench floor, tt ss ff](tap_fft.png)

## Sign-off (extracted layout of the default cell)

```
DRC tap: 0 violations
LVS tap: match (18 devices, 17 nets)
pex tap: devices 152 cards (cap_cmim=8/2 sg13_lv_nmos=48/8 sg13_lv_pmos=96/8 cards/devices), R 606, C 431 (317.3 fF total); C/fF outp=10.79 outn=10.79 xp(a_7924_780)=23.29 yp(a_10972_780)=23.44 xn(a_7924_n1180)=23.29 yn(a_10972_n1180)=23.44 inp=11.29 inn=11.29 vcm=43.88
pex tap: ngspice .op converged (14 values; v(outp)=0.6047 v(outn)=0.6047 i(vvdd)=-4.701e-12)
lef tap: 13 pins (power vdd, ground vss), SIZE 69.630 x 19.800 um, ORIGIN -0.200 9.900
VIEW blocks/tap/tap.lef: equals the committed view
FAULT cap20: caught by LVS (device count: layout 19, schematic 18)
FAULT switch: caught by LVS (device $5(sg13_lv_nmos L=0.13 W=10.8) <-> MN1P(sg13_lv_nmos L=0.13 W=12): MatchWithWarning)
FAULT open: caught by LVS (device $7(sg13_lv_nmos L=0.13 W=12) <-> MN4P(sg13_lv_nmos L=0.13 W=12): Mismatch)
FAULT short: caught by LVS (device $5(sg13_lv_nmos L=0.13 W=12) <-> MN1P(sg13_lv_nmos L=0.13 W=12): Mismatch)
FAULT spacing: caught by DRC (M3.b: 1)
FAULT nolabel: caught by LVS (pin - <-> INP: missing side)
FAULT vsscut: caught by LVS (pin - <-> VSS: missing side)
FAULT sch-cap20 (one p-side sampling unit cap_cmim +20 % area in the schematic): caught by spec T1: T1   gain_error               |x| <= 0.5 %      2.484     -1.98  ss  (derived from F1 (>= 40 dB) and F2)  FAIL (3 of 3)
FAULT sch-p1e2x (p-side top-plate (p1e) nMOS switch twice as wide in the schematic): caught by spec T2: T2   offset                |x| <= 0.106 mV      18.22     -18.1  ff  (derived from F3 (<= -60 dBc) by eq. (2))  FAIL (3 of 3)
```

Rows missed: 0. Rows of the filter not yet measured stand in the unmet list that `make test` prints.

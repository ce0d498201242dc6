# tap: datasheet

Written by `python -m knitphase.datasheet --block tap --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit 9e7d4bd; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners (`specs/corners.yaml`): tt = mos_tt, cap_typ, 27 C, 1.2 V; ss = mos_ss, cap_wcs, 125 C, 1.2 V; ff = mos_ff, cap_bcs, -40 C, 1.2 V; mc<k> = mos_tt_mismatch, cap_typ_mismatch, 27 C, 1.2 V, seed k; ss_lv = mos_ss, cap_wcs, 125 C, 1.14 V; ff_hv = mos_ff, cap_bcs, -40 C, 1.26 V. Common mode vdd/2 (0.6 V at 1.2 V), 80 MS/s.

Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its ideal equivalent (`blocks/tap/cace/ideal/`: ideal switches, mismatch-free capacitors), so what it reports there is the bench's own floor (stimulus, integrator, clocks, simulator, FFT). Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.

## Cell

Size 69.630 x 19.800 um (`tap.lef`). Parameters (symbol defaults): units = 4, wu = 8e-6, wn = 12e-6, wp = 24e-6, ngn = 6, ngp = 12, lsw = 0.13e-6.

Pins: inp (in), inn (in), vcm (inout), p1 (in), p1b (in), p1e (in), p1eb (in), p2 (in), p2b (in), outp (inout), outn (inout), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | floor there | extracted worst | margin | corner | floor there | floor 20 dB / 10x beyond limit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| T1 | Weight gain error (transferred charge / (units x Cunit x Vin) - 1), corners | \|x\| <= 0.25 % | derived from F1 (>= 40 dB) and F2 | -0.004118 | 0.246 | ss_lv | -4.906e-05 | -0.009904 | 0.24 | ss_lv | -4.906e-05 | ok | met |
| T2 | Charge-injection offset, input-referred differential, corners | \|x\| <= 0.106 mV | derived from F3 (<= -60 dBc) by eq. (2) | -0.0001596 | 0.106 | ff_hv | 5.996e-07 | -0.001862 | 0.104 | ff_hv | 5.996e-07 | ok | met |
| T3 | SNDR of the transferred samples, 0.6 Vpp differential at 22-24 MHz held at 80 MS/s | >= 56 dB | derived from F5 (>= 50 dB) | 101.4 | 45.4 | ss_lv | 141.3 | 93.62 | 37.6 | ff_hv | 141.2 | ok | met |
| T4 | Largest spur of the transferred samples | <= -60 dBc | derived from F3/F4 (<= -60 dBc) | -102.4 | 42.4 | ss_lv | -151.9 | -96.15 | 36.2 | ss_lv | -151.9 | ok | met |
| T5 | Monte Carlo weight gain error, every run (mismatch sections, fixed seed) | \|x\| <= 0.25 % | derived from F1 and F4 | 0.1652 | 0.0848 | mc17 | -4.501e-05 | -0.1106 | 0.139 | mc28 | -4.501e-05 | ok | met |
| T6 | Monte Carlo offset, every run | \|x\| <= 0.32 mV | derived from F3 by eq. (2) | (held on extracted) |  |  |  | -0.2439 | 0.0761 | mc21 | 5.877e-07 | ok | met |
| T7 | Sampled kT/C noise, transient (sized trnoise-waveform sources) over the .noise figure, minus 1 | \|x\| <= 3 sqrt(2/M) % | brief: kT/C from sized trnoise sources, checked against .noise | 0.8676 (M = 1024) | 12.4 | tt | 0.00383 % | (held on schematic) |  |  |  | ok | met |
| T8 | Static .noise integrated across Cs over F kT/Cs (F = loop PSD / 4kT R_loop), minus 1 | \|x\| <= 10 % | brief: checked against .noise on a static case | 0.9489 | 9.05 | tt | -0.1649 | (held on schematic) |  |  |  | ok | met |

## Figures per corner (floor: the same bench, ideal equivalent)

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | extracted tt | extracted ss | extracted ff | extracted ss_lv | extracted ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| weight (ideal = units) | 4.00001 | 3.99999 | 3.99998 | 3.99984 | 4.00002 | 3.99992 | 3.99991 | 3.99987 | 3.99960 | 3.99985 | 4.00000 | 4.00000 | 4.00000 | 4.00000 | 4.00000 |
| gain error (%) | +0.000278 | -0.000142 | -0.000474 | -0.00412 | +0.000472 | -0.00203 | -0.00226 | -0.00315 | -0.0099 | -0.0038 | -4.5e-05 | -4.56e-05 | -4.47e-05 | -4.91e-05 | -4.4e-05 |
| offset, input-referred diff. (mV) | -4.77e-05 | +4.42e-05 | +6.4e-05 | -3.04e-05 | -0.00016 | -0.00071 | -0.000547 | -0.0013 | -0.000348 | -0.00186 | +5.88e-07 | +1.88e-06 | +1.39e-06 | +2.06e-06 | +6e-07 |
| INL over +-0.3 V (mV) | 0.000482 | 0.000975 | 0.00105 | 0.00301 | 0.00187 | 0.00117 | 0.00122 | 0.00388 | 0.0062 | 0.00541 | 1.55e-05 | 1.49e-05 | 1.55e-05 | 2.29e-05 | 1.52e-05 |
| SNDR, held input (dB) | 111.96 | 112.13 | 108.53 | 101.40 | 106.70 | 100.44 | 105.16 | 96.75 | 95.13 | 93.62 | 141.66 | 142.61 | 141.40 | 141.26 | 141.24 |
| largest spur, held input (dBc) | -124.24 | -122.83 | -114.89 | -102.44 | -115.95 | -111.11 | -106.57 | -98.86 | -96.15 | -96.35 | -151.17 | -153.14 | -151.67 | -151.90 | -151.95 |
| THD, held input (dB) | -119.92 | -121.18 | -113.00 | -101.52 | -114.58 | -109.45 | -106.19 | -98.43 | -95.27 | -95.94 | -150.51 | -151.55 | -150.72 | -151.19 | -151.08 |
| output amplitude, diff. (V) | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.1999 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 | 1.2000 |
| SNDR, tracking input (dB, stress case) | 50.66 |  |  |  |  | 50.89 |  |  |  |  | 94.51 |  |  |  |  |
| largest spur, tracking input (dBc) | -50.76 |  |  |  |  | -50.96 |  |  |  |  | -111.27 |  |  |  |  |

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
| transient, sampled (uVrms) | 243.70 | 1.51 |
| .noise over 4kT/Cs - 1 (%) | +38.2 | -100.0 |
| transient over 4kT/Cs - 1 (%) | +39.4 | -100.0 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: T5)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | +0.02736 | 0.07345 | +0.1652 | mc17 |
| offset (mV) | +0.05272 | 0.1946 | +0.4334 | mc17 |

## Monte Carlo, extracted (32 runs, fixed seeds 1..32; rows held: T5, T6)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | -0.008203 | 0.04391 | -0.1106 | mc28 |
| offset (mV) | -0.01773 | 0.1053 | -0.2439 | mc21 |

## Monte Carlo, floor (32 runs, fixed seeds 1..32; rows held: none, printed only)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | -4.501e-05 | 0 | -4.501e-05 | mc1 |
| offset (mV) | +5.877e-07 | 0 | +5.877e-07 | mc1 |

## Spectrum of the transferred samples (held input)

![coherent FFT, schematic, extracted and the bench floor, every corner](tap_fft.png)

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
FAULT sch-cap20 (one p-side sampling unit cap_cmim +20 % area in the schematic): caught by spec T1: T1   gain_error              |x| <= 0.25 %      2.484     -2.23  ss  (derived from F1 (>= 40 dB) and F2)  FAIL (5 of 5)
FAULT sch-p1e2x (p-side top-plate (p1e) nMOS switch twice as wide in the schematic): caught by spec T2: T2   offset                |x| <= 0.106 mV      19.24     -19.1  ff_hv  (derived from F3 (<= -60 dBc) by eq. (2))  FAIL (5 of 5)
```

Rows missed: 0. Rows of the filter not yet measured stand in the unmet list that `make test` prints.

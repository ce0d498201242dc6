# tap: datasheet

Written by `python -m knitphase.datasheet --block tap --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit f887d4c; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners: tt = mos_tt, cap_typ, 27 C; ss = mos_ss, cap_wcs, 125 C; ff = mos_ff, cap_bcs, -40 C; mc<k> = mos_tt_mismatch + cap_typ_mismatch, 27 C, seed k. Supply 1.2 V, common mode 0.6 V, 80 MS/s.

## Cell

Size 69.630 x 19.800 um (`tap.lef`). Parameters (symbol defaults): units = 4, wu = 8e-6, wn = 12e-6, wp = 24e-6, ngn = 6, ngp = 12, lsw = 0.13e-6.

Pins: inp (in), inn (in), vcm (inout), p1 (in), p1b (in), p1e (in), p1eb (in), p2 (in), p2b (in), outp (inout), outn (inout), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | extracted worst | margin | corner | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| T1 | Weight gain error (transferred charge / (units x Cunit x Vin) - 1), corners | \|x\| <= 0.5 % | derived from F1 (>= 40 dB) and F2 | -0.005236 | 0.495 | ff | -0.008211 | 0.492 | ff | met |
| T2 | Charge-injection offset, input-referred differential, corners | \|x\| <= 0.106 mV | derived from F3 (<= -60 dBc) by eq. (2) | 0.0001806 | 0.106 | ff | -0.00127 | 0.105 | ff | met |
| T3 | SNDR of the transferred samples, 0.6 Vpp differential at 22-24 MHz held at 80 MS/s | >= 56 dB | derived from F5 (>= 50 dB) | 72.2 | 16.2 | ff | 69.95 | 13.9 | ss | met |
| T4 | Largest spur of the transferred samples | <= -60 dBc | derived from F3/F4 (<= -60 dBc) | -86.56 | 26.6 | ff | -77.37 | 17.4 | ff | met |
| T5 | Monte Carlo weight gain error, every run (mismatch sections, fixed seed) | \|x\| <= 0.5 % | derived from F1 and F4 | 0.2074 | 0.293 | mc18 | 0.2064 | 0.294 | mc23 | met |
| T6 | Monte Carlo offset, every run | \|x\| <= 0.32 mV | derived from F3 by eq. (2) | (held on extracted) |  |  | 0.2502 | 0.0698 | mc28 | met |
| T7 | Sampled kT/C noise, transient (sized trnoise-waveform sources) over the .noise figure, minus 1 | \|x\| <= 3 sqrt(2/M) % | brief: kT/C from sized trnoise sources, checked against .noise | 0.873 (M = 1024) | 12.4 | tt | (held on schematic) |  |  | met |
| T8 | Static .noise integrated across Cs over F kT/Cs (F = loop PSD / 4kT R_loop), minus 1 | \|x\| <= 10 % | brief: checked against .noise on a static case | 0.9489 | 9.05 | tt | (held on schematic) |  |  | met |

## Figures per corner

| figure | schematic tt | schematic ss | schematic ff | extracted tt | extracted ss | extracted ff |
|---|---|---|---|---|---|---|
| weight (ideal = units) | 3.99983 | 3.99980 | 3.99979 | 3.99972 | 3.99970 | 3.99967 |
| gain error (%) | -0.0043 | -0.0049 | -0.0052 | -0.0071 | -0.0074 | -0.0082 |
| offset, input-referred diff. (mV) | -0.00007 | -0.00001 | +0.00018 | -0.00055 | -0.00079 | -0.00127 |
| INL over +-0.3 V (mV) | 0.00070 | 0.00106 | 0.00161 | 0.00184 | 0.00134 | 0.00416 |
| SNDR, held input (dB) | 72.82 | 74.59 | 72.20 | 70.73 | 69.95 | 71.22 |
| largest spur, held input (dBc) | -86.93 | -90.19 | -86.56 | -82.09 | -79.05 | -77.37 |
| THD, held input (dB) | -85.65 | -88.21 | -81.70 | -78.60 | -76.13 | -73.75 |
| output amplitude, diff. (V) | 1.1999 | 1.2000 | 1.1999 | 1.1999 | 1.1999 | 1.2000 |
| SNDR, tracking input (dB, stress case) | 50.66 |  |  | 50.89 |  |  |
| largest spur, tracking input (dBc) | -50.76 |  |  | -50.96 |  |  |

## kT/C noise (schematic, tt)

| figure | schematic tt |
|---|---|
| Cs per side (fF) | 389.1 |
| held-on TG noise resistance S/4kT (Ohm) | 571 |
| loop resistance from the .noise pole (Ohm) | 833 |
| noise factor F = S_loop / 4kT R_loop | 1.369 |
| ideal 4kT/Cs, input-referred diff. (uVrms) | 206.4 |
| .noise integrated, 2 phases x 2 sides (uVrms) | 242.7 |
| transient, sampled (uVrms) | 243.7 |
| .noise over 4kT/Cs - 1 (%) | +38.2 |
| transient over 4kT/Cs - 1 (%) | +39.4 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: T5)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | +0.0159 | 0.1080 | +0.2074 | mc18 |
| offset (mV) | -0.0966 | 0.1286 | -0.3817 | mc10 |

## Monte Carlo, extracted (32 runs, fixed seeds 1..32; rows held: T5, T6)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | +0.0233 | 0.0825 | +0.2064 | mc23 |
| offset (mV) | +0.0420 | 0.0948 | +0.2502 | mc28 |

## Spectrum of the transferred samples (held input)

![coherent FFT, schematic and extracted, tt ss ff](tap_fft.png)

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
FAULT sch-cap20 (one p-side sampling unit cap_cmim +20 % area in the schematic): caught by spec T1: T1   gain_error               |x| <= 0.5 %      2.479     -1.98  ss  (derived from F1 (>= 40 dB) and F2)  FAIL (3 of 3)
FAULT sch-p1e2x (p-side top-plate (p1e) nMOS switch twice as wide in the schematic): caught by spec T2: T2   offset                |x| <= 0.106 mV      18.22     -18.1  ff  (derived from F3 (<= -60 dBc) by eq. (2))  FAIL (3 of 3)
```

Rows missed: 0. Rows of the filter not yet measured stand in the unmet list that `make test` prints.

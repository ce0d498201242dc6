# tap: datasheet

Written by `python -m knitphase.datasheet --block tap --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit 3cd4814; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners (`specs/corners.yaml`): tt = mos_tt, cap_typ, 27 C, 1.2 V; ss = mos_ss, cap_wcs, 125 C, 1.2 V; ff = mos_ff, cap_bcs, -40 C, 1.2 V; mc<k> = mos_tt_mismatch, cap_typ_mismatch, 27 C, 1.2 V, seed k; ss_lv = mos_ss, cap_wcs, 125 C, 1.14 V; ff_hv = mos_ff, cap_bcs, -40 C, 1.26 V. Common mode vdd/2 (0.6 V at 1.2 V), 80 MS/s.

Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its ideal equivalent (`blocks/tap/cace/ideal/`: ideal switches, mismatch-free capacitors), so what it reports there is the bench's own floor (stimulus, integrator, clocks, simulator, FFT). Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.

## Cell

Size 73.630 x 21.800 um (`tap.lef`). Parameters (symbol defaults): units = 16, wu = 4e-6, wn = 12e-6, wp = 24e-6, ngn = 6, ngp = 12, lsw = 0.13e-6.

Pins: inp (in), inn (in), vcm (inout), p1 (in), p1b (in), p1e (in), p1eb (in), p2 (in), p2b (in), outp (inout), outn (inout), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | floor there | extracted worst | margin | corner | floor there | floor 20 dB / 10x beyond limit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| T1 | Weight gain error (transferred charge / (units x Cunit x Vin) - 1), corners | \|x\| <= 0.25 % | derived from F1 (>= 40 dB) and F2 | -0.00497 | 0.245 | ss_lv | -0.0001611 | -0.009646 | 0.24 | ss_lv | -0.0001611 | ok | met |
| T2 | Charge-injection offset, input-referred differential, corners | \|x\| <= 0.106 mV | derived from F3 (<= -60 dBc) by eq. (2) | 0.0004473 | 0.106 | ff_hv | 2.769e-07 | -0.003011 | 0.103 | ff_hv | 2.769e-07 | ok | met |
| T3 | SNDR of the transferred samples, 0.6 Vpp differential at 22-24 MHz held at 80 MS/s | >= 56 dB | derived from F5 (>= 50 dB) | 100.4 | 44.4 | ss_lv | 148.7 | 93.95 | 38 | ff_hv | 147.2 | ok | met |
| T4 | Largest spur of the transferred samples | <= -60 dBc | derived from F3/F4 (<= -60 dBc) | -101.7 | 41.7 | ss_lv | -165.9 | -96.03 | 36 | ss_lv | -165.9 | ok | met |
| T5 | Monte Carlo weight gain error, every run (mismatch sections, fixed seed) | \|x\| <= 0.25 % | derived from F1 and F4 | (held on extracted) |  |  |  | -0.1083 | 0.142 | mc27 | -0.0001613 | ok | met |
| T6 | Monte Carlo offset, every run | \|x\| <= 0.32 mV | derived from F3 by eq. (2) | (held on extracted) |  |  |  | 0.2164 | 0.104 | mc20 | 2.598e-07 | ok | met |
| T7 | Sampled kT/C noise, transient (sized trnoise-waveform sources) over the .noise figure, minus 1 | \|x\| <= 3 sqrt(2/M) % | brief: kT/C from sized trnoise sources, checked against .noise | 1.004 (M = 1024) | 12.3 | tt | 0.0009583 % | (held on schematic) |  |  |  | ok | met |
| T8 | Static .noise integrated across Cs over F kT/Cs (F = loop PSD / 4kT R_loop), minus 1 | \|x\| <= 10 % | brief: checked against .noise on a static case | 0.9288 | 9.07 | tt | -0.1645 | (held on schematic) |  |  |  | ok | met |

## Figures per corner (floor: the same bench, ideal equivalent)

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | extracted tt | extracted ss | extracted ff | extracted ss_lv | extracted ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| weight (ideal = units) | 15.99996 | 15.99995 | 15.99990 | 15.99920 | 16.00008 | 16.00016 | 15.99997 | 16.00022 | 15.99846 | 16.00037 | 15.99997 | 15.99997 | 15.99997 | 15.99997 | 15.99997 |
| gain error (%) | -0.000223 | -0.000312 | -0.000606 | -0.00497 | +0.000516 | +0.000985 | -0.000181 | +0.00135 | -0.00965 | +0.00229 | -0.000161 | -0.000161 | -0.000162 | -0.000161 | -0.000161 |
| offset, input-referred diff. (mV) | +0.000324 | -5.2e-05 | +0.00012 | +1.66e-05 | +0.000447 | -0.000722 | -0.000739 | -0.00115 | -0.000403 | -0.00301 | +2.6e-07 | +4.53e-07 | +8.15e-07 | +2.6e-07 | +2.77e-07 |
| INL over +-0.3 V (mV) | 0.000884 | 0.000924 | 0.00221 | 0.00326 | 0.00393 | 0.000591 | 0.00122 | 0.00239 | 0.00612 | 0.0121 | 9.69e-06 | 9.19e-06 | 1.04e-05 | 1.02e-05 | 9.16e-06 |
| SNDR, held input (dB) | 110.15 | 111.36 | 105.87 | 100.42 | 103.21 | 99.26 | 101.63 | 97.14 | 94.26 | 93.95 | 147.67 | 148.84 | 147.18 | 148.66 | 147.21 |
| largest spur, held input (dBc) | -118.74 | -122.41 | -118.39 | -101.66 | -111.43 | -113.33 | -115.60 | -107.14 | -96.03 | -101.50 | -163.84 | -166.13 | -163.87 | -165.90 | -164.15 |
| THD, held input (dB) | -116.27 | -121.12 | -117.14 | -100.62 | -107.71 | -111.71 | -114.07 | -105.82 | -95.00 | -98.80 | -168.43 | -184.17 | -165.65 | -182.33 | -165.38 |
| output amplitude, diff. (V) | 4.8000 | 4.8000 | 4.8000 | 4.7998 | 4.8000 | 4.8001 | 4.8000 | 4.8001 | 4.7996 | 4.8001 | 4.8000 | 4.8000 | 4.8000 | 4.8000 | 4.8000 |
| SNDR, tracking input (dB, stress case) | 50.58 |  |  |  |  | 50.62 |  |  |  |  | 96.50 |  |  |  |  |
| largest spur, tracking input (dBc) | -50.67 |  |  |  |  | -50.70 |  |  |  |  | -113.11 |  |  |  |  |

## kT/C noise (schematic, tt; floor: the ideal equivalent)

| figure | schematic tt | floor tt |
|---|---|---|
| p1 loop noise across Cs, .noise (uVrms) | 120.57 | 0.42 |
| Cs per side (fF) | 394.2 | 394.2 |
| held-on TG noise resistance S/4kT (Ohm) | 571 | 0 |
| loop resistance from the .noise pole (Ohm) | 833 | 200 |
| noise factor F = S_loop / 4kT R_loop | 1.370 | 0.000 |
| ideal 4kT/Cs, input-referred diff. (uVrms) | 205.1 | 205.1 |
| .noise integrated, 2 phases x 2 sides (uVrms) | 241.1 | 0.8 |
| transient, sampled (uVrms) | 242.35 | 0.75 |
| .noise over 4kT/Cs - 1 (%) | +38.3 | -100.0 |
| transient over 4kT/Cs - 1 (%) | +39.7 | -100.0 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: none, printed only)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | +0.05423 | 0.1469 | +0.3299 | mc17 |
| offset (mV) | +0.05197 | 0.1921 | +0.4273 | mc17 |

## Monte Carlo, extracted (32 runs, fixed seeds 1..32; rows held: T5, T6)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | -0.0108 | 0.0479 | -0.1083 | mc27 |
| offset (mV) | -0.01198 | 0.08732 | +0.2164 | mc20 |

## Monte Carlo, floor (32 runs, fixed seeds 1..32; rows held: none, printed only)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| gain error (%) | -0.0001613 | 0 | -0.0001613 | mc1 |
| offset (mV) | +2.598e-07 | 0 | +2.598e-07 | mc1 |

## Spectrum of the transferred samples (held input)

![coherent FFT, schematic, extracted and the bench floor, every corner](tap_fft.png)

## Sign-off (extracted layout of the default cell)

```
DRC tap: 0 violations
LVS tap: match (18 devices, 17 nets)
pex tap: devices 176 cards (cap_cmim=32/2 sg13_lv_nmos=48/8 sg13_lv_pmos=96/8 cards/devices), R 622, C 447 (333.9 fF total); C/fF outp=10.86 outn=10.86 xp(a_8724_780)=26.93 yp(a_11772_780)=27.27 xn(a_8724_n1180)=26.93 yn(a_11772_n1180)=27.27 inp=11.40 inn=11.40 vcm=44.11
pex tap: ngspice .op converged (14 values; v(outp)=0.6047 v(outn)=0.6047 i(vvdd)=-4.701e-12)
lef tap: 13 pins (power vdd, ground vss), SIZE 73.630 x 21.800 um, ORIGIN -0.200 10.900
VIEW blocks/tap/tap.lef: equals the committed view
FAULT cap20: caught by LVS (device count: layout 19, schematic 18)
FAULT switch: caught by LVS (device $5(sg13_lv_nmos L=0.13 W=10.8) <-> MN1P(sg13_lv_nmos L=0.13 W=12): MatchWithWarning)
FAULT open: caught by LVS (device $7(sg13_lv_nmos L=0.13 W=12) <-> MN4P(sg13_lv_nmos L=0.13 W=12): Mismatch)
FAULT short: caught by LVS (device $5(sg13_lv_nmos L=0.13 W=12) <-> MN1P(sg13_lv_nmos L=0.13 W=12): Mismatch)
FAULT spacing: caught by DRC (M3.b: 1)
FAULT nolabel: caught by LVS (pin - <-> INP: missing side)
FAULT vsscut: caught by LVS (pin - <-> VSS: missing side)
FAULT sch-cap20 (one p-side sampling unit cap_cmim +20 % area in the schematic): caught by spec T1: T1   gain_error              |x| <= 0.25 %      0.617    -0.367  ss  (derived from F1 (>= 40 dB) and F2)  FAIL (5 of 5)
FAULT sch-p1e2x (p-side top-plate (p1e) nMOS switch twice as wide in the schematic): caught by spec T2: T2   offset                |x| <= 0.106 mV      18.96     -18.9  ff_hv  (derived from F3 (<= -60 dBc) by eq. (2))  FAIL (5 of 5)
```

Rows missed: 0. Rows of the filter not yet measured stand in the unmet list that `make test` prints.

# ota: datasheet

Written by `python -m knitphase.datasheet --block ota --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit cb94439+changes; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners (`specs/corners.yaml`): tt = mos_tt, cap_typ, 27 C, 1.2 V; ss = mos_ss, cap_wcs, 125 C, 1.2 V; ff = mos_ff, cap_bcs, -40 C, 1.2 V; mc<k> = mos_tt_mismatch, cap_typ_mismatch, 27 C, 1.2 V, seed k; ss_lv = mos_ss, cap_wcs, 125 C, 1.14 V; ff_hv = mos_ff, cap_bcs, -40 C, 1.26 V. 20 uA into ibias from vdd, vcm = vdd/2; CMFB clocked at 80 MS/s in the step benches, held (p1 = 0, p2 = vdd) in AC, DC and noise benches; the CMFB node's DC set by a bench-only 1e9 H servo to the SC CMFB's steady-state law.

Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its ideal equivalent (`blocks/ota/cace/ideal/`: a Norton transconductor (gm 0.125 S per side, A0 1e5, one pole), an ideal common-mode loop (output CM = vcm), no input capacitance, offset, mismatch, noise or slewing), so what it reports there is the bench's own floor (ideal network capacitors, injection sources, DC-only inductors, ideal switches, clocks, simulator). Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.

## Cell

Pins: inp (in), inn (in), outp (out), outn (out), vcm (in), ibias (in), p1 (in), p1b (in), p2 (in), p2b (in), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | floor there | extracted worst | margin | corner | floor there | floor 20 dB / 10x beyond limit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OA1 | Core opamp DC gain, every corner (the smallest over \|vod\| <= 0.4 V, the model's largest swing) | >= 66 dB | derived from F1 and F4 (model, opamp_req.py) | 63.69 | -2.31 | ss_lv | 100 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA2 | Core opamp unity-gain frequency into its subfilter load, every corner | >= 670 MHz | derived from F1 and F4 (model, opamp_req.py) | 621.1 | -48.9 | ss_lv | 1.104e+04 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA3 | Core opamp phase margin in the subfilter and ADB loops (the smaller), every corner | >= 60 deg | derived: the model's single-pole settling | 57.98 | -2.02 | ff | 90 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA4 | Core opamp output range, differential peak with gain within 6 dB of its peak | >= 0.6 V | derived from F5 (0.6 Vpp) | 0.3641 | -0.236 | ss_lv | 0.8 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA5 | Core opamp power, with its CMFB and bias | <= 4 mW | derived from F6 (<= 60 mW) | 4.828 | -0.828 | ff_hv | 0.0252 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA6 | Core opamp 0.1 % settling time of the largest core step (0.4 V differential) in the subfilter accumulator, from the start of p2, every corner | <= 5.5 ns | derived from F1 and F4 (model: 1e-3 settling in the core's window) | 10.98 | -5.48 | ff_hv | 0.3314 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA7 | Core opamp systematic input-referred offset (mismatch-free netlist, DC unity loop), every corner | \|x\| <= 1 mV | the issue: mean \|x\| <= 1 mV systematic | 3.294e-09 | 1 | ff_hv | 3.331e-13 | MISSING |  |  |  |  | **MISS** |
| OA8 | Core opamp input-referred offset, Monte Carlo every run (mismatch sections, fixed seed) | \|x\| <= 7.5 mV | derived from kit-notes' offset sigma | 3.828 | 3.67 | mc4 | -1.11e-13 | (held on schematic) |  |  |  | ok | met |
| OA9 | Core opamp output common mode minus vcm one phase after a full-scale step (SC CMFB clocked), Monte Carlo every run | \|x\| <= 20 mV | the issue: within +-20 mV of vcm every Monte Carlo run | -167.8 | -148 | mc30 | 0 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |
| OA10 | Core opamp differential output noise in the ADB flip-around (1 pF, 2 pF load), 1 kHz-20 GHz, every corner | <= 7.92 nV2 | derived from F5 (the noise budget) | 84.33 | -76.4 | ss | 0 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |

## Loop gain (Middlebrook double injection; floor: the same bench, ideal equivalent)

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|
| open-loop gain at 1 kHz in the subfilter loop (dB) | 79.06 | 74.51 | 82.43 | 71.71 | 84.13 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop gain at 1 kHz, subfilter (dB) | 69.27 | 64.86 | 72.53 | 62.07 | 74.24 | 91.40 | 91.40 | 91.40 | 91.40 | 91.40 |
| loop factor T0/A0, subfilter (beta_model 0.3617) | 0.3242 | 0.3291 | 0.3196 | 0.3297 | 0.3200 | 0.3716 | 0.3716 | 0.3716 | 0.3716 | 0.3716 |
| OTA input capacitance from beta (fF) | 533 | 471 | 593 | 464 | 588 | 0 | 0 | 0 | 0 | 0 |
| crossover, subfilter loop (MHz) | 271.9 | 227.3 | 298.8 | 224.7 | 289.0 | 3992.9 | 3992.9 | 3992.9 | 3992.9 | 3992.9 |
| UGB = f_c / beta_model, subfilter (MHz) | 751.8 | 628.5 | 826.1 | 621.1 | 799.1 | 11039.2 | 11039.2 | 11039.2 | 11039.2 | 11039.2 |
| phase margin, subfilter loop (deg) | 58.6 | 60.6 | 58.0 | 61.3 | 59.5 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| loop gain at 1 kHz, ADB (dB) | 75.33 | 71.16 | 78.34 | 68.40 | 80.06 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop factor T0/A0, ADB (beta_model 0.9091) | 0.6516 | 0.6796 | 0.6242 | 0.6830 | 0.6255 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| crossover, ADB loop (MHz) | 381.3 | 327.1 | 415.3 | 324.6 | 410.6 | 9947.2 | 9947.2 | 9947.2 | 9947.2 | 9947.2 |
| UGB = f_c / beta_model, ADB (MHz) | 419.4 | 359.9 | 456.8 | 357.1 | 451.7 | 10941.9 | 10941.9 | 10941.9 | 10941.9 | 10941.9 |
| phase margin, ADB loop (deg) | 59.4 | 60.1 | 60.7 | 60.3 | 63.9 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |

## Charge transfer, swing, noise and power

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 % settling from the start of p2 (ns) | 9.771 | 10.639 | 9.985 | 10.421 | 10.980 | 0.331 | 0.331 | 0.331 | 0.331 | 0.331 |
| static error, 0.4 V transfer (%) | -0.0371 | -0.0656 | -0.0245 | -0.1018 | -0.0197 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| transfer error at the end of a regular p2 (%) | -3.0606 | -3.1678 | +0.0292 | -2.0946 | -0.9714 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| output CM - vcm one phase after the step (mV) | -71.36 | -58.51 | -77.32 | -43.37 | -88.51 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| power with the 20 uA bias (mW) | 4.337 | 4.210 | 4.475 | 3.886 | 4.828 | 0.024 | 0.024 | 0.024 | 0.023 | 0.025 |
| open-loop gain at vod = 0 (dB) | 79.06 | 74.51 | 82.43 | 71.71 | 84.13 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| smallest gain over \|vod\| <= 0.4 V (dB) | 76.32 | 69.19 | 80.53 | 63.69 | 82.74 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| effective gain of a 0..0.4 V transfer (dB) | 78.34 | 73.03 | 81.94 | 69.32 | 83.76 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| range within 6 dB of the peak gain (V, diff. peak) | 0.482 | 0.412 | 0.515 | 0.364 | 0.553 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 |
| gain change over the whole sweep (dB) | 46.63 | 53.49 | 47.83 | 53.18 | 46.96 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| input-referred offset, mismatch-free (mV) | +0.0000 | +0.0000 | -0.0000 | +0.0000 | +0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | +0.0000 |
| input-referred noise at 10 MHz (nV/rtHz) | 4.83 | 6.62 | 3.84 | 6.80 | 3.78 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| output noise in the ADB, 1 kHz..20 GHz (nV2) | 59.456 | 84.325 | 45.904 | 84.276 | 44.418 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| the same (uVrms) | 243.8 | 290.4 | 214.3 | 290.3 | 210.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: OA8, OA9)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| input-referred offset (mV) | +0.4327 | 2.086 | +3.828 | mc4 |
| output CM - vcm one phase after the step (mV) | -74.22 | 21.98 | -167.8 | mc30 |
| open-loop gain at vod = 0 (dB) | +78.96 | 0.7616 | +80.54 | mc11 |
| 0.1 % settling (ns) | +10.31 | 1.856 | +17.48 | mc22 |
| power (mW) | +4.357 | 0.2343 | +4.892 | mc13 |

## Monte Carlo, floor (32 runs, fixed seeds 1..32; rows held: none, printed only)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| input-referred offset (mV) | -1.11e-13 | 0 | -1.11e-13 | mc1 |
| output CM - vcm one phase after the step (mV) | +0 | 0 | +0 | mc1 |
| open-loop gain at vod = 0 (dB) | +100 | 0 | +100 | mc1 |
| 0.1 % settling (ns) | +0.3314 | 0 | +0.3314 | mc1 |
| power (mW) | +0.024 | 0 | +0.024 | mc1 |

## Loop gain in the subfilter accumulator

![loop gain magnitude and phase, schematic, extracted and the bench floor, every corner](ota_bode.png)

## Settling of the 0.4 V transfer

![the held step's error and output, schematic, extracted and the bench floor, every corner](ota_settling.png)

## Sign-off (extracted layout of the default cell)

```
drc: no report (step not run)
lvs: no report (step not run)
pex: no report (step not run)
lef: no report (step not run)
FAULT layout: ota plants no layout faults (no LAYOUT_FAULTS in blocks/ota/block.py)
FAULT sch-m1wide (one input device (XM1A) 20 % wider in the schematic): caught by spec OA7: OA7 offset -20.63 mV at ss (limit |x| <= 1 mV, schematic 1.596e-10 there; 5 of 5 miss)
FAULT sch-noboost (gain boosting disabled: cascode gates on the fixed bias nets vcpb/vcna): caught by spec OA1: OA1 a0_min 34.25 dB at ss (limit >= 66 dB, schematic 69.19 there; 4 of 5 miss)
```

Rows missed: 1. Rows not yet met (measured above, marked unmet) and rows not yet measured stand in the unmet list that `make test` prints; they gate nothing.

# ota: datasheet

Written by `python -m knitphase.datasheet --block ota --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit f4d453e+changes; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners (`specs/corners.yaml`): tt = mos_tt, cap_typ, 27 C, 1.2 V; ss = mos_ss, cap_wcs, 125 C, 1.2 V; ff = mos_ff, cap_bcs, -40 C, 1.2 V; mc<k> = mos_tt_mismatch, cap_typ_mismatch, 27 C, 1.2 V, seed k; ss_lv = mos_ss, cap_wcs, 125 C, 1.14 V; ff_hv = mos_ff, cap_bcs, -40 C, 1.26 V. 20 uA into ibias from vdd, vcm = vdd/2; CMFB clocked at 80 MS/s in the step benches, held (p1 = 0, p2 = vdd) in AC, DC and noise benches; the CMFB node's DC set by a bench-only 1e9 H servo to the SC CMFB's steady-state law.

Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its ideal equivalent (`blocks/ota/cace/ideal/`: a Norton transconductor (gm 0.125 S per side, A0 1e5, one pole), an ideal common-mode loop (output CM = vcm), no input capacitance, offset, mismatch, noise or slewing), so what it reports there is the bench's own floor (ideal network capacitors, injection sources, DC-only inductors, ideal switches, clocks, simulator). Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.

## Cell

Pins: inp (in), inn (in), outp (out), outn (out), vcm (in), ibias (in), p1 (in), p1b (in), p2 (in), p2b (in), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | floor there | extracted worst | margin | corner | floor there | floor 20 dB / 10x beyond limit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OA1 | Core opamp DC gain, every corner (the smallest over \|vod\| <= 0.4 V, the model's largest swing) | >= 66 dB | derived from F1 and F4 (model, opamp_req.py) | 60.71 | -5.29 | ss_lv | 100 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA2 | Core opamp unity-gain frequency into its subfilter load, every corner | >= 670 MHz | derived from F1 and F4 (model, opamp_req.py) | 486 | -184 | ss_lv | 1.104e+04 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA3 | Core opamp phase margin in the subfilter and ADB loops (the smaller), every corner | >= 60 deg | derived: the model's single-pole settling | 60.02 | 0.0198 | ff_hv | 90 | MISSING |  |  |  |  | **MISS** |
| OA4 | Core opamp output range, differential peak with gain within 6 dB of its peak | >= 0.6 V | derived from F5 (0.6 Vpp) | 0.4534 | -0.147 | ss_lv | 0.8 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA5 | Core opamp power, with its CMFB and bias | <= 4 mW | derived from F6 (<= 60 mW) | 2.843 | 1.16 | ff_hv | 0.0252 | MISSING |  |  |  |  | **MISS** |
| OA6 | Core opamp 0.1 % settling time of the largest core step (0.4 V differential) in the subfilter accumulator, from the start of p2, every corner | <= 5.5 ns | derived from F1 and F4 (model: 1e-3 settling in the core's window) | 5.281 | 0.219 | ss_lv | 0.3314 | MISSING |  |  |  |  | **MISS** |
| OA7 | Core opamp systematic input-referred offset (mismatch-free netlist, DC unity loop), every corner | \|x\| <= 1 mV | the issue: mean \|x\| <= 1 mV systematic | -1.4e-09 | 1 | ss | -1.11e-13 | MISSING |  |  |  |  | **MISS** |
| OA8 | Core opamp input-referred offset, Monte Carlo every run (mismatch sections, fixed seed) | \|x\| <= 7.5 mV | derived from kit-notes' offset sigma | 4.819 | 2.68 | mc7 | -1.11e-13 | (held on schematic) |  |  |  | ok | met |
| OA9 | Core opamp output common mode minus vcm one phase after a full-scale step (SC CMFB clocked), Monte Carlo every run | \|x\| <= 20 mV | the issue: within +-20 mV of vcm every Monte Carlo run | -66.94 | -46.9 | mc3 | 0 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |
| OA10 | Core opamp differential output noise in the ADB flip-around (1 pF, 2 pF load), 1 kHz-20 GHz, every corner | <= 7.92 nV2 | derived from F5 (the noise budget) | 85.45 | -77.5 | ss_lv | 0 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |

## Loop gain (Middlebrook double injection; floor: the same bench, ideal equivalent)

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|
| open-loop gain at 1 kHz in the subfilter loop (dB) | 70.03 | 66.35 | 72.81 | 64.54 | 74.18 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop gain at 1 kHz, subfilter (dB) | 60.34 | 56.78 | 62.98 | 55.00 | 64.34 | 91.40 | 91.40 | 91.40 | 91.40 | 91.40 |
| loop factor T0/A0, subfilter (beta_model 0.3617) | 0.3277 | 0.3325 | 0.3226 | 0.3334 | 0.3221 | 0.3716 | 0.3716 | 0.3716 | 0.3716 | 0.3716 |
| OTA input capacitance from beta (fF) | 489 | 429 | 554 | 418 | 561 | 0 | 0 | 0 | 0 | 0 |
| crossover, subfilter loop (MHz) | 226.5 | 181.0 | 264.5 | 175.8 | 271.2 | 3992.9 | 3992.9 | 3992.9 | 3992.9 | 3992.9 |
| UGB = f_c / beta_model, subfilter (MHz) | 626.2 | 500.3 | 731.4 | 486.0 | 749.9 | 11039.2 | 11039.2 | 11039.2 | 11039.2 | 11039.2 |
| phase margin, subfilter loop (deg) | 77.2 | 77.9 | 76.4 | 78.0 | 76.1 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| loop gain at 1 kHz, ADB (dB) | 66.57 | 63.25 | 68.95 | 61.51 | 70.28 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop factor T0/A0, ADB (beta_model 0.9091) | 0.6712 | 0.6997 | 0.6416 | 0.7050 | 0.6381 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| crossover, ADB loop (MHz) | 405.8 | 330.2 | 463.8 | 320.8 | 474.2 | 9947.2 | 9947.2 | 9947.2 | 9947.2 | 9947.2 |
| UGB = f_c / beta_model, ADB (MHz) | 446.4 | 363.2 | 510.2 | 352.9 | 521.6 | 10941.9 | 10941.9 | 10941.9 | 10941.9 | 10941.9 |
| phase margin, ADB loop (deg) | 62.5 | 64.4 | 61.1 | 65.0 | 60.0 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |

## Charge transfer, swing, noise and power

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 % settling from the start of p2 (ns) | 3.765 | 4.897 | 3.338 | 5.281 | 4.036 | 0.331 | 0.331 | 0.331 | 0.331 | 0.331 |
| static error, 0.4 V transfer (%) | -0.0996 | -0.1552 | -0.0726 | -0.1985 | -0.0617 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| transfer error at the end of a regular p2 (%) | -0.1369 | -0.1822 | -0.0511 | -0.2257 | -0.0253 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| output CM - vcm one phase after the step (mV) | -24.74 | -15.12 | -31.30 | -7.66 | -36.88 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| power with the 20 uA bias (mW) | 2.635 | 2.600 | 2.674 | 2.437 | 2.843 | 0.024 | 0.024 | 0.024 | 0.023 | 0.025 |
| open-loop gain at vod = 0 (dB) | 70.03 | 66.35 | 72.81 | 64.54 | 74.18 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| smallest gain over \|vod\| <= 0.4 V (dB) | 68.70 | 63.85 | 71.88 | 60.71 | 73.47 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| effective gain of a 0..0.4 V transfer (dB) | 69.65 | 65.65 | 72.53 | 63.47 | 73.96 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| range within 6 dB of the peak gain (V, diff. peak) | 0.585 | 0.507 | 0.640 | 0.453 | 0.695 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 |
| gain change over the whole sweep (dB) | 29.43 | 43.94 | 21.94 | 47.03 | 14.29 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| input-referred offset, mismatch-free (mV) | -0.0000 | -0.0000 | +0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | +0.0000 |
| input-referred noise at 10 MHz (nV/rtHz) | 6.73 | 9.44 | 5.22 | 9.90 | 5.04 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| output noise in the ADB, 1 kHz..20 GHz (nV2) | 54.316 | 81.657 | 40.190 | 85.453 | 39.424 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| the same (uVrms) | 233.1 | 285.8 | 200.5 | 292.3 | 198.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: OA8, OA9)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| input-referred offset (mV) | +0.5427 | 2.587 | +4.819 | mc7 |
| output CM - vcm one phase after the step (mV) | -24.37 | 24.6 | -66.94 | mc3 |
| open-loop gain at vod = 0 (dB) | +69.85 | 0.7136 | +70.91 | mc30 |
| 0.1 % settling (ns) | +3.724 | 0.2723 | +4.134 | mc29 |
| power (mW) | +2.667 | 0.1191 | +2.931 | mc25 |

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
FAULT sch-m1wide (one input device (XM1A) 20 % wider in the schematic): caught by spec OA7: OA7 offset -16.86 mV at ss (limit |x| <= 1 mV, schematic -1.4e-09 there; 5 of 5 miss)
FAULT sch-noboost (gain boosting disabled: cascode gates on the fixed bias nets vcpb/vcna): caught by spec OA1: OA1 a0_min 33.82 dB at tt (limit >= 66 dB, schematic 68.7 there; 3 of 5 miss)
```

Rows missed: 4. Rows not yet met (measured above, marked unmet) and rows not yet measured stand in the unmet list that `make test` prints; they gate nothing.

# ota: datasheet

Written by `python -m knitphase.datasheet --block ota --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit f0c2a2f+changes; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners (`specs/corners.yaml`): tt = mos_tt, cap_typ, 27 C, 1.2 V; ss = mos_ss, cap_wcs, 125 C, 1.2 V; ff = mos_ff, cap_bcs, -40 C, 1.2 V; mc<k> = mos_tt_mismatch, cap_typ_mismatch, 27 C, 1.2 V, seed k; ss_lv = mos_ss, cap_wcs, 125 C, 1.14 V; ff_hv = mos_ff, cap_bcs, -40 C, 1.26 V. 20 uA into ibias from vdd, vcm = vdd/2; CMFB clocked at 80 MS/s in the step benches, held (p1 = 0, p2 = vdd) in AC, DC and noise benches; the CMFB node's DC set by a bench-only 1e9 H servo to the SC CMFB's steady-state law.

Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its ideal equivalent (`blocks/ota/cace/ideal/`: a Norton transconductor (gm 0.125 S per side, A0 1e5, one pole), an ideal common-mode loop (output CM = vcm), no input capacitance, offset, mismatch, noise or slewing), so what it reports there is the bench's own floor (ideal network capacitors, injection sources, DC-only inductors, ideal switches, clocks, simulator). Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.

## Cell

Pins: inp (in), inn (in), outp (out), outn (out), vcm (in), ibias (in), p1 (in), p1b (in), p2 (in), p2b (in), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | floor there | extracted worst | margin | corner | floor there | floor 20 dB / 10x beyond limit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OA1 | Core opamp DC gain, every corner (the smallest over \|vod\| <= 0.4 V, the model's largest swing) | >= 66 dB | derived from F1 and F4 (model, opamp_req.py) | 65.33 | -0.665 | ss_lv | 100 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA2 | Core opamp unity-gain frequency into its subfilter load, every corner | >= 670 MHz | derived from F1 and F4 (model, opamp_req.py) | 500.4 | -170 | ss_lv | 1.104e+04 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA3 | Core opamp phase margin in the subfilter and ADB loops (the smaller), every corner | >= 60 deg | derived: the model's single-pole settling | 50.41 | -9.59 | ff_hv | 90 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA4 | Core opamp output range, differential peak with gain within 6 dB of its peak | >= 0.6 V | derived from F5 (0.6 Vpp) | 0.4646 | -0.135 | ss_lv | 0.8 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA5 | Core opamp power, with its CMFB and bias | <= 4 mW | derived from F6 (<= 60 mW) | 2.381 | 1.62 | ff_hv | 0.0252 | MISSING |  |  |  |  | **MISS** |
| OA6 | Core opamp 0.1 % settling time of the largest core step (0.4 V differential) in the subfilter accumulator, from the start of p2, every corner | <= 5.5 ns | derived from F1 and F4 (model: 1e-3 settling in the core's window) | 7.437 | -1.94 | ss_lv | 0.3314 | MISSING |  |  |  |  | miss, unmet (in the list) |
| OA7 | Core opamp systematic input-referred offset (mismatch-free netlist, DC unity loop), every corner | \|x\| <= 1 mV | the issue: mean \|x\| <= 1 mV systematic | 7.957e-10 | 1 | ff | -1.11e-13 | MISSING |  |  |  |  | **MISS** |
| OA8 | Core opamp input-referred offset, Monte Carlo every run (mismatch sections, fixed seed) | \|x\| <= 7.5 mV | derived from kit-notes' offset sigma | 3.915 | 3.58 | mc14 | -1.11e-13 | (held on schematic) |  |  |  | ok | met |
| OA9 | Core opamp output common mode minus vcm one phase after a full-scale step (SC CMFB clocked), Monte Carlo every run | \|x\| <= 20 mV | the issue: within +-20 mV of vcm every Monte Carlo run | -76.35 | -56.4 | mc26 | 0 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |
| OA10 | Core opamp differential output noise in the ADB flip-around (1 pF, 2 pF load), 1 kHz-20 GHz, every corner | <= 7.92 nV2 | derived from F5 (the noise budget) | 63.42 | -55.5 | ss_lv | 0 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |

## Loop gain (Middlebrook double injection; floor: the same bench, ideal equivalent)

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|
| open-loop gain at 1 kHz in the subfilter loop (dB) | 73.55 | 70.11 | 76.14 | 68.58 | 77.44 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop gain at 1 kHz, subfilter (dB) | 63.68 | 60.38 | 66.12 | 58.88 | 67.39 | 91.40 | 91.40 | 91.40 | 91.40 | 91.40 |
| loop factor T0/A0, subfilter (beta_model 0.3617) | 0.3207 | 0.3264 | 0.3152 | 0.3273 | 0.3145 | 0.3716 | 0.3716 | 0.3716 | 0.3716 | 0.3716 |
| OTA input capacitance from beta (fF) | 579 | 505 | 653 | 494 | 662 | 0 | 0 | 0 | 0 | 0 |
| crossover, subfilter loop (MHz) | 233.0 | 185.9 | 272.0 | 181.0 | 278.8 | 3992.9 | 3992.9 | 3992.9 | 3992.9 | 3992.9 |
| UGB = f_c / beta_model, subfilter (MHz) | 644.3 | 513.8 | 752.1 | 500.4 | 770.7 | 11039.2 | 11039.2 | 11039.2 | 11039.2 | 11039.2 |
| phase margin, subfilter loop (deg) | 71.4 | 72.2 | 70.7 | 72.3 | 70.3 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| loop gain at 1 kHz, ADB (dB) | 69.58 | 66.56 | 71.75 | 65.10 | 72.99 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop factor T0/A0, ADB (beta_model 0.9091) | 0.6331 | 0.6645 | 0.6028 | 0.6694 | 0.5992 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| crossover, ADB loop (MHz) | 389.3 | 316.7 | 445.0 | 308.5 | 454.2 | 9947.2 | 9947.2 | 9947.2 | 9947.2 | 9947.2 |
| UGB = f_c / beta_model, ADB (MHz) | 428.2 | 348.4 | 489.5 | 339.4 | 499.6 | 10941.9 | 10941.9 | 10941.9 | 10941.9 | 10941.9 |
| phase margin, ADB loop (deg) | 53.1 | 55.2 | 51.6 | 55.9 | 50.4 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |

## Charge transfer, swing, noise and power

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 % settling from the start of p2 (ns) | 6.085 | 6.437 | 7.052 | 7.437 | 7.123 | 0.331 | 0.331 | 0.331 | 0.331 | 0.331 |
| static error, 0.4 V transfer (%) | -0.0677 | -0.1031 | -0.0507 | -0.1240 | -0.0437 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| transfer error at the end of a regular p2 (%) | +0.3596 | -0.5880 | +0.2463 | -0.7547 | +0.1783 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| output CM - vcm one phase after the step (mV) | -28.86 | -16.11 | -35.89 | -7.39 | -42.02 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| power with the 20 uA bias (mW) | 2.196 | 2.162 | 2.234 | 2.023 | 2.381 | 0.024 | 0.024 | 0.024 | 0.023 | 0.025 |
| open-loop gain at vod = 0 (dB) | 73.55 | 70.11 | 76.14 | 68.58 | 77.44 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| smallest gain over \|vod\| <= 0.4 V (dB) | 72.56 | 68.12 | 75.44 | 65.33 | 76.89 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| effective gain of a 0..0.4 V transfer (dB) | 73.27 | 69.57 | 75.93 | 67.72 | 77.27 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| range within 6 dB of the peak gain (V, diff. peak) | 0.608 | 0.523 | 0.666 | 0.465 | 0.725 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 |
| gain change over the whole sweep (dB) | 32.03 | 44.51 | 21.43 | 47.33 | 12.13 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| input-referred offset, mismatch-free (mV) | -0.0000 | +0.0000 | +0.0000 | +0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | +0.0000 |
| input-referred noise at 10 MHz (nV/rtHz) | 5.41 | 7.64 | 4.21 | 7.97 | 4.09 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| output noise in the ADB, 1 kHz..20 GHz (nV2) | 40.705 | 61.115 | 30.601 | 63.417 | 30.396 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| the same (uVrms) | 201.8 | 247.2 | 174.9 | 251.8 | 174.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: OA8, OA9)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| input-referred offset (mV) | +0.3922 | 2.239 | +3.915 | mc14 |
| output CM - vcm one phase after the step (mV) | -30.03 | 24.31 | -76.35 | mc26 |
| open-loop gain at vod = 0 (dB) | +73.45 | 0.8483 | +75.05 | mc30 |
| 0.1 % settling (ns) | +7.006 | 0.6348 | +8.446 | mc22 |
| power (mW) | +2.224 | 0.09611 | +2.439 | mc25 |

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

Rows missed: 2. Rows not yet met (measured above, marked unmet) and rows not yet measured stand in the unmet list that `make test` prints; they gate nothing.

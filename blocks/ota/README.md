# ota: datasheet

Written by `python -m knitphase.datasheet --block ota --form full` from the full benches (`make` runs the full form, `make test` the short one) at commit 267981c; figures are measured, none typed in. Limits and their reasons: `specs/specs.yaml`, derived in `docs/hand-analysis.md`.

Corners (`specs/corners.yaml`): tt = mos_tt, cap_typ, 27 C, 1.2 V; ss = mos_ss, cap_wcs, 125 C, 1.2 V; ff = mos_ff, cap_bcs, -40 C, 1.2 V; mc<k> = mos_tt_mismatch, cap_typ_mismatch, 27 C, 1.2 V, seed k; ss_lv = mos_ss, cap_wcs, 125 C, 1.14 V; ff_hv = mos_ff, cap_bcs, -40 C, 1.26 V. 20 uA into ibias from vdd, vcm = vdd/2; CMFB clocked at 80 MS/s in the step benches, held (p1 = 0, p2 = vdd) in AC, DC and noise benches; the CMFB node's DC set by a bench-only 1e9 H servo to the SC CMFB's steady-state law.

Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its ideal equivalent (`blocks/ota/cace/ideal/`: a Norton transconductor (gm 0.125 S per side, A0 1e5, one pole), an ideal common-mode loop (output CM = vcm), no input capacitance, offset, mismatch, noise or slewing), so what it reports there is the bench's own floor (ideal network capacitors, injection sources, DC-only inductors, ideal switches, clocks, simulator). Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.

## Cell

Size 75.440 x 55.950 um (`ota.lef`). Parameters (symbol defaults): .

Pins: inp (in), inn (in), outp (out), outn (out), vcm (in), ibias (in), p1 (in), p1b (in), p2 (in), p2b (in), vdd (inout), vss (inout).

## Specification rows

| row | figure | limit | brief | schematic worst | margin | corner | floor there | extracted worst | margin | corner | floor there | floor 20 dB / 10x beyond limit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OA1 | Core opamp DC gain, every corner (the smallest over \|vod\| <= 0.4 V, the model's largest swing) | >= 66 dB | derived from F1 and F4 (model, opamp_req.py) | 59.01 | -6.99 | ss_lv | 100 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |
| OA2 | Core opamp unity-gain frequency into its subfilter load, every corner | >= 670 MHz | derived from F1 and F4 (model, opamp_req.py) | 474.5 | -196 | ss_lv | 1.104e+04 | 420.3 | -250 | ss_lv | 1.104e+04 | ok | miss, unmet (in the list) |
| OA3 | Core opamp phase margin in the subfilter and ADB loops (the smaller), every corner | >= 60 deg | derived: the model's single-pole settling | 61.28 | 1.28 | ff_hv | 90 | 60.43 | 0.427 | ff_hv | 90 | ok | met |
| OA4 | Core opamp output range, differential peak with gain within 6 dB of its peak | >= 0.6 V | derived from F5 (0.6 Vpp) | 0.4267 | -0.173 | ss_lv | 0.8 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |
| OA5 | Core opamp power, with its CMFB and bias | <= 4 mW | derived from F6 (<= 60 mW) | 3.187 | 0.813 | ff_hv | 0.0252 | 3.174 | 0.826 | ff_hv | 0.0252 | ok | met |
| OA6 | Core opamp 0.1 % settling time of the largest core step (0.4 V differential) in the subfilter accumulator, from the start of p2, every corner | <= 5.5 ns | derived from F1 and F4 (model: 1e-3 settling in the core's window) | 5.342 | 0.158 | ss_lv | 0.3314 | (held on schematic) |  |  |  | ok | met |
| OA6E | On the extracted layout, the core opamp 0.1 % settling time of the largest core step (0.4 V differential) in the subfilter accumulator, from the start of p2, every corner | <= 5.5 ns | derived from F1 and F4 (model: 1e-3 settling in the core's window) | (held on extracted) |  |  |  | 5.738 | -0.238 | ss_lv | 0.3314 | ok | miss, unmet (in the list) |
| OA7 | Core opamp systematic input-referred offset (mismatch-free netlist, DC unity loop), every corner | \|x\| <= 1 mV | the issue: mean \|x\| <= 1 mV systematic | 7.726e-10 | 1 | ss_lv | -0 | (held on schematic) |  |  |  | ok | met |
| OA8 | Core opamp input-referred offset, Monte Carlo every run (mismatch sections, fixed seed) | \|x\| <= 11 mV | derived from OA4 (the output headroom) and eq. (2) (the autozero) | 6.754 | 4.25 | mc25 | -1.11e-13 | (held on schematic) |  |  |  | ok | met |
| OA9 | Core opamp output common mode minus vcm one phase after a full-scale step (SC CMFB clocked), Monte Carlo every run | \|x\| <= 20 mV | the issue: within +-20 mV of vcm every Monte Carlo run | 11.17 | 8.83 | mc6 | 0 | (held on schematic) |  |  |  | ok | met |
| OA10 | Core opamp differential output noise in the ADB flip-around (1 pF, 2 pF load), 10 MHz-20 GHz (the autozero's CDS removes what lies below fs/8), every corner | <= 52 nV2 | derived from F5 (>= 50 dB at 0.6 Vpp) | 82.25 | -30.2 | ss_lv | 0 | (held on schematic) |  |  |  | ok | miss, unmet (in the list) |

## Loop gain (Middlebrook double injection; floor: the same bench, ideal equivalent)

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | extracted tt | extracted ss | extracted ff | extracted ss_lv | extracted ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| open-loop gain at 1 kHz in the subfilter loop (dB) | 69.32 | 65.60 | 72.12 | 63.74 | 73.51 | 68.98 | 65.23 | 71.78 | 63.32 | 73.19 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop gain at 1 kHz, subfilter (dB) | 59.64 | 56.05 | 62.31 | 54.21 | 63.69 | 58.01 | 54.70 | 60.36 | 52.94 | 61.56 | 91.40 | 91.40 | 91.40 | 91.40 | 91.40 |
| loop factor T0/A0, subfilter (beta_model 0.3617) | 0.3282 | 0.3329 | 0.3232 | 0.3339 | 0.3226 | 0.2828 | 0.2975 | 0.2686 | 0.3026 | 0.2621 | 0.3716 | 0.3716 | 0.3716 | 0.3716 | 0.3716 |
| OTA input capacitance from beta (fF) | 483 | 424 | 546 | 412 | 554 | 1146 | 909 | 1398 | 831 | 1524 | 0 | 0 | 0 | 0 | 0 |
| crossover, subfilter loop (MHz) | 222.0 | 176.8 | 259.8 | 171.6 | 266.6 | 197.6 | 156.9 | 231.9 | 152.0 | 238.1 | 3992.9 | 3992.9 | 3992.9 | 3992.9 | 3992.9 |
| UGB = f_c / beta_model, subfilter (MHz) | 613.7 | 488.8 | 718.4 | 474.5 | 737.0 | 546.3 | 433.8 | 641.0 | 420.3 | 658.3 | 11039.2 | 11039.2 | 11039.2 | 11039.2 | 11039.2 |
| phase margin, subfilter loop (deg) | 77.8 | 78.6 | 77.1 | 78.8 | 76.8 | 75.9 | 77.1 | 74.8 | 77.5 | 74.3 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| loop gain at 1 kHz, ADB (dB) | 65.90 | 62.53 | 68.30 | 60.74 | 69.65 | 62.34 | 59.62 | 64.17 | 58.07 | 65.14 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| loop factor T0/A0, ADB (beta_model 0.9091) | 0.6741 | 0.7024 | 0.6448 | 0.7081 | 0.6410 | 0.4659 | 0.5239 | 0.4166 | 0.5460 | 0.3957 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| crossover, ADB loop (MHz) | 402.4 | 326.6 | 460.5 | 317.3 | 470.9 | 329.4 | 267.6 | 377.5 | 260.2 | 385.1 | 9947.2 | 9947.2 | 9947.2 | 9947.2 | 9947.2 |
| UGB = f_c / beta_model, ADB (MHz) | 442.6 | 359.3 | 506.5 | 349.1 | 518.0 | 362.3 | 294.4 | 415.3 | 286.3 | 423.6 | 10941.9 | 10941.9 | 10941.9 | 10941.9 | 10941.9 |
| phase margin, ADB loop (deg) | 63.7 | 65.7 | 62.3 | 66.3 | 61.3 | 63.2 | 65.6 | 61.5 | 66.4 | 60.4 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |

## Charge transfer, swing, noise and power

| figure | schematic tt | schematic ss | schematic ff | schematic ss_lv | schematic ff_hv | extracted tt | extracted ss | extracted ff | extracted ss_lv | extracted ff_hv | floor tt | floor ss | floor ff | floor ss_lv | floor ff_hv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 % settling from the start of p2 (ns) | 3.886 | 5.013 | 3.276 | 5.342 | 3.226 | 4.347 | 5.326 | 3.908 | 5.738 | 3.905 | 0.331 | 0.331 | 0.331 | 0.331 | 0.331 |
| static error, 0.4 V transfer (%) | -0.1097 | -0.1736 | -0.0794 | -0.2252 | -0.0671 | -0.1706 | -0.2438 | -0.1369 | -0.3029 | -0.1235 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| transfer error at the end of a regular p2 (%) | -0.1179 | -0.2062 | -0.0591 | -0.2584 | -0.0397 | -0.2122 | -0.0905 | -0.2507 | -0.2640 | -0.2648 | -0.0027 | -0.0027 | -0.0027 | -0.0027 | -0.0027 |
| output CM - vcm one phase after the step (mV) | -0.70 | +4.24 | -3.54 | +6.79 | -5.36 | -0.35 | +5.10 | -3.43 | +7.93 | -5.41 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| power with the 20 uA bias (mW) | 2.951 | 2.903 | 2.997 | 2.721 | 3.187 | 2.940 | 2.894 | 2.985 | 2.711 | 3.174 | 0.024 | 0.024 | 0.024 | 0.023 | 0.025 |
| open-loop gain at vod = 0 (dB) | 69.32 | 65.60 | 72.11 | 63.74 | 73.51 |  |  |  |  |  | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| smallest gain over \|vod\| <= 0.4 V (dB) | 67.55 | 62.37 | 70.92 | 59.01 | 72.61 |  |  |  |  |  | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| effective gain of a 0..0.4 V transfer (dB) | 68.83 | 64.69 | 71.77 | 62.39 | 73.24 |  |  |  |  |  | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| range within 6 dB of the peak gain (V, diff. peak) | 0.549 | 0.475 | 0.601 | 0.427 | 0.654 |  |  |  |  |  | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 |
| gain change over the whole sweep (dB) | 37.41 | 44.11 | 28.37 | 46.90 | 19.08 |  |  |  |  |  | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| input-referred offset, mismatch-free (mV) | +0.0000 | -0.0000 | -0.0000 | +0.0000 | +0.0000 |  |  |  |  |  | -0.0000 | -0.0000 | -0.0000 | -0.0000 | +0.0000 |
| input-referred noise at 10 MHz (nV/rtHz) | 7.02 | 9.82 | 5.44 | 10.30 | 5.25 |  |  |  |  |  | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| output noise in the ADB, 10 MHz..20 GHz (nV2; the autozero removes what lies below) | 53.477 | 78.935 | 39.454 | 82.246 | 38.666 |  |  |  |  |  | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| the same (uVrms) | 231.3 | 281.0 | 198.6 | 286.8 | 196.6 |  |  |  |  |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| output noise in the ADB from 1 kHz, flicker included (nV2) | 57.226 | 85.530 | 42.305 | 89.433 | 41.403 |  |  |  |  |  | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

## Monte Carlo, schematic (32 runs, fixed seeds 1..32; rows held: OA8, OA9)

| figure | mean | sigma | worst | worst run |
|---|---|---|---|---|
| input-referred offset (mV) | +0.6597 | 2.831 | +6.754 | mc25 |
| output CM - vcm one phase after the step (mV) | -0.9804 | 5.16 | +11.17 | mc6 |
| open-loop gain at vod = 0 (dB) | +69.04 | 0.6219 | +70.6 | mc22 |
| 0.1 % settling (ns) | +3.851 | 0.1365 | +4.173 | mc12 |
| power (mW) | +2.992 | 0.1376 | +3.321 | mc25 |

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
DRC ota: 0 violations
LVS ota: match (84 devices, 51 nets)
pex ota: devices 305 cards (cap_cmim=4/4 sg13_lv_nmos=159/42 sg13_lv_pmos=142/38 cards/devices; 40 tied-off dummy cards not counted), R 4178, C 1476 (1103.5 fF total); C/fF outp=34.72 outn=34.78 inp=18.96 inn=18.84 vcm=49.76
pex ota: ngspice .op converged (13 values; v(outp)=1.199 v(outn)=1.199 i(vvdd)=-2.002e-06)
pex ota: parasitics (wiring C, fF) fa 64.3 fb 64.0 tail 46.2 g4a 9.8 g4b 9.8; inputs symmetric (every coupling of inp within 10 % or 0.1 fF of inn's to the mirrored net)
lef ota: 12 pins (power vdd, ground vss), SIZE 75.440 x 55.950 um, ORIGIN 37.720 0.000
VIEW blocks/ota/ota.lef: equals the committed view
FAULT missized: caught by LVS (device $13(sg13_lv_nmos L=0.3 W=77) <-> M6A(sg13_lv_nmos L=0.3 W=70): MatchWithWarning)
FAULT open: caught by LVS (device $77(sg13_lv_pmos L=0.2 W=128) <-> M7A(sg13_lv_pmos L=0.2 W=128): Mismatch)
FAULT short: caught by LVS (device $83(cap_cmim w=10 l=10 A=100 P=40 m=1) <-> CCN(CAP_CMIM w=10 l=10 A=100 P=40 m=1): Mismatch)
FAULT spacing: caught by DRC (M4.b: 1, M4.e: 1)
FAULT nolabel: caught by LVS (pin - <-> INP: missing side)
FAULT sch-m1wide (one input device (XM1A) 20 % wider in the schematic): caught by spec OA7: OA7 offset -16.97 mV at ss (limit |x| <= 1 mV, schematic -4.832e-11 there; 5 of 5 miss)
FAULT sch-noboost (gain boosting disabled: cascode gates on the fixed bias nets vcpb/vcna): caught by spec OA1: OA1 a0_min 33.57 dB at tt (limit >= 66 dB, schematic 67.55 there; 3 of 5 miss)
```

Rows missed: 0. Rows not yet met (measured above, marked unmet) and rows not yet measured stand in the unmet list that `make test` prints; they gate nothing.

# ota benches (CACE 2.13, ngspice 45, transistor level)

Run: `.venv/bin/python -m knitphase.cace_run --block ota --form short|full --source schematic|pex|ideal`
(`--jobs N` simulations at once, default and most the CPUs of its affinity mask; `--param NAME` to run one
datasheet parameter; `--netlist FILE` for another extracted netlist). Results: `build/ota/results_<source>_<form>.json`.
The step `make BLOCK=ota sim` runs the floor (`--source ideal`), the schematic, `crosscheck.py` and the
specification check. Templates: `templates/make_benches.py` writes them (its docstring describes every
bench; `tests/test_ota_benches.py` holds the committed files equal to its output); scripts: `scripts/`
(each bench's figures; `_dispatch.py` says why every script hands CACE the same `postprocess`).

| datasheet parameter | bench (templates/) | corners | figures (JSON param) |
|---|---|---|---|
| loopgain | ota_loopgain.sch | tt, ss, ff, ss_lv, ff_hv | a0_loop dB, t0_sub/t0_adb dB, beta_sub/beta_adb, cin fF, fc_sub/fc_adb MHz, pm_sub/pm_adb/pm deg, ugb_sub/ugb_adb MHz |
| step | ota_step.sch | tt, ss, ff, ss_lv, ff_hv | t_settle ns, static_err %, err_p2 %, cm_step mV, power mW |
| swing | ota_swing.sch | tt, ss, ff, ss_lv, ff_hv | a0, a0_min, a0_peak, a0_eff, gain_spread dB, swing_range V, offset mV |
| noise | ota_noise.sch | tt, ss, ff, ss_lv, ff_hv | noise_in nV/rtHz, noise_adb nV2, noise_adb_uv uV |
| mc | ota_swing.sch (level 0 only) | mc (tt mismatch), seeds 1..8 (full 1..32) | mc_offset mV, mc_a0 dB (+ _mean, _sigma) |
| mc_step | ota_step.sch | mc, seeds 1..8 (full 1..32) | mc_cm mV, mc_t_settle ns, mc_power mW (+ _mean, _sigma) |

What each bench does (the cell's pins: inp inn outp outn vcm ibias p1 p1b p2 p2b vdd vss; 20 uA into ibias
from vdd; inp rising makes outn fall, so feedback runs outn -> inp side, outp -> inn side):

- **The CMFB node.** `x1.cmfb` has no DC path of its own; every bench sets its DC at the SC CMFB's
  steady-state law `v(x1.vbp) + (v(outp)+v(outn))/2 - v(vcm)`, kept at or above vss: the AC, DC and noise
  benches through 1e9 H to a B-source at that voltage (a short for `.op`, open for AC and noise), the step
  bench through 1 mS for the operating point only (time = 0; a 1e9 H inductor's 2L/h stopped one Monte
  Carlo transient in about 30 at its first step). AC, DC and noise benches hold the CMFB (p1 = 0, p2 = vdd).
  Every bench starts the operating point from its inputs and outputs at vcm (`.nodeset`).
- **loopgain**: x1 in the worst subfilter accumulator (C_F 55 units = 1.355 pF per side output -> summing node,
  C_sum 93 units = 2.29 pF summing node -> ground, 1 pF load), x2 in the ADB flip-around (1 pF, 2 pF load),
  summing nodes' DC through 1e9 H. The differential loop is broken at each OTA's outputs by Middlebrook's
  double injection (a series voltage, then a shunt current): T = (T_v T_i - 1)/(T_v + T_i + 2) keeps the
  input's real loading and the closed loop's operating point; A = v_out/v_in of the OTA in its loop.
  A0 = |A| at 1 kHz; beta = T0/A0 gives the OTA's input capacitance (cin); UGB = f_c / beta_model
  (55/(55+93+4.06) and 1000/1100, the model's loop factors); pm the smaller of the two networks.
- **step**: the subfilter accumulator, the cell's CMFB clocked at 80 MS/s; ideal bench switches (ngspice `sw`,
  Ron 10 Ohm) reset C_F in p1 (the OTA in unity feedback); in p2 the C_sum bottom plates step -+59 mV
  (80 ps edges) so the ideal output is 0.4 V differential. Six regular transfers (the output common mode
  and the transfer error read at the end of the last regular p2, the power over cycles 1..5), the reset then
  held two periods, one more step held 25 ns (the cell's clocks rest in phase 1 after that p2): its 0.1 %
  settling time from the start of p2 and, at the end of the hold, the static error. A breakpoint every
  10 ps over the measured step's first 1.5 ns keeps the floor's 40 ps time constant resolved.
- **swing**: the OTA in a DC unity loop through 1e9 H, offset sources +-lv/2 in the two arms (the output at
  vod = lv, the inputs at the outputs' common mode, as a summing node is), levels -0.8..+0.8 V (17 short,
  33 full); at each `.op`, then AC at 1 kHz through 1 F at the inputs. a0 at 0 V, a0_min over |vod| <= 0.4 V
  (OA1), the range within 6 dB of the peak (OA4), a0_eff of the 0..0.4 V transfer (the cross-check's), the
  input-referred offset at 0 V (OA7). `mc` runs it at level 0 alone with mos_tt_mismatch.
- **noise**: x1 in the ADB flip-around, its differential output noise integrated 1 kHz..20 GHz (OA10, nV2 =
  1e-9 V^2, the noise budget's unit); x2 in a DC unity loop with its inputs driven through 1 F: its output
  noise over its open-loop gain is the input-referred density (at 10 MHz).

Corners: `templates/corner_<c>.spice` from `specs/corners.yaml` (tests/test_corners.py holds them).
Forms (`blocks/ota/block.py` FORMS): short = 20 AC points a decade, 17 swing levels, 8 Monte Carlo runs;
full = 40, 33, 32.

## Floors: every bench on the ideal equivalent
`--source ideal` runs every bench with `ideal/ota_ideal.spice`: a Norton transconductor (gm 0.125 S a side,
A0 1e5, one pole), an ideal common-mode loop (output CM = vcm), no input capacitance, offset, noise or
slewing, the bias pin a 10 kOhm controlled conductance, `vbp` mid-rail and `cmfb` a 10 fF node. Its figures
are known from its parameters, and `crosscheck.py` holds them to hand formulas (A0, both crossovers
gm beta/(2 pi C), 90 degrees, the static error -1/(1 + A0 beta), the single pole's settling after the
bench's 80 ps ramp with its feedthrough zero, the bias's power) within 2-5 %, then holds the cell's
figures against each other: the swing and loop benches' A0 (10 %), the static error against
-1/(A_eff beta) (20 %) and between -1/(A_peak beta) and -1/(A_min beta) (OA1's A0: a minimum reported as
a maximum falls outside), the settling time against the single pole's 6.9/(2 pi f_c) (40 %).
Rows with no 20 dB / 10x floor name their floor's own limit (specs/specs.yaml: OA3's phase margin >= 87
degrees on the floor, OA4's range >= 0.75 V).

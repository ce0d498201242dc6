# CACE datasheet of the core OTA (blocks/ota/xschem/ota.sch), cace_format 5.2.
# Run through knitphase (python -m knitphase.cace_run --block ota --form short|full --source schematic|pex|ideal),
# which sets the form (frequency points, swing levels, Monte Carlo runs) and the DUT netlist (condition
# `dut`, a path relative to blocks/ota: the schematic, the extracted netlist, or the ideal equivalent
# cace/ideal/ota_ideal.spice for the floor runs). The benches are written by cace/templates/make_benches.py
# (its docstring describes each); the scripts in cace/scripts turn their records into figures. The limits
# below are the ones specs/specs.yaml holds (a unit test keeps them equal); knitphase/specs.py gates CI.
name: ota
description: Core OTA, fully differential folded cascode (NMOS input, gain-boosted cascodes, SC CMFB)
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: knitphase
  company: knitphase
  creation_date: 2025

paths:
  root: ..
  schematic: xschem
  netlist: netlist
  templates: cace/templates
  scripts: cace/scripts

pins:
  - {name: inp, description: positive input (inp rising makes outn fall), type: signal, direction: input}
  - {name: inn, description: negative input, type: signal, direction: input}
  - {name: outp, description: positive output, type: signal, direction: output}
  - {name: outn, description: negative output, type: signal, direction: output}
  - {name: vcm, description: output common-mode reference vdd/2, type: signal, direction: input}
  - {name: ibias, description: bias input, 20 uA flowing in from a source at vdd, type: signal, direction: input}
  - {name: p1, description: CMFB phase 1, type: digital, direction: input}
  - {name: p1b, description: CMFB phase 1 complement, type: digital, direction: input}
  - {name: p2, description: CMFB phase 2, type: digital, direction: input}
  - {name: p2b, description: CMFB phase 2 complement, type: digital, direction: input}
  - {name: vdd, description: 1.2 V supply (1.14 V at ss_lv, 1.26 V at ff_hv), type: power, direction: inout}
  - {name: vss, description: ground, type: ground, direction: inout}

default_conditions:
  corner:
    description: >-
      tt 27 C cap_typ, ss 125 C cap_wcs, ff -40 C cap_bcs, all at 1.2 V; ss_lv = ss at 1.14 V, ff_hv = ff at
      1.26 V (mc = tt mismatch); specs/corners.yaml, the corner file sets .param vdd
    enumerate: [tt, ss, ff, ss_lv, ff_hv]
  dut:
    description: DUT netlist relative to blocks/ota (CACE schematic netlist, an extracted ota.spice, or the ideal equivalent)
    typical: netlist/schematic/ota.spice
  iterations:
    description: seed (Monte Carlo run index)
    typical: 1
  ppd:
    description: AC points per decade (loop gain)
    typical: 20
  nlev:
    description: differential output levels of the swing sweep
    typical: 17
  vmax:
    description: largest differential output level of the swing sweep, V
    typical: 0.8

parameters:
  loopgain:
    display: Loop gain in the subfilter and ADB networks (Middlebrook double injection)
    description: >-
      x1 in the subfilter accumulator (worst loop factor: C_F 55 units, C_sum 93 units, 1 pF load), x2 in
      the ADB flip-around (1 pF, 2 pF load), CMFB held, differential loop broken at the outputs by a series
      voltage and a shunt current. A0 = |A| at 1 kHz, crossover, phase margin, UGB = f_c / beta_model.
    spec:
      ugb_sub:
        display: UGB in the subfilter loop (f_c / beta_model)
        unit: MHz
        minimum: {value: 670}
      pm:
        display: Phase margin, the smaller of the two networks
        unit: deg
        minimum: {value: 60}
      a0_sub:
        display: Open-loop gain at 1 kHz
        unit: dB
        typical: {value: any}
      fc_sub:
        display: Crossover, subfilter loop
        unit: MHz
        typical: {value: any}
      pm_sub:
        display: Phase margin, subfilter loop
        unit: deg
        typical: {value: any}
      pm_adb:
        display: Phase margin, ADB loop
        unit: deg
        typical: {value: any}
    tool:
      ngspice:
        template: ota_loopgain.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [f, va1r, va1i, vb1r, vb1i, ai1r, ai1i, j1r, j1i, va2r, va2i, vb2r, vb2i, ai2r, ai2i, j2r, j2i]
        script: loopgain.py
        script_variables: [a0_sub, t0_sub, beta_sub, cin_sub, fc_sub, pm_sub, ugb_sub,
                           a0_adb, t0_adb, beta_adb, cin_adb, fc_adb, pm_adb, ugb_adb, pm]

  step:
    display: Charge transfer step in the subfilter accumulator (settling, static error, CM, power)
    description: >-
      0.4 V differential transfers from reset, CMFB clocked at 80 MS/s (6 regular cycles, then the reset held
      two periods and one step held 25 ns); ideal bench switches (Ron 10 Ohm). 0.1 % settling time from the
      start of p2, static error, output common mode one phase after the step, supply power.
    spec:
      t_settle:
        display: 0.1 % settling time from the start of p2
        unit: ns
        maximum: {value: 5.5}
      power:
        display: Supply power with the 20 uA bias
        unit: mW
        maximum: {value: 4}
      static_err:
        display: Static error (final / ideal - 1)
        unit: '%'
        typical: {value: any}
      err_p2:
        display: Transfer error at the end of a regular p2
        unit: '%'
        typical: {value: any}
      cm:
        display: Output common mode minus vcm one phase after the step
        unit: mV
        typical: {value: any}
    tool:
      ngspice:
        template: ota_step.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [t, y_vod, y_cm, y_idd, y_vdd, it]
        script: step.py
        script_variables: [t_settle, static_err, err_p2, cm, power]

  swing:
    display: Open-loop gain against the differential output level, offset
    description: >-
      DC unity loop through 1e9 H with an offset source (+-lv/2) in each arm, nlev levels -vmax..+vmax; .op and
      AC at 1 kHz at each. A0 at 0 V, the smallest A0 over |vod| <= 0.4 V, the range within 6 dB of the peak,
      the input-referred offset at 0 V.
    spec:
      a0_min:
        display: Smallest open-loop gain over |vod| <= 0.4 V
        unit: dB
        minimum: {value: 66}
      swing_range:
        display: Differential peak level with the gain within 6 dB of its peak
        unit: V
        minimum: {value: 0.6}
      offset:
        display: Input-referred offset (mismatch-free, systematic)
        unit: mV
        minimum: {value: -1}
        maximum: {value: 1}
      a0:
        display: Open-loop gain at vod = 0
        unit: dB
        typical: {value: any}
    tool:
      ngspice:
        template: ota_swing.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [it, lv, vod, vcmo, adb]
        script: swing.py
        script_variables: [a0, a0_min, a0_peak, a0_eff, swing_range, gain_spread, offset]

  noise:
    display: Noise in the ADB flip-around
    description: >-
      .noise of the differential output, 1 kHz..20 GHz, the OTA in the ADB network (1 pF flip-around, 2 pF load),
      CMFB held; input-referred density at 10 MHz and the integrated output noise.
    spec:
      noise_out:
        display: Differential output noise, 10 MHz-20 GHz
        unit: nV2
        maximum: {value: 52}
      noise_in:
        display: Input-referred density at 10 MHz
        unit: nV/rtHz
        typical: {value: any}
    tool:
      ngspice:
        template: ota_noise.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [f, sin, son, ot]
        script: noise.py
        script_variables: [noise_in, noise_out, noise_out_uv, noise_out_1k]

  mc:
    display: Input-referred offset, Monte Carlo mismatch (tt 27 C)
    description: The swing bench's DC unity loop at vod = 0 alone, mos_tt_mismatch, one fixed seed per run.
    spec:
      offset:
        display: Input-referred offset
        unit: mV
        minimum: {value: -11}
        maximum: {value: 11}
    tool:
      ngspice:
        template: ota_swing.sch
        spiceinit_path: cace/spiceinit
        collate: iterations
        format: ascii
        suffix: .data
        variables: [it, lv, vod, vcmo, adb]
        script: swing.py
        script_variables: [offset, a0]
    conditions:
      corner: {enumerate: [mc]}
      nlev: {typical: 1}
      iterations: {minimum: 1, maximum: 8, step: linear}

  mc_step:
    display: CMFB check, Monte Carlo mismatch (tt 27 C)
    description: The step bench with mos_tt_mismatch, one fixed seed per run; output common mode one phase after the step.
    spec:
      cm:
        display: Output common mode minus vcm one phase after a full-scale step
        unit: mV
        minimum: {value: -20}
        maximum: {value: 20}
    tool:
      ngspice:
        template: ota_step.sch
        spiceinit_path: cace/spiceinit
        collate: iterations
        format: ascii
        suffix: .data
        variables: [t, y_vod, y_cm, y_idd, y_vdd, it]
        script: step.py
        script_variables: [cm, t_settle, static_err, power]
    conditions:
      corner: {enumerate: [mc]}
      iterations: {minimum: 1, maximum: 8, step: linear}

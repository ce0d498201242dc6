# CACE datasheet of the tap branch (blocks/tap/xschem/tap.sch), cace_format 5.2.
# Run through knitphase (python -m knitphase.cace_run --block tap --form short|full --source schematic|pex),
# which sets the form (record lengths, Monte Carlo runs), the cell parameters from tap.sym and the
# DUT netlist (condition `dut`, a path relative to blocks/tap: the schematic, the extracted netlist, or
# the ideal tap cace/ideal/tap_ideal.spice for the floor runs). Plain `cace cace/tap.yaml -s schematic`
# runs the short form on the schematic. The limits below are the ones specs/specs.yaml holds (a unit
# test keeps them equal); knitphase/specs.py is what gates CI.
name: tap
description: Fully differential SC tap branch (bottom-plate sampled, charge delivered to a virtual ground)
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
  - {name: inp, description: positive input, type: signal, direction: input}
  - {name: inn, description: negative input, type: signal, direction: input}
  - {name: vcm, description: common mode at mid-rail (vdd/2; 0.6 V at 1.2 V), type: signal, direction: inout}
  - {name: p1, description: phase 1, type: digital, direction: input}
  - {name: p1b, description: phase 1 complement, type: digital, direction: input}
  - {name: p1e, description: early phase 1 (top-plate switch), type: digital, direction: input}
  - {name: p1eb, description: early phase 1 complement, type: digital, direction: input}
  - {name: p2, description: phase 2, type: digital, direction: input}
  - {name: p2b, description: phase 2 complement, type: digital, direction: input}
  - {name: outp, description: charge output to the summing node (positive), type: signal, direction: inout}
  - {name: outn, description: charge output to the summing node (negative), type: signal, direction: inout}
  - {name: vdd, description: 1.2 V supply (1.14 V at ss_lv, 1.26 V at ff_hv), type: power, direction: inout}
  - {name: vss, description: ground, type: ground, direction: inout}

default_conditions:
  corner:
    description: >-
      tt 27 C cap_typ, ss 125 C cap_wcs, ff -40 C cap_bcs, all at 1.2 V; ss_lv = ss at 1.14 V, ff_hv = ff at
      1.26 V (supply -5/+5 %) (mc = tt mismatch); specs/corners.yaml, the corner file sets .param vdd
    enumerate: [tt, ss, ff, ss_lv, ff_hv]
  dut:
    description: DUT netlist relative to blocks/tap (CACE schematic netlist, or an extracted tap.spice)
    typical: netlist/schematic/tap.spice
  dut_noise:
    description: noise variant of the schematic DUT (written by knitphase.cace_run), relative to blocks/tap
    typical: ../../build/tap/noise/tap_noise.spice
  iterations:
    description: seed (Monte Carlo run index)
    typical: 1
  units: {description: unit caps per side (tap.sym), typical: 16}
  wu: {description: unit cap side (tap.sym), typical: 4e-6}
  wn: {description: switch NMOS width (tap.sym), typical: 12e-6}
  ngn: {description: switch NMOS fingers (tap.sym), typical: 6}
  wp: {description: switch PMOS width (tap.sym), typical: 24e-6}
  ngp: {description: switch PMOS fingers (tap.sym), typical: 12}
  lsw: {description: switch length (tap.sym), typical: 0.13e-6}

parameters:
  weight:
    display: Weight (gain error, offset) over corners
    description: >-
      9 DC differential levels -0.3..+0.3 V, 2 cycles each at 80 MS/s; least-squares fit y = w x + b of the
      differential integrator output at the end of p2. gain_error = w/units - 1, offset = b/w (input-referred).
    spec:
      gain_error:
        display: Gain error
        unit: '%'
        minimum: {value: -0.25}
        maximum: {value: 0.25}
      offset:
        display: Offset (input-referred, differential)
        unit: mV
        minimum: {value: -0.106}
        maximum: {value: 0.106}
      weight:
        display: Weight
        typical: {value: any}
    tool:
      ngspice:
        template: tap_weight.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [iter, x, yh, yl]
        script: weight.py
        script_variables: [gain_error, offset, weight, inl]

  weight_mc:
    display: Weight, Monte Carlo mismatch (tt 27 C)
    description: Same bench with mos_tt_mismatch and cap_typ_mismatch, one fixed seed per run.
    spec:
      gain_error:
        display: Gain error
        unit: '%'
        minimum: {value: -0.25}
        maximum: {value: 0.25}
      offset:
        display: Offset (input-referred, differential)
        unit: mV
        minimum: {value: -0.32}
        maximum: {value: 0.32}
    tool:
      ngspice:
        template: tap_weight.sch
        spiceinit_path: cace/spiceinit
        collate: iterations
        format: ascii
        suffix: .data
        variables: [iter, x, yh, yl]
        script: weight.py
        script_variables: [gain_error, offset, weight, inl]
    conditions:
      corner: {enumerate: [mc]}
      iterations: {minimum: 1, maximum: 8, step: linear}

  fft:
    display: Coherent FFT of the transferred samples
    description: >-
      0.6 Vpp differential sine at cycles/nfft x 80 MHz (22-24 MHz), held as the filter's taps see it: an exact
      staircase of its sample values (a PWL source written with alter), stepped inside p2 while the input switch
      is open; nfft samples y[n] after nskip cycles, rectangular window (coherent). SNDR and the largest spur.
    spec:
      sndr:
        display: SNDR
        unit: dB
        minimum: {value: 56}
      max_spur:
        display: Largest spur
        unit: dBc
        maximum: {value: -60}
      thd:
        display: THD
        unit: dB
        typical: {value: any}
    tool:
      ngspice:
        template: tap_fft.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [yh, yl]
        script: fft.py
        script_variables: [sndr, max_spur, thd, amplitude]
    conditions:
      nfft: {typical: 256}
      cycles: {typical: 73}
      nskip: {typical: 2}

  fft_track:
    display: Coherent FFT, input switch tracking a moving sine (stress case)
    description: >-
      0.6 Vpp differential sine driving the tap directly (not held) at cycles/nfft x 80 MHz (22-24 MHz), nfft samples y[n] after nskip cycles,
      rectangular window (coherent). SNDR and the largest spur of the sample record.
    spec:
      sndr:
        display: SNDR (tracking)
        unit: dB
        typical: {value: any}
      max_spur:
        display: Largest spur (tracking)
        unit: dBc
        typical: {value: any}
      thd:
        display: THD
        unit: dB
        typical: {value: any}
    tool:
      ngspice:
        template: tap_fft_track.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [yh, yl]
        script: fft.py
        script_variables: [sndr, max_spur, thd, amplitude]
    conditions:
      corner: {enumerate: [tt]}
      nfft: {typical: 256}
      cycles: {typical: 73}
      nskip: {typical: 2}

  noise_ac:
    display: Static .noise across Cs vs kT/C
    description: >-
      .noise across the capacitor core with phase-1 switches held on (p1 loop) and phase-2 switches held on
      into an ideal virtual ground (p2 loop), 1 MHz..1 THz. Ratios to kT/Cs; switch PSD S_tg = S_loop/2.
    spec:
      noise_p1:
        display: p1 loop noise across Cs (rms)
        unit: uV
        typical: {value: any}
      ratio_p1:
        display: p1 loop variance / (kT/Cs)
        typical: {value: any}
      ratio_p2:
        display: p2 loop variance / (kT/Cs)
        typical: {value: any}
      s_tg:
        display: One held-on TG noise PSD (one-sided)
        unit: V²/Hz
        typical: {value: any}
      r_tg:
        display: TG noise resistance S_tg/(4kT)
        unit: Ohm
        typical: {value: any}
      cs:
        display: Cs
        unit: fF
        typical: {value: any}
      r_loop:
        display: p1 loop resistance from the AC response
        unit: Ohm
        typical: {value: any}
      f_noise:
        display: Loop noise factor S/(4kT R)
        typical: {value: any}
      ratio_model:
        display: p1 loop variance / (F kT/Cs)
        minimum: {value: 0.9}
        maximum: {value: 1.1}
    tool:
      ngspice:
        template: tap_noise_ac.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [s_p1, var_p1, s_p2, var_p2, cs_meas, r_p1]
        script: noise_ac.py
        script_variables: [noise_p1, ratio_p1, ratio_p2, s_tg, r_tg, cs, r_loop, f_noise, ratio_model]
    conditions:
      corner: {enumerate: [tt]}

  noise_tran:
    display: Transient kT/C noise with trnoise sources
    description: >-
      Zero input; per side a voltage source in series with Cs (so in both the p1 and the p2 loop) carries
      Gaussian samples every NT = 20 ps of rms NA = sqrt(S/(2 NT)), S the loop PSD from .noise, linear in
      between (the trnoise waveform; XSPICE filesource fed by sgauss after setseed, because trnoise is not
      repeatable under setseed in this ngspice 45), nsamp samples. Input-referred differential variance var(y)/units^2 against 2 x (var_p1 + var_p2) from .noise
      (= 4 x var_p1 at zero input) and against the ideal 4kT/Cs. noise_z = (measured/expected - 1)/sqrt(2/nsamp).
    spec:
      noise_z:
        display: Transient vs .noise, in sigmas of the variance estimate
        minimum: {value: -3}
        maximum: {value: 3}
      noise_tran:
        display: Input-referred differential noise, transient
        unit: uV
        typical: {value: any}
      noise_ac:
        display: Input-referred differential noise expected from .noise
        unit: uV
        typical: {value: any}
      noise_ktc:
        display: Ideal sqrt(4kT/Cs)
        unit: uV
        typical: {value: any}
    tool:
      ngspice:
        template: tap_noise_tran.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [yh, yl, s_loop, var_loop, cs_meas]
        script: noise_tran.py
        script_variables: [noise_z, noise_tran, noise_ac, noise_ktc, ratio_tran_ktc, ratio_tran_ac, nsamp]
    conditions:
      corner: {enumerate: [tt]}
      nsamp: {typical: 256}
      nskip: {typical: 2}

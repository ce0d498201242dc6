# Port report: every change from the paper, and its reason

Reference: S.-P. U, R. P. Martins, J. E. Franca, "A 2.5-V 57-MHz 15-Tap SC Bandpass Interpolating
Filter With 320-MS/s Output for DDFS System in 0.35-um CMOS", JSSC 2004
(`../shared/references/000_*.txt`). Target: IHP SG13G2, sg13_lv devices, 1.2 V.

## Whole filter (the brief's frame; rows in specs/specs.yaml)

| item | paper | port | reason |
|---|---|---|---|
| supply | 2.5 V single | 1.2 V (sg13_lv, Vds max 1.5 V) | the brief: sg13_lv swing |
| common mode | 0.95 V | 0.6 V (mid-rail) | the largest symmetric swing on 1.2 V; the paper's low CM served its nMOS-only switches, which do not work here (below) |
| signal | 1 Vpp output, 61 dB SNDR | 0.6 Vpp differential, SNDR >= 50 dB | the brief's row |
| capacitors | double-poly, 96 / 152 fF units | cap_cmim units | the brief; cap_cmim is the kit's matched capacitor (about 1.5 fF/um2) |

## Filter architecture and taps (first milestone: specs/taps.yaml, knitphase/model.py)

| item | paper | port | reason |
|---|---|---|---|
| tap weights | Table I: continuous capacitances, 96 fF and 152 fF units (1.6-9.5 units a tap), rejection 46.2 dB ideal | integer units of one cap_cmim (specs/taps.yaml), found by an integer linear program over all subfilter tap sums (docs/hand/tap_search.py) | Table I rounded to whole units of the port's capacitor loses the notches (about 25 dB at 97 fF units, 36 dB at 48 fF). Weights that are counts of one unit keep their ratios over every cap corner; the search designs them as integers instead of rounding them |
| subfilter DC gains | equal (each C_sum is 1.6 times its tap sum) | equal by construction: each C_F,m = S_m / g in units, S_m the subfilter's tap sum | the response then has exact zeros at 80 and 160 MHz, where an offset at the filter input (the DAC's, the T/H's) lands as fixed-pattern tones; the search keeps them as equality constraints |
| unit capacitor | 96 / 152 fF (two families) | one unit for every tap and every C_F: cap_cmim 4 x 4 um, 24.64 fF (measured: 1.5 fF/um2 + 40 aF/um of perimeter) | the taps need tens of units for the largest to resolve the notches (10 to 53 units; C_F 55-60). At 24.64 fF C_F is 1.36-1.48 pF and the largest tap 1.31 pF, about 1.6 times the paper's, which the 0.6 Vpp swing at 1.2 V asks for: the noise budget then gives 309 uVrms (tt), inside the 350 uVrms stretch row; at 3 um (14 fF) it was 332-475 uVrms. Per-unit mismatch 0.25 % (the kit's 1 %um / side, measured); a tap of n units averages it to 0.25/sqrt(n) % |
| tap cell as characterised | - | blocks/tap: 16 units of 4 x 4 um (394 fF; it was 4 units of 8 x 8 um, 389 fF) | the same charge, switch load and settling as before, now in the filter's own unit: the cell is a 16-unit tap; the filter's taps (10-53 units) scale their gates with their capacitor |
| time-interleaved ADB line | four ADBs (Fig. 3; its wiring is not in the text) | four ADBs as two serial lines of two, one line per phase group (A: subfilters 0, 1; B: 2, 3), each ADB a one-input-period charge-transfer-free delay with autozero; a tap of delay 3 takes the line's second ADB through a passive one-period branch delay (two rotating capacitors, no opamp) | each line's ADBs serve only the subfilters that sample in their phase, so an ADB autozeroes in the other half period; the deepest tap passes two opamps, not three, which halves the accumulated delay gain error of the longest path |
| ADB and MUX holding capacitors | 0.48 pF (ADB), 0.7 pF (MUX) | 1 pF each (specs/taps.yaml circuit) | kT/C at 0.6 Vpp on 1.2 V: with the paper's capacitors, a 3 um unit and the tap's gates in every loop the budget gave 475 uVrms (SNR 53 dB); with 1 pF, the 4 um unit and gates 4x the tap's in the ADBs and the MUX it gives 309 uVrms (56.7 dB) |
| subfilter phase groups | A: m = 0, 1; B: m = 2, 3 | the same | the MUX reads slots 0, 1 in the first half and 2, 3 in the second half of the input period: each subfilter output need only be valid for half a period |
| output MUX | counterclockwise over the four subfilters, 320 MHz, 2.2 ns settling, rotating charge-transfer-free, 0.7 pF holding capacitors | the same: four holding capacitors of 0.7 pF, one opamp, slot n = 4k + m reads subfilter m | the paper's reasons hold; its 8 clock phases at 320 MHz are modelled as four paths (one per subfilter); a path count of 8 is a parameter of the model (mux_paths) |
| settling windows | core 9.5 ns, MUX 2.2 ns | core: half an input period less 0.75 ns (5.5 ns at 80 MS/s, 4.25 ns at 100 MS/s); MUX: an output period less 0.925 ns (2.2 ns at 320 MS/s, 1.575 ns at 400 MS/s) | the core transfers in its group's half period (autozero in the other half); the gaps (non-overlap, bottom-plate delay, edges) do not scale with the rate |
| opamp gain | 1000-1500 (60-63.5 dB), telescopic | from the model (docs/hand/opamp_req.py): core A0 >= 66 dB and UGB >= 670 MHz at every corner (about 72 dB and 950 MHz at tt), MUX A0 >= 30 dB and UGB >= 730 MHz | at 1.2 V a plain telescopic gives 36-44 dB (kit-notes); the filter's need is computed first, as the 1988 decimator paper does, before the opamp is designed |
| supply corners | - | tt 27 C, ss 125 C, ff -40 C at 1.2 V, and ss 125 C at 1.14 V, ff -40 C at 1.26 V (specs/corners.yaml) | the supply's +-5 % at the extreme corners; every bench's corner files follow the table |

## Tap branch (blocks/tap)

| item | paper | port | reason |
|---|---|---|---|
| switches | nMOS only, 5/0.3 to 53/0.3 um | transmission gates, nMOS 12/0.13 um (6 fingers) + pMOS 24/0.13 um (12 fingers) | at 0.6 V common mode on 1.2 V a lone nMOS has Vgs = 0.6 V less its body effect: measured at tt, a 2/0.13 um sg13_lv nMOS is 5.6 kOhm at 0.6 V, a 2/4 um TG 2.55 kOhm at mid-rail and 0.71-0.86 kOhm at 0.3/0.9 V. A lone nMOS would need about 5x the width for the same Ron, with 5x the charge injection, and its Ron would vary with the signal (distortion). The TG's pMOS is twice the nMOS for a flat Ron around mid-rail. |
| switch size | by load | one size for all four switches: Ron about 0.43 kOhm at mid-rail (tt) | two switches in series charge Cs: tau = 0.85 kOhm x 0.39 pF = 0.33 ns at 16 units of 4 um (394 fF), about 15 tau in the 5 ns a phase leaves after the non-overlap gaps (error e^-15); up to about 32 units of 4 um keeps 7 tau; larger taps widen their gates with their capacitor. |
| unit capacitor | 96 fF and 152 fF (two subfilter families) | one cap_cmim 4 x 4 um = 24.64 fF (1.5 fF/um2 area + 40 aF/um perimeter), the filter's unit (specs/taps.yaml); the cell holds 16 (394 fF) | one unit for every tap so that every weight is a count of identical units (ratios hold over the cap corners). The weight is the unit count `units` (a parameter of schematic and layout; the cell was 4 units of 8 x 8 um = 97 fF until the taps moved to the 4 um unit). |
| sampling | bottom-plate, clock-delayed | bottom-plate: the plate switch (p1e) opens before the input switch (p1) | the plate switch opens first at a fixed node (vcm), so its charge is signal-independent; the input switch then opens with the plate floating and injects no charge onto Cs |
| plate orientation | - | Metal5 (bottom plate) on the input side, TopMetal1 (top plate) on the summing side | both plates are switched between low-impedance nodes, so the branch is parasitic-insensitive to first order; the top plate's smaller parasitic goes to the opamp's virtual ground, where parasitic C adds to the noise gain |
| transfer | charge transfer to accumulator | p2: bottom plate to vcm, top plate to the summing node | delivers Cs (vin - vcm) to the accumulator each cycle; the sign is chosen by crossing the differential outputs at the filter level |
| bodies | - | nMOS to vss, pMOS to vdd, hand-drawn substrate and n-well ties | no tap devices in LVS; every body tied |


## Core opamp (blocks/ota)

The numbers are the hand analysis's (`docs/hand/ota_design.py`, docs/hand-analysis.md "Core opamp") and the
benches' (blocks/ota/README.md).

| item | paper | port | reason |
|---|---|---|---|
| topology | single-stage telescopic cascode, 67 dB (sigma 1.3 dB), 1.05 GHz into 2.5 pF, 63 deg, 12 mW at 2.5 V, equal I/O common mode 0.95 V | single-stage folded cascode, NMOS input pair, both cascodes gain-boosted, fully differential, 84 devices (make_ota.py, sizes.yaml) | a switched-capacitor stage resets its summing node to the output's level (the autozero's unity feedback): with equal input and output common mode a telescopic's output can fall only Vgs1 - Vdsat1 - Vdsat(cascode) below it, 0.094 V at tt and 0.030 V at ss_lv (measured device figures), against the model's 0.2 V a side and OA4's 0.3 V. The folded cascode's pair stands beside its output stack: +0.242 / -0.288 V a side at tt, +0.161 / -0.216 V at ss_lv. A second stage (kit-notes' two-stage, +-0.4 V) would need its second pole above the ADB loop's crossover (beta about 0.7 into 2 pF): about 2 mA a side, over the 4 mW row |
| gain enhancement | none (telescopic, 2.5 V) | a single-ended folded-cascode booster on every cascode: booster A (PMOS input, 9 devices) holds the NMOS cascode's source at sref, booster B (NMOS input) holds the folding node at fref | the sg13_lv devices' intrinsic gain is 11-16 (nMOS) at the 0.15-0.45 V a device gets here; the unboosted cascode gives about 45 dB (the planted `noboost` fault: 34 dB). Single-ended boosters need no CMFB of their own. Booster B is in the signal path: the folding node's resistance is only 566 Ohm (gm4 ro_f = 2.9), so around the crossover booster B carries part of the signal; it is biased fast (1.5 units, a short-L mirror) and still costs the ADB loop 23 degrees of phase margin against an ideal booster (63.7 against 87.0 at tt) |
| bias | wide-swing internal cascode biasing from a bias line | one input current pin (ibias, 20 uA in); every mirror a whole number of NMOS or PMOS units; the reference devices cascoded by copies of the stacks' top devices so that each runs at the Vds of the devices it mirrors (sref for the sinks, vdd - fref for the folding sources); two Sooch stacks give the boosters' references sref / fref and their cascode gates; a start-up (skewed inverter on vcna pulling vbp down) | the SC CMFB corrects a current imbalance only by moving its gate as far as it moves the output common mode (its steady-state law is out_cm - vcm = cmfb - vbp): the PMOS/NMOS current ratio must hold at every corner and draw. The ratio's random part is set by the NMOS-to-PMOS transfer alone (MB0 is common to both), so MB1/MB2 and their cascodes are 8 units (static CM sigma 4.9 mV over 16 draws; 10.9 mV at one unit). The bias loop has a zero-current state (vcna = 0 holds MB1C off): the start-up leaves it, drawing 0.1-0.8 uA in operation. A unit's current follows its finger width in the kit's model (M6's 7 um fingers carry 18 % more per unit than MB0's 4 um): the CMFB takes the systematic part up |
| common-mode feedback | double-sampled SC CMFB (MUX) / SC CMFB | SC CMFB: CC = 10 x 10 um cap_cmim (150 fF) from each output to the CMFB node, CS = 5.8 x 5.8 um (50 fF) switched between (vcm, vbp) in p1 and (output, CMFB node) in p2, transmission gates; it drives M7, 32 of the 50.5 units of folding source | the brief's filter phases clock it; its law has gain 1, so its transconductance (M7's) divides the current-ratio error into output CM: with 9 units the Monte Carlo CM reached -67 mV, with 32 units sigma 6.6 mV, worst 11 mV (OA9 20 mV) |
| supply current | 12 mW at 2.5 V | 2.7-3.2 mW at 1.14-1.26 V (tail about 1.19 mA, output branch 0.41 mA a side, boosters and bias about 0.3 mA) | OA5 4 mW (eight core opamps in F6's 60 mW). The output branch's current is the sinking slew current: the 0.4 V step's first input kick asks about 0.69 mA, the sink gives 0.41 mA and the 0.2 V fall takes 1.2-1.3 ns of the 5.5 ns window (at half that current the step took 6-7 ns and overshot 17 %) |
| rows not met (unmet list) | - | OA1 (A0 over the swing 59.0 dB at ss_lv, limit 66), OA2 (UGB 474 MHz at ss_lv, limit 670), OA4 (range 0.42 V at ss_lv, limit 0.6), OA10 (ADB-network noise 82 nV2 at ss_lv, limit 52) | the slow corner at 1.14 V: booster B's limited gain-bandwidth (the folding node's low resistance) costs both gain and bandwidth, and the stack leaves 0.16-0.22 V a side; raising the pair's gm for OA2 takes the ADB loop's phase margin at ff_hv (61.3 deg) under OA3. The noise is the boosters' (booster B 54 %, booster A 20 %, M7 10 %, the pair 7 % at 10 MHz): the budget's 3.96 nV2 assumed a telescopic (gamma 1.5, C_pi 100 fF); this cell's input capacitance is 0.42-0.56 pF |

## Bench methods that differ from the brief's wording

| brief | bench | reason |
|---|---|---|
| kT/C noise from sized `trnoise` sources | the same waveform (Gaussian samples every NT = 20 ps of rms sqrt(S/(2 NT)), S the one-sided PSD from `.noise` on the held-on switch loop, linear in between), drawn with `sgauss` after `setseed` and played by an XSPICE `filesource` in series with each Cs | ngspice 45's `trnoise` draws from a Gaussian pool that it fills at start-up from the process seed, so `setseed N` + `reset`, `.options seed=N` and `set rndseed=N` in `.spiceinit` all leave it different from run to run (measured: two runs of one deck, three different sample sets each); a CI check must repeat. `sgauss` does repeat under `setseed`. The sizing from `.noise` and the comparison with `.noise` are as the brief asks (rows T7, T8). |
| checked against `.noise` on a static case | `.noise` with the phase-1 loop and the phase-2 loop held on, integrated across the capacitor core | the sampled variance of a switch-RC loop is the integral of its noise across C; the kit's MOS channel noise is about 1.37 x 4kTR, so `.noise` is held against F x kT/Cs with F measured, and the transient against `.noise` |
| (the OTA) loop gain with the CMFB in its hold state | Middlebrook's double injection on the differential loop, in the ADB and the subfilter networks; the switched-capacitor CMFB held (p1 = 0, p2 = vdd) and its floating node given its DC by a bench-only 1e9 H inductor to a B-source of the CMFB's own steady-state law (cmfb = vbp + out_cm - vcm, gain 1) | the SC CMFB node has no DC path, so `.op` (and with it AC and `.noise`) is undefined without one; the inductor is open at every AC frequency, so the loop sees the real held CMFB. In the step bench (a transient) the same inductor stopped about one Monte Carlo draw in 30 with "timestep too small": there a 1 mS pull acts at t = 0 only |
| (the OTA) noise | `.noise` of the OTA in the ADB flip-around, integrated from 10 MHz to 20 GHz | the autozero's correlated double sampling at 80 MS/s removes what lies below about fs/8, the opamp's flicker noise with it; the integral from 1 kHz is printed beside it (about 7 % more) |
| (the benches' own accuracy) every bench measures its own floor | every bench runs a second time, same corners and seeds, with the tap replaced by its ideal equivalent (`blocks/tap/cace/ideal/tap_ideal.spice`: ideal noiseless switches that follow the nMOS clocks, mismatch-free cap_cmim); each figure is printed beside that floor, a figure within 10 dB (a factor of 3) of it is printed as a bound, and a row fails when its floor is not 20 dB (a factor of 10) beyond its limit | an independent rerun of the tap showed that the held-input SNDR and spur the datasheet printed (70-75 dB, -77 to -90 dBc) and most of its gain error were the bench's, not the cell's; a bench that does not measure its floor cannot tell |
| a held input (the filter's taps sample held values) | an exact staircase: a PWL source whose corners the control block computes (`alter @vstp[pwl] = vector` after `reset`), each step the sine's value at one sample instant, stepped 9.0 ns into the period over 0.2 ns while the input switch is open | the former bench T/H, a 1 S conductance into 1 pF switched by V(p2), measured 73.0 dB SNDR and -83.5 dBc with the ideal tap behind it (short form, tt): its hold instant moves with the solver's time points on the 80 ps p2 edge, as a sampling jitter of about 1.6 ps rms would (73 dB at 22.8 MHz). The staircase's floor is 142 dB / -150 dBc |
| integrator (bench opamp) | VCVS gain 1e7 (was 1e5) | its static error -(Cs/Cf)/A (y is read across Cf) was -4e-5 (the floor run at 1e5 measures -0.0040 %), 86-100 % of the gain error printed for the cell; at 1e7 the floor run measures -4.4e-7 (-4.4e-5 %). A higher gain costs resolution on the transistor netlist (held-input SNDR, schematic, tt: 118.0 dB at 1e5, 112.7 dB at 1e7, 107.8 dB at 1e9: the summing node's solution error times A); 1e7 keeps the gain floor 1000 times under T1 and the SNDR over 50 dB above T3 |
| integrator drawn as a Norton source | a VCCS of A/RO from ground into the output plus 1/RO (RO = 1 Ohm, noiseless VCCS) instead of a VCVS, same gain 1e7 | ngspice checks a VCVS's branch current to about 1e-12 A, but in this loop (reset conductance 0.1 S across Cf) that current is only known to g A ulp(V) = 1e-10 A: at ss 125 C 1.14 V no time point converged ("trouble with node eon#branch"), the step fell to 1 ps and the weight bench took 24.5 min (5 s now); the ff 1.26 V operating point failed gmin and source stepping. The cell's figures moved only within the simulator's own error (checked at reltol 1e-5) |
| the fixture's Cf | one cap_cmim unit with its mismatch draw off (`mm_ok=0`) | in the Monte Carlo runs the fixture's Cf drew its own 0.125 % unit mismatch, which entered the cell's Monte Carlo gain error (T5) as if it were the tap's |
| sample values out of ngspice | each sample printed as two numbers, yh = floor(1e4 y) and yl = (1e4 y - yh) 1e6, read as y = 1e-4 yh + 1e-10 yl | `echo` keeps 6 significant digits: 1e-5 V on a 1.2 V sample, a quantisation floor near 110 dB and a 1e-5 resolution on the weight |

"""The tap block as knitphase sees it: what its benches report, its forms, its planted faults and its
datasheet's tables. knitphase loads this file by path (knitphase/blocks.py, which documents and checks
every entry); nothing in knitphase/ names the tap.

Helpers that are not entries start with an underscore (an upper-case public name that knitphase
does not know is an error, so a misspelt entry cannot go unnoticed).
"""
import re

# the cell parameters: the template of xschem/tap.sym defines their defaults, the CACE datasheet holds
# each as a default condition, the layout generator takes each as -rd NAME=VALUE
CELL_PARAMS = ("units", "wu", "wn", "ngn", "wp", "ngp", "lsw")

# per form, per datasheet parameter: condition overrides (record lengths, Monte Carlo runs)
FORMS = {
    "short": {"fft": {"nfft": 256, "cycles": 73}, "fft_track": {"nfft": 256, "cycles": 73},
              "weight_mc": {"iterations": 8},
              "noise_tran": {"nsamp": 256}},
    "full": {"fft": {"nfft": 1024, "cycles": 293}, "fft_track": {"nfft": 1024, "cycles": 293},
             "weight_mc": {"iterations": 32},
             "noise_tran": {"nsamp": 1024}},
}

# benches whose probes name internal nodes of the schematic (x1.xcsp.1): schematic (and the ideal
# equivalent, which keeps those names) only
SCHEMATIC_ONLY = ("noise_ac", "noise_tran")

# figures reported: (CACE parameter, result) -> (JSON param, display unit, transform of the CACE value).
# CACE values are in the datasheet's display units (the scripts convert), except the ratios, which
# are printed as ratio - 1 in %. The names are the ones specs/specs.yaml holds.
_PCT1 = ("%", lambda v: 100.0 * (v - 1.0))
_ONE = ("", float)
REPORT = {
    "weight": {"gain_error": ("gain_error", "%", float), "offset": ("offset", "mV", float),
               "weight": ("weight", *_ONE), "inl": ("inl", "mV", float)},
    "weight_mc": {"gain_error": ("mc_gain_error", "%", float), "offset": ("mc_offset", "mV", float)},
    "fft": {"sndr": ("sndr", "dB", float), "max_spur": ("spur", "dBc", float), "thd": ("thd", "dB", float),
            "amplitude": ("amplitude", "V", float)},
    "fft_track": {"sndr": ("sndr_track", "dB", float), "max_spur": ("spur_track", "dBc", float)},
    "noise_ac": {"noise_p1": ("noise_ac_p1", "uV", float), "ratio_p1": ("noise_ac_vs_ktc", *_PCT1),
                 "ratio_p2": ("noise_ac_p2_vs_ktc", *_PCT1),
                 "s_tg": ("s_tg", "V^2/Hz", float), "r_tg": ("r_tg", "Ohm", float),
                 "cs": ("cs", "fF", float), "r_loop": ("r_loop", "Ohm", float),
                 "f_noise": ("f_noise", *_ONE), "ratio_model": ("noise_ac_vs_model", *_PCT1)},
    "noise_tran": {"ratio_tran_ktc": ("noise_tran_vs_ktc", *_PCT1),
                   "ratio_tran_ac": ("noise_tran_vs_ac", *_PCT1),
                   "noise_tran": ("noise_tran", "uV", float), "noise_ac": ("noise_ac", "uV", float),
                   "noise_ktc": ("noise_ktc", "uV", float), "noise_z": ("noise_z", *_ONE)},
}


# ------------------------------------------------------------------ the transient-noise DUT
_FILESOURCE = ('.model {m} filesource (file="{f}" amploffset=[0] amplscale=[1] timeoffset=0 '
               'timescale=1 timerelative=false amplstep=false)')


def noise_dut(text):
    """The bench-only noise variant of the cell netlist (schematic or ideal equivalent), for the
    transient noise bench (the datasheet's `dut_noise` condition).

    Every sampling capacitor `XCS<s> top bot cap_cmim ...` gets an XSPICE filesource in series at
    its bottom plate (`bot_ns` - `bot`), reading ns_xcs<s>.txt from the simulation folder: a voltage
    in series with Cs lies in both the phase-1 and the phase-2 charge loop, so one source per side
    carries the sampled switch noise of both phases. The cell itself stays noiseless and unchanged.
    """
    def rep(m):
        name, top, bot, rest = m.groups()
        tag = name.lower()
        return (f"{name} {top} {bot}_ns cap_cmim{rest}\n"
                f"a{tag}_ns %vd([{bot}_ns {bot}]) ns_{tag}\n" + _FILESOURCE.format(m=f"ns_{tag}", f=f"ns_{tag}.txt"))
    text, n = re.subn(r"^(XCS\w*)\s+(\S+)\s+(\S+)\s+cap_cmim(.*)$", rep, text, flags=re.M)
    if n == 0:
        raise ValueError("no XCS* cap_cmim to put a noise source on")
    return text


# ------------------------------------------------------------------ planted faults, schematic
def plant_cap20(text):
    """Split XCSP (m=units) into units-1 good units and one unit of 1.2x area."""
    pat = re.compile(r"^(XCSP\s+(\S+)\s+(\S+)\s+cap_cmim\s+)w=\{wu\}\s+l=\{wu\}\s+m=\{units\}\s*$", re.M)
    m = pat.search(text)
    if not m:
        raise ValueError("XCSP card not found in the schematic netlist")
    good = f"{m.group(1)}w={{wu}} l={{wu}} m={{units-1}}"
    bad = f"XCSPF {m.group(2)} {m.group(3)} cap_cmim w={{wu*1.0954451}} l={{wu*1.0954451}} m=1"
    return text[:m.start()] + good + "\n" + bad + text[m.end():]


def plant_p1e2x(text):
    """The p side's early (bottom-plate-sampling) nMOS switch at twice its width and fingers: its
    extra channel charge lands on the p side only, a differential charge-injection offset."""
    pat = re.compile(r"^(XMN2P\s+\S+\s+p1e\s+\S+\s+\S+\s+sg13_lv_nmos\s+)w=\{wn\}(\s+l=\{lsw\}\s+)ng=\{ngn\}", re.M)
    text, n = pat.subn(r"\1w={2*wn}\2ng={2*ngn}", text)
    if n != 1:
        raise ValueError("XMN2P card not found in the schematic netlist")
    return text


# name: (what, rows that must miss, datasheet parameters to run, plant: netlist text -> netlist text)
SCHEMATIC_FAULTS = {
    "cap20": ("one p-side sampling unit cap_cmim +20 % area in the schematic", ["T1"], ["weight"], plant_cap20),
    "p1e2x": ("p-side top-plate (p1e) nMOS switch twice as wide in the schematic", ["T2"], ["weight"], plant_p1e2x),
}

# ------------------------------------------------------------------ planted faults, layout
# name: (the check that must catch it, the layout generator's -rd arguments that plant it)
LAYOUT_FAULTS = {name: (check, {"fault": name}) for name, check in (
    ("cap20", "LVS"), ("switch", "LVS"), ("open", "LVS"), ("short", "LVS"), ("spacing", "DRC"),
    ("nolabel", "LVS"), ("vsscut", "LVS"))}

# ------------------------------------------------------------------ datasheet
DATASHEET = {
    # the test conditions every figure shares, after the corner list
    "conditions": "Common mode vdd/2 (0.6 V at 1.2 V), 80 MS/s.",
    # what the ideal equivalent (cace/ideal/) idealises, and what the floor it gives is made of
    "ideal": "ideal switches, mismatch-free capacitors",
    "fixture": "stimulus, integrator, clocks, simulator, FFT",
    # tables of figures per corner: (title, [(param, label, format)])
    "tables": [
        ("Figures per corner (floor: the same bench, ideal equivalent)", [
            ("weight", "weight (ideal = units)", "{:.5f}"),
            ("gain_error", "gain error (%)", "{:+.3g}"),
            ("offset", "offset, input-referred diff. (mV)", "{:+.3g}"),
            ("inl", "INL over +-0.3 V (mV)", "{:.3g}"),
            ("sndr", "SNDR, held input (dB)", "{:.2f}"),
            ("spur", "largest spur, held input (dBc)", "{:.2f}"),
            ("thd", "THD, held input (dB)", "{:.2f}"),
            ("amplitude", "output amplitude, diff. (V)", "{:.4f}"),
            ("sndr_track", "SNDR, tracking input (dB, stress case)", "{:.2f}"),
            ("spur_track", "largest spur, tracking input (dBc)", "{:.2f}"),
        ]),
        ("kT/C noise (schematic, tt; floor: the ideal equivalent)", [
            ("noise_ac_p1", "p1 loop noise across Cs, .noise (uVrms)", "{:.2f}"),
            ("cs", "Cs per side (fF)", "{:.1f}"),
            ("r_tg", "held-on TG noise resistance S/4kT (Ohm)", "{:.0f}"),
            ("r_loop", "loop resistance from the .noise pole (Ohm)", "{:.0f}"),
            ("f_noise", "noise factor F = S_loop / 4kT R_loop", "{:.3f}"),
            ("noise_ktc", "ideal 4kT/Cs, input-referred diff. (uVrms)", "{:.1f}"),
            ("noise_ac", ".noise integrated, 2 phases x 2 sides (uVrms)", "{:.1f}"),
            ("noise_tran", "transient, sampled (uVrms)", "{:.2f}"),
            ("noise_ac_vs_ktc", ".noise over 4kT/Cs - 1 (%)", "{:+.1f}"),
            ("noise_tran_vs_ktc", "transient over 4kT/Cs - 1 (%)", "{:+.1f}"),
        ]),
    ],
    # Monte Carlo figures (reported per seed, with _mean and _sigma): (param, label)
    "mc": [("mc_gain_error", "gain error (%)"), ("mc_offset", "offset (mV)")],
    # the coherent-FFT plot (blocks/<block>/<block>_fft.png from the full form)
    "fft": {"bench": "fft", "fs_mhz": 80.0, "stimulus": "0.6 Vpp diff., 80 MS/s", "limit": "spur",
            "heading": "Spectrum of the transferred samples (held input)"},
}

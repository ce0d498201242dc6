"""Per-block descriptions (blocks/<block>/block.py, knitphase.blocks): an unknown block, a missing
required entry, a misspelt or malformed entry is a clear error; a block with only the required
entries gets every optional part handled generically (no faults, no noise hook, a datasheet with no
spectrum); the tap's own hooks still plant what they did."""
import os
import shutil
import subprocess
import sys
import textwrap

import pytest

from knitphase import ROOT, blocks, cace_run, datasheet, faults, flow, signoff, specs

MINIMAL = """
CELL_PARAMS = ("w",)
FORMS = {"short": {}, "full": {}}
REPORT = {"gain": {"a0": ("a0", "dB", float)}}
"""
SYM = 'v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit\ntemplate="name=x1 w=1e-6"\n}\n' \
      'B 5 -0.5 -0.5 0.5 0.5 {name=inp dir=in}\nB 5 -0.5 9.5 0.5 10.5 {name=out dir=out}\n'


def make_block(root, name, text, sym=True):
    d = root / "blocks" / name
    d.mkdir(parents=True)
    (d / "block.py").write_text(textwrap.dedent(text))
    if sym:
        (d / "xschem").mkdir()
        (d / "xschem" / f"{name}.sym").write_text(SYM)
    return d


def error(root, name):
    with pytest.raises(blocks.BlockError) as e:
        blocks.load(name, root)
    return str(e.value)


# ---- loading -----------------------------------------------------------------------------------

def test_every_block_of_the_makefile_loads():
    names = flow.makefile_blocks()
    assert names and set(names) <= set(blocks.names())
    for n in names:
        b = blocks.load(n)
        assert b.name == n and b.dir == ROOT / "blocks" / n


def test_unknown_block_is_a_clear_error(tmp_path):
    make_block(tmp_path, "mini", MINIMAL)
    msg = error(tmp_path, "nosuch")
    assert "unknown block 'nosuch'" in msg and "no folder blocks/nosuch/" in msg and "(blocks: mini)" in msg


def test_folder_without_block_py_is_a_clear_error(tmp_path):
    (tmp_path / "blocks" / "common").mkdir(parents=True)
    msg = error(tmp_path, "common")
    assert "unknown block 'common'" in msg and "blocks/common/ has no block.py" in msg


@pytest.mark.parametrize("bad", ["../tap", "a/b", "", ".hidden"])
def test_not_a_block_name(tmp_path, bad):
    assert "not a block name" in error(tmp_path, bad)


@pytest.mark.parametrize("entry", blocks.REQUIRED)
def test_missing_required_entry_is_named(tmp_path, entry):
    text = "\n".join(l for l in textwrap.dedent(MINIMAL).splitlines() if not l.startswith(entry))
    make_block(tmp_path, "mini", text)
    msg = error(tmp_path, "mini")
    assert f"block 'mini'" in msg and f"lacks {entry}" in msg and "block.py" in msg


def test_misspelt_entry_is_an_error(tmp_path):
    make_block(tmp_path, "mini", MINIMAL + "SCHEMATIC_FALUTS = {}\n_HELPER = 1\n")
    msg = error(tmp_path, "mini")
    assert "unknown entry SCHEMATIC_FALUTS" in msg and "_HELPER" not in msg


@pytest.mark.parametrize("extra, what", [
    ('FORMS = {"short": {}}', "FORMS must be a dict with exactly the forms short, full"),
    ('REPORT = {"gain": {"a0": ("a0", "dB")}}', "REPORT['gain']['a0'] must be"),
    ('CELL_PARAMS = "w"', "CELL_PARAMS must be"),
    ('LAYOUT_FAULTS = {"open": ("XOR", {"fault": "open"})}', "LAYOUT_FAULTS['open'] must be"),
    ('LAYOUT_FAULTS = {"open": "LVS"}', "LAYOUT_FAULTS['open'] must be"),
    ('SCHEMATIC_FAULTS = {"cap": ("what", ["T1"], ["gain"])}', "SCHEMATIC_FAULTS['cap'] must be"),
    ('SCHEMATIC_FAULTS = {"cap": ("what", [], ["gain"], str.upper)}', "SCHEMATIC_FAULTS['cap'] must be"),
    ('noise_dut = "XCS"', "noise_dut must be a function"),
    ('DATASHEET = {"plot": {}}', "DATASHEET must be a dict with keys among"),
    ('DATASHEET = {"fft": {"bench": "fft"}}', "DATASHEET['fft'] must be a dict with exactly the keys"),
    ('DATASHEET = {"plots": [{"bench": "x", "file": "bode", "heading": "h", "caption": "c"}]}',
     "DATASHEET['plots'] must be a list of dicts"),
    ('DATASHEET = {"plots": [{"bench": "x", "file": "a/b", "heading": "h", "caption": "c", "draw": len}]}',
     "DATASHEET['plots'] must be a list of dicts"),
])
def test_malformed_entry_is_an_error(tmp_path, extra, what):
    make_block(tmp_path, "mini", MINIMAL + extra + "\n")
    assert what in error(tmp_path, "mini")


def test_optional_parts_default(tmp_path):
    make_block(tmp_path, "mini", MINIMAL)
    b = blocks.load("mini", tmp_path)
    assert b.SCHEMATIC_FAULTS == {} and b.LAYOUT_FAULTS == {} and b.noise_dut is None
    assert b.SCHEMATIC_ONLY == () and b.DATASHEET == {}


# ---- generic handling of a block with only the required entries --------------------------------

@pytest.fixture
def mini(tmp_path, monkeypatch):
    make_block(tmp_path, "mini", MINIMAL)
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / "corners.yaml", tmp_path / "specs")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    for mod in (datasheet, specs, faults):
        monkeypatch.setattr(mod, "BUILD", tmp_path / "build")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    return tmp_path


def test_no_schematic_faults_passes_saying_so(mini, capsys):
    assert faults.main(["--block", "mini"]) == 0
    assert "mini plants no schematic faults" in capsys.readouterr().out


def test_no_layout_faults_passes_saying_so(mini, capsys):
    assert signoff.faults("mini") is True
    assert "mini plants no layout faults" in capsys.readouterr().out


def test_layout_faults_reject_a_parameter_the_cell_lacks(mini):
    with pytest.raises(SystemExit, match="units not cell parameters of mini"):
        signoff.faults("mini", {"units": 8})


def test_no_noise_hook_is_a_clear_error(mini):
    with pytest.raises(SystemExit, match="mini/block.py has no noise_dut hook"):
        cace_run.noise_dut("mini")


def test_datasheet_without_fft_or_tables(mini):
    text, misses = datasheet.write("mini", "short")
    assert misses == 0
    assert "Spectrum" not in text and "Monte Carlo" not in text and "## Figures" not in text
    assert "Pins: inp (in), out (out)." in text
    assert "ideal equivalent (`blocks/mini/cace/ideal/`), so what it reports there is the bench's own floor." in text


# ---- command lines -----------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, env=dict(os.environ),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.mark.parametrize("args", [
    ["knitphase.cace_run", "--block", "nosuch"],
    ["knitphase.faults", "--block", "nosuch"],
    ["knitphase.signoff", "faults", "--block", "nosuch"],
    ["knitphase.flow", "sim", "--block", "nosuch"],
    ["knitphase.datasheet", "--block", "nosuch"],
])
def test_unknown_block_on_the_command_line(args):
    p = run(*args)
    assert p.returncode != 0
    assert "unknown block 'nosuch'" in p.stdout and "Traceback" not in p.stdout


def test_signoff_faults_takes_only_the_cells_parameters():
    p = run("knitphase.signoff", "faults", "--block", "tap", "--nosuch", "1")
    assert p.returncode == 2 and "unrecognized arguments: --nosuch 1" in p.stdout


def test_makefile_without_blocks_is_an_error(tmp_path):
    (tmp_path / "Makefile").write_text("BLOCK ?= tap\n")
    with pytest.raises(SystemExit, match="no BLOCKS list"):
        flow.makefile_blocks(tmp_path / "Makefile")
    (tmp_path / "Makefile").write_text("X := 1\nBLOCKS := tap ota\n")
    assert flow.makefile_blocks(tmp_path / "Makefile") == ["tap", "ota"]


# ---- the tap's own hooks -----------------------------------------------------------------------

TAP_NET = """.subckt tap inp inn vcm p1 p1b p1e p1eb p2 p2b outp outn vdd vss
XCSP xp yp cap_cmim w={wu} l={wu} m={units}
XCSN xn yn cap_cmim w={wu} l={wu} m={units}
XMN2P xp p1e vcm vss sg13_lv_nmos w={wn} l={lsw} ng={ngn} m=1
XMN2N xn p1e vcm vss sg13_lv_nmos w={wn} l={lsw} ng={ngn} m=1
.ends
"""


def test_tap_schematic_faults_plant_one_card():
    tap = blocks.load("tap")
    assert set(tap.SCHEMATIC_FAULTS) == {"cap20", "p1e2x"}
    cap = faults.plant("tap", "cap20", TAP_NET)
    assert "XCSP xp yp cap_cmim w={wu} l={wu} m={units-1}\n" in cap
    assert "XCSPF xp yp cap_cmim w={wu*1.0954451} l={wu*1.0954451} m=1" in cap
    assert "XCSN xn yn cap_cmim w={wu} l={wu} m={units}" in cap
    sw = faults.plant("tap", "p1e2x", TAP_NET)
    assert "XMN2P xp p1e vcm vss sg13_lv_nmos w={2*wn} l={lsw} ng={2*ngn}" in sw
    assert "XMN2N xn p1e vcm vss sg13_lv_nmos w={wn} l={lsw} ng={ngn}" in sw
    for name in ("cap20", "p1e2x"):
        with pytest.raises(SystemExit, match=f"fault {name}: .* not found"):
            faults.plant("tap", name, ".subckt tap a b\n.ends\n")


def test_tap_noise_hook_puts_a_source_under_each_sampling_cap():
    out = blocks.load("tap").noise_dut(TAP_NET)
    for s in ("p", "n"):
        assert f"XCS{s.upper()} x{s} y{s}_ns cap_cmim w={{wu}}" in out
        assert f"axcs{s}_ns %vd([y{s}_ns y{s}]) ns_xcs{s}" in out
        assert f'.model ns_xcs{s} filesource (file="ns_xcs{s}.txt"' in out
    with pytest.raises(ValueError, match="no XCS"):
        blocks.load("tap").noise_dut(".subckt tap a b\n.ends\n")


def test_tap_layout_faults_and_their_checks():
    lf = blocks.load("tap").LAYOUT_FAULTS
    assert {n: c for n, (c, _) in lf.items()} == {
        "cap20": "LVS", "switch": "LVS", "open": "LVS", "short": "LVS", "spacing": "DRC",
        "nolabel": "LVS", "vsscut": "LVS"}
    assert all(args == {"fault": n} for n, (_, args) in lf.items())


PLOTTED = MINIMAL + '''
def _draw(recs, png, names):
    n = sum(len(v) for v in recs.values())
    png.write_text(",".join(f"{names[s]}:{c}:{d.shape}" for s, v in sorted(recs.items()) for c, (_, d) in sorted(v.items())))
    return n


DATASHEET = {"plots": [{"bench": "gain", "file": "bode", "heading": "The loop", "caption": "a Bode plot",
                        "draw": _draw}]}
'''


def test_datasheet_plots_hook(tmp_path, monkeypatch):
    make_block(tmp_path, "plotted", PLOTTED)
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / "corners.yaml", tmp_path / "specs")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    for mod in (datasheet, specs):
        monkeypatch.setattr(mod, "BUILD", tmp_path / "build")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    text, _ = datasheet.write("plotted", "short")
    assert "The loop" not in text                         # no bench records: no section
    # the newest CACE run that ran the bench: an older one with it, a newer one without it
    for run, params in (("RUN_1", ("gain",)), ("RUN_2", ("other",))):
        for p in params:
            for k, corner in enumerate(("tt", "ss")):
                d = tmp_path / "build" / "plotted" / "cace_schematic_short" / run / "parameters" / p / f"run_{k}"
                d.mkdir(parents=True)
                (d / "conditions.yaml").write_text(f"corner: {corner}\n")
                (d / "gain_0.data").write_text("1 2 3\n4 5 6\n")
    text, _ = datasheet.write("plotted", "short")
    png = tmp_path / "build" / "plotted" / "plotted_bode_short.png"
    assert "## The loop" in text and f"![a Bode plot]({png})" in text
    assert png.read_text() == "schematic:ss:(2, 3),schematic:tt:(2, 3)"


# ---- which benches get the noise variant, the cell parameters bound ------------------------------

def test_noise_variant_only_for_benches_that_read_it():
    import yaml
    bdir = ROOT / "blocks" / "tap"
    ds = yaml.safe_load((bdir / "cace" / "tap.yaml").read_text())
    reads = {p for p in ds["parameters"] if cace_run.uses_condition(bdir, ds, p, cace_run.NOISE_CONDITION)}
    assert reads == {"noise_tran"}
    ds["parameters"]["weight"]["tool"] = {}                       # no ngspice bench: reads nothing
    assert not cace_run.uses_condition(bdir, ds, "weight", cace_run.NOISE_CONDITION)


def test_cell_parameter_missing_from_symbol_or_datasheet(mini):
    sym = mini / "blocks" / "mini" / "xschem" / "mini.sym"
    assert cace_run.cell_params("mini", sym, {"w": {}}) == {"w": "1e-6"}
    with pytest.raises(SystemExit, match=r"w are not default conditions of the CACE datasheet"):
        cace_run.cell_params("mini", sym, {})
    sym.write_text(SYM.replace(" w=1e-6", ""))
    with pytest.raises(SystemExit, match=r"w \(block.py CELL_PARAMS\) have no default in mini.sym"):
        cace_run.cell_params("mini", sym, {"w": {}})

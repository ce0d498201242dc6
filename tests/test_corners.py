"""Every bench corner file, temperature table and supply equals the corner table in specs/ (the
tap's and the OTA's benches: every block with corner files under blocks/<block>/cace/templates).

The table (specs/corners.yaml) holds tt 27 C, ss 125 C, ff -40 C and mc at 1.2 V, and the supply
corners ss_lv (ss at 1.2 V - 5 %) and ff_hv (ff at 1.2 V + 5 %). Each corner file sets the kit
sections, .temp and `.param vdd`; every bench drives its supply and clock highs from {vdd} and its
common mode from {vdd/2}. Each checker returns its problems (empty: equal); the *_rejects tests
show that each one fails on a copy with one value changed.
"""
import importlib.util
import re

import pytest
import yaml

from knitphase import ROOT

TABLE = yaml.safe_load((ROOT / "specs" / "corners.yaml").read_text())
BLOCKS = sorted({p.parent.parent.parent.name for p in ROOT.glob("blocks/*/cace/templates/corner_*.spice")})
VNOM = 1.2
SUPPLY_CORNERS = {"ss_lv": ("ss", 0.95), "ff_hv": ("ff", 1.05)}   # corner: (extreme corner, supply factor)
CLOCK_NETS = {"p1", "p1b", "p1e", "p1eb", "p2", "p2b", "hi"}     # "hi": a clock held high (static benches)
SUPPLY = "{vdd}"
CM = "{vdd/2}"


# ---- checkers ---------------------------------------------------------------------------------------

def table_problems(table):
    out = []
    for c in ("tt", "ss", "ff", "mc", *SUPPLY_CORNERS):
        if c not in table:
            out.append(f"corner {c} missing")
    if out:
        return out
    for c, v in table.items():
        if set(v) != {"mos", "cap", "temp", "vdd"}:
            out.append(f"{c}: keys {sorted(v)}")
    for c in ("tt", "ss", "ff", "mc"):
        if table[c]["vdd"] != VNOM:
            out.append(f"{c}: vdd {table[c]['vdd']} != {VNOM}")
    for c, (base, k) in SUPPLY_CORNERS.items():
        want = round(VNOM * k, 9)
        if table[c]["vdd"] != want:
            out.append(f"{c}: vdd {table[c]['vdd']} != {want} ({VNOM} V x {k})")
        for key in ("mos", "cap", "temp"):
            if table[c][key] != table[base][key]:
                out.append(f"{c}: {key} {table[c][key]} != {base}'s {table[base][key]}")
    # the extreme corners are extreme: slow hot, fast cold
    if not table["ss"]["temp"] > table["tt"]["temp"] > table["ff"]["temp"]:
        out.append("ss/tt/ff temperatures not slow-hot, typical, fast-cold")
    return out


def corner_file_problems(text, v):
    """A corner file against its table entry: .lib sections, .temp and the supply parameter."""
    out = []
    libs = re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.M | re.I)
    for lib, sec in (("cornerMOSlv.lib", v["mos"]), ("cornerCAP.lib", v["cap"])):
        if (lib, sec) not in libs:
            out.append(f".lib {lib} {sec} missing (have {libs})")
    temps = [float(x) for x in re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I)]
    if temps != [float(v["temp"])]:
        out.append(f".temp {temps} != [{v['temp']}]")
    vdds = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(vdds) != 1:
        out.append(f"{len(vdds)} '.param vdd=' lines (want one)")
    else:
        try:
            ok = float(vdds[0]) == float(v["vdd"])
        except ValueError:
            ok = False
        if not ok:
            out.append(f".param vdd={vdds[0]} != {v['vdd']}")
    return out


def sources(sch):
    """[(name, value, p net, m net)] of the voltage sources of an xschem bench (braces unescaped);
    a source's nets are the two lab_pin labels that follow it."""
    lines = sch.splitlines()
    out = []
    for i, ln in enumerate(lines):
        m = re.match(r'C \{devices/vsource\.sym\} .*\{name=(\S+) value="((?:[^"\\]|\\.)*)"', ln)
        if not m:
            continue
        labs = [re.search(r"lab=(\S+?)\}", x).group(1) for x in lines[i + 1:i + 3] if "lab_pin.sym" in x]
        val = m.group(2).replace("\\{", "{").replace("\\}", "}")
        out.append((m.group(1), val, *(labs + [None, None])[:2]))
    return out


def bench_problems(sch):
    """Vdd at {vdd}, every clock high (pulse or held) at {vdd}, vcm at {vdd/2}, no literal supply in
    a source or a behavioural expression."""
    out = []
    src = sources(sch)
    if not any(p == "vdd" for _, _, p, _ in src):
        out.append("no source drives vdd")
    for name, val, p, m in src:
        if p == "vdd" and val != SUPPLY:
            out.append(f"{name} drives vdd at {val!r}, not {SUPPLY}")
        if p == "vcm" and m in ("GND", "0") and val != CM:
            out.append(f"{name} drives vcm at {val!r}, not {CM}")
        pulse = re.match(r"PULSE\(\s*(\S+)\s+(\S+)\s", val, re.I)
        if pulse:
            levels = set(pulse.groups())
            if levels != {"0", SUPPLY}:
                out.append(f"{name}: clock levels {sorted(levels)}, want 0 and {SUPPLY}")
        elif p in CLOCK_NETS and val not in ("0", SUPPLY):
            out.append(f"{name}: clock {p} held at {val!r}, not 0 or {SUPPLY}")
        if p in CLOCK_NETS and not pulse and p != "hi":
            out.append(f"{name}: clock {p} is not a pulse")
    for expr in re.findall(r'CUR="([^"]*)"', sch):
        if re.search(r"(?<![\w.])1\.2(?![\d])", expr):
            out.append(f"behavioural source at a literal 1.2 V: {expr}")
    return out


CLOCK_READ = re.compile(r"\bV\(\s*p[12]\w*\s*[,)]", re.I)     # a behavioural element reading a clock pin


def ideal_problems(text):
    """The ideal cell follows the supply: no element holds a literal supply, and every behavioural
    element that reads a clock (an ideal switch) normalises it by {vdd}. A cell with switches (the
    tap) must have such elements; one that ignores its clocks (the OTA's ideal transconductor) has none."""
    out = []
    for line in re.findall(r"^[BEGV]\S*\s.*$", text, re.M | re.I):
        if re.search(r"(?<![\w.])1\.2(?![\d])", line):
            out.append(f"literal supply: {line}")
        if line[0] in "bB" and CLOCK_READ.search(line) and "/vdd" not in line.replace(" ", ""):
            out.append(f"switch not normalised by vdd: {line}")
    return out


def switches(text):
    return [b for b in re.findall(r"^B\S*\s.*$", text, re.M | re.I) if CLOCK_READ.search(b)]


def script_temp_problems(temp, table):
    want = {c: float(v["temp"]) for c, v in table.items()}
    return [] if temp == want else [f"TEMP {temp} != {want}"]


def corner_files(block):
    tdir = ROOT / "blocks" / block / "cace" / "templates"
    return {p.stem[len("corner_"):]: p.read_text() for p in tdir.glob("corner_*.spice")}


def benches(block):
    return {p.name: p.read_text() for p in (ROOT / "blocks" / block / "cace" / "templates").glob("*.sch")}


# ---- the project's files ---------------------------------------------------------------------------

def test_table_is_complete():
    assert table_problems(TABLE) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_corner_files_equal_the_table(block):
    files = corner_files(block)
    assert set(files) == set(TABLE), f"{block}: corner files {sorted(files)} vs table {sorted(TABLE)}"
    for c, text in files.items():
        assert corner_file_problems(text, TABLE[c]) == [], (block, c)


@pytest.mark.parametrize("block", BLOCKS)
def test_datasheet_corners_are_in_the_table(block):
    sheet = yaml.safe_load((ROOT / "blocks" / block / "cace" / f"{block}.yaml").read_text())
    used = set(sheet["default_conditions"]["corner"]["enumerate"])
    for p in sheet["parameters"].values():
        used |= set((p.get("conditions") or {}).get("corner", {}).get("enumerate", []))
    assert used <= set(TABLE), used - set(TABLE)


@pytest.mark.parametrize("block", BLOCKS)
def test_supply_corners_run_wherever_the_extreme_corners_do(block):
    """A datasheet parameter that runs at ss (ff) also runs at ss_lv (ff_hv)."""
    sheet = yaml.safe_load((ROOT / "blocks" / block / "cace" / f"{block}.yaml").read_text())
    default = sheet["default_conditions"]["corner"]["enumerate"]
    for name, p in sheet["parameters"].items():
        used = set((p.get("conditions") or {}).get("corner", {}).get("enumerate", default))
        for c, (base, _) in SUPPLY_CORNERS.items():
            assert base not in used or c in used, (block, name, sorted(used))


@pytest.mark.parametrize("block", BLOCKS)
def test_script_temperatures_equal_the_table(block):
    """A script that needs the temperature (kT) keeps its own table: it must be the corner table's."""
    n = 0
    for py in (ROOT / "blocks" / block / "cace" / "scripts").glob("*.py"):
        if "TEMP" not in py.read_text():
            continue
        spec = importlib.util.spec_from_file_location(py.stem, py)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        assert script_temp_problems(mod.TEMP, TABLE) == [], py.name
        n += 1
    assert n or block != "tap", "the tap's noise scripts keep a TEMP table"


@pytest.mark.parametrize("block", BLOCKS)
def test_benches_drive_supply_and_clocks_from_the_corner(block):
    """Every bench drives vdd, the clock highs and vcm from the corner file's `.param vdd`."""
    sch = benches(block)
    assert sch, block
    for name, text in sch.items():
        assert bench_problems(text) == [], name
        # the supply parameter reaches the bench through the corner file
        assert re.search(r"\.include CACE\\\{templates\\\}/corner_CACE\\\{corner\\\}\.spice", text), name


@pytest.mark.parametrize("block", BLOCKS)
def test_ideal_cell_follows_the_supply(block):
    p = ROOT / "blocks" / block / "cace" / "ideal" / f"{block}_ideal.spice"
    assert p.is_file(), f"{block}: every bench runs on the ideal equivalent too"
    assert ideal_problems(p.read_text()) == []
    if block == "tap":
        assert switches(p.read_text()), "the tap's ideal cell switches through behavioural elements"


# ---- each checker rejects one changed value ---------------------------------------------------------

def test_table_check_rejects_a_changed_value():
    for c, key, val in (("ss_lv", "vdd", 1.15), ("ff_hv", "vdd", 1.25), ("tt", "vdd", 1.14),
                        ("ss_lv", "temp", 27), ("ff_hv", "mos", "mos_tt")):
        bad = {k: dict(v) for k, v in TABLE.items()}
        bad[c][key] = val
        assert table_problems(bad), (c, key, val)
    bad = {k: v for k, v in TABLE.items() if k != "ff_hv"}
    assert table_problems(bad)


def test_corner_file_check_rejects_a_changed_value():
    tap = corner_files("tap")
    text = tap["ss_lv"]
    assert ".param vdd=1.14\n" in text and corner_file_problems(text, TABLE["ss_lv"]) == []
    for old, new in ((".param vdd=1.14", ".param vdd=1.15"), (".param vdd=1.14", ".param vdd=1.2"),
                     (".param vdd=1.14\n", ""), (".param vdd=1.14", ".param vdd=1.14\n.param vdd=1.14"),
                     (".temp 125", ".temp 124"), ("mos_ss", "mos_tt"), ("cap_wcs", "cap_typ")):
        assert old in text
        assert corner_file_problems(text.replace(old, new), TABLE["ss_lv"]), (old, new)
    # the 1.2 V file is not the ss_lv corner's
    assert corner_file_problems(tap["ss"], TABLE["ss_lv"])


def test_bench_check_rejects_a_literal_supply():
    sch = benches("tap")
    text = sch["tap_weight.sch"]
    assert bench_problems(text) == []
    for old, new in (('name=Vdd value="\\{vdd\\}"', 'name=Vdd value="1.2"'),
                     ('name=Vp1 value="PULSE(\\{vdd\\} 0', 'name=Vp1 value="PULSE(1.2 0'),
                     ('name=Vp2 value="PULSE(0 \\{vdd\\}', 'name=Vp2 value="PULSE(0 1.14'),
                     ('name=Vcm value="\\{vdd/2\\}"', 'name=Vcm value="0.6"'),
                     ("0.1/vdd*V(sp,op)", "0.1/1.2*V(sp,op)")):
        assert old in text, old
        assert bench_problems(text.replace(old, new, 1)), (old, new)
    held = sch["tap_noise_ac.sch"]
    assert bench_problems(held) == []
    old = 'name=Von value="\\{vdd\\}"'
    assert old in held
    assert bench_problems(held.replace(old, 'name=Von value="1.2"'))


def test_ideal_check_rejects_a_literal_supply():
    text = (ROOT / "blocks" / "tap" / "cace" / "ideal" / "tap_ideal.spice").read_text()
    assert ideal_problems(text) == []
    assert ideal_problems(text.replace("gsw*V(p2)/vdd*V(xp,vcm)", "gsw*V(p2)/1.2*V(xp,vcm)"))
    assert ideal_problems(text.replace("gsw*V(p2)/vdd*V(xp,vcm)", "gsw*V(p2)*V(xp,vcm)"))
    ota = (ROOT / "blocks" / "ota" / "cace" / "ideal" / "ota_ideal.spice").read_text()
    assert ideal_problems(ota) == [] and not switches(ota)
    assert ideal_problems(ota.replace("Evbp vbp vss vdd vss 0.5", "Vvbp vbp vss 1.2"))


def test_script_temperature_check_rejects_a_changed_value():
    temp = {c: float(v["temp"]) for c, v in TABLE.items()}
    assert script_temp_problems(temp, TABLE) == []
    assert script_temp_problems({**temp, "ss_lv": 124.0}, TABLE)
    assert script_temp_problems({k: v for k, v in temp.items() if k != "ff_hv"}, TABLE)

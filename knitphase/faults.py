"""Planted faults in the schematic: each must make a spec check miss.

cap20: one of the `units` sampling unit capacitors of the p side 20 % larger in area, in the
schematic netlist the benches simulate; the weight bench runs on it and row T1 (gain error) must
fail. p1e2x: the p side's top-plate switch nMOS (opened early, by p1e) twice as wide; row T2
(charge-injection offset) must fail. (The layout faults are knitphase.signoff faults.)
"""
import re
import subprocess
import sys
from pathlib import Path

from . import BUILD, ROOT, kit, specs
from .netlist import xschem_netlist

FAULTS = {
    # name: (what, rows that must miss, datasheet parameters to run)
    "cap20": ("one p-side sampling unit cap_cmim +20 % area in the schematic", ["T1"], ["weight"]),
    "p1e2x": ("p-side top-plate (p1e) nMOS switch twice as wide in the schematic", ["T2"], ["weight"]),
}


def plant_cap20(text):
    """Split XCSP (m=units) into units-1 good units and one unit of 1.2x area."""
    pat = re.compile(r"^(XCSP\s+(\S+)\s+(\S+)\s+cap_cmim\s+)w=\{wu\}\s+l=\{wu\}\s+m=\{units\}\s*$", re.M)
    m = pat.search(text)
    if not m:
        raise SystemExit("fault cap20: XCSP card not found in the schematic netlist")
    good = f"{m.group(1)}w={{wu}} l={{wu}} m={{units-1}}"
    bad = f"XCSPF {m.group(2)} {m.group(3)} cap_cmim w={{wu*1.0954451}} l={{wu*1.0954451}} m=1"
    return text[:m.start()] + good + "\n" + bad + text[m.end():]


def plant_p1e2x(text):
    """The p side's early (bottom-plate-sampling) nMOS switch at twice its width and fingers: its
    extra channel charge lands on the p side only, a differential charge-injection offset."""
    pat = re.compile(r"^(XMN2P\s+\S+\s+p1e\s+\S+\s+\S+\s+sg13_lv_nmos\s+)w=\{wn\}(\s+l=\{lsw\}\s+)ng=\{ngn\}", re.M)
    text, n = pat.subn(r"\1w={2*wn}\2ng={2*ngn}", text)
    if n != 1:
        raise SystemExit("fault p1e2x: XMN2P card not found in the schematic netlist")
    return text


def main():
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", default="tap")
    ap.add_argument("--form", default="short")
    a = ap.parse_args()
    kit.check()
    sch = ROOT / "blocks" / a.block / "xschem" / f"{a.block}.sch"
    caught = 0
    for name, (what, rows, params) in FAULTS.items():
        d = BUILD / a.block / "faults" / f"sch_{name}"
        net = xschem_netlist(sch, d, lvs=False)
        bad = d / f"{a.block}_{name}.spice"
        bad.write_text(globals()[f"plant_{name}"](net.read_text()))
        tag = f"fault_{name}"
        cmd = [sys.executable, "-m", "knitphase.cace_run", "--block", a.block, "--form", a.form,
               "--source", "pex", "--netlist", str(bad), "--tag", tag]
        for p in params:
            cmd += ["--param", p]
        (BUILD / a.block / f"results_{tag}_{a.form}.json").unlink(missing_ok=True)
        r = subprocess.run(cmd, cwd=ROOT, env=kit.env(), stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        (d / "run.txt").write_text(r.stdout)
        log = open(d / "check.txt", "w")
        misses = specs.check(a.block, [tag], a.form, out=log, ids=rows, floors_held=False)
        log.close()
        detail = [l.strip() for l in (d / "check.txt").read_text().splitlines() if "FAIL" in l]
        if r.returncode == 0 and misses == len(rows):
            caught += 1
            print(f"FAULT sch-{name} ({what}): caught by spec {', '.join(rows)}: {detail[0] if detail else ''}")
        else:
            print(f"FAULT sch-{name} ({what}): NOT CAUGHT (bench exit {r.returncode}, {misses} miss(es))")
            print("  " + "\n  ".join(r.stdout.splitlines()[-10:]))
    sys.exit(0 if caught == len(FAULTS) else 1)


if __name__ == "__main__":
    main()

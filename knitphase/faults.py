"""Planted faults in the schematic: each must make a spec check miss.

    python -m knitphase.faults --block tap [--form short|full]

The faults are the block's own: SCHEMATIC_FAULTS in blocks/<block>/block.py, each (what, rows that
must miss, datasheet parameters to run, plant). Per fault, the schematic netlist the benches simulate
is written, `plant` edits its text, the named benches run on it (as an extracted netlist would) and
every named row of specs/specs.yaml must fail, and only those rows are held. A block without schematic
faults passes with a line saying so. (The layout faults are knitphase.signoff faults.)
"""
import subprocess
import sys

from . import BUILD, ROOT, blocks, kit, specs
from .netlist import xschem_netlist


def plant(block, name, text):
    """The netlist text with fault `name` of `block` planted; SystemExit if it cannot be."""
    *_, fn = blocks.load(block).SCHEMATIC_FAULTS[name]
    try:
        return fn(text)
    except ValueError as e:
        raise SystemExit(f"fault {name}: {e}")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", required=True, help="a folder blocks/<block>/ with a block.py")
    ap.add_argument("--form", default="short", choices=blocks.FORM_NAMES)
    a = ap.parse_args(argv)
    kit.check()
    faults = blocks.load(a.block).SCHEMATIC_FAULTS
    if not faults:
        print(f"FAULT sch: {a.block} plants no schematic faults (no SCHEMATIC_FAULTS in blocks/{a.block}/block.py)")
        return 0
    sch = ROOT / "blocks" / a.block / "xschem" / f"{a.block}.sch"
    caught = 0
    for name, (what, rows, params, _) in faults.items():
        d = BUILD / a.block / "faults" / f"sch_{name}"
        net = xschem_netlist(sch, d, lvs=False)
        bad = d / f"{a.block}_{name}.spice"
        bad.write_text(plant(a.block, name, net.read_text()))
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
    return 0 if caught == len(faults) else 1


if __name__ == "__main__":
    sys.exit(main())

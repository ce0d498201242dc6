"""The project's steps, one block at a time; `all` runs every step and prints the tally.

    python -m knitphase.flow STEP [--block B ...] [--form short|full]

Each step is a command that exits non-zero on a miss. `all` goes on after a failed step,
prints one line per step, the unmet list, and a closing 'N passed, N failed' line.
The blocks: --block, as many as given; without it, the Makefile's BLOCKS (the one list of the
project's blocks). Every block is a folder blocks/<block>/ with a block.py (knitphase.blocks); the
`model` step is the whole filter's (block `filter`, knitphase/model.py) and needs none.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import ROOT, BUILD, blocks, kit, specs

PY = sys.executable


def layout_cmd(block, gds, extra=()):
    return ["klayout", "-zz", "-r", f"blocks/{block}/layout/{block}_layout.py",
            "-rd", f"out={gds}", *extra]


def steps(block, form):
    b = BUILD / block
    gds = b / "layout" / f"{block}.gds"
    lay = layout_cmd(block, gds)
    net = [PY, "-m", "knitphase.netlist", f"blocks/{block}/xschem/{block}.sch",
           f"blocks/{block}/xschem/{block}.sym", str(b / "lvs")]
    return {
        # the floor first: every bench with the ideal equivalent in place of the cell; the block's
        # cross-checks after both runs (they may hold the cell's figures against each other too)
        "sim": [[PY, "-m", "knitphase.cace_run", "--block", block, "--form", form, "--source", "ideal"],
                [PY, "-m", "knitphase.cace_run", "--block", block, "--form", form, "--source", "schematic"],
                *([[PY, f"blocks/{block}/cace/crosscheck.py", "--form", form]]
                  if (ROOT / "blocks" / block / "cace" / "crosscheck.py").exists() else []),
                [PY, "-m", "knitphase.specs", "check", "--block", block, "--form", form, "--source", "schematic"]],
        "drc": [lay, [PY, "-m", "knitphase.signoff", "drc", "--gds", str(gds), "--top", block,
                      "--rundir", str(b / "drc")]],
        "lvs": [lay, net, [PY, "-m", "knitphase.signoff", "lvs", "--gds", str(gds), "--netlist",
                           str(b / "lvs" / f"{block}_lvs.spice"), "--top", block, "--rundir", str(b / "lvs")]],
        # a block's own parasitics check after the extraction, when it has one (blocks/<block>/layout/
        # parasitics.py: reads build/<block>/pex, exits 1 on a miss)
        "pex": [lay, [PY, "-m", "knitphase.pex", "--block", block, "--gds", str(gds), "--check"],
                *([[PY, f"blocks/{block}/layout/parasitics.py"]]
                  if (ROOT / "blocks" / block / "layout" / "parasitics.py").exists() else [])],
        "postsim": [[PY, "-m", "knitphase.cace_run", "--block", block, "--form", form, "--source", "ideal",
                     "--if-missing"],
                    [PY, "-m", "knitphase.cace_run", "--block", block, "--form", form, "--source", "pex"],
                    [PY, "-m", "knitphase.specs", "check", "--block", block, "--form", form, "--source", "pex"]],
        "lef": [lay, [PY, "-m", "knitphase.pex", "--block", block, "--gds", str(gds), "--lef"],
                [PY, "-m", "knitphase.flow", "viewcheck", f"blocks/{block}/{block}.lef"]],
        "faults": [[PY, "-m", "knitphase.signoff", "faults", "--block", block],
                   [PY, "-m", "knitphase.faults", "--block", block]],
        # the whole filter's sample model on the committed taps (specs/taps.yaml): figures per band
        "model": [[PY, "-m", "knitphase.model", "--form", form],
                  [PY, "-m", "knitphase.specs", "check", "--block", "filter", "--form", form, "--source", "model",
                   "--no-floor"],
                  [PY, "-m", "knitphase.model", "--form", form, "--faults"]],
    }


ORDER = ["drc", "lvs", "pex", "lef", "sim", "postsim", "faults"]


def run_step(block, step, form):
    env = kit.env()
    log = BUILD / block / "logs" / f"{step}.txt"
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    ok = True
    with open(log, "w") as f:
        for cmd in steps(block, form)[step]:
            f.write("$ " + " ".join(map(str, cmd)) + "\n")
            f.flush()
            p = subprocess.run(list(map(str, cmd)), cwd=ROOT, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
            f.write(p.stdout)
            # the figures each tool prints are the step's report
            for line in p.stdout.splitlines():
                if line.startswith(("DRC", "LVS", "FAULT", "SPEC", "CROSS", "RESULT", "VIEW", "MODEL", "pex ", "lef ",
                                    "  ")) or \
                        line.startswith(block):
                    print(f"  {line}")
            if p.returncode != 0:
                ok = False
                print(f"  [{step}] command failed (exit {p.returncode}): {' '.join(map(str, cmd))}")
                print("  " + "\n  ".join(p.stdout.splitlines()[-15:]))
                break
    return ok, time.time() - t0


def view_equal(path, root=ROOT):
    """True when the view at `path` equals its committed version (a view not committed is not equal)."""
    tracked = subprocess.run(["git", "ls-files", "--error-unmatch", "--", str(path)], cwd=root,
                             stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL).returncode == 0
    same = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", str(path)], cwd=root).returncode == 0
    return tracked and same


def viewcheck(path):
    """A committed view must equal the one the flow just wrote."""
    if not view_equal(path):
        print(f"VIEW {path}: differs from the committed view (commit the regenerated one)")
        sys.exit(1)
    print(f"VIEW {path}: equals the committed view")
    sys.exit(0)


def makefile_blocks(makefile=ROOT / "Makefile"):
    """The Makefile's `BLOCKS := ...` list."""
    m = re.search(r"^BLOCKS\s*:?=[ \t]*(.*)$", Path(makefile).read_text(), re.M)
    if not m or not m.group(1).split():
        raise SystemExit(f"{makefile}: no BLOCKS list")
    return m.group(1).split()


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "viewcheck":
        viewcheck(sys.argv[2])
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("step", choices=["all", "unit", "model"] + ORDER)
    ap.add_argument("--block", action="append", default=None)
    ap.add_argument("--form", default="full", choices=["short", "full"])
    a = ap.parse_args()
    kit.check()
    names = a.block or makefile_blocks()
    if a.step != "model":
        for blk in names:
            blocks.load(blk)            # an unknown block, or a malformed block.py: a clear error first
    if a.step != "all":
        ok = True
        for blk in names:
            print(f"== {blk}: {a.step} ({a.form})")
            r, dt = run_step(blk, a.step, a.form)
            ok &= r
        sys.exit(0 if ok else 1)
    tally = []
    print("== unit tests (knitphase)")
    p = subprocess.run([PY, "-m", "pytest", "-q", "tests"], cwd=ROOT)
    tally.append(("knitphase unit tests", p.returncode == 0, 0))
    print(f"== filter: model ({a.form})", flush=True)
    r, dt = run_step("filter", "model", a.form)
    print(f"== filter: model: {'PASS' if r else 'FAIL'} ({dt:.0f} s)", flush=True)
    tally.append(("filter model", r, dt))
    for blk in names:
        for st in ORDER:
            print(f"== {blk}: {st} ({a.form})", flush=True)
            r, dt = run_step(blk, st, a.form)
            print(f"== {blk}: {st}: {'PASS' if r else 'FAIL'} ({dt:.0f} s)", flush=True)
            tally.append((f"{blk} {st}", r, dt))
    from . import datasheet
    for blk in names:
        # `make` (full form) rewrites the committed datasheet; `make test` writes its own under build/
        out = ROOT / "blocks" / blk / "README.md" if a.form == "full" else None
        datasheet.main(["--block", blk, "--form", a.form] + (["--out", str(out)] if out else []))
    # the whole filter's model figures per band, beside the unmet list
    import json
    from . import model
    mres = BUILD / "filter" / f"results_model_{a.form}.json"
    if mres.exists():
        print()
        model.summary(json.loads(mres.read_text()))
    specs.unmet()
    npass = sum(1 for _, r, _ in tally if r)
    nfail = len(tally) - npass
    print("\nsteps:")
    for name, r, dt in tally:
        print(f"  {'PASS' if r else 'FAIL'}  {name}")
    print(f"{npass} passed, {nfail} failed")
    sys.exit(1 if nfail else 0)


if __name__ == "__main__":
    main()

"""Run a block's CACE datasheet in batch and collect its figures per corner into JSON.

    python -m knitphase.cace_run --block tap --form short|full --source schematic|pex|ideal

DUT selection: CACE 2.13 always runs here with netlist_source=schematic (no layout path in the
datasheet, so CACE never starts its own Magic extraction). The benches do not place the DUT symbol;
they `.include CACE{root}/CACE{dut}` and instantiate the subcircuit by its symbol's pins, so `--source pex`
only points the `dut` condition at build/<block>/pex/<block>.spice (or --netlist FILE), and `--source ideal`
at blocks/<block>/cace/ideal/<block>_ideal.spice: the cell's ideal equivalent, whose figures are the
benches' own floors (the fixture alone), run over the same corners and seeds. CACE's own
pex/rcx route would need a layout file beside the datasheet and reruns Magic whenever the netlist is
older than the layout, so it is not used.

Output: build/<block>/results_<source>_<form>.json (source schematic, pex or ideal = the floor),
a list of {param, corner, value, unit}; values in
display units (%, mV, dB, dBc, uV ...). Monte Carlo runs appear as corner "mc<seed>" and their
mean/sigma as param "<name>_mean"/"<name>_sigma" with corner "mc". Limits are not judged here
(knitphase/specs.py does that); exit status is non-zero only when a figure is missing.
"""
import argparse
import json
import os
import re
import statistics
import sys
import time
from pathlib import Path

from . import BUILD, ROOT, blocks, kit
from .netlist import symbol_defaults

SOURCES = ("schematic", "pex", "ideal")
# the datasheet condition that names the bench-only noise variant of the DUT (the block's noise_dut)
NOISE_CONDITION = "dut_noise"


def ideal_netlist(block):
    """The cell's ideal equivalent (bench-only, for the floor runs)."""
    p = ROOT / "blocks" / block / "cace" / "ideal" / f"{block}_ideal.spice"
    if not p.is_file():
        raise SystemExit(f"no ideal equivalent {p} (every bench measures its floor with it)")
    return p


def noise_dut(block, source="schematic"):
    """Bench-only copy of the schematic netlist (or of the ideal equivalent, for the floor run) for
    the benches that include the datasheet's `dut_noise` condition: the block's noise_dut hook
    (blocks/<block>/block.py) edits the netlist text; the cell itself stays unchanged.
    Written to build/<block>/noise/<block>_noise.spice (<block>_ideal_noise.spice)."""
    from .netlist import xschem_netlist
    hook = blocks.load(block).noise_dut
    if hook is None:
        raise SystemExit(f"{block}: the datasheet has a {NOISE_CONDITION} condition but "
                         f"blocks/{block}/block.py has no noise_dut hook")
    out = BUILD / block / "noise"
    out.mkdir(parents=True, exist_ok=True)
    if source == "ideal":
        raw = ideal_netlist(block)
    else:
        raw = xschem_netlist(ROOT / "blocks" / block / "xschem" / f"{block}.sch", out.resolve(), lvs=False)
    try:
        text = hook(raw.read_text())
    except ValueError as e:
        raise SystemExit(f"{raw}: {e}")
    dst = out / (f"{block}_noise.spice" if source != "ideal" else f"{block}_ideal_noise.spice")
    dst.write_text(text)
    return dst


def uses_condition(bdir, ds, pname, cond):
    """True when the bench template of datasheet parameter `pname` reads condition `cond`."""
    tpl = ds["parameters"][pname].get("tool", {}).get("ngspice", {}).get("template")
    if not tpl:
        return False
    text = (Path(bdir) / ds["paths"]["templates"] / tpl).read_text()
    return f"CACE\\{{{cond}\\}}" in text or f"CACE{{{cond}}}" in text


def cell_params(block, sym, dc):
    """The cell parameters' defaults from the symbol (the one place they are defined); each must be
    a default condition of the datasheet."""
    names = blocks.load(block).CELL_PARAMS
    sd = symbol_defaults(sym)
    lost = [k for k in names if k not in sd]
    if lost:
        raise SystemExit(f"{block}: cell parameter(s) {', '.join(lost)} (block.py CELL_PARAMS) have no default "
                         f"in {sym.name}")
    lost = [k for k in names if k not in dc]
    if lost:
        raise SystemExit(f"{block}: cell parameter(s) {', '.join(lost)} are not default conditions of the "
                         f"CACE datasheet")
    return {k: sd[k] for k in names}


def subckt_pins(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    m = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise SystemExit(f"{path}: no .subckt {name}")
    return [t for t in m.group(1).split() if "=" not in t]


def sym_pins(sym):
    return re.findall(r"^B 5 .*\{name=(\S+)", Path(sym).read_text(), re.M)


def build_manager(block, form, source, netlist, jobs, params, tag=None):
    from cace.parameter.parameter_manager import ParameterManager

    bdir = ROOT / "blocks" / block
    sheet = bdir / "cace" / f"{block}.yaml"
    run_path = BUILD / block / f"cace_{tag or source}_{form}"
    run_path.mkdir(parents=True, exist_ok=True)
    # CACE's rich console (progress, summaries) goes to a log beside its runs, not to the flow's output
    from cace.logging import console
    console.file = open(run_path / "cace_console.txt", "w")
    pm = ParameterManager(max_runs=2, run_path=str(run_path), max_jobs=jobs)
    if pm.load_datasheet(str(sheet)):          # chdir()s to the CACE root (blocks/<block>)
        raise SystemExit(f"CACE could not load {sheet}")
    ds = pm.datasheet
    dc = ds["default_conditions"]
    # the cell parameters come from the symbol, the one place they are defined
    sym = bdir / "xschem" / f"{block}.sym"
    for k, v in cell_params(block, sym, dc).items():
        dc[k]["typical"] = v
    if source in ("pex", "ideal"):
        net = Path(netlist) if netlist else (BUILD / block / "pex" / f"{block}.spice" if source == "pex"
                                             else ideal_netlist(block))
        net = net.resolve()
        if not net.is_file():
            raise SystemExit(f"no extracted netlist {net}")
        want = sym_pins(sym)
        got = subckt_pins(net, block)
        if [p.lower() for p in got] != [p.lower() for p in want]:
            raise SystemExit(f"{net}: pins {got} differ from {sym.name} {want}")
        dc["dut"]["typical"] = os.path.relpath(net, bdir)
    if source in ("schematic", "ideal") and NOISE_CONDITION in dc and any(
            uses_condition(bdir, ds, p, NOISE_CONDITION) for p in ds["parameters"] if not params or p in params):
        dc[NOISE_CONDITION]["typical"] = os.path.relpath(noise_dut(block, source), bdir)
    for pname, over in blocks.load(block).FORMS[form].items():
        if pname not in ds["parameters"]:
            continue
        conds = ds["parameters"][pname].setdefault("conditions", {})
        for k, v in over.items():
            conds[k] = ({"minimum": 1, "maximum": v, "step": "linear"} if k == "iterations"
                        else {"typical": v})
    pm.set_runtime_options("netlist_source", "schematic")
    pm.set_runtime_options("force", False)
    pm.set_runtime_options("noplot", True)
    pm.set_runtime_options("sequential", False)
    pm.set_runtime_options("parallel_parameters", 4)
    # SCHEMATIC_ONLY benches do not run on the extracted layout; a netlist given by path (a planted
    # schematic fault, run as source pex) runs them
    names = [p for p in pm.get_all_pnames() if (not params or p in params)
             and not (source == "pex" and not netlist and p in blocks.load(block).SCHEMATIC_ONLY)]
    return pm, names


def collect(pm, names, source, report):
    ds = pm.datasheet
    results = pm.get_results()
    rows, missing = [], []
    for pname in names:
        par = ds["parameters"][pname]
        conds = {**ds["default_conditions"], **par.get("conditions", {})}
        corners = conds["corner"].get("enumerate", [conds["corner"].get("typical")])
        mc = "collate" in par["tool"]["ngspice"]
        res = results.get(pname, {})
        nsamp = res.get("nsamp")
        extra = {"samples": int(nsamp.values[0])} if nsamp is not None and nsamp.values else {}
        for var, (name, unit, f) in report.get(pname, {}).items():
            vals = [f(v) for v in (res[var].values if var in res else [])]
            if not vals:
                missing.append(f"{pname}.{var}")
                continue
            base = dict(source=source, bench=pname, **extra)
            if mc:
                for i, v in enumerate(vals, 1):
                    rows.append(dict(param=name, corner=f"mc{i}", value=v, unit=unit, **base))
                rows.append(dict(param=name + "_mean", corner="mc", value=statistics.fmean(vals),
                                 unit=unit, **base))
                rows.append(dict(param=name + "_sigma", corner="mc",
                                 value=statistics.stdev(vals) if len(vals) > 1 else 0.0, unit=unit, **base))
            else:
                if len(vals) != len(corners):
                    missing.append(f"{pname}.{var} ({len(vals)} values for {len(corners)} corners)")
                for c, v in zip(corners, vals):
                    rows.append(dict(param=name, corner=str(c), value=v, unit=unit, **base))
    return rows, missing


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--block", required=True, help="a folder blocks/<block>/ with a block.py")
    ap.add_argument("--form", choices=blocks.FORM_NAMES, default="short")
    ap.add_argument("--source", choices=SOURCES, default="schematic",
                    help="DUT: the schematic, the extracted netlist, or the ideal equivalent (the floor)")
    ap.add_argument("--if-missing", action="store_true",
                    help="do nothing when the results file of this source and form exists")
    ap.add_argument("--netlist", help="extracted netlist for --source pex "
                    "(default build/<block>/pex/<block>.spice)")
    ap.add_argument("--tag", help="results file name instead of the source (planted-fault runs)")
    ncpu = len(os.sched_getaffinity(0))
    ap.add_argument("--jobs", type=int, default=ncpu,
                    help=f"simulations at once, one ngspice thread each (default and most: nproc = {ncpu})")
    ap.add_argument("--param", action="append", help="run only these datasheet parameters")
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= ncpu:
        raise SystemExit(f"--jobs must be 1..{ncpu} (nproc)")
    if a.netlist:
        a.netlist = str(Path(a.netlist).resolve())     # CACE chdir()s to the block
    env = kit.env()
    blocks.load(a.block)                 # an unknown or malformed block: a clear error before CACE starts
    done = BUILD / a.block / f"results_{a.tag or a.source}_{a.form}.json"
    if a.if_missing and done.exists():
        print(f"{a.block} results: {done} (exists; --if-missing)")
        return 0
    os.environ.update({k: env[k] for k in ("PDK", "PDK_ROOT")})
    t0 = time.time()
    pm, names = build_manager(a.block, a.form, a.source, a.netlist, a.jobs, a.param, a.tag)
    for n in names:
        pm.queue_parameter(n)
    if pm.run_parameters_async():
        raise SystemExit("CACE failed to dispatch parameters")
    pm.join_parameters()
    wall = time.time() - t0
    rows, missing = collect(pm, names, a.source, blocks.load(a.block).REPORT)
    rows.append(dict(param="wall_time", corner="-", value=round(wall, 1), unit="s",
                     source=a.source, bench="+".join(names)))
    out = BUILD / a.block / f"results_{a.tag or a.source}_{a.form}.json"
    if a.param and out.exists():        # a partial run replaces only its own benches' rows
        keep = [r for r in json.loads(out.read_text())
                if r.get("bench") not in names and r["param"] != "wall_time"]
        rows = keep + rows
    out.write_text(json.dumps(rows, indent=1) + "\n")
    types = pm.get_result_types()
    w = max(len(r["param"]) for r in rows)
    for r in rows:
        print(f"{a.block} {a.tag or a.source:<9} {r['param']:<{w}}  {r['corner']:<5} {r['value']:>12.6g} {r['unit']}")
    print(f"{a.block} results: {out}  ({wall:.0f} s wall, {a.jobs} jobs, form {a.form})")
    from cace.parameter.parameter import ResultType
    bad = [f"{n}: {types.get(n)}" for n in names
           if types.get(n) not in (ResultType.SUCCESS, ResultType.FAILURE)]
    if missing or bad:
        print("MISSING: " + "; ".join(missing + bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

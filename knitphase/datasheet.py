"""Write a block's datasheet (Markdown) from its measured results and sign-off reports.

    python -m knitphase.datasheet --block tap --form full [--out blocks/tap/README.md]

Reads build/<block>/results_{schematic,pex,ideal}_<form>.json (knitphase.cace_run; `ideal` is every
bench's floor, the fixture with the ideal equivalent of the cell) and the step logs
build/<block>/logs/<step>.txt (knitphase.flow), holds every row of specs/specs.yaml against them
as knitphase.specs does, and writes one table a designer reads: row, limit, the brief's figure,
worst value, margin and corner, on the schematic and on the extracted layout, each beside its
bench floor; a figure within 10 dB (a factor of 3) of its floor is printed as the bound it proves.
Nothing is typed in by hand: a figure that was not measured shows as MISSING and the row as a miss.

What is the block's own comes from the DATASHEET entry of blocks/<block>/block.py (knitphase.blocks):
the shared test conditions, what its ideal equivalent idealises, its tables of figures per corner,
its Monte Carlo figures, its coherent-FFT plot and its own plots of bench records (Bode plots, step
responses: DATASHEET["plots"], each drawn by the block's function); each is optional (a block with no
FFT bench gets a datasheet with no spectrum).
"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import yaml

from . import BUILD, ROOT, blocks, specs
from .measure import two_part

SOURCES = ("schematic", "pex")
FLOOR = "ideal"                  # every bench again, with the cell's ideal equivalent: the floor
SRC_NAME = {"schematic": "schematic", "pex": "extracted", FLOOR: "floor"}
SIGNOFF_PREFIX = ("DRC ", "LVS ", "pex ", "lef ", "VIEW ", "FAULT ")


def md(s):
    """A table cell: a pipe inside it is escaped."""
    return str(s).replace("|", "\\|")


def results(block, source, form):
    return specs.results_for(block, source, form) or []


def by_corner(res, param):
    return {x["corner"]: x["value"] for x in res if x["param"] == param}


def row_cell(row, res, ideal):
    """(worst value or its bound, margin, corner, floor at that corner, floor verdict, ok)."""
    j = specs.judge(row, res, ideal)
    if j["missing"]:
        return "MISSING", "", "", "", "", False
    w = j["worst"]
    note = f" (M = {w['samples']})" if w.get("samples") else ""
    f = j["floor"]
    fv = specs.floor_text(row, j)
    val = (specs.bound_text(row, w["value"], f["at_worst"]) if j["bound"] else f"{w['value']:.4g}") + note
    fverdict = "ok" if j["floor_ok"] else f"**{f['value']:.4g} at {f['corner']}: too close**"
    return val, f"{w['_m']:.3g}", w["corner"], fv, fverdict, j["ok"] and j["floor_ok"]


def step_lines(block):
    out = {}
    for step in ("drc", "lvs", "pex", "lef", "faults"):
        p = BUILD / block / "logs" / f"{step}.txt"
        lines = p.read_text().splitlines() if p.exists() else []
        # run times are left out (a datasheet holds no absolute time), and so are build paths
        out[step] = [re.sub(r" ?\(\d+(\.\d+)? s\)|;? magic [^>]*-> \S+| -> \S+| in \d+(\.\d+)?s", "", l)
                     for l in lines if l.startswith(SIGNOFF_PREFIX)]
    return out


def bench_records(block, source, form, param):
    """{corner: (conditions, data)} from the newest CACE run that ran datasheet parameter `param`:
    the conditions of each corner's run and the numbers of its .data file (one row per line)."""
    runs = [r for r in sorted((BUILD / block / f"cace_{source}_{form}").glob("RUN_*"))
            if (r / "parameters" / param).is_dir()]
    out = {}
    for run in runs[-1:]:
        for d in sorted((run / "parameters" / param).glob("run_*")):
            if not (d / "conditions.yaml").exists():
                continue
            c = yaml.safe_load((d / "conditions.yaml").read_text())
            data = sorted(d.glob("*.data"))
            if data:
                out[str(c["corner"])] = (c, np.loadtxt(data[0], ndmin=2))
    return out


def fft_records(block, source, form, param="fft"):
    """{corner: (samples, nfft, cycles)} from the newest CACE run of a coherent-FFT bench."""
    out = {}
    for corner, (c, d) in bench_records(block, source, form, param).items():
        # yh, yl: the benches' two-part samples (a one-column record is y itself)
        y = two_part(d[:, 0], d[:, 1]) if d.shape[1] > 1 else d[:, 0]
        n = int(float(c["nfft"]))
        out[corner] = (y[-n:], n, int(float(c["cycles"])))
    return out


def plot_bench(block, form, spec):
    """A block's own plot (DATASHEET["plots"]): its draw(records, png, names) gets, per source
    (schematic, pex, the floor), the bench records {corner: (conditions, data)}, writes png and
    returns the number of curves drawn (0: no figure, no section)."""
    png = (ROOT / "blocks" / block / f"{block}_{spec['file']}.png") if form == "full" else \
        (BUILD / block / f"{block}_{spec['file']}_{form}.png")
    recs = {s: bench_records(block, s, form, spec["bench"]) for s in SOURCES + (FLOOR,)}
    if not any(recs.values()):
        return None
    png.parent.mkdir(parents=True, exist_ok=True)
    return png if spec["draw"](recs, png, dict(SRC_NAME)) else None


def plot_fft(block, form, png, spec):
    """Spectra of the coherent-FFT bench spec["bench"], schematic, extracted and the bench floor
    (ideal equivalent), every corner; spec["limit"] names the row parameter drawn as a limit line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from .measure import power_spectrum
    fs = float(spec["fs_mhz"])                           # MS/s
    lim = next((r for r in specs.load() if r["block"] == block and r.get("param") == spec["limit"]), None)
    fig, axes = plt.subplots(1, len(SOURCES) + 1, figsize=(15, 3.8), sharey=True)
    drawn = 0
    for ax, s in zip(axes, SOURCES + (FLOOR,)):
        for corner, (y, n, cyc) in sorted(fft_records(block, s, form, spec["bench"]).items()):
            p = power_spectrum(y)
            f = np.arange(len(p)) * fs / n
            ax.plot(f[1:], 10 * np.log10(np.maximum(p[1:], 1e-30) / p[cyc]), lw=0.8,
                    label=f"{corner}")
            drawn += 1
        if lim and "max" in lim["limit"]:
            ax.axhline(lim["limit"]["max"], color="r", ls="--", lw=0.8,
                       label=f"{lim['id']} limit {lim['limit']['max']} {lim['limit']['unit']}")
        ax.set_title(f"{block} {SRC_NAME[s]}: {form} FFT, {spec['stimulus']}")
        ax.set_xlabel("frequency (MHz)")
        ax.set_ylim(-170, 5)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8, loc="upper right")
    axes[0].set_ylabel("dBc")
    fig.tight_layout()
    if drawn:
        fig.savefig(png, dpi=90)
    plt.close(fig)
    return drawn


def cell(block):
    """The cell as placed: pins (symbol), parameters (symbol defaults), size (committed LEF)."""
    from .netlist import symbol_defaults
    sym = ROOT / "blocks" / block / "xschem" / f"{block}.sym"
    lef = ROOT / "blocks" / block / f"{block}.lef"
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=([^\s}]+)", sym.read_text(), re.M)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)", lef.read_text(), re.M) if lef.exists() else None
    L = ["## Cell\n"]
    if size:
        L.append(f"Size {size.group(1)} x {size.group(2)} um (`{lef.name}`). Parameters (symbol defaults): "
                 + ", ".join(f"{k} = {v}" for k, v in symbol_defaults(sym).items()) + ".\n")
    L.append("Pins: " + ", ".join(f"{n} ({d})" for n, d in pins) + ".\n")
    return L


def commit():
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.DEVNULL).stdout.strip()
        # sources only: the datasheet and its plot are this program's own output
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "blocks", "knitphase", "specs",
                                ":(exclude)blocks/*/README.md", ":(exclude)blocks/*/*.png"],
                               cwd=ROOT, stderr=subprocess.DEVNULL).returncode
        return h + ("+changes" if dirty else "")
    except OSError:
        return "?"


def write(block, form):
    sheet = blocks.load(block).DATASHEET
    rows = [r for r in specs.load() if r["block"] == block]
    res = {s: results(block, s, form) for s in SOURCES + (FLOOR,)}
    L = []
    L.append(f"# {block}: datasheet\n")
    L.append(f"Written by `python -m knitphase.datasheet --block {block} --form {form}` from the "
             f"{form} benches (`make` runs the full form, `make test` the short one) at commit "
             f"{commit()}; figures are measured, none typed in. Limits and their reasons: "
             f"`specs/specs.yaml`, derived in `docs/hand-analysis.md`.\n")
    ct = yaml.safe_load((ROOT / "specs" / "corners.yaml").read_text())
    L.append("Corners (`specs/corners.yaml`): " + "; ".join(
        f"{c + ('<k>' if c == 'mc' else '')} = {v['mos']}, {v['cap']}, {v['temp']} C, {v['vdd']} V"
        + (", seed k" if c == "mc" else "") for c, v in ct.items()) + "."
        + (f" {sheet['conditions']}" if sheet.get("conditions") else "") + "\n")
    L.append("Floors: every bench also runs, at the same corners and seeds, with the cell replaced by its "
             f"ideal equivalent (`blocks/{block}/cace/ideal/`"
             + (f": {sheet['ideal']}" if sheet.get("ideal") else "") + "), so "
             "what it reports there is the bench's own floor"
             + (f" ({sheet['fixture']})" if sheet.get("fixture") else "") + ". "
             "Each figure is printed beside its floor; a figure within 10 dB (a factor of 3) of its floor "
             "is printed as the bound it proves, and a row whose floor is not 20 dB (a factor of 10) beyond "
             "its limit fails.\n")
    L += cell(block)
    L.append("## Specification rows\n")
    L.append("| row | figure | limit | brief | " + " | ".join(
        f"{SRC_NAME[s]} worst | margin | corner | floor there" for s in SOURCES)
        + " | floor 20 dB / 10x beyond limit | verdict |")
    L.append("|---|---|---|---|" + "---|---|---|---|" * len(SOURCES) + "---|---|")
    misses = 0
    for r in rows:
        if r.get("unmet") and not r.get("param"):
            continue                    # not measured by any bench yet: the unmet list names it
        cells, ok, fv = [], True, []
        for s in SOURCES:
            if s in r.get("sources", []):
                v, m, c, fl, fverdict, good = row_cell(r, res[s], res[FLOOR] or [])
                ok &= good
                cells += [md(v), m, c, fl]
                fv.append(fverdict)
            else:
                cells += [f"(held on {', '.join(SRC_NAME[x] for x in r['sources'])})", "", "", ""]
        # a row still in the unmet list is measured and printed, and gates nothing
        verdict = ("unmet (in the list)" if r.get("unmet") else "met") if ok else \
            ("miss, unmet (in the list)" if r.get("unmet") else "**MISS**")
        misses += not ok and not r.get("unmet")
        fcell = next((x for x in fv if x != "ok"), "ok" if fv else "")
        L.append(f"| {r['id']} | {md(r['what'])} | {md(specs.fmt_limit(r['limit']))} | {md(r['brief'])} | "
                 + " | ".join(cells) + f" | {fcell} | {verdict} |")
    L.append("")
    for title, table in sheet.get("tables", []):
        L.append(f"## {title}\n")
        # every corner of specs/corners.yaml but the Monte Carlo one (tt ss ff, then the supply corners)
        cols = [(s, c) for s in SOURCES + (FLOOR,) for c in ct if c != "mc"
                if any(by_corner(res[s], p).get(c) is not None for p, _, _ in table)]
        L.append("| figure | " + " | ".join(f"{SRC_NAME[s]} {c}" for s, c in cols) + " |")
        L.append("|---|" + "---|" * len(cols))
        for p, label, f in table:
            cells = []
            for s, c in cols:
                v = by_corner(res[s], p).get(c)
                cells.append("" if v is None else f.format(v))
            if any(cells):
                L.append(f"| {md(label)} | " + " | ".join(cells) + " |")
        L.append("")
    mcfig = sheet.get("mc", [])
    for s in SOURCES + (FLOOR,) if mcfig else ():
        mc = res[s] or []
        runs = [x for x in mc if x["param"] == mcfig[0][0] and x["corner"] != "mc"]
        if not runs:
            continue
        held = [r["id"] for r in rows if r.get("param") in [p for p, _ in mcfig]
                and s in r.get("sources", [])]
        L.append(f"## Monte Carlo, {SRC_NAME[s]} ({len(runs)} runs, fixed seeds 1..{len(runs)}; "
                 f"rows held: {', '.join(held) or 'none, printed only'})\n")
        L.append("| figure | mean | sigma | worst | worst run |")
        L.append("|---|---|---|---|---|")
        for p, label in mcfig:
            v = by_corner(mc, p)
            vals = {k: x for k, x in v.items() if k != "mc"}
            if not vals:
                L.append(f"| {md(label)} | MISSING | | | |")
                continue
            w = max(vals, key=lambda k: abs(vals[k]))
            L.append(f"| {md(label)} | {by_corner(mc, p + '_mean')['mc']:+.4g} | "
                     f"{by_corner(mc, p + '_sigma')['mc']:.4g} | {vals[w]:+.4g} | {w} |")
        L.append("")
    png = (ROOT / "blocks" / block / f"{block}_fft.png") if form == "full" else (BUILD / block / f"{block}_fft_{form}.png")
    if sheet.get("fft") and plot_fft(block, form, png, sheet["fft"]):
        rel = png.name if form == "full" else png
        L.append(f"## {sheet['fft']['heading']}\n")
        L.append(f"![coherent FFT, schematic, extracted and the bench floor, every corner]({rel})\n")
    for spec in sheet.get("plots", []):
        png = plot_bench(block, form, spec)
        if png:
            L.append(f"## {spec['heading']}\n")
            L.append(f"![{spec['caption']}]({png.name if form == 'full' else png})\n")
    L.append("## Sign-off (extracted layout of the default cell)\n")
    L.append("```")
    for step, lines in step_lines(block).items():
        L += lines or [f"{step}: no report (step not run)"]
    L.append("```\n")
    L.append(f"Rows missed: {misses}. Rows not yet met (measured above, marked unmet) and rows not yet "
             f"measured stand in the unmet list that `make test` prints; they gate nothing.\n")
    return "\n".join(L), misses


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", required=True, help="a folder blocks/<block>/ with a block.py")
    ap.add_argument("--form", default="full", choices=["short", "full"])
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    text, misses = write(a.block, a.form)
    out = Path(a.out) if a.out else BUILD / a.block / f"datasheet_{a.form}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet {a.block}: {out} ({misses} row(s) missed)")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

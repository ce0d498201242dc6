"""xschem netlisting and parameter binding for LVS and simulation."""
import re
import subprocess
import sys
from pathlib import Path

from . import kit


def xschem_netlist(sch, outdir, lvs=True, top_is_subckt=True):
    """Netlist an xschem schematic with the kit's xschemrc; return the .spice path."""
    root = kit.check()
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    sch = Path(sch).resolve()
    tcl = f"set lvs_netlist {int(lvs)}; set top_is_subckt {int(top_is_subckt)}"
    out = outdir / (sch.stem + ".spice")
    out.unlink(missing_ok=True)
    # xschem exits non-zero on harmless warnings: judge by the netlist it writes
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                    str(root / "libs.tech/xschem/xschemrc"), "-o", str(outdir),
                    "--tcl", tcl, str(sch)], env=kit.env(),
                   cwd=sch.parent, stdout=subprocess.DEVNULL)
    if not out.exists() or ".ends" not in out.read_text():
        raise SystemExit(f"xschem wrote no netlist for {sch}")
    return out


def symbol_defaults(sym):
    """Parameter defaults from an xschem symbol's template (name= excluded)."""
    text = Path(sym).read_text()
    m = re.search(r'template="([^"]*)"', text, re.S)
    params = dict(re.findall(r"(\w+)=(\S+)", m.group(1))) if m else {}
    params.pop("name", None)
    return params


def _num(v):
    v = str(v)
    suf = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", v.strip(), re.I)
    if not m:
        raise ValueError(v)
    return float(m.group(1)) * suf.get((m.group(2) or "").lower(), 1.0)


def bind(text, params):
    """Replace every {expr} with its value, evaluated with the given parameters."""
    vals = {k: _num(v) for k, v in params.items()}

    def ev(m):
        x = eval(m.group(1), {"__builtins__": {}}, vals)
        if abs(x) < 1e-3 and x != 0:
            return f"{x * 1e6:.6g}u"
        return f"{x:.6g}"
    return re.sub(r"\{([^{}]+)\}", ev, text)


def lvs_netlist(sch, sym, outdir, **override):
    """Concrete LVS netlist of a parametric cell: xschem netlist + bound defaults."""
    p = symbol_defaults(sym)
    p.update({k: str(v) for k, v in override.items()})
    outdir = Path(outdir).resolve()
    raw = xschem_netlist(sch, outdir, lvs=True)
    out = outdir / (Path(sch).stem + "_lvs.spice")
    out.write_text(bind(raw.read_text(), p))
    return out


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("sch"); ap.add_argument("sym"); ap.add_argument("outdir")
    ap.add_argument("--set", action="append", default=[], help="param=value")
    a = ap.parse_args()
    print(lvs_netlist(a.sch, a.sym, a.outdir, **dict(s.split("=", 1) for s in a.set)))

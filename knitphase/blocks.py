"""A block's own description: blocks/<block>/block.py, loaded by path.

Everything knitphase needs to know about one block and that is not in its CACE datasheet, its
symbol or the specification table lives in that one small Python file; knitphase names no block.

Required entries:
    CELL_PARAMS      names of the cell parameters (defaults in the symbol's template; each a default
                     condition of the CACE datasheet; the layout generator takes each as -rd NAME=VALUE)
    FORMS            {"short": {...}, "full": {...}}: per form, {datasheet parameter: {condition: value}}
                     overrides (an `iterations` value is the number of Monte Carlo runs)
    REPORT           {datasheet parameter: {CACE result: (JSON param, display unit, transform)}}:
                     the figures reported, under the names specs/specs.yaml holds
Optional entries:
    SCHEMATIC_ONLY   datasheet parameters that do not run on the extracted layout (the schematic, the ideal
                     equivalent and a planted fault's netlist run them)
    noise_dut        function netlist text -> text: the bench-only noise variant of the cell, which
                     knitphase.cace_run writes for the datasheet's `dut_noise` condition
    SCHEMATIC_FAULTS {name: (what, [rows that must miss], [datasheet parameters to run], plant)},
                     plant a function netlist text -> text (raises ValueError if it finds nothing)
    LAYOUT_FAULTS    {name: ("LVS" | "DRC", {layout generator argument: value})}: the check that must
                     catch the fault and the -rd arguments that plant it
    DATASHEET        the block's parts of its datasheet (knitphase.datasheet), every key optional:
                     {"conditions": the test conditions all figures share (str),
                      "ideal": what the ideal equivalent idealises (str),
                      "fixture": what the bench floor is made of (str),
                      "tables": [(title, [(param, label, format)])]: figures per corner,
                      "mc": [(param, label)]: Monte Carlo figures (per seed, _mean, _sigma),
                      "fft": {"bench": coherent-FFT datasheet parameter, "fs_mhz": sample rate,
                              "stimulus": plot title text, "limit": row param drawn as a limit line,
                              "heading": section heading},
                      "plots": [{"bench": datasheet parameter, "file": PNG name part, "heading":
                                 section heading, "caption": image text, "draw": function}]}
                     (an FFT bench has conditions nfft and cycles and writes the sample record y, or
                     its two parts yh yl, as the first columns of its .data file; a plot's
                     draw(records, png, names) gets {source: {corner: (conditions, data)}} of the
                     bench's newest CACE run per source (schematic, pex, ideal; data the numbers of
                     its .data file) and names {source: printed name}, writes png and returns the
                     number of curves drawn; the full form writes blocks/<block>/<block>_<file>.png
                     beside the datasheet, the short one build/<block>/<block>_<file>_short.png)

An upper-case public name that is none of these is an error (a misspelt entry must not pass as an
absent optional one); helpers start with an underscore.
"""
import functools
import importlib.util
import re
from pathlib import Path

from . import ROOT

FORM_NAMES = ("short", "full")
REQUIRED = ("CELL_PARAMS", "FORMS", "REPORT")
OPTIONAL = {"SCHEMATIC_ONLY": (), "noise_dut": None, "SCHEMATIC_FAULTS": {}, "LAYOUT_FAULTS": {},
            "DATASHEET": {}}
CHECKS = ("LVS", "DRC")
DATASHEET_KEYS = {"conditions", "ideal", "fixture", "tables", "mc", "fft", "plots"}
FFT_KEYS = {"bench", "fs_mhz", "stimulus", "limit", "heading"}
PLOT_KEYS = {"bench", "file", "heading", "caption", "draw"}


class BlockError(SystemExit):
    """A block that cannot be loaded: a clear message, no traceback."""


class Block:
    """One block's description; `name` and `dir` plus every entry of its block.py."""

    def __init__(self, name, path, entries):
        self.name, self.path, self.dir = name, path, path.parent
        for k, v in entries.items():
            setattr(self, k, v)

    def __repr__(self):
        return f"Block({self.name!r}, {self.path})"


def module_path(name, root=None):
    return Path(root or ROOT) / "blocks" / name / "block.py"


def names(root=None):
    """The blocks that have a block.py, sorted."""
    return sorted(p.parent.name for p in (Path(root or ROOT) / "blocks").glob("*/block.py"))


def _fail(name, path, msg):
    raise BlockError(f"block '{name}': {path}: {msg}")


def _strs(x):
    return isinstance(x, (list, tuple)) and all(isinstance(s, str) and s for s in x)


def _validate(name, path, e):
    def bad(msg):
        _fail(name, path, msg)

    if not _strs(e["CELL_PARAMS"]):
        bad("CELL_PARAMS must be a tuple of parameter names")
    forms = e["FORMS"]
    if not isinstance(forms, dict) or set(forms) != set(FORM_NAMES):
        bad(f"FORMS must be a dict with exactly the forms {', '.join(FORM_NAMES)}"
            + (f" (has {', '.join(map(str, forms))})" if isinstance(forms, dict) else ""))
    for form, over in forms.items():
        if not isinstance(over, dict) or not all(isinstance(c, dict) for c in over.values()):
            bad(f"FORMS[{form!r}] must map a datasheet parameter to a dict of condition overrides")
    rep = e["REPORT"]
    if not isinstance(rep, dict) or not rep:
        bad("REPORT must be a non-empty dict {datasheet parameter: {CACE result: (param, unit, transform)}}")
    for pname, figs in rep.items():
        if not isinstance(figs, dict) or not figs:
            bad(f"REPORT[{pname!r}] must be a non-empty dict {{CACE result: (param, unit, transform)}}")
        for var, t in figs.items():
            if not (isinstance(t, tuple) and len(t) == 3 and isinstance(t[0], str) and t[0]
                    and isinstance(t[1], str) and callable(t[2])):
                bad(f"REPORT[{pname!r}][{var!r}] must be (JSON param, display unit, transform)")
    if not _strs(e["SCHEMATIC_ONLY"]):
        bad("SCHEMATIC_ONLY must be a tuple of datasheet parameter names")
    if e["noise_dut"] is not None and not callable(e["noise_dut"]):
        bad("noise_dut must be a function (netlist text -> text)")
    sf = e["SCHEMATIC_FAULTS"]
    if not isinstance(sf, dict):
        bad("SCHEMATIC_FAULTS must be a dict")
    for fname, t in sf.items():
        if not (isinstance(t, tuple) and len(t) == 4 and isinstance(t[0], str) and _strs(t[1]) and t[1]
                and _strs(t[2]) and t[2] and callable(t[3])):
            bad(f"SCHEMATIC_FAULTS[{fname!r}] must be (what, [rows that must miss], "
                "[datasheet parameters], plant function)")
    lf = e["LAYOUT_FAULTS"]
    if not isinstance(lf, dict):
        bad("LAYOUT_FAULTS must be a dict")
    for fname, t in lf.items():
        if not (isinstance(t, tuple) and len(t) == 2 and t[0] in CHECKS and isinstance(t[1], dict)
                and all(isinstance(k, str) and k for k in t[1])):
            bad(f"LAYOUT_FAULTS[{fname!r}] must be ({' | '.join(map(repr, CHECKS))}, "
                "{layout generator argument: value})")
    ds = e["DATASHEET"]
    if not isinstance(ds, dict) or set(ds) - DATASHEET_KEYS:
        bad(f"DATASHEET must be a dict with keys among {', '.join(sorted(DATASHEET_KEYS))}")
    for k in ("conditions", "ideal", "fixture"):
        if not isinstance(ds.get(k, ""), str):
            bad(f"DATASHEET[{k!r}] must be a str")
    for title, rows in ds.get("tables", []):
        if not (isinstance(title, str) and all(isinstance(r, tuple) and len(r) == 3 for r in rows)):
            bad("DATASHEET['tables'] must be [(title, [(param, label, format)])]")
    if not all(isinstance(r, tuple) and len(r) == 2 for r in ds.get("mc", [])):
        bad("DATASHEET['mc'] must be [(param, label)]")
    if "fft" in ds and (not isinstance(ds["fft"], dict) or set(ds["fft"]) != FFT_KEYS):
        bad(f"DATASHEET['fft'] must be a dict with exactly the keys {', '.join(sorted(FFT_KEYS))}")
    for pl in ds.get("plots", []):
        if not (isinstance(pl, dict) and set(pl) == PLOT_KEYS and callable(pl["draw"])
                and all(isinstance(pl[k], str) and pl[k] for k in PLOT_KEYS - {"draw"})
                and re.fullmatch(r"[A-Za-z0-9_-]+", pl["file"])):
            bad(f"DATASHEET['plots'] must be a list of dicts with exactly the keys {', '.join(sorted(PLOT_KEYS))} "
                "(draw a function, file a plain name)")


def load(name, root=None):
    """The block `name` (blocks/<name>/block.py under `root`, default the project's), checked and
    loaded once; BlockError when there is no such block or its block.py lacks a required entry or
    holds a malformed or unknown one."""
    return _load(name, Path(root or ROOT).resolve())


@functools.lru_cache(maxsize=None)
def _load(name, root):
    known = names(root)
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_.-]*", name):
        raise BlockError(f"block {name!r}: not a block name (blocks: {', '.join(known) or 'none'})")
    path = module_path(name, root)
    if not path.is_file():
        where = (f"blocks/{name}/ has no block.py" if path.parent.is_dir() else f"no folder blocks/{name}/")
        raise BlockError(f"unknown block '{name}': {where} (blocks: {', '.join(known) or 'none'})")
    spec = importlib.util.spec_from_file_location(f"knitphase_block_{re.sub(r'[^A-Za-z0-9_]', '_', name)}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    missing = [k for k in REQUIRED if not hasattr(mod, k)]
    if missing:
        _fail(name, path, f"lacks {', '.join(missing)} (required: {', '.join(REQUIRED)})")
    unknown = [k for k in vars(mod) if k.isupper() and not k.startswith("_")
               and k not in REQUIRED and k not in OPTIONAL]
    if unknown:
        _fail(name, path, f"unknown entr{'y' if len(unknown) == 1 else 'ies'} {', '.join(unknown)} "
              f"(known: {', '.join(REQUIRED + tuple(OPTIONAL))}; helpers start with _)")
    entries = {k: getattr(mod, k) for k in REQUIRED}
    entries.update({k: getattr(mod, k, d) for k, d in OPTIONAL.items()})
    _validate(name, path, entries)
    return Block(name, path, entries)

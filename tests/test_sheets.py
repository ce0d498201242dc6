"""The CACE datasheets hold the same limits as the specification table, in the same units; every
block with a CACE datasheet has a block.py (knitphase.blocks) whose entries name what its datasheet,
symbol and the specification table hold."""
import pytest
import yaml

from knitphase import ROOT, blocks, specs
from knitphase.netlist import symbol_defaults

ROWS = [r for r in specs.load() if r.get("param") and not r.get("unmet")
        and set(r.get("sources", [])) & {"schematic", "pex"}]     # rows held by CACE benches
# every block under blocks/ with a CACE datasheet blocks/<block>/cace/<block>.yaml
SHEETS = sorted(p.parent.parent.name for p in ROOT.glob("blocks/*/cace/*.yaml")
                if p.stem == p.parent.parent.name)


def sheet(block):
    return yaml.safe_load((ROOT / "blocks" / block / "cace" / f"{block}.yaml").read_text())


def cace_spec(block, param):
    """(datasheet parameter, result, spec entry, transform) of the CACE result reported as `param`."""
    ds = sheet(block)
    for pname, figs in blocks.load(block).REPORT.items():
        for var, (name, unit, f) in figs.items():
            if name == param and pname in ds["parameters"]:
                return pname, var, ds["parameters"][pname]["spec"].get(var, {}), unit, f
    raise AssertionError(f"no CACE result of {block} is reported as {param}")


def test_every_sheet_found():
    assert "tap" in SHEETS


@pytest.mark.parametrize("row", ROWS, ids=[r["id"] for r in ROWS])
def test_cace_limits_equal_spec_table(row):
    pname, var, spec, unit, f = cace_spec(row["block"], row["param"])
    lim = row["limit"]
    assert unit == lim["unit"], f"{row['id']}: CACE reports {unit}, the table {lim['unit']}"
    if lim.get("from_samples"):
        # held as a z-score of the variance estimate: |z| <= 3 (the table's 3 sqrt(2/M))
        z = sheet(row["block"])["parameters"][pname]["spec"]["noise_z"]
        assert (z["minimum"]["value"], z["maximum"]["value"]) == (-3, 3)
        return
    lo = f(spec["minimum"]["value"]) if "minimum" in spec else None
    hi = f(spec["maximum"]["value"]) if "maximum" in spec else None
    if "absmax" in lim:
        assert lo == pytest.approx(-lim["absmax"]) and hi == pytest.approx(lim["absmax"]), row["id"]
    elif "min" in lim:
        assert lo == pytest.approx(lim["min"]) and hi is None, row["id"]
    else:
        assert hi == pytest.approx(lim["max"]) and lo is None, row["id"]


@pytest.mark.parametrize("block", SHEETS)
def test_block_module_names_datasheet_parameters(block):
    """REPORT, FORMS, SCHEMATIC_ONLY and the schematic faults name the datasheet's parameters, and
    every reported result is one its script returns."""
    b = blocks.load(block)
    params = sheet(block)["parameters"]
    for pname, figs in b.REPORT.items():
        assert pname in params, f"REPORT: {pname} is not a parameter of {block}.yaml"
        outs = params[pname]["tool"]["ngspice"].get("script_variables", [])
        for var in figs:
            assert var in outs, f"REPORT[{pname}]: {var} is not a script variable of the bench"
    for form, over in b.FORMS.items():
        for pname in over:
            assert pname in params, f"FORMS[{form}]: {pname} is not a parameter of {block}.yaml"
    for pname in b.SCHEMATIC_ONLY:
        assert pname in params, f"SCHEMATIC_ONLY: {pname} is not a parameter of {block}.yaml"
    for name, (_, rows, ps, _) in b.SCHEMATIC_FAULTS.items():
        assert set(ps) <= set(params), f"fault {name}: {ps} not all parameters of {block}.yaml"
    fig = b.DATASHEET.get("fft")
    if fig:
        assert fig["bench"] in params, f"DATASHEET fft: {fig['bench']} is not a parameter of {block}.yaml"


@pytest.mark.parametrize("block", SHEETS)
def test_block_module_rows_and_figures_exist(block):
    """Every row a schematic fault must fail is a row of the block; every figure the datasheet
    tables print is one REPORT writes."""
    b = blocks.load(block)
    ids = {r["id"] for r in specs.load() if r["block"] == block}
    for name, (_, rows, _, _) in b.SCHEMATIC_FAULTS.items():
        assert set(rows) <= ids, f"fault {name}: rows {rows} not all rows of {block} in specs.yaml"
    reported = {name for figs in b.REPORT.values() for name, _, _ in figs.values()}
    shown = [p for _, table in b.DATASHEET.get("tables", []) for p, _, _ in table]
    shown += [p for p, _ in b.DATASHEET.get("mc", [])]
    assert set(shown) <= reported, f"datasheet figures not reported: {sorted(set(shown) - reported)}"


@pytest.mark.parametrize("block", SHEETS)
def test_cell_params_are_symbol_defaults_and_conditions(block):
    b = blocks.load(block)
    sym = symbol_defaults(ROOT / "blocks" / block / "xschem" / f"{block}.sym")
    dc = sheet(block)["default_conditions"]
    assert set(b.CELL_PARAMS) == set(sym), f"CELL_PARAMS {b.CELL_PARAMS} != {block}.sym's {sorted(sym)}"
    assert set(b.CELL_PARAMS) <= set(dc), f"not default conditions: {sorted(set(b.CELL_PARAMS) - set(dc))}"

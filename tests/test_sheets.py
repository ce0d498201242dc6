"""The CACE datasheets hold the same limits as the specification table, in the same units."""
from pathlib import Path

import pytest
import yaml

from knitphase import ROOT, specs
from knitphase.cace_run import REPORT

ROWS = [r for r in specs.load() if r.get("param") and not r.get("unmet")
        and set(r.get("sources", [])) & {"schematic", "pex"}]     # rows held by CACE benches


def cace_spec(block, param):
    """(datasheet parameter, result, spec entry, transform) of the CACE result reported as `param`."""
    sheet = yaml.safe_load((ROOT / "blocks" / block / "cace" / f"{block}.yaml").read_text())
    for pname, figs in REPORT.items():
        for var, (name, unit, f) in figs.items():
            if name == param and pname in sheet["parameters"]:
                return pname, var, sheet["parameters"][pname]["spec"].get(var, {}), unit, f
    raise AssertionError(f"no CACE result is reported as {param}")


@pytest.mark.parametrize("row", ROWS, ids=[r["id"] for r in ROWS])
def test_cace_limits_equal_spec_table(row):
    pname, var, spec, unit, f = cace_spec(row["block"], row["param"])
    lim = row["limit"]
    assert unit == lim["unit"], f"{row['id']}: CACE reports {unit}, the table {lim['unit']}"
    if lim.get("from_samples"):
        # held as a z-score of the variance estimate: |z| <= 3 (the table's 3 sqrt(2/M))
        z = yaml.safe_load((ROOT / "blocks" / row["block"] / "cace" / f"{row['block']}.yaml")
                           .read_text())["parameters"][pname]["spec"]["noise_z"]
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

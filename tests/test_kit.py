"""An unknown or missing kit is a clear `nokit` error, never a traceback."""
import os
import subprocess
import sys

import pytest

from knitphase import ROOT


def run(args, **env):
    e = dict(os.environ, **env)
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, env=e,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.mark.parametrize("args", [
    ["knitphase.flow", "drc", "--block", "tap"],
    ["knitphase.flow", "all", "--form", "short"],
    ["knitphase.cace_run", "--block", "tap"],
    ["knitphase.faults", "--block", "tap"],
    ["knitphase.signoff", "faults", "--block", "tap"],
    ["knitphase.kit"],
])
def test_unknown_kit_is_nokit(args):
    p = run(args, KIT="sky130A")
    assert p.returncode != 0
    assert "nokit: kit 'sky130A' is not supported" in p.stdout
    assert "Traceback" not in p.stdout


def test_missing_kit_is_nokit(tmp_path):
    p = run(["knitphase.flow", "lvs", "--block", "tap"], PDK_ROOT=str(tmp_path))
    assert p.returncode != 0
    assert "nokit: kit 'ihp-sg13g2' not found" in p.stdout
    assert "Traceback" not in p.stdout


def test_known_kit_resolves():
    p = run(["knitphase.kit"])
    assert p.returncode == 0, p.stdout
    assert p.stdout.strip().endswith("ihp-sg13g2")

"""Kit selection. Only IHP SG13G2 is supported; any other name is `nokit`."""
import os
import sys
from pathlib import Path

from . import KITS, DEFAULT_KIT


class NoKit(SystemExit):
    pass


def kit_name():
    return os.environ.get("KIT", DEFAULT_KIT)


def check(name=None):
    """Return the kit root, or exit with a clear `nokit` error (no traceback)."""
    name = name or kit_name()
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if name not in KITS:
        raise NoKit(f"nokit: kit '{name}' is not supported (known: {', '.join(KITS)})")
    if not (root / "libs.tech").is_dir():
        raise NoKit(f"nokit: kit '{name}' not found under PDK_ROOT={root.parent}")
    return root


def env():
    """Environment for the tools: PDK set to the kit, one ngspice thread."""
    root = check()
    e = dict(os.environ)
    e["PDK"] = root.name
    e["PDK_ROOT"] = str(root.parent)
    e["KLAYOUT_PATH"] = str(root / "libs.tech" / "klayout")
    return e


if __name__ == "__main__":
    print(check())

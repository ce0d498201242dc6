"""knitphase: glue for the SC bandpass interpolating filter port (spec table, runners, measures)."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KITS = ("ihp-sg13g2",)
DEFAULT_KIT = "ihp-sg13g2"

"""The core OTA as knitphase sees it (layout part; the bench parts, its forms, reports, schematic faults
and datasheet come with the OTA benches and replace the placeholders below at the merge).

knitphase loads this file by path (knitphase/blocks.py documents and checks every entry).
"""

# the cell has no parameters: its sizes live in blocks/ota/xschem/sizes.yaml (make_ota.py writes ota.sch)
CELL_PARAMS = ()

# placeholders until the benches' entries land (knitphase.blocks needs a non-empty REPORT)
FORMS = {"short": {}, "full": {}}
REPORT = {"placeholder": {"placeholder": ("placeholder", "", float)}}

# ------------------------------------------------------------------ planted faults, layout
# name: (the check that must catch it, the layout generator's -rd arguments that plant it); see
# blocks/ota/layout/README.md: missized M6A finger width +10 %, open a 0.6 um cut in the cmfb line
# (M7A/B gates lose the caps and TG4), short fa bridged to outn over M4A, spacing a 0.15 um Metal4
# notch on the inp line (same net), nolabel the inp pin shape without its text
LAYOUT_FAULTS = {name: (check, {"fault": name}) for name, check in (
    ("missized", "LVS"), ("open", "LVS"), ("short", "LVS"), ("spacing", "DRC"), ("nolabel", "LVS"))}

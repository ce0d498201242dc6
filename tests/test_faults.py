"""Planted schematic faults (knitphase.faults): a row catches a fault when the fault's figure misses
the row at a corner where the unfaulted schematic meets it; the OTA's plants edit one card each."""
import math

import pytest

from knitphase import blocks, faults

ROW = dict(id="G1", block="x", what="gate", brief="-", limit={"min": 66.0, "unit": "dB"}, kind="binding",
           param="a0", sources=["schematic"])


def res(**v):
    return [dict(param="a0", corner=c, value=x, unit="dB") for c, x in v.items()]


def test_met_row_caught_by_a_miss():
    assert faults.caught(ROW, res(tt=40.0, ss=70.0), res(tt=76.0, ss=70.0))[0]
    assert faults.caught(ROW, res(tt=66.0 * (1 - 1e-6)), res(tt=76.0))[0]
    assert not faults.caught(ROW, res(tt=66.0, ss=70.0), res(tt=76.0, ss=70.0))[0]
    assert faults.caught(ROW, res(tt=math.nan), res(tt=76.0))[0]


def test_unmet_row_caught_only_where_the_schematic_meets_it():
    unmet = dict(ROW, unmet=True)
    good = res(tt=76.0, ss_lv=63.7)
    assert faults.caught(unmet, res(tt=34.0, ss_lv=30.0), good)[0]
    assert not faults.caught(unmet, res(tt=70.0, ss_lv=30.0), good)[0]      # a miss the schematic already had
    assert not faults.caught(unmet, res(tt=34.0), None)[0]                   # nothing to compare with
    assert faults.caught(ROW, res(tt=34.0), None)[0]                         # a met row: any miss


def test_missing_figure_is_not_caught():
    ok, text = faults.caught(ROW, [], res(tt=76.0))
    assert not ok and "MISSING" in text


OTA_NET = """.subckt ota inp inn outp outn vcm ibias p1 p1b p2 p2b vdd vss
XM1A fa inp tail vss sg13_lv_nmos w=160u l=0.2u ng=16 m=1
XM1B fb inn tail vss sg13_lv_nmos w=160u l=0.2u ng=16 m=1
XM4A outn g4a fa vdd sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XM4B outp g4b fb vdd sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XM5A outn g5a sa vss sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XM5B outp g5b sb vss sg13_lv_nmos w=30u l=0.13u ng=6 m=1
.ends
"""


def test_ota_schematic_faults_plant_their_cards():
    ota = blocks.load("ota")
    assert set(ota.SCHEMATIC_FAULTS) == {"m1wide", "noboost"}
    wide = faults.plant("ota", "m1wide", OTA_NET)
    assert "XM1A fa inp tail vss sg13_lv_nmos w=192u l=0.2u ng=16 m=1" in wide
    assert "XM1B fb inn tail vss sg13_lv_nmos w=160u l=0.2u ng=16 m=1" in wide
    nb = faults.plant("ota", "noboost", OTA_NET)
    for card in ("XM4A outn vcpb fa vdd", "XM4B outp vcpb fb vdd", "XM5A outn vcna sa vss", "XM5B outp vcna sb vss"):
        assert card in nb
    assert "g4a" not in nb and "g5b" not in nb
    for name in ("m1wide", "noboost"):
        with pytest.raises(SystemExit, match=f"fault {name}: .* not found"):
            faults.plant("ota", name, ".subckt ota a b\n.ends\n")

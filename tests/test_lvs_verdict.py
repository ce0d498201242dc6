"""LVS verdict (knitphase.signoff.lvs_verdict): fast checks, no kit deck run.

The kit deck compares with flag_missing_ports: a top-level pin with no label, or a pin
net cut off inside the cell, leaves a pin pair of status Match with ONE SIDE MISSING
(`None <-> D`) in the cross-reference, and only the deck's log says "ERROR : Netlists
don't match". The verdict must fail on both. The lvsdb files here come from a tiny
one-transistor LVS built with klayout.db (same compare + flag_missing_ports as the deck).
"""
from pathlib import Path

import klayout.db as kdb
import pytest

from knitphase.signoff import (DECK_FAIL, DECK_PASS, deck_log_path, deck_log_problems,
                               lvs_verdict, pair_problem)

PASS_LOG = (
    "2026-01-01 00:00:00 +0000: Memory Usage (1K) : Starting SG13G2 LVS Comparison in strict port mode.\n"
    "2026-01-01 00:00:00 +0000: Memory Usage (1K) : ==========================================\n"
    f"2026-01-01 00:00:00 +0000: Memory Usage (1K) : INFO : {DECK_PASS}\n"
    "2026-01-01 00:00:00 +0000: Memory Usage (1K) : ==========================================\n"
    "2026-01-01 00:00:00 +0000: Memory Usage (1K) : LVS Total Run time 1.5 seconds\n")
FAIL_LOG = (
    "2026-01-01 00:00:00 +0000: Memory Usage (1K) : Starting SG13G2 LVS Comparison in strict port mode.\n"
    "2026-01-01 00:00:00 +0000: Memory Usage (1K) : xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx\n"
    f"2026-01-01 00:00:00 +0000: Memory Usage (1K) : {DECK_FAIL}\n"
    "2026-01-01 00:00:00 +0000: Memory Usage (1K) : xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx\n")


# ------------------------------------------------------------------ pair judgement
def test_pair_with_missing_side_fails_even_if_match():
    assert pair_problem("pin", None, "inp", "Match") == "pin - <-> inp: missing side"
    assert pair_problem("pin", "vss", None, "Match") == "pin vss <-> -: missing side"
    for kind in ("net", "device", "subcircuit", "circuit"):
        assert pair_problem(kind, None, "x", "Match") == f"{kind} - <-> x: missing side"
    assert pair_problem("net", "a", None, "NoMatch") == "net a <-> -: missing side (NoMatch)"


def test_pair_status_other_than_match_fails():
    for st in ("MatchWithWarning", "Mismatch", "NoMatch", "Skipped", "None"):
        assert pair_problem("device", "M1", "MN1", st) == f"device M1 <-> MN1: {st}"


def test_pair_complete_match_passes():
    assert pair_problem("pin", "inp", "INP", "Match") is None


# ------------------------------------------------------------------ deck log judgement
def test_clean_log_passes():
    assert deck_log_problems(PASS_LOG) == []


def test_log_with_netlists_dont_match_fails():
    p = deck_log_problems(FAIL_LOG)
    assert any(DECK_FAIL in q for q in p), p
    assert any("no 'Congratulations! Netlists match.'" in q for q in p), p
    # an error line fails even next to a congratulation line (e.g. two runs in one log)
    p = deck_log_problems(PASS_LOG + FAIL_LOG)
    assert p and any(DECK_FAIL in q for q in p), p


def test_log_without_congratulations_fails():
    text = PASS_LOG.replace(DECK_PASS, "Netlists compared.")
    assert deck_log_problems(text) == ["deck log: no 'Congratulations! Netlists match.'"]
    assert deck_log_problems("") != []


def test_any_deck_error_line_fails():
    text = PASS_LOG + "2026-01-01 00:00:00 +0000: Memory Usage (1K) : ERROR : port p1 is missing\n"
    assert deck_log_problems(text) == ["deck log: ERROR : port p1 is missing"]


def test_missing_log_fails():
    assert deck_log_problems(None) == ["deck log missing (no comparison outcome)"]


def test_deck_log_path_follows_kit_runner():
    # run_lvs.py names report and log after the layout file name up to its first dot
    assert deck_log_path("/x/tap.gds", "/r") == Path("/r/tap.log")
    assert deck_log_path("/x/tap.v2.gds.gz", "/r") == Path("/r/tap.log")


# ------------------------------------------------------------------ tiny LVS through lvs_verdict
REF = """.subckt T S G D B
M1 D G S B NMOS L=0.2u W=1u
.ends
"""


def mini_lvs(tmp_path, variant):
    """One nMOS with a Metal1 strap on S to the left edge and labels S G D; compare it
    with REF as the kit deck does (simplify, compare, flag_missing_ports) and write
    <variant>.lvsdb. variant: clean | nolabel (no D label) | cut (gap in the S strap
    between the device and the S label). Returns (lvsdb path, compare, ports ok)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")

    def box(layer, *b):
        top.shapes(ly.layer(layer, 0)).insert(kdb.DBox(*b))
    box(1, 0, 0, 1.0, 1.0)                                     # Activ
    box(5, 0.4, -0.3, 0.6, 1.3)                                # GatPoly
    for b in ((0.1, 0.4, 0.3, 0.6), (0.7, 0.4, 0.9, 0.6), (0.45, 1.1, 0.55, 1.25)):
        box(6, *b)                                             # Cont: S, D, G
    box(8, 0.0, 0.3, 0.35, 0.7)                                # S
    box(8, 0.65, 0.3, 1.0, 0.7)                                # D
    box(8, 0.4, 1.05, 0.6, 1.3)                                # G
    box(8, -2.0, 0.3, -0.3 if variant == "cut" else 0.0, 0.7)  # S strap to the pin
    for name, x, y in (("S", -1.8, 0.5), ("D", 0.8, 0.5), ("G", 0.5, 1.2)):
        if not (variant == "nolabel" and name == "D"):
            top.shapes(ly.layer(8, 25)).insert(kdb.DText(name, x, y))

    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    diff = lvs.make_polygon_layer(ly.layer(1, 0), "diff")
    poly = lvs.make_polygon_layer(ly.layer(5, 0), "poly")
    cont = lvs.make_polygon_layer(ly.layer(6, 0), "cont")
    m1 = lvs.make_polygon_layer(ly.layer(8, 0), "m1")
    m1t = lvs.make_text_layer(ly.layer(8, 25), "m1t")
    sd = diff - poly
    gate = diff & poly
    lvs.register(sd, "sd")
    lvs.register(gate, "gate")
    lvs.extract_devices(kdb.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": sd, "G": gate, "P": poly, "W": diff})
    for a in (sd, poly, cont, m1):
        lvs.connect(a)
    for a, b in ((sd, cont), (poly, cont), (cont, m1), (m1, m1t)):
        lvs.connect(a, b)
    lvs.connect_global(diff, "B")       # bulk: global net B (a pin of the extracted top)
    lvs.extract_netlist()
    lvs.netlist().simplify()
    ref_path = tmp_path / "ref.cir"
    ref_path.write_text(REF)
    ref = kdb.Netlist()
    ref.read(str(ref_path), kdb.NetlistSpiceReader())
    ref.simplify()
    lvs.reference = ref
    same = lvs.compare(kdb.NetlistComparer())
    ports = lvs.flag_missing_ports(lvs.netlist().circuit_by_name("T"))
    db = tmp_path / f"{variant}.lvsdb"
    lvs.write(str(db))
    return db, same, ports


def pin_pairs(db):
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(db))
    x = lvs.xref()
    out = []
    for cp in x.each_circuit_pair():
        for pr in x.each_pin_pair(cp):
            out.append((pr.first() and pr.first().expanded_name(),
                        pr.second() and pr.second().expanded_name(),
                        pr.status() == kdb.NetlistCrossReference.Match))
    return out


def test_mini_clean_matches(tmp_path):
    db, same, ports = mini_lvs(tmp_path, "clean")
    assert same and ports
    db.with_suffix(".log").write_text(PASS_LOG)
    ok, ndev, _, problems = lvs_verdict(db, "T")
    assert ok and ndev == 1, problems


@pytest.mark.parametrize("variant, pin", [("nolabel", "D"), ("cut", "S")])
def test_mini_pin_with_missing_side_fails(tmp_path, variant, pin):
    db, same, ports = mini_lvs(tmp_path, variant)
    # the hole: the comparer calls it a match, only the port check objects
    assert same and not ports
    assert (None, pin, True) in pin_pairs(db)
    # even with a congratulation line in the log, the missing side alone fails the verdict
    db.with_suffix(".log").write_text(PASS_LOG)
    ok, _, _, problems = lvs_verdict(db, "T")
    assert not ok
    assert problems == [f"pin - <-> {pin}: missing side"]
    # and with the deck's real outcome, the log is reported too
    db.with_suffix(".log").write_text(FAIL_LOG)
    ok, _, _, problems = lvs_verdict(db, "T")
    assert not ok
    assert f"pin - <-> {pin}: missing side" in problems
    assert any(DECK_FAIL in q for q in problems), problems


def test_mini_clean_xref_with_failing_log_fails(tmp_path):
    db, _, _ = mini_lvs(tmp_path, "clean")
    db.with_suffix(".log").write_text(FAIL_LOG)
    ok, _, _, problems = lvs_verdict(db, "T")
    assert not ok
    assert problems == ["deck log clean.log: " + DECK_FAIL,
                        "deck log clean.log: no 'Congratulations! Netlists match.'"]


def test_mini_clean_xref_without_log_fails(tmp_path):
    db, _, _ = mini_lvs(tmp_path, "clean")
    ok, _, _, problems = lvs_verdict(db, "T")
    assert not ok
    assert problems == ["deck log clean.log missing (no comparison outcome)"]
    # an explicit log path is honoured
    log = tmp_path / "elsewhere.log"
    log.write_text(PASS_LOG)
    assert lvs_verdict(db, "T", log)[0]

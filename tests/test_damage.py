"""Damaged copies of every cell where a class applies, each caught by the standard check
reporting the very thing damaged (DRC: the spacing rule that was cut; LVS: a FAIL verdict; the
tie check: a tie off its rail). A crash of the damage or of a check fails the table. The LEF
class (pins moved off their shapes) is in test_lef.py, the Liberty class in test_char.py.

Planted cases (checks/damage_table.py on hvx_inv_1 with a substitute): a damage script that
crashes, an LVS that reaches no verdict, a DRC error of another rule than the one cut."""
import json
import shutil

import pytest

from helpers import ROOT, klpy

MIN_COPIES = {"spacing": 20, "only_contact": 10, "swap_inputs": 5, "inner_node": 5}
CASES = ROOT / "tests/cases"


@pytest.mark.parametrize("cls", sorted(MIN_COPIES))
def test_every_damaged_copy_is_caught(cls):
    r = klpy("damage_table.py", cls)
    res = json.loads((ROOT / "build/damage" / f"{cls}.json").read_text())
    assert res["crashed"] == [], f"{cls}: damage or check crashed: {res['crashed']}"
    assert r.returncode == 0, r.stderr
    assert res["made"] >= MIN_COPIES[cls], res
    assert res["escaped"] == [], f"{cls}: damaged copies passed the checks: {res['escaped']}"


def table(tmp_path, cls, *extra):
    r = klpy("damage_table.py", cls, "--out", tmp_path, "--cells", "hvx_inv_1", *extra)
    return r, json.loads((tmp_path / f"{cls}.json").read_text())


def test_a_crashing_damage_fails_the_table(tmp_path):
    r, res = table(tmp_path, "only_contact", "--damage-script", CASES / "damage_crash.py")
    assert r.returncode == 1, r.stdout + r.stderr
    assert res["not_applicable"] == [] and len(res["crashed"]) == 1, res
    assert "planted crash of the damage itself" in res["crashed"][0]


def test_an_lvs_without_verdict_is_not_caught(tmp_path):
    """The damaged cell checked against a malformed CDL: the kit's LVS crashes (and prints
    '| Status | PASS |'); the table must report a crash, neither 'caught' nor 'escaped'."""
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    shutil.copy(CASES / "lvs_malformed.cdl", cdl / "hvx_inv_1.cdl")
    r, res = table(tmp_path, "only_contact", "--cdl-dir", cdl)
    assert r.returncode == 1, r.stdout + r.stderr
    assert res["caught"] == 0 and res["escaped"] == [] and len(res["crashed"]) == 1, res
    assert "LVS reached no verdict" in res["crashed"][0]


def test_another_drc_rule_does_not_count_as_the_cut_spacing(tmp_path):
    """A Metal1 stub narrower than M1.a and far from other metal: the DRC fails, but not on
    the spacing rule, so the copy escapes."""
    r, res = table(tmp_path, "spacing", "--damage-script", CASES / "damage_narrow_metal.py")
    assert r.returncode == 0, r.stdout + r.stderr
    rules = json.loads((tmp_path / "spacing/drc_rules.json").read_text())["hvx_inv_1"]
    assert rules and "M1.b" not in rules, rules          # the DRC did fail, on another rule
    assert res["escaped"] == ["hvx_inv_1"] and res["caught"] == 0, res

"""Damaged copies of every cell where a class applies, each caught by the standard check
(DRC for spacing; LVS or the tie check for contacts, swapped inputs and cut nodes). The LEF
class (pins moved off their shapes) is in test_lef.py."""
import json

import pytest

from helpers import ROOT, klpy

MIN_COPIES = {"spacing": 20, "only_contact": 10, "swap_inputs": 5, "inner_node": 5}


@pytest.mark.parametrize("cls", sorted(MIN_COPIES))
def test_every_damaged_copy_is_caught(cls):
    r = klpy("damage_table.py", cls)
    assert r.returncode == 0, r.stderr
    res = json.loads((ROOT / "build/damage" / f"{cls}.json").read_text())
    assert res["made"] >= MIN_COPIES[cls], res
    assert res["escaped"] == [], f"{cls}: damaged copies passed the checks: {res['escaped']}"

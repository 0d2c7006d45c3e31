"""Planted faults, each made by checks/damage.py on a copy and each caught by a standard check
(LVS or the tie check), not by a test that looks for the edit."""
import json

import pytest

from helpers import ROOT, klpy, lvs, ties

FAULTS = [  # (cell, damage, args, check)
    ("hvx_tielo", "drop_gate_contact", [], "lvs"),
    ("hvx_buf_2", "cut_inner_node", [], "lvs"),
    ("hvx_tapnp", "drop_tie_contact", [], "ties"),
    ("hvx_aoi21_1", "swap_pins", ["A1", "B"], "lvs"),
]


@pytest.mark.parametrize("cell,damage,args,check", FAULTS, ids=[f[1] + "-" + f[0] for f in FAULTS])
def test_fault_is_caught(cell, damage, args, check, tmp_path):
    bad = tmp_path / f"{cell}.gds"
    r = klpy("damage.py", damage, ROOT / "build/gds" / f"{cell}.gds", bad, *args)
    assert r.returncode == 0, r.stderr + r.stdout
    if check == "lvs":
        assert lvs(bad, ROOT / "cells" / f"{cell}.cdl", cell, tmp_path / "lvs") == "FAIL"
    else:
        assert ties(bad, tmp_path)["bad"], "the tie check passed a tap without its contact"

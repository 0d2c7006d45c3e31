"""Acceptance: the kit's KLayout LVS matches every device cell's layout against its hand CDL
(verdict by checks/lvs.py: exit 0 and the explicit match line; run_lvs.py exits 0 on a
mismatch and prints a PASS status for a crash). Cells without devices
(taps, fills) have nothing for LVS to compare; their ties are checked by test_ties.py."""
import json

import pytest

from helpers import ROOT, has_devices, lvs

ROW = json.loads((ROOT / "build/row.json").read_text())
DEVICE_CELLS = [c for c in sorted(ROW["cells"]) if has_devices(c)]


def test_every_cell_has_a_hand_cdl():
    for c in ROW["cells"]:
        assert (ROOT / "cells" / f"{c}.cdl").is_file(), c


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_lvs_matches(cell, tmp_path):
    st = lvs(ROOT / "build/gds" / f"{cell}.gds", ROOT / "cells" / f"{cell}.cdl", cell, tmp_path)
    assert st == "PASS", f"{cell}: LVS {st}, log in {tmp_path}/run.log"

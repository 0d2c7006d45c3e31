"""Every tie Activ under a rail reaches that rail (extraction with KLayout): device cells and
taps have a substrate and a well tie; fills have none."""
import json

import pytest

from helpers import ROOT, ties

ROW = json.loads((ROOT / "build/row.json").read_text())


@pytest.mark.parametrize("cell", sorted(ROW["cells"]))
def test_ties_reach_their_rails(cell, tmp_path):
    r = ties(ROOT / "build/gds" / f"{cell}.gds", tmp_path)
    assert r["bad"] == []
    assert r["ties"] == (0 if ROW["cells"][cell]["kind"] == "fill" else 2)

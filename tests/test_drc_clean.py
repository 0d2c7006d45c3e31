"""Acceptance: the kit's DRC (run_drc.py --no_density: maximal deck, latch-up and thick-oxide
rules on) reports zero errors on every cell (tapless cells between taps) and on the array of
flipped and unflipped rows with taps at the solved latch-up pitch."""
import json

import pytest

from helpers import ROOT, drc, layouts

ROW = json.loads((ROOT / "build/row.json").read_text())
CASES = sorted(ROW["cells"]) + ["hvx_array"]


@pytest.fixture(scope="session")
def case_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_cases")
    layouts(ROOT / "build", d)
    return d


@pytest.mark.parametrize("case", CASES)
def test_drc_clean(case, case_dir):
    rules = drc(case_dir / f"{case}.gds")
    assert rules == {}, f"{case}: DRC violations {rules}"


def test_array_spaces_taps_at_the_latchup_pitch(case_dir):
    """The array is what the DRC case claims: every cell flipped and unflipped, taps one pitch apart."""
    placed = json.loads((case_dir / "hvx_array.json").read_text())
    assert {(p[0], p[3]) for p in placed} == {(c, f) for c in ROW["cells"] for f in (True, False)}
    pitch = ROW["tap_pitch_sites"] * ROW["site_um"]
    rows = {}
    for cell, x, y, flip in placed:
        if cell == ROW["tap_cell"]:
            rows.setdefault((y, flip), []).append(x)
    assert len(rows) >= 4
    for y, xs in rows.items():
        gaps = {round(b - a, 3) for a, b in zip(sorted(xs), sorted(xs)[1:])}
        assert gaps == {round(pitch, 3)}, f"row at y={y}: tap gaps {gaps}, pitch {pitch}"

"""The generator's detour pass (generate/logic_pads.cpp, logic_passes.cpp) and clocked split
columns (generate/euler.cpp), on a cell that cannot route without them: tests/cases/
hvx_case_einvp (a clocked inverter with its own enable inverter). It is built in a library of
its own (with a tap and a fill), placed between taps, and must be clean in the kit's DRC and
LVS; the library's own cells never take the detour pass (test_library_cells_keep_the_first_pass)."""
import json
import shutil

import pytest

from helpers import ROOT, drc, layouts, lvs, ortap

CASE = "hvx_case_einvp"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("detours")
    cells = d / "cells"
    cells.mkdir()
    for f in ["row.spec", "hvx_tapnp.cell", "hvx_tapnp.cdl", "hvx_fill_1.cell", "hvx_fill_1.cdl"]:
        if (ROOT / "cells" / f).exists():
            shutil.copy(ROOT / "cells" / f, cells / f)
    for ext in ("cell", "cdl"):
        shutil.copy(ROOT / "tests/cases" / f"{CASE}.{ext}", cells / f"{CASE}.{ext}")
    ortap("build", "--cells", cells, "--out", d / "out")
    return d


def model_vars(path):
    return {v["name"] for v in json.loads(path.read_text())["vars"]}


def test_case_routes_only_with_detours(built):
    """The first pass (contacts on their trunks) found no ordering: the model that was kept
    has gate contacts on risers and the pass choices of the detour pass."""
    names = model_vars(built / "out/models" / f"{CASE}.json")
    assert any(n.startswith("yp_") for n in names), "no riser variables: the first pass routed it"
    assert any(n.startswith("railward_") for n in names)


def test_case_has_a_clocked_split_column(built):
    """The enable's N gate (TE) and P gate (teb) share one gate column: their two gate contacts
    sit one above the other (a split column), not in two columns of their own."""
    names = model_vars(built / "out/models" / f"{CASE}.json")
    te = {n.rsplit("_", 2)[1] for n in names if n.startswith("yp_TE_")}
    teb = {n.rsplit("_", 2)[1] for n in names if n.startswith("yp_teb_")}
    assert te & teb, f"TE contacts in slots {te}, teb in {teb}: no shared column"


def test_case_drc_clean_between_taps(built, tmp_path):
    layouts(built / "out", tmp_path)
    rules = drc(tmp_path / f"{CASE}.gds")
    assert rules == {}, f"{CASE}: DRC violations {rules}"
    rules = drc(tmp_path / "hvx_array.gds")
    assert rules == {}, f"array with {CASE}: DRC violations {rules}"


def test_case_lvs(built, tmp_path):
    st = lvs(built / "out/gds" / f"{CASE}.gds", built / "cells" / f"{CASE}.cdl", CASE, tmp_path)
    assert st == "PASS", f"{CASE}: LVS {st}, log in {tmp_path}/run.log"


def test_library_cells_keep_the_first_pass():
    """Detours only for cells that need them: no library cell's model has a riser variable."""
    for m in sorted((ROOT / "build/models").glob("hvx_*.json")):
        names = model_vars(m)
        assert not any(n.startswith(("yp_", "railward_", "below_", "over_")) for n in names), m.name


def test_case_model_cpsat_agrees(built):
    """CP-SAT re-solves the detour model (big-M disjunctions included) to z3's optimum."""
    import subprocess
    import sys
    r = subprocess.run([sys.executable, str(ROOT / "tools/cpsat_check.py"), str(built / "out/models" / f"{CASE}.json")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "1 passed, 0 failed" in r.stdout, r.stdout + r.stderr

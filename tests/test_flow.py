"""A real block on the hvx platform (flow/flow.mk): every cell placed at least once, kit DRC
clean with antenna rules, kit LVS PASS, OpenSTA at typical and slow with a finite worst slack.
The flow runs once into build/flow/ (make reuses it while it is fresh)."""
import fcntl
import json
import math
import re
import subprocess

import pytest

from helpers import ROOT

DESIGN = "ctrl33"
WORK = ROOT / "build/flow" / DESIGN
SIGNOFF = WORK / "signoff"
CELLS = sorted(json.loads((ROOT / "build/row.json").read_text())["cells"])
# Cells the block does not use yet: an open finding each, recorded as a strict xfail so that
# the day one is used the test says so (issue 5 stays open until both are gone).
NOT_YET = {
    "hvx_antn": "inserted by the antenna budget tool (hook flow/platform/hvx/antenna.tcl), not written yet",
    "hvx_inv_4": "the resizer never picks it: its tables stop at 100 fF like the x1 cells' (load index "
                 "not scaled with drive), and heavier output loads crash repair_design (RSZ-2008)",
}


@pytest.fixture(scope="module")
def signoff():
    """make flow-signoff once; a lock keeps parallel workers from running it twice."""
    (ROOT / "build/flow").mkdir(parents=True, exist_ok=True)
    with open(ROOT / "build/flow/.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        r = subprocess.run(["make", "-f", "flow/flow.mk", "flow-signoff"], cwd=ROOT,
                           capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    return SIGNOFF


def counts():
    out = {}
    for line in (WORK / "cell_counts.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, n = line.split()
            out[name] = int(n)
    return out


@pytest.mark.parametrize("cell", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=NOT_YET[c])) if c in NOT_YET else c
    for c in CELLS])
def test_every_cell_used(signoff, cell):
    assert counts().get(cell, 0) >= 1, f"no instance of {cell} in {WORK / 'cell_counts.txt'}"


def test_drc_clean(signoff):
    log = (signoff / "drc.log").read_text()
    assert "exit 124" not in (signoff / "drc_time.txt").read_text(), "run_drc.py timed out"
    # run_drc.py prints "Violated rules" only when it finds some, and "Passed" when clean.
    verdict = re.findall(r"Violated rules.*|DRC Check Passed.*", log)
    assert verdict, "no DRC verdict in drc.log"
    dbs = list((signoff / "drc").glob("*_full.lyrdb")) or list((signoff / "drc").glob("*.lyrdb"))
    assert dbs, "no lyrdb"
    items = sum(p.read_text().count("<item>") for p in dbs)
    rules = sorted(set(re.findall(r"<category>'?([^<']+)'?</category>",
                                  "".join(p.read_text() for p in dbs))))
    assert items == 0, f"{items} DRC markers; {verdict[-1]}; categories {rules[:20]}"


def test_lvs_pass(signoff):
    status = re.findall(r"\|\s*Status\s*\|\s*(\w+)", (signoff / "lvs.log").read_text())
    assert status and status[-1] == "PASS", f"LVS status {status}"


@pytest.mark.parametrize("corner", ["typ_3p30V_25C", "slow_3p00V_125C"])
def test_sta(signoff, corner):
    log = (signoff / f"sta_{corner}.log").read_text()
    assert "sta exit 0" in log
    assert not re.search(r"^Error", log, re.M), re.findall(r"^Error.*", log, re.M)
    m = re.search(r"^worst slack max (\S+)", log, re.M)
    assert m and math.isfinite(float(m.group(1))), "no finite worst slack"

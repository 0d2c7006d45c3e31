"""Acceptance: z3 and CP-SAT reach the same optimum for every exported model (row template,
every cell, tap pitch), and the check fails when they do not."""
import json
import subprocess
import sys

from helpers import ROOT

CHECK = [sys.executable, str(ROOT / "tools/cpsat_check.py")]
MODELS = sorted((ROOT / "build/models").glob("*.json"))


def test_every_cell_has_a_model():
    row = json.loads((ROOT / "build/row.json").read_text())
    names = {m.stem for m in MODELS}
    assert {"row_template", "taps", "tap_pitch"} <= names
    fills = {c for c, v in row["cells"].items() if v["kind"] == "fill"}
    assert fills <= names


def test_z3_and_cpsat_agree():
    r = subprocess.run(CHECK + list(map(str, MODELS)), capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f"{len(MODELS)} passed, 0 failed" in r.stdout


def test_a_disagreement_fails(tmp_path):
    model = json.loads((ROOT / "build/models/taps.json").read_text())
    model["objectives"][0]["z3"] -= 1  # as if z3 had found a narrower tap
    bad = tmp_path / "taps.json"
    bad.write_text(json.dumps(model))
    r = subprocess.run(CHECK + [str(bad)], capture_output=True, text=True)
    assert r.returncode == 1 and "DISAGREE" in r.stdout

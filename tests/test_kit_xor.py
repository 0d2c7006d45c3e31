"""No hvx cell equals any kit sg13g2_stdcell cell in Activ, GatPoly and Metal1 (XOR after aligning
origins); the same check run on the kit against itself finds every kit cell, so it can fire."""
import os

from helpers import ROOT, klpy

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def test_no_hvx_cell_equals_a_kit_cell():
    r = klpy("kit_xor.py", ROOT / "build/gds/hvx.gds", KIT)
    assert r.returncode == 0 and " 0 equal" in r.stdout, r.stdout + r.stderr


def test_the_check_finds_a_copy():
    r = klpy("kit_xor.py", KIT, KIT)
    assert r.returncode == 1
    n = int(r.stdout.split(" hvx cells")[0].split()[-1])
    assert f"{n} equal" in r.stdout and n > 50

"""The simulation cache key (characterize/runner.py Job.key) changes with everything a result
depends on: corner, netlist, bench text, every model file the bench includes (followed through
nested .include / .lib FILE SECTION) and ngspice's version. A kit update must re-simulate."""
import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT))
from characterize import runner  # noqa: E402
from characterize.corners import CORNERS  # noqa: E402


@pytest.fixture
def models(tmp_path):
    """A corner library that includes a model card file, as the kit's cornerMOShv.lib does."""
    (tmp_path / "card.lib").write_text(".model nx nmos level=1 vto=0.7\n")
    (tmp_path / "corner.lib").write_text(".LIB tt\n.include card.lib\n.ENDL tt\n")
    return tmp_path


def key(bench, corner="typ", netlist="X1 a b c\n"):
    runner._file_digest.cache_clear()
    return runner.Job("t", CORNERS[corner], netlist, bench, [], "t").key()


def test_key_follows_nested_model_files(models):
    bench = f".lib {models / 'corner.lib'} tt\nV1 a 0 1\n"
    k0 = key(bench)
    assert key(bench) == k0                                    # stable
    (models / "card.lib").write_text(".model nx nmos level=1 vto=0.8\n")
    assert key(bench) != k0, "a change in a file included by the corner library kept the key"


def test_key_follows_corner_netlist_bench_and_ngspice(models, monkeypatch):
    bench = f".lib {models / 'corner.lib'} tt\nV1 a 0 1\n"
    k0 = key(bench)
    assert key(bench, corner="slow") != k0
    assert key(bench, netlist="X1 a b d\n") != k0
    assert key(bench + "* more\n") != k0
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-46 : a newer one")
    assert key(bench) != k0


def test_key_covers_the_kits_models_and_osdi(monkeypatch):
    """On the real kit: cornerMOShv.lib pulls in its model card file, and the .spiceinit's
    OSDI binaries (psp103.osdi: the hv MOS model code) count too."""
    seen, inner = [], runner._file_digest.__wrapped__
    monkeypatch.setattr(runner, "_file_digest", lambda p: seen.append(p) or inner(p))
    models = runner.SPICEINIT.parent / "models"
    runner.models_digest(f".lib {models / 'cornerMOShv.lib'} mos_tt\n")
    names = {p.rsplit("/", 1)[-1] for p in seen}
    assert {"cornerMOShv.lib", "sg13g2_moshv_mod.lib", "psp103.osdi"} <= names, names
    with pytest.raises(runner.CharError, match="not found"):
        runner.models_digest(".lib /nonexistent/cornerX.lib tt\n")

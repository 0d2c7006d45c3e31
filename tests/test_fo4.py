"""FO4 of hvx_inv_1 (characterize/fo4.py: a chain of inverters each driving four, on the
extracted netlist at typ) against the same figure predicted from our typ Liberty: the stage's
load is four input capacitances, its input edge the output edge of a stage like it (iterated to
a fixed point), delays interpolated in the tables. The kit's 1.2 V sg13g2_inv_1 is measured by
the same bench for scale; the figures go to build/fo4.json and are printed."""
import bisect
import json
import sys

from helpers import ROOT
from test_char import parse_liberty, sub

sys.path.insert(0, str(ROOT))
from characterize import fo4  # noqa: E402
from characterize.corners import CORNERS  # noqa: E402

TOL = 0.10


def interp(group, slew, load):
    xs = [float(x) for x in group["attrs"]["index_1"][0][0].split(",")]
    ys = [float(x) for x in group["attrs"]["index_2"][0][0].split(",")]
    v = [[float(x) for x in r.split(",")] for r in group["attrs"]["values"][0]]

    def at(axis, x):
        i = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
        return i, (x - axis[i]) / (axis[i + 1] - axis[i])
    i, fi = at(xs, slew)
    j, fj = at(ys, load)
    return ((1 - fi) * ((1 - fj) * v[i][j] + fj * v[i][j + 1])
            + fi * ((1 - fj) * v[i + 1][j] + fj * v[i + 1][j + 1]))


def liberty_fo4():
    lib = parse_liberty((ROOT / "lib" / CORNERS["typ"].lib_file).read_text())
    cell = sub(lib, "cell", "hvx_inv_1")[0]
    pa = sub(cell, "pin", "A")[0]
    load = 4 * float(pa["attrs"]["capacitance"])
    t = sub(sub(cell, "pin", "Y")[0], "timing")[0]
    g = {k: sub(t, k)[0] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    s_r = s_f = 0.1
    for _ in range(20):
        s_r, s_f = interp(g["rise_transition"], s_f, load), interp(g["fall_transition"], s_r, load)
    return (interp(g["cell_fall"], s_r, load) + interp(g["cell_rise"], s_f, load)) / 2 * 1e3


def test_fo4_of_inv_1():
    res = fo4.measure("typ")
    res["liberty_fo4_ps"] = liberty_fo4()
    (ROOT / "build/fo4.json").write_text(json.dumps(res, indent=1))
    ours, kit = res["hvx_inv_1"]["fo4_ps"], res["sg13g2_inv_1"]["fo4_ps"]
    print(f"\nFO4 hvx_inv_1 typ 3.3 V: {ours:.1f} ps (Liberty {res['liberty_fo4_ps']:.1f} ps); "
          f"sg13g2_inv_1 typ 1.2 V: {kit:.1f} ps; ratio {res['ratio']:.2f}")
    assert 0 < kit < ours, res
    assert abs(ours - res["liberty_fo4_ps"]) <= TOL * ours, res

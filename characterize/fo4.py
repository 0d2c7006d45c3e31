#!/usr/bin/env python3
"""FO4 delay of an inverter: a chain of three stages, each driving four copies of itself (the
next stage and three unloaded copies). The second stage is measured; the first shapes its input
edge as an FO4 stage would. FO4 = mean of its rise and fall delay (50 %-50 %).

    python characterize/fo4.py [--corner typ] [--json out.json]

Measures hvx_inv_1 (3.3 V, extracted netlist) and the kit's sg13g2_inv_1 (1.2 V, the kit's CDL:
it has no extracted view) at the same corner section and temperature."""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from characterize import bench  # noqa: E402
from characterize.cells import ROOT, read_subckt  # noqa: E402
from characterize.char import kit_subckt  # noqa: E402
from characterize.corners import CORNERS, KIT_LV  # noqa: E402
from characterize.runner import Job, run_all  # noqa: E402

STAGES = 3      # stage 1 shapes the edge, stage 2 is measured, stage 3 loads it like a chain
FANOUT = 4
PERIOD_NS = 20  # long enough for every stage to settle at every corner


def fo4_bench(cell, netlist_text, corner, family):
    """Stage k drives node s{k+1}: the next stage and FANOUT-1 unloaded copies of the cell."""
    ports = read_subckt(netlist_text, cell)
    s = bench.header(f"FO4 {cell} {corner.name}", corner, netlist_text, family)
    v = corner.vdd

    def inst(name, a, y):
        nodes = {"A": a, "Y": y, "VDD": "vdd", "VSS": "vss"}
        return f"X{name} {' '.join(nodes[p.upper()] for p in ports)} {cell}"
    for k in range(STAGES):
        s.append(inst(f"m{k}", f"s{k}", f"s{k + 1}"))
        for j in range(FANOUT - 1):
            s.append(inst(f"f{k}_{j}", f"s{k + 1}", f"f{k}_{j}"))
    half = PERIOD_NS / 2
    s.append(f"Vin s0 0 PULSE(0 {v:g} 1n 0.1n 0.1n {half - 0.1:g}n {PERIOD_NS:g}n)")
    s.append(f".tran 0.005n {PERIOD_NS + 1:g}n 0 0.01n")
    vm = v / 2
    a, y = "s1", "s2"   # input and output of the measured stage
    s += [f".meas tran m_tphl TRIG v({a}) VAL={vm:g} RISE=1 TARG v({y}) VAL={vm:g} FALL=1",
          f".meas tran m_tplh TRIG v({a}) VAL={vm:g} FALL=1 TARG v({y}) VAL={vm:g} RISE=1", ".end"]
    return "\n".join(s) + "\n", ["m_tphl", "m_tplh"]


def measure(corner_name="typ", work=ROOT / "build/fo4"):
    hv, lv = CORNERS[corner_name], KIT_LV.get(corner_name, KIT_LV["typ"])
    ours = (ROOT / "build/pex/hvx_inv_1.spice").read_text()
    kit = kit_subckt("sg13g2_inv_1")
    jobs = []
    for label, cell, text, corner, fam in (("hvx_inv_1", "hvx_inv_1", ours, hv, "hv"),
                                           ("sg13g2_inv_1", "sg13g2_inv_1", kit, lv, "lv")):
        deck, names = fo4_bench(cell, text, corner, fam)
        j = Job(f"FO4 {label} [{corner_name}]", corner, text, deck, names, f"{corner_name}/{label}")
        j.cell = label
        jobs.append(j)
    run_all(jobs, work, cache=False)
    out = {"corner": corner_name, "command": "python characterize/fo4.py --corner " + corner_name}
    for j in jobs:
        r = j.result
        out[j.cell] = {"vdd": j.corner.vdd, "tphl_ps": r["m_tphl"] * 1e12, "tplh_ps": r["m_tplh"] * 1e12,
                       "fo4_ps": (r["m_tphl"] + r["m_tplh"]) / 2 * 1e12}
    out["ratio"] = out["hvx_inv_1"]["fo4_ps"] / out["sg13g2_inv_1"]["fo4_ps"]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="typ", choices=list(CORNERS))
    ap.add_argument("--json")
    a = ap.parse_args()
    res = measure(a.corner)
    for c in ("hvx_inv_1", "sg13g2_inv_1"):
        r = res[c]
        print(f"{c} at {r['vdd']:g} V, {a.corner}: FO4 {r['fo4_ps']:.1f} ps "
              f"(fall {r['tphl_ps']:.1f}, rise {r['tplh_ps']:.1f})")
    print(f"ratio {res['ratio']:.2f}")
    if a.json:
        Path(a.json).write_text(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

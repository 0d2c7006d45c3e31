"""The antenna budget tool (tools/antenna): its arithmetic against hand computations, its bad
input, and the demonstration block (flow/designs/antenna_demo): the kit's antenna check flags
the long Metal2 net without the tool and passes with it, and LVS still matches."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from helpers import ROOT, cell_counts, drc_categories, flow_signoff, lvs_status

sys.path.insert(0, str(ROOT / "tools/antenna"))
import budget as bud        # noqa: E402
import deck_rules           # noqa: E402
import lef_antenna          # noqa: E402

CASES = ROOT / "tests/cases"
RULES = deck_rules.load()
DBU = 1000
TECH_LEF = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                        "platforms/ihp-sg13g2/lef/sg13g2_tech.lef")


def um(*xs):
    return tuple(int(round(x * DBU)) for x in xs)


# --- arithmetic --------------------------------------------------------------------------

def test_union_area_counts_overlaps_once():
    # two 2x1 bars crossing in a 1x1 square, and one box inside another
    assert bud.union_area([(0, 0, 2, 1), (1, -1, 2, 1)]) == 2 + 1
    assert bud.union_area([(0, 0, 4, 4), (1, 1, 2, 2)]) == 16
    assert bud.union_area([(0, 0, 1, 1), (2, 0, 3, 1)]) == 2


def test_partial_connectivity_as_in_the_manual():
    """The manual's figure (7.1): G1 sees M1(i)+M2(i) over G1 alone and M3(i) over G1+G2+G3;
    G2 sees M1(ii) over G2, M2(ii) over G2+G3 and M3(i) over all three. Areas chosen by hand."""
    g1 = bud.Pin("x1/A", gate_area=0.5, rects=[("Metal1",) + um(0, 0, 1, 1)])
    g2 = bud.Pin("x2/A", gate_area=1.0, rects=[("Metal1",) + um(10, 0, 11, 1)])
    g3 = bud.Pin("x3/A", gate_area=2.0, rects=[("Metal1",) + um(10, 5, 11, 6)])
    via = lambda name, x, y: (name,) + um(x, y, x + 0.2, y + 0.2)
    rects = [
        ("Metal1",) + um(1, 0, 3, 1),            # M1(i): 2 um2 beside G1's own 1 um2
        via("Via1", 2.5, 0.5), ("Metal2",) + um(2.4, 0, 3.4, 20),   # M2(i): 20 um2
        via("Via2", 3, 19.5), ("Metal3",) + um(3, 19, 13, 20),      # M3(i): 10 um2
        via("Via2", 12, 19.5), ("Metal2",) + um(12, 0, 13, 20),     # M2(ii): 20 um2
        via("Via1", 12.5, 0.5), ("Metal1",) + um(11, 0, 13, 1),     # M1(ii) with G2: 3 um2
        via("Via1", 12.5, 5.5), ("Metal1",) + um(11, 5, 13, 6),     # G3's M1: 3 um2
    ]
    rules = dict(RULES, Ant_b=1e9, Ant_d=1e9)
    b = bud.evaluate(bud.Net("n", rects, [g1, g2, g3]), rules, DBU)
    m1_1, m2_1, m3 = 3.0, 20.0, 10.0
    m1_2, m2_2 = 3.0, 20.0
    want_g1 = m1_1 / 0.5 + m2_1 / 0.5 + m3 / 3.5
    want_g2 = m1_2 / 1.0 + m2_2 / 3.0 + m3 / 3.5
    want_g3 = 3.0 / 2.0 + m2_2 / 3.0 + m3 / 3.5
    ratio, _, layer, pin = b.worst["Ant.b"]
    assert (pin, layer) == ("x1/A", "Metal3")
    assert ratio == pytest.approx(want_g1, rel=1e-9)
    assert want_g1 > want_g2 > want_g3
    # Via ratio: at Via2, Metal3 is not connected yet, so G1's piece holds its Via1 and one
    # Via2 (0.04 um2 each) over its own gate alone.
    assert b.worst["Ant.d"][0] == pytest.approx(0.04 / 0.5 + 0.04 / 0.5, rel=1e-9)
    # PDarea = 0.02 x Vn_area / gate area, Vn_area = Cont (none here) + every via.
    assert b.vn_area == pytest.approx(3 * 0.04 + 2 * 0.04, rel=1e-9)
    assert b.pd_area == pytest.approx(0.02 * b.vn_area / 3.5, rel=1e-9)


def test_limits_and_diode_count():
    gate = bud.Pin("x/A", gate_area=0.81, cut_area=0.0256, rects=[("Metal1",) + um(0, 0, 1, 1)])
    via = ("Via1",) + um(0, 0.5, 0.19, 0.69)
    wire = [via, ("Metal2",) + um(0, 0, 0.2, 1000)]   # 200 um2 + 1 um2 of Metal1: > 200 x 0.81
    b = bud.evaluate(bud.Net("a", wire, [gate]), RULES, DBU)
    assert [v[0] for v in b.violations] == ["Ant.b"] and b.violations[0][1] == "Metal2"
    assert bud.diodes_needed(b, RULES, 0.6) == 1
    # Ant.g is a strict '>': a diode of exactly Ant.g does not make the net protected
    assert bud.diodes_needed(b, RULES, RULES["Ant_g"]) == 2
    short = [via, ("Metal2",) + um(0, 0, 0.2, 100)]
    # a wire with no via to the gate's Metal1 is another piece: no ratio for this gate
    assert bud.evaluate(bud.Net("d", wire[1:], [gate]), RULES, DBU).violations == []
    assert bud.evaluate(bud.Net("b", short, [gate]), RULES, DBU).violations == []
    # with a driver's diffusion on the net the Ant.e limit holds and no diode is asked for
    drv = bud.Pin("d/Y", diff_area=0.68)
    b = bud.evaluate(bud.Net("c", wire, [gate, drv]), RULES, DBU)
    assert b.has_diode and b.violations == [] and bud.diodes_needed(b, RULES, 0.6) == 0


# --- bad input ---------------------------------------------------------------------------

def test_lef_without_gate_area_is_an_error():
    with pytest.raises(lef_antenna.LefError, match=r"hvx_bad_noantenna\.lef:\d+: hvx_inv_1 pin A: "
                                                   r"INPUT without ANTENNAGATEAREA"):
        macros = lef_antenna.read(CASES / "hvx_bad_noantenna.lef")
        lef_antenna.check_signal_pins(macros, CASES / "hvx_bad_noantenna.lef", {"hvx_inv_1"})


def test_lef_antenna_statement_without_value_is_an_error():
    with pytest.raises(lef_antenna.LefError, match=r"hvx_bad_antenna_value\.lef:15: ANTENNAGATEAREA"):
        lef_antenna.read(CASES / "hvx_bad_antenna_value.lef")


def test_unknown_or_wrong_diode_cell_is_an_error():
    lef = ROOT / "lib/hvx.lef"
    macros = lef_antenna.read(lef)
    with pytest.raises(lef_antenna.LefError, match=r"diode cell hvx_diode_x is not in the LEF.*hvx_antn"):
        lef_antenna.diode_cell(macros, lef, "hvx_diode_x")
    with pytest.raises(lef_antenna.LefError, match=r"hvx_inv_1 is CLASS CORE, not CORE ANTENNACELL"):
        lef_antenna.diode_cell(macros, lef, "hvx_inv_1")
    _, pin, area = lef_antenna.diode_cell(macros, lef, "hvx_antn")
    assert pin.name == "DIODE" and area > RULES["Ant_g"]


def test_missing_rule_is_an_error(tmp_path):
    bad = tmp_path / "deck.json"
    rules = json.loads(deck_rules.DECK_JSON.read_text())
    del rules["drc_rules"]["Ant_e"]
    bad.write_text(json.dumps(rules))
    with pytest.raises(deck_rules.RuleError, match=r"deck\.json: antenna rule\(s\) \['Ant_e'\] absent"):
        deck_rules.load(bad)


# --- the demonstration block --------------------------------------------------------------

@pytest.fixture(scope="module")
def with_tool():
    return flow_signoff("antenna_demo")


@pytest.fixture(scope="module")
def without_tool():
    # only the kit's DRC: LVS and STA of the unprotected copy would say nothing new
    return flow_signoff("antenna_demo", antenna=0, tag="antenna_demo_notool", target="flow-drc")


def report(work):
    return json.loads(next((work / "reports").rglob("antenna_budget.json")).read_text())


def test_without_tool_the_kit_flags_ant_b_on_metal2(without_tool):
    items, cats = drc_categories(without_tool / "signoff")
    assert "Ant.b_Metal2" in cats, cats
    assert all(c.startswith("Ant.b_") for c in cats), f"other violations than the antenna: {cats}"
    rep = report(without_tool)
    assert rep["over_before"] == ["a"] and rep["inserted"] == []


def test_with_tool_the_same_net_passes(with_tool):
    rep = report(with_tool)
    assert rep["over_before"] == ["a"] and rep["over_after"] == []
    assert [d["net"] for d in rep["inserted"]] == ["a"]
    items, cats = drc_categories(with_tool / "signoff")
    assert items == 0, cats
    assert "Passed" in (with_tool / "signoff/drc.log").read_text()
    assert cell_counts(with_tool)["hvx_antn"] == 1



def test_with_tool_the_report_gives_the_leakage_cost(with_tool):
    """The report prices what it inserted: per Liberty corner, hvx_antn's per-state figures as
    the Liberty has them and the inserted count times the worse state."""
    import leakage_cost
    rep = report(with_tool)["leakage_cost"]
    assert set(rep) == {p.stem for p in (ROOT / "lib").glob("hvx_*.lib")}
    for stem, c in rep.items():
        lib = leakage_cost.cell_leakage(ROOT / "lib" / f"{stem}.lib", "hvx_antn")
        assert c["states"] == lib["states"] and set(c["states"]) == {"DIODE", "!DIODE"}
        assert c["count"] == 1 and c["total_worst_pW"] == max(lib["states"].values())


def test_with_tool_lvs_still_matches(with_tool):
    assert lvs_status(with_tool / "signoff") == "PASS"


def def_net(def_path, net):
    """Routed segments and vias of one net of a DEF: ([(layer, x0, y0, x1, y1, width)], [via])."""
    text = def_path.read_text()
    m = re.search(rf"^\s*- {re.escape(net)} .*?;\s*$", text[text.index("\nNETS"):], re.M | re.S)
    segs, vias = [], []
    for stmt in re.split(r"\+ ROUTED|NEW", m.group(0))[1:]:
        t = stmt.replace("(", " ( ").replace(")", " ) ").split()
        layer, pts, i = t[0], [], 1
        while i < len(t) and t[i] == "(":
            x, y = t[i + 1], t[i + 2]
            px, py = pts[-1] if pts else (None, None)
            pts.append((px if x == "*" else int(x), py if y == "*" else int(y)))
            i += 4 if t[i + 3] == ")" else 5
        if i < len(t) and re.match(r"Via\d", t[i]):
            vias.append(t[i])
        if len(pts) == 2:
            segs.append((layer, pts[0], pts[1]))
    return segs, vias


def lef_via_cut(name):
    """Cut area (um2) of a via of the kit's tech LEF."""
    text = open(TECH_LEF).read()
    body = re.search(rf"^Via\s+{name} DEFAULT(.*?)END {name}", text, re.M | re.S).group(1)
    r = re.search(r"LAYER (Via\d|TopVia\d) ;\s*RECT (\S+) (\S+) (\S+) (\S+)", body)
    x0, y0, x1, y1 = map(float, r.groups()[1:])
    return (x1 - x0) * (y1 - y0)


def test_demo_pdarea_against_a_hand_computation(without_tool):
    """Net `a` as routed (the DEF of the run without diode), computed by hand: gate and Cont
    area from our LEF, via cuts from the kit's tech LEF, Metal2 as wire length x 0.2 um;
    then PDarea = 0.02 x Vn_area / gate area and the Metal2 ratio, against the tool's report."""
    rep = report(without_tool)["before"]["a"]
    print(f"tool: net a gate {rep['gate_area']} um2, Vn_area {rep['vn_area']} um2, "
          f"PDarea {rep['pd_area']} um2, worst Ant.b {rep['worst']['Ant.b']}")
    macros = lef_antenna.read(ROOT / "lib/hvx.lef")
    gate = macros["hvx_inv_1"].pins["A"].gate_area
    cont = macros["hvx_inv_1"].pins["A"].cut_area
    d = next((without_tool / "results").rglob("6_final.def"))
    segs, vias = def_net(d, "a")
    vn = cont + sum(lef_via_cut(v) for v in vias)
    pd = 0.02 * vn / gate
    print(f"hand: {len(vias)} vias {vias}, Vn_area {vn:.6f} um2, PDarea {pd:.6f} um2")
    assert rep["gate_area"] == pytest.approx(gate, rel=1e-9)
    assert rep["vn_area"] == pytest.approx(vn, rel=1e-6)
    assert rep["pd_area"] == pytest.approx(pd, rel=1e-6)
    m2_len = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for ly, a, b in segs if ly == "Metal2") / 1000
    m2 = m2_len * 0.2
    print(f"hand: Metal2 {m2_len:.2f} um long, {m2:.3f} um2; tool {rep['layer_area']['Metal2']:.3f} um2")
    # joints and line ends (half a width each) are the only difference from length x width
    assert rep["layer_area"]["Metal2"] == pytest.approx(m2, rel=0.01)
    assert rep["worst"]["Ant.b"][0] > RULES["Ant_b"] and rep["worst"]["Ant.b"][2] in ("Metal2", "Metal3")


def test_stage_rejects_an_unknown_diode_cell(with_tool, tmp_path):
    """The stage itself, run by ORFS on a copy of the routed demo, with a diode cell that does
    not exist: a clear error, and the routed database left as it was."""
    res = next((with_tool / "results").rglob("5_2_route.pre_antenna.odb")).parent
    work = tmp_path / "w"
    dst = work / "results/hvx/antenna_demo/base"
    dst.mkdir(parents=True)
    shutil.copy(res / "5_2_route.pre_antenna.odb", dst / "5_2_route.odb")
    before = (dst / "5_2_route.odb").read_bytes()
    r = subprocess.run(["make", "-f", f"{os.environ.get('FLOW_HOME', '/opt/orfs/flow')}/Makefile",
                        f"DESIGN_CONFIG={ROOT}/flow/designs/antenna_demo/config.mk", f"WORK_HOME={work}",
                        "run", f"RUN_SCRIPT={ROOT}/tools/antenna/antenna_stage.py",
                        "RUN_LOG_NAME_STEM=5_2_antenna"],
                       cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, HVX_ANTENNA_DIODE="hvx_diode_x"))
    assert r.returncode != 0
    assert "diode cell hvx_diode_x is not in the LEF" in r.stdout + r.stderr
    assert (dst / "5_2_route.odb").read_bytes() == before

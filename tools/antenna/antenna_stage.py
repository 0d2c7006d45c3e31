"""Antenna budget stage of the hvx flow, run on the routed database between ORFS's detailed
routing and filling (flow/flow.mk):

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... run RUN_SCRIPT=tools/antenna/antenna_stage.py

ORFS's `run` target exports the design's variables (RESULTS_DIR, REPORTS_DIR, SC_LEF, routing
layers, FASTROUTE_TCL); ours: HVX_ANTENNA_DIODE (the diode cell, default hvx_antn) and
HVX_ANTENNA_INSERT (0: report only). The stage
  1. measures every routed signal net (tools/antenna/budget.py) and writes the report
     antenna_budget.txt (+ .json) with every net's budget and every net over it;
  2. for each net that needs a diode, places as many diode cells as the budget asks next to
     the net's worst gate (nearest free sites), connects them, updates the global route
     incrementally and re-runs the detailed router;
  3. reports the standby leakage of what it inserted (tools/antenna/leakage_cost.py, per
     Liberty corner);
  4. measures again, appends the after-table, fails if any net is still over budget, and
     replaces 5_2_route.odb (the original kept as 5_2_route.pre_antenna.odb)."""
import json
import os
import shutil
import sys
from pathlib import Path

import odb
from openroad import Design, Tech

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget as bud          # noqa: E402
import deck_rules             # noqa: E402
import leakage_cost           # noqa: E402
import lef_antenna            # noqa: E402


class StageError(RuntimeError):
    pass


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        raise StageError(f"environment variable {name} is not set (run through ORFS `make run`)")
    return v


def net_shapes(net):
    """Routed wires and vias (every layer of a via, placed at its origin) and port shapes."""
    rects = []
    wire = net.getWire()
    if wire is not None:
        it, path = odb.dbWirePathItr(), odb.dbWirePath()
        it.begin(wire)
        while it.getNextPath(path):
            s = odb.dbWirePathShape()
            while it.getNextShape(s):
                sh = s.shape
                if sh.isVia():
                    v = sh.getTechVia() or sh.getVia()
                    x, y = s.point.getX(), s.point.getY()
                    for b in v.getBoxes():
                        ln = b.getTechLayer().getName()
                        if ln in bud.LEVEL:
                            rects.append((ln, x + b.xMin(), y + b.yMin(), x + b.xMax(), y + b.yMax()))
                else:
                    ln = s.layer.getName()
                    if ln in bud.LEVEL:
                        rects.append((ln, sh.xMin(), sh.yMin(), sh.xMax(), sh.yMax()))
    for bt in net.getBTerms():
        for bp in bt.getBPins():
            for b in bp.getBoxes():
                ln = b.getTechLayer().getName()
                if ln in bud.LEVEL:
                    rects.append((ln, b.xMin(), b.yMin(), b.xMax(), b.yMax()))
    return rects


def net_model(net, macros, lef_path):
    pins = []
    for it in net.getITerms():
        inst, mt = it.getInst(), it.getMTerm()
        mac = macros.get(inst.getMaster().getName())
        if mac is None:
            raise StageError(f"{lef_path}: cell {inst.getMaster().getName()} ({inst.getName()}) "
                             "is in the design but not in the LEF")
        lp = mac.pins.get(mt.getName())
        if lp is None:
            raise StageError(f"{lef_path}: {mac.name} has no PIN {mt.getName()}")
        rects = [(layer.getName(), r.xMin(), r.yMin(), r.xMax(), r.yMax())
                 for layer, r in it.getGeometries() if layer.getName() in bud.LEVEL]
        pins.append(bud.Pin(f"{inst.getName()}/{mt.getName()}", lp.gate_area, lp.diff_area,
                            lp.cut_area, rects))
    return bud.Net(net.getName(), net_shapes(net), pins)


def signal_nets(block):
    return [n for n in block.getNets()
            if n.getSigType() not in ("POWER", "GROUND") and not n.isSpecial()]


def measure(block, macros, lef_path, rules):
    dbu = block.getDbUnitsPerMicron()
    out = {}
    for n in signal_nets(block):
        m = net_model(n, macros, lef_path)
        if any(p.gate_area > 0 for p in m.pins):
            out[n.getName()] = bud.evaluate(m, rules, dbu)
    return out


def table(title, budgets, rules, diode_area):
    lines = [f"## {title}", "",
             f"{'net':<24}{'gate um2':>10}{'diff um2':>10}{'Vn um2':>10}{'PDarea':>10}"
             f"{'metal ratio':>13}{'(rule)':>8}{'via ratio':>11}{'(rule)':>8}  diodes  status"]
    over = []
    for name in sorted(budgets):
        b = budgets[name]
        # a net is checked under one rule of each pair (with or without a diode), never both
        mr = next((r for r in ("Ant.b", "Ant.e") if r in b.worst), "-")
        vr = next((r for r in ("Ant.d", "Ant.f") if r in b.worst), "-")
        m, v = b.worst.get(mr, (0,)), b.worst.get(vr, (0,))
        n = bud.diodes_needed(b, rules, diode_area)
        status = "OVER " + ",".join(sorted({x[0] for x in b.violations})) if b.violations else "ok"
        if b.violations:
            over.append(name)
        lines.append(f"{name:<24}{b.gate_area:>10.4f}{b.diff_area:>10.4f}{b.vn_area:>10.4f}"
                     f"{b.pd_area:>10.5f}{m[0]:>13.2f}{mr:>8}{v[0]:>11.3f}{vr:>8}  {n:>6}  {status}")
    lines += ["", f"nets over budget: {len(over)}" + (f" ({', '.join(over)})" if over else ""), ""]
    return "\n".join(lines), over


def as_json(budgets, rules, diode_area):
    return {n: {"gate_area": b.gate_area, "diff_area": b.diff_area, "has_diode": b.has_diode,
                "vn_area": b.vn_area, "pd_area": b.pd_area, "layer_area": b.layer_area,
                "worst": {k: list(v) for k, v in b.worst.items()},
                "violations": [list(x) for x in b.violations],
                "diodes_needed": bud.diodes_needed(b, rules, diode_area)}
            for n, b in budgets.items()}


def free_slot(block, master, near):
    """(row, x) of the free run of sites for `master` nearest to point `near` (dbu)."""
    w = master.getWidth()
    best = None
    insts = [i for i in block.getInsts() if i.isPlaced()]
    for row in block.getRows():
        rb = row.getBBox()
        sw = row.getSite().getWidth()
        busy = sorted((i.getBBox().xMin(), i.getBBox().xMax()) for i in insts
                      if i.getBBox().yMin() < rb.yMax() and i.getBBox().yMax() > rb.yMin())
        dy = abs((rb.yMin() + rb.yMax()) // 2 - near[1])
        if best and dy >= best[0]:
            continue
        x = rb.xMin()
        for x0, x1 in busy + [(rb.xMax(), rb.xMax())]:
            # free run [x, x0): the site nearest `near` inside it
            if x0 - x >= w:
                cx = min(max(near[0] - w // 2, x), x0 - w)
                cx = rb.xMin() + ((cx - rb.xMin()) // sw) * sw
                if cx < x:
                    cx += sw
                if cx + w <= x0:
                    d = dy + abs(cx + w // 2 - near[0])
                    if best is None or d < best[0]:
                        best = (d, row, cx)
            x = max(x, x1)
    if best is None:
        raise StageError(f"no free run of {w} dbu for {master.getName()} in any row")
    return best[1], best[2]


def insert_diodes(block, budgets, rules, diode_master, diode_pin, diode_area):
    """Diode cells next to the worst gate of every net that needs them. Returns the names."""
    placed = []
    for name in sorted(budgets):
        b = budgets[name]
        n = bud.diodes_needed(b, rules, diode_area)
        if n == 0:
            continue
        net = block.findNet(name)
        worst = max((v for k, v in b.worst.items() if k in ("Ant.b", "Ant.d")), key=lambda v: v[0] / v[1])
        inst_name, pin_name = worst[3].rsplit("/", 1)
        gate = block.findInst(inst_name).findITerm(pin_name).getBBox()
        near = ((gate.xMin() + gate.xMax()) // 2, (gate.yMin() + gate.yMax()) // 2)
        for k in range(n):
            row, x = free_slot(block, diode_master, near)
            iname = f"ANTENNA_{name}_{k}".replace("[", "_").replace("]", "_")
            inst = odb.dbInst_create(block, diode_master, iname)
            inst.setOrient(row.getOrient())
            inst.setLocation(x, row.getBBox().yMin())
            inst.setPlacementStatus("FIRM")
            inst.findITerm(diode_pin).connect(net)
            placed.append((iname, name, x, row.getBBox().yMin()))
    return placed


def detailed_route_args():
    """The detailed router's arguments as ORFS's detail_route.tcl builds them."""
    a = []
    for var, flag in (("dbProcessNode", "-db_process_node"), ("OR_SEED", "-or_seed"),
                      ("OR_K", "-or_k"), ("VIA_IN_PIN_MIN_LAYER", "-via_in_pin_bottom_layer"),
                      ("VIA_IN_PIN_MAX_LAYER", "-via_in_pin_top_layer"),
                      ("DISABLE_VIA_GEN", "-disable_via_gen"),
                      ("REPAIR_PDN_VIA_LAYER", "-repair_pdn_vias"),
                      ("DETAILED_ROUTE_END_ITERATION", "-droute_end_iter")):
        if os.environ.get(var):
            a += [flag, os.environ[var]]
    return " ".join(a + ["-verbose", "1"])


def main():
    results, reports = Path(env("RESULTS_DIR")), Path(env("REPORTS_DIR"))
    lef_path = env("SC_LEF")
    diode_name = os.environ.get("HVX_ANTENNA_DIODE", "hvx_antn")
    insert = os.environ.get("HVX_ANTENNA_INSERT", "1") != "0"
    rules = deck_rules.load()
    macros = lef_antenna.read(lef_path)
    _, dpin, diode_area = lef_antenna.diode_cell(macros, lef_path, diode_name)

    odb_in = results / "5_2_route.odb"
    tech = Tech()
    design = Design(tech)
    design.readDb(str(odb_in))
    block = design.getBlock()
    lef_antenna.check_signal_pins(macros, lef_path, {i.getMaster().getName() for i in block.getInsts()})

    before = measure(block, macros, lef_path, rules)
    text, over = table("Before: routed nets as ORFS left them", before, rules, diode_area)
    head = [f"# Antenna budget (tools/antenna/antenna_stage.py) of {odb_in}",
            f"# rules from {deck_rules.DECK_JSON}: " + ", ".join(f"{k}={v:g}" for k, v in rules.items()),
            f"# diode cell {diode_name} pin {dpin.name}: {diode_area:g} um2 (ANTENNADIFFAREA in {lef_path})",
            "# ratio columns: worst cumulative ratio of any gate on the net, metal and via; "
            "PDarea = 0.02 x Vn_area / gate area (um2)", ""]
    report = head + [text]
    data = {"rules": rules, "diode": diode_name, "diode_area": diode_area,
            "before": as_json(before, rules, diode_area)}
    placed = []
    if insert and over:
        fixable = [n for n in over if bud.diodes_needed(before[n], rules, diode_area)]
        if fixable:
            design.evalTclString(f"source {env('FASTROUTE_TCL')}")
            design.evalTclString("global_route -start_incremental")
            placed = insert_diodes(block, before, rules, tech.getDB().findMaster(diode_name),
                                   dpin.name, diode_area)
            design.evalTclString("global_connect")
            design.evalTclString("global_route -end_incremental")
            design.evalTclString(f"detailed_route -output_drc {reports / '5_antenna_drc.rpt'} "
                                 f"{detailed_route_args()}")
    report += ["## Inserted", ""] + [f"{i} on {n} at ({x / block.getDbUnitsPerMicron():g}, "
                                     f"{y / block.getDbUnitsPerMicron():g}) um" for i, n, x, y in placed]
    report.append(f"{len(placed)} {diode_name} inserted" + ("" if insert else " (insertion off)"))
    report.append("")
    data["leakage_cost"] = leakage_cost.cost(diode_name, len(placed))
    report += leakage_cost.lines(diode_name, data["leakage_cost"])
    after = measure(block, macros, lef_path, rules)
    text, still = table("After", after, rules, diode_area)
    report.append(text)
    data["inserted"] = [{"inst": i, "net": n, "x": x, "y": y} for i, n, x, y in placed]
    data["after"] = as_json(after, rules, diode_area)
    data["over_before"], data["over_after"] = over, still
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "antenna_budget.txt").write_text("\n".join(report))
    (reports / "antenna_budget.json").write_text(json.dumps(data, indent=1, sort_keys=True))
    print("\n".join(report))
    if placed:
        shutil.copy(odb_in, results / "5_2_route.pre_antenna.odb")
        design.writeDb(str(odb_in))
    if insert and still:
        raise StageError(f"nets still over the antenna budget after insertion: {still}")


if __name__ == "__main__":
    try:
        main()
    except (StageError, lef_antenna.LefError, deck_rules.RuleError, leakage_cost.LeakageError) as e:
        print(f"antenna_stage: ERROR: {e}", file=sys.stderr)
        sys.exit(1)

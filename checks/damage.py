"""Make a damaged copy of a cell's GDS, for the planted-fault tests (KLayout's Python).

  python checks/damage.py KIND IN.gds OUT.gds [ARGS] [--cell NAME]

With --cell, the damage is done to that cell of a library GDS (other cells stay as they are).

KIND:
  drop_gate_contact      remove the gate contact (Cont on GatPoly) nearest the cell's left edge
  cut_inner_node         remove every diffusion contact of the internal nets that drive a gate
                         contact (the node between two stages), so the node is cut
  drop_tie_contact       remove the contacts of the tie with the fewest (its only contact)
  swap_pins A B          exchange the Metal1 labels of pins A and B
  cut_space RULE_UM      bring the two closest separate Metal1 shapes to RULE_UM - 5 nm apart
  drop_only_contact      remove the contact of a node that has only one: a source/drain region,
                         else a gate, else a tie
Prints what it removed; exits 3 (NOT_APPLICABLE) when there was nothing to damage in that cell.
Any other non-zero exit is a crash of the damage itself, which fails a damage table.
"""
import sys

import klayout.db as db

from ties import L  # the kit's layer table

NOT_APPLICABLE = 3


def layer(ly, name):
    return ly.layer(*L[name])


def shapes_on(top, ly, name):
    return [s for s in top.shapes(layer(ly, name)).each()]


def gate_contacts(top, ly):
    poly = db.Region(top.shapes(layer(ly, "GatPoly.drawing"))).merged()
    act = db.Region(top.shapes(layer(ly, "Activ.drawing")))
    return [s for s in shapes_on(top, ly, "Cont.drawing")
            if not poly.interacting(db.Region(s.polygon)).is_empty() and act.interacting(db.Region(s.polygon)).is_empty()]


def drop_gate_contact(top, ly, args):
    cs = sorted(gate_contacts(top, ly), key=lambda s: s.bbox().left)
    if not cs:
        return []
    where = cs[0].bbox()
    top.shapes(layer(ly, "Cont.drawing")).erase(cs[0])
    return [where]


def nets(top, ly):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    act = l2n.make_layer(layer(ly, "Activ.drawing"), "a") - l2n.make_layer(layer(ly, "GatPoly.drawing"), "p0")
    l2n.register(act, "sd")
    poly = l2n.make_layer(layer(ly, "GatPoly.drawing"), "poly")
    cont = l2n.make_layer(layer(ly, "Cont.drawing"), "cont")
    m1 = l2n.make_layer(layer(ly, "Metal1.drawing"), "m1")
    txt = l2n.make_text_layer(layer(ly, "Metal1.text"), "t")
    for x in (act, poly, cont, m1):
        l2n.connect(x)
    for a, b in ((act, cont), (poly, cont), (cont, m1), (m1, txt)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    return l2n, act


def cut_inner_node(top, ly, args):
    l2n, act = nets(top, ly)
    gcs = gate_contacts(top, ly)
    removed = []
    inner = set()
    for g in gcs:
        n = l2n.probe_net(l2n.layer_by_name("cont"), g.bbox().center())
        if n and n.name in (None, "") and n.expanded_name().startswith("$"):
            inner.add(n.cluster_id)
    conts = [s for s in shapes_on(top, ly, "Cont.drawing") if s not in gcs]
    for s in conts:
        n = l2n.probe_net(l2n.layer_by_name("cont"), s.bbox().center())
        if n and n.cluster_id in inner and not db.Region(top.shapes(layer(ly, "Activ.drawing"))).interacting(
                db.Region(s.polygon)).is_empty():
            removed.append(s.bbox())
            top.shapes(layer(ly, "Cont.drawing")).erase(s)
    return removed


def drop_tie_contact(top, ly, args):
    box = top.dbbox_per_layer(layer(ly, "prBoundary.drawing"))
    ys = {"VSS": round(box.bottom / ly.dbu), "VDD": round(box.top / ly.dbu)}
    conts = shapes_on(top, ly, "Cont.drawing")
    groups = {k: [s for s in conts if s.bbox().bottom < y < s.bbox().top] for k, y in ys.items()}
    name, victims = min(((k, v) for k, v in groups.items() if v), key=lambda kv: len(kv[1]))
    for s in victims:
        top.shapes(layer(ly, "Cont.drawing")).erase(s)
    return [f"{name} tie: {len(victims)} contact(s)"]


def swap_pins(top, ly, args):
    a, b = args
    done = []
    for s in shapes_on(top, ly, "Metal1.text"):
        t = s.text
        if t.string in (a, b):
            t.string = b if t.string == a else a
            s.text = t
            done.append(t.string)
    return done if len(done) == 2 else []


def cut_space(top, ly, args):
    rule = round(float(args[0]) / ly.dbu)
    target = rule - round(0.005 / ly.dbu)
    m1 = layer(ly, "Metal1.drawing")
    metal = db.Region(top.shapes(m1)).merged()
    pairs = sorted(metal.space_check(round(10 / ly.dbu)).each(), key=lambda ep: ep.distance())
    if not pairs:
        return []
    ep = pairs[0]
    e1, e2 = ep.first, ep.second
    # Grow the first shape toward the second over their common projection.
    if e1.dx() == 0:  # vertical edges: grow in x
        lo, hi = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y)), min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
        grow = abs(e2.p1.x - e1.p1.x) - target
        x = e1.p1.x
        box = db.Box(x, lo, x + grow, hi) if e2.p1.x > x else db.Box(x - grow, lo, x, hi)
    else:
        lo, hi = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x)), min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
        grow = abs(e2.p1.y - e1.p1.y) - target
        y = e1.p1.y
        box = db.Box(lo, y, hi, y + grow) if e2.p1.y > y else db.Box(lo, y - grow, hi, y)
    if grow <= 0 or hi <= lo:
        return []
    top.shapes(m1).insert(box)
    return [f"Metal1 {ep.distance() * ly.dbu:.3f} -> {target * ly.dbu:.3f} um at {box}"]


def drop_only_contact(top, ly, args):
    cl = layer(ly, "Cont.drawing")
    conts = [(s, db.Region(s.polygon)) for s in shapes_on(top, ly, "Cont.drawing")]
    act = db.Region(top.shapes(layer(ly, "Activ.drawing")))
    poly = db.Region(top.shapes(layer(ly, "GatPoly.drawing"))).merged()
    sd = (act - poly).merged()
    box = top.dbbox_per_layer(layer(ly, "prBoundary.drawing"))
    rail_y = (round(box.bottom / ly.dbu), round(box.top / ly.dbu))
    candidates = {"sd": [], "gate": [], "tie": []}
    for region_set, kind in ((sd, "sd"), (poly, "gate")):
        for p in region_set.each():
            inside = [s for s, r in conts if not db.Region(p).interacting(r).is_empty()
                      and (kind != "gate" or act.interacting(r).is_empty())]
            if len(inside) != 1:
                continue
            b = p.bbox()
            tie = kind == "sd" and any(b.bottom < y < b.top for y in rail_y)
            candidates["tie" if tie else kind].append(inside[0])
    for kind in ("sd", "gate", "tie"):
        if candidates[kind]:
            victim = sorted(candidates[kind], key=lambda s: (s.bbox().left, s.bbox().bottom))[0]
            where = victim.bbox()
            top.shapes(cl).erase(victim)
            return [f"{kind} contact at {where}"]
    return []


def main():
    kind, src, dst, args = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    cell = None
    if "--cell" in args:
        i = args.index("--cell")
        cell, args = args[i + 1], args[:i] + args[i + 2:]
    ly = db.Layout()
    ly.read(src)
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        sys.exit(f"damage.py: no cell {cell} in {src}")
    removed = {"drop_gate_contact": drop_gate_contact, "cut_inner_node": cut_inner_node,
               "drop_tie_contact": drop_tie_contact, "swap_pins": swap_pins, "cut_space": cut_space,
               "drop_only_contact": drop_only_contact}[kind](top, ly, args)
    if not removed:
        print(f"damage.py: nothing to damage ({kind}) in {cell or src}", file=sys.stderr)
        sys.exit(NOT_APPLICABLE)
    ly.write(dst)
    print(f"{kind}: {removed}")


if __name__ == "__main__":
    main()

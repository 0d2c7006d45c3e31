"""Make a damaged copy of a cell's GDS, for the planted-fault tests (KLayout's Python).

  python checks/damage.py KIND IN.gds OUT.gds [ARGS]

KIND:
  drop_gate_contact      remove the gate contact (Cont on GatPoly) nearest the cell's left edge
  cut_inner_node         remove every diffusion contact of the internal nets that drive a gate
                         contact (the node between two stages), so the node is cut
  drop_tie_contact       remove the contacts of the tie with the fewest (its only contact)
  swap_pins A B          exchange the Metal1 labels of pins A and B
Prints what it removed; exits 1 when there was nothing to damage.
"""
import sys

import klayout.db as db

from ties import L  # the kit's layer table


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


def main():
    kind, src, dst, args = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    removed = {"drop_gate_contact": drop_gate_contact, "cut_inner_node": cut_inner_node,
               "drop_tie_contact": drop_tie_contact, "swap_pins": swap_pins}[kind](top, ly, args)
    if not removed:
        sys.exit(f"damage.py: nothing to damage ({kind}) in {src}")
    ly.write(dst)
    print(f"{kind}: {removed}")


if __name__ == "__main__":
    main()

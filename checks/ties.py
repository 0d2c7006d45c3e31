"""Extraction-based tie check: every tie Activ under a rail must reach that rail's net.

  python checks/ties.py OUT.json A.gds [B.gds ...]   (KLayout's Python; top cell of each file)

Connectivity Activ (less GatPoly) - Cont - Metal1 with the Metal1 labels is extracted with KLayout's
LayoutToNetlist (layer numbers from the kit's layer table). A substrate tie is P+ Activ (pSD)
outside NWell crossing the VSS rail axis; a well tie is N+ Activ inside NWell crossing the VDD
rail axis. Writes {gds: {"ties": n, "bad": [...]}}.
"""
import json
import sys
import xml.etree.ElementTree as ET
import os
from pathlib import Path

import klayout.db as db

LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def layer_table():
    out = {}
    for props in ET.parse(LYP).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if name and src and "/" in src:
            ln, dt = src.split("@")[0].split("/")
            out[name] = (int(ln), int(dt))
    return out


L = layer_table()


def check(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    idx = {k: ly.layer(*L[k]) for k in ("Activ.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.text",
                                         "pSD.drawing", "NWell.drawing", "prBoundary.drawing", "GatPoly.drawing")}
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    # Source/drain and ties conduct; the channel under GatPoly does not.
    act = l2n.make_layer(idx["Activ.drawing"], "activ_all") - l2n.make_layer(idx["GatPoly.drawing"], "poly")
    l2n.register(act, "activ")
    cont = l2n.make_layer(idx["Cont.drawing"], "cont")
    m1 = l2n.make_layer(idx["Metal1.drawing"], "m1")
    txt = l2n.make_text_layer(idx["Metal1.text"], "m1t")
    for lay in (act, cont, m1):
        l2n.connect(lay)
    l2n.connect(act, cont)
    l2n.connect(cont, m1)
    l2n.connect(m1, txt)
    l2n.extract_netlist()
    it = lambda k: db.Region(top.begin_shapes_rec(idx[k]))
    activ, psd, nwell = it("Activ.drawing"), it("pSD.drawing"), it("NWell.drawing")
    box = top.dbbox_per_layer(idx["prBoundary.drawing"])
    dbu = ly.dbu
    rails = {"VSS": round(box.bottom / dbu), "VDD": round(box.top / dbu)}
    ties, bad = 0, []
    for net, tie in (("VSS", (activ & psd) - nwell), ("VDD", (activ & nwell) - psd)):
        y = rails[net]
        axis = db.Region(db.Box(round(box.left / dbu) - 10 ** 6, y - 1, round(box.right / dbu) + 10 ** 6, y + 1))
        for poly in tie.merged().interacting(axis).each():
            ties += 1
            b = poly.bbox()
            probe = db.Point(b.center().x, y)
            n = l2n.probe_net(act, probe)
            got = n.expanded_name() if n else "(none)"
            if got != net:
                bad.append(f"{net} tie at x={b.left * dbu:.3f}..{b.right * dbu:.3f} reaches '{got}'")
    return {"ties": ties, "bad": bad}


def main():
    out, files = Path(sys.argv[1]), sys.argv[2:]
    res = {f: check(f) for f in files}
    for f, r in res.items():
        print(f"{Path(f).name}: {r['ties']} ties, {len(r['bad'])} bad {r['bad'] if r['bad'] else ''}")
    out.write_text(json.dumps(res, indent=1))


if __name__ == "__main__":
    main()

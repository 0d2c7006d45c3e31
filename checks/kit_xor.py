"""No hvx cell equals a kit cell: KLayout XOR of Activ, GatPoly and Metal1 between every hvx cell
and every cell of the kit's sg13g2_stdcell GDS, origins aligned (both at their prBoundary's
lower-left corner). A pair is 'equal' when all three XORs are empty.

  python checks/kit_xor.py HVX.gds KIT.gds      (KLayout's Python; exit 1 if any pair is equal)
"""
import sys

import klayout.db as db

from ties import L

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")


def regions(path):
    ly = db.Layout()
    ly.read(path)
    out = {}
    bnd = ly.layer(*L["prBoundary.drawing"])
    for c in ly.each_cell():
        box = c.bbox_per_layer(bnd)
        if box.empty():
            box = c.bbox()
        move = db.Trans(-box.left, -box.bottom)  # align origins
        scale = ly.dbu / 0.001  # compare in nm
        out[c.name] = tuple(db.Region(c.begin_shapes_rec(ly.layer(*L[k]))).transformed(move).transformed(
            db.ICplxTrans(scale)).merged() for k in LAYERS)
    return out


def main():
    ours, kit = regions(sys.argv[1]), regions(sys.argv[2])
    equal = []
    for a, ra in sorted(ours.items()):
        for b, rb in kit.items():
            if all((x ^ y).is_empty() for x, y in zip(ra, rb)):
                equal.append((a, b))
    for a, b in equal:
        print(f"{a} equals kit cell {b}")
    print(f"{len(ours)} hvx cells x {len(kit)} kit cells compared, {len(equal)} equal")
    sys.exit(1 if equal or not ours or not kit else 0)


if __name__ == "__main__":
    main()

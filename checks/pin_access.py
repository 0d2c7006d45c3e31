"""Pin access (issue #12): for every signal pin of a LEF, the on-grid points where a Via1 with its
Metal1 enclosure lies inside the pin's Metal1. A point is (x on a vertical-layer track of
Metal2, y on a horizontal track of Metal1); the enclosure is the Via1 (V1.a) grown by V1.c on
two opposite sides and by the endcap V1.c1 on the other two, either way round. Rule values come
from the kit's deck json, the tracks from the platform's make_tracks.tcl or a tech LEF.

  python checks/pin_access.py LEF (--tracks make_tracks.tcl | --tech-lef sg13g2_tech.lef) [--min N]

prints one line per signal pin (points found) and exits 1 if a pin has fewer than --min."""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

GRID = 0.005


def deck_rules():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    text = path.read_text()
    out = {}
    for key in ("V1_a", "V1_c", "V1_c1"):
        m = re.search(rf'"{key}"\s*:\s*([0-9.]+)', text)
        if not m:
            raise SystemExit(f"{path}: no {key}")
        out[key.replace("_", ".", 1)] = float(m.group(1))
    return out


def tracks_from_tcl(path):
    """{layer: (x_offset, x_pitch, y_offset, y_pitch)} from make_tracks lines."""
    t = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*make_tracks\s+(\S+)\s+(.*)", line)
        if m:
            args = dict(re.findall(r"-(\w+)\s+([-0-9.]+)", m.group(2)))
            t[m.group(1)] = tuple(float(args[k]) for k in ("x_offset", "x_pitch", "y_offset", "y_pitch"))
    return t


def tracks_from_tech_lef(path):
    """The same from a tech LEF's PITCH / OFFSET (one value: along the layer's direction)."""
    t, layer, d = {}, None, {}
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if len(w) == 2 and w[0] == "LAYER":
            layer, d = w[1], {}
        elif layer and w and w[0] in ("PITCH", "OFFSET", "DIRECTION"):
            d[w[0]] = w[1]
            if "PITCH" in d and "DIRECTION" in d:
                p, o = float(d["PITCH"]), float(d.get("OFFSET", 0))
                t[layer] = (o, p, o, p)
    return t


def grid_for(tracks):
    """x track positions come from Metal2 (vertical), y from Metal1 (horizontal)."""
    m2, m1 = tracks["Metal2"], tracks["Metal1"]
    return (m2[0], m2[1]), (m1[2], m1[3])


def read_lef(path):
    """{cell: {pin: [rects]}} of the signal pins' Metal1 shapes."""
    cells, cell, pin, use, layer = {}, None, None, None, None
    for line in Path(path).read_text().splitlines():
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            cell = w[1]
            cells[cell] = {}
        elif w[0] == "PIN" and cell:
            pin, use, layer = w[1], "SIGNAL", None
            cells[cell][pin] = []
        elif w[0] == "USE" and pin:
            use = w[1]
            if use != "SIGNAL":
                del cells[cell][pin]
                pin = None
        elif w[0] == "LAYER" and pin:
            layer = w[1]
        elif w[0] == "RECT" and pin and layer == "Metal1":
            cells[cell][pin].append(tuple(float(v) for v in w[1:5]))
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
    return cells


def n(v):
    return round(v / GRID)  # to the 5 nm grid, as integers


def covered(box, rects):
    """True if the union of rects covers the box (integers), by coordinate compression."""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1} | {c for r in rects for c in (r[0], r[2]) if x0 < c < x1})
    ys = sorted({y0, y1} | {c for r in rects for c in (r[1], r[3]) if y0 < c < y1})
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            cx, cy = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
            if not any(r[0] <= cx <= r[2] and r[1] <= cy <= r[3] for r in rects):
                return False
    return True


def access_points(rects, xgrid, ygrid, rules):
    """Sorted on-grid (x, y) points (um) where a Via1 enclosure fits inside the rects."""
    r = [tuple(n(v) for v in rc) for rc in rects]
    half_a = n(rules["V1.a"]) / 2
    side, cap = half_a + n(rules["V1.c"]), half_a + n(rules["V1.c1"])
    boxes = [(cap, side), (side, cap)]  # half widths (x, y): endcaps left/right or top/bottom
    pts = []
    if not r:
        return pts
    lo_x, hi_x = min(q[0] for q in r), max(q[2] for q in r)
    lo_y, hi_y = min(q[1] for q in r), max(q[3] for q in r)
    (xo, xp), (yo, yp) = xgrid, ygrid
    for i in range(math.floor((lo_x * GRID - xo) / xp), math.ceil((hi_x * GRID - xo) / xp) + 1):
        x = n(xo + i * xp)
        for j in range(math.floor((lo_y * GRID - yo) / yp), math.ceil((hi_y * GRID - yo) / yp) + 1):
            y = n(yo + j * yp)
            if any(covered((x - hx, y - hy, x + hx, y + hy), r) for hx, hy in boxes):
                pts.append((round(x * GRID, 3), round(y * GRID, 3)))
    return pts


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lef")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--tracks")
    g.add_argument("--tech-lef")
    ap.add_argument("--min", type=int, default=2)
    ap.add_argument("--json", help="write {cell: {pin: [[x, y], ...]}} here")
    a = ap.parse_args()
    tracks = tracks_from_tcl(a.tracks) if a.tracks else tracks_from_tech_lef(a.tech_lef)
    xgrid, ygrid = grid_for(tracks)
    rules = deck_rules()
    result, short = {}, 0
    for cell, pins in sorted(read_lef(a.lef).items()):
        for pin, rects in sorted(pins.items()):
            pts = access_points(rects, xgrid, ygrid, rules)
            result.setdefault(cell, {})[pin] = pts
            short += len(pts) < a.min
            print(f"{cell:<24}{pin:<8}{len(pts):>4} point(s)" + ("" if len(pts) >= a.min else f"   < {a.min}"))
    total = sum(len(p) for p in result.values())
    print(f"{total - short} of {total} signal pins have >= {a.min} access points")
    if a.json:
        Path(a.json).write_text(json.dumps(result, indent=1))
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())

"""Test layouts for the kit's DRC, built from the generated cells (KLayout Python).

  python checks/layouts.py build/gds/hvx.gds build/row.json OUTDIR

writes OUTDIR/<cell>.gds (a tap cell alone, or a tapless cell between two taps) and
OUTDIR/hvx_array.gds: several rows, every other row flipped, every cell, taps at the
row template's maximum latch-up pitch.
"""
import json
import sys
from pathlib import Path

import klayout.db as db


def load(gds):
    lib = db.Layout()
    lib.read(str(gds))
    return lib


def new_layout(lib):
    ly = db.Layout()
    ly.dbu = lib.dbu
    return ly


PLACED = []  # (top, cell, x_um, y_um, flipped): written beside the array for the tests


def place(top, master_idx, x_um, y_um, flip, dbu):
    # flip: mirrored about the x axis and shifted up by one row height (rows share rails)
    t = db.Trans(db.Trans.M0 if flip else db.Trans.R0, round(x_um / dbu), round(y_um / dbu))
    top.insert(db.CellInstArray(master_idx, t))
    PLACED.append((top.name, top.layout().cell(master_idx).name, round(x_um, 3), round(y_um, 3), flip))


def copy_masters(ly, lib, names):
    out = {}
    for n in names:
        src = lib.cell(n)
        if src is None:
            raise SystemExit(f"layouts.py: cell {n} not in the library GDS")
        c = ly.create_cell(n)
        c.copy_tree(src)
        out[n] = c.cell_index()
    return out


def single_cases(lib, row, outdir):
    tap = row["tap_cell"]
    tap_w = row["cells"][tap]["width_um"]
    for name, c in row["cells"].items():
        ly = new_layout(lib)
        top = ly.create_cell(name + "_case")
        if c["kind"] == "tap":
            m = copy_masters(ly, lib, [name])
            place(top, m[name], 0, 0, False, ly.dbu)
        else:  # a tapless cell between two taps
            m = copy_masters(ly, lib, [tap, name])
            place(top, m[tap], 0, 0, False, ly.dbu)
            place(top, m[name], tap_w, 0, False, ly.dbu)
            place(top, m[tap], tap_w + c["width_um"], 0, False, ly.dbu)
        ly.write(str(outdir / f"{name}.gds"))


def array_case(lib, row, outdir, max_rows=64):
    """Rows of tap-to-tap segments, each segment exactly one latch-up pitch long; cells taken
    round-robin (a different neighbour each time) until every cell has sat in a flipped and in
    an unflipped row and next to a tap on either side."""
    tap = row["tap_cell"]
    cells = row["cells"]
    site, h = row["site_um"], row["height_um"]
    pitch = row["tap_pitch_sites"]
    room = pitch - cells[tap]["sites"]
    others = [n for n in sorted(cells) if n != tap and n != "hvx_fill_1"]
    if any(cells[n]["sites"] > room for n in others):
        raise SystemExit("layouts.py: a cell is wider than one tap pitch")
    ly = new_layout(lib)
    m = copy_masters(ly, lib, sorted(cells))
    top = ly.create_cell("hvx_array")
    seen = set()
    queue, r = list(others), 0
    while r < max_rows and (r < 4 or len(seen) < 2 * len(others) or r % 2):
        flip = r % 2 == 1
        y = (r + 1) * h if flip else r * h
        x = 0
        for _ in range(2):  # two segments a row
            place(top, m[tap], x * site, y, flip, ly.dbu)
            x += cells[tap]["sites"]
            used = 0
            while queue and used + cells[queue[0]]["sites"] <= room:
                n = queue.pop(0)
                place(top, m[n], x * site, y, flip, ly.dbu)
                seen.add((n, flip))
                x += cells[n]["sites"]
                used += cells[n]["sites"]
                if not queue:
                    queue = others[(r + 1) % len(others):] + others[:(r + 1) % len(others)]
            while used < room:  # fill_1 up to the next tap, one pitch on
                place(top, m["hvx_fill_1"], x * site, y, flip, ly.dbu)
                seen.add(("hvx_fill_1", flip))
                x += 1
                used += 1
        place(top, m[tap], x * site, y, flip, ly.dbu)
        r += 1
    ly.write(str(outdir / "hvx_array.gds"))
    placed = [p[1:] for p in PLACED if p[0] == "hvx_array"]
    (outdir / "hvx_array.json").write_text(json.dumps(placed))


def main():
    gds, row_json, outdir = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    outdir.mkdir(parents=True, exist_ok=True)
    lib = load(gds)
    row = json.loads(row_json.read_text())
    single_cases(lib, row, outdir)
    array_case(lib, row, outdir)


if __name__ == "__main__":
    main()

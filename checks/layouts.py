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


def array_case(lib, row, outdir, rows=6):
    tap = row["tap_cell"]
    cells = row["cells"]
    site, h = row["site_um"], row["height_um"]
    pitch = row["tap_pitch_sites"]
    others = [n for n in sorted(cells) if n != tap]
    ly = new_layout(lib)
    m = copy_masters(ly, lib, sorted(cells))
    top = ly.create_cell("hvx_array")
    for r in range(rows):
        flip = r % 2 == 1
        y = (r + 1) * h if flip else r * h
        # each row: tap, every other cell (order rotated per row so that each pair abuts
        # differently), fill_1 up to the latch-up pitch, tap, and the same once more.
        order = others[r % len(others):] + others[:r % len(others)]
        x_sites = 0
        for span in range(2):
            place(top, m[tap], x_sites * site, y, flip, ly.dbu)
            start = x_sites
            x_sites += cells[tap]["sites"]
            for n in order:
                place(top, m[n], x_sites * site, y, flip, ly.dbu)
                x_sites += cells[n]["sites"]
            if x_sites - start > pitch:
                raise SystemExit("layouts.py: the cells do not fit in one tap pitch")
            while x_sites - start < pitch:  # next tap origin exactly one pitch on
                place(top, m["hvx_fill_1"], x_sites * site, y, flip, ly.dbu)
                x_sites += 1
        place(top, m[tap], x_sites * site, y, flip, ly.dbu)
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

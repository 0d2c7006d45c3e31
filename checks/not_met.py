"""The list of figures not yet met (docs/not_met.tsv): read, check its form, print it.

  python checks/not_met.py [--release] [FILE]

Prints every row (what, target, measured, command). A malformed row is an error naming the
file and line. With --release, exits 1 while the list holds a row: no release is cut then.
Tests read a row with `row(id)` to assert that the measured figure still matches it.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "docs/not_met.tsv"
FIELDS = ("id", "what", "target", "measured", "command")


class NotMetError(ValueError):
    pass


def load(path=LIST):
    """[{field: value}] in file order; '#' lines and blank lines are comments."""
    path = Path(path)
    rows, ids = [], set()
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != len(FIELDS) or any(not x.strip() for x in f):
            raise NotMetError(f"{path}:{n}: want {len(FIELDS)} non-empty TAB-separated fields "
                              f"({', '.join(FIELDS)}), found {len(f)}")
        row = dict(zip(FIELDS, (x.strip() for x in f)))
        if row["id"] in ids:
            raise NotMetError(f"{path}:{n}: id {row['id']} appears twice")
        ids.add(row["id"])
        rows.append(row)
    return rows


def row(figure_id, path=LIST):
    """The row of one figure, or None when it is not in the list (the figure is met)."""
    return next((r for r in load(path) if r["id"] == figure_id), None)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file", nargs="?", default=str(LIST))
    ap.add_argument("--release", action="store_true")
    a = ap.parse_args(argv)
    try:
        rows = load(a.file)
    except NotMetError as e:
        print(f"not_met.py: {e}", file=sys.stderr)
        return 1
    rel = Path(a.file).resolve()
    rel = rel.relative_to(ROOT) if rel.is_relative_to(ROOT) else rel
    print(f"\nFigures not yet met ({rel}): {len(rows)}")
    for r in rows:
        print(f"- {r['id']}: {r['what']}\n    target {r['target']}, measured {r['measured']}\n"
              f"    measured by: {r['command']}")
    if a.release and rows:
        print(f"not_met.py: no release while {rel} holds {len(rows)} row(s)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

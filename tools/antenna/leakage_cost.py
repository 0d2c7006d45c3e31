"""Standby leakage of the diode cells the antenna stage inserts, from the library's own
Liberty files (lib/hvx_<corner>.lib: the junction-model figures, per DIODE state).

A diode on a net leaks by the state of that net: its `leakage_power` when DIODE is high or low;
the report gives both per corner, and the inserted count times the worse of the two."""
import re
from pathlib import Path

LIB_DIR = Path(__file__).resolve().parents[2] / "lib"


class LeakageError(RuntimeError):
    pass


def cell_leakage(lib_path, cell):
    """{"corner", "vdd", "temp", "states": {when: pW}, "cell_pW"} of `cell` in one Liberty file."""
    text = Path(lib_path).read_text()
    at = text.find(f"  cell ({cell})")
    if at < 0:
        raise LeakageError(f"{lib_path}: no cell {cell}")
    end = text.find("\n  cell (", at + 1)
    body = text[at:end if end > 0 else len(text)]
    states = {w: float(v) for v, w in re.findall(
        r"leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : \"([^\"]*)\";", body)}
    m = re.search(r"cell_leakage_power : ([-\d.eE+]+);", body)
    op = re.search(r"nom_voltage : ([\d.]+);.*?", text)
    t = re.search(r"nom_temperature : (-?[\d.]+);", text)
    if not (states and m and op and t):
        raise LeakageError(f"{lib_path}: {cell} has no per-state leakage or no nominal conditions")
    return {"lib": Path(lib_path).name, "vdd": float(op.group(1)), "temp": float(t.group(1)),
            "states": states, "cell_pW": float(m.group(1))}


def cost(cell, count, lib_dir=LIB_DIR):
    """Per Liberty corner: the diode's figures and count x the worse state (pW)."""
    libs = sorted(Path(lib_dir).glob("hvx_*.lib"))
    if not libs:
        raise LeakageError(f"no hvx_*.lib in {lib_dir}")
    out = {}
    for lib in libs:
        c = cell_leakage(lib, cell)
        c["count"] = count
        c["total_worst_pW"] = count * max(c["states"].values())
        out[lib.stem] = c
    return out


def lines(cell, data):
    s = [f"## Standby leakage of the inserted {cell} (junction-model figures from lib/)", "",
         "| Liberty | V | C | per cell, each DIODE state (pW) | inserted | total, worse state (pW) |",
         "|---|---|---|---|---|---|"]
    for name, c in data.items():
        st = ", ".join(f"{w}: {v:.3g}" for w, v in sorted(c["states"].items()))
        s.append(f"| {c['lib']} | {c['vdd']:g} | {c['temp']:g} | {st} | {c['count']} | "
                 f"{c['total_worst_pW']:.3g} |")
    return s + [""]

"""Characterisation checks: OpenSTA reads every Liberty cleanly, the Liberty is complete, one arc
per logic cell agrees with a freshly written bench, and lib/ equals a regeneration."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterize.cells import load_cells, when  # noqa: E402
from characterize.corners import CORNERS  # noqa: E402
from characterize.runner import write_spiceinit  # noqa: E402

LIBS = [ROOT / "lib" / c.lib_file for c in CORNERS.values()]
ROW = json.loads((ROOT / "build/row.json").read_text())
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


# --- a small Liberty reader (groups, simple and complex attributes), independent of the writer.
def parse_liberty(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def group():
        nonlocal pos
        g = {"attrs": {}, "groups": []}
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                g["attrs"][name] = toks[pos + 1].strip('"')
                pos += 3                      # value ;
            elif toks[pos] == "(":
                args = []
                pos += 1
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    sub = group()
                    sub.update(kind=name, args=args)
                    g["groups"].append(sub)
                    pos += 1                  # }
                else:
                    g["attrs"].setdefault(name, []).append(args)
                    pos += 1                  # ;
        return g
    top = group()
    return top["groups"][0]


def sub(g, kind, arg=None):
    return [x for x in g["groups"] if x["kind"] == kind and (arg is None or x["args"][:1] == [arg])]


@pytest.fixture(scope="module")
def libs():
    for p in LIBS:
        assert p.exists(), f"{p} missing: run python characterize/char.py --out lib"
    return {p: parse_liberty(p.read_text()) for p in LIBS}


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_opensta_reads_clean(lib, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\n"
                   + "".join(f"report_lib_cell {lib.stem}/{c}\n" for c in sorted(ROW["cells"]))
                   + "exit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    assert r.returncode == 0 and not bad, out[-3000:]


def test_complete(libs):
    cells = {c.name: c for c in load_cells()}
    assert set(cells) == set(ROW["cells"])
    for path, lib in libs.items():
        where = path.name
        have = {g["args"][0]: g for g in sub(lib, "cell")}
        assert set(have) == set(cells), f"{where}: cells differ {set(cells) ^ set(have)}"
        for name, c in cells.items():
            g = have[name]
            assert abs(float(g["attrs"]["area"]) - c.width_um * 4.2) < 1e-6, (where, name)
            assert "cell_leakage_power" in g["attrs"], (where, name)
            pins = {p["args"][0]: p for p in sub(g, "pin")}
            assert set(pins) == set(c.inputs) | set(c.outputs), (where, name, pins.keys())
            assert {p["args"][0] for p in sub(g, "pg_pin")} == {"VDD", "VSS"}, (where, name)
            for i in c.inputs:
                assert pins[i]["attrs"]["direction"] == "input"
                assert float(pins[i]["attrs"]["capacitance"]) > 0, (where, name, i)
            for o in c.outputs:
                assert pins[o]["attrs"]["direction"] == "output"
                assert pins[o]["attrs"]["function"] == c.functions[o], (where, name, o)
            if c.role in ("logic", "antenna"):
                whens = sorted(lp["attrs"]["when"] for lp in sub(g, "leakage_power"))
                assert whens == sorted(when(s) for s in c.states()), (where, name, whens)
            if c.role == "logic":
                for inp, out, side, sense in c.arcs():
                    # A binate input (XOR) has one group per sense, under its side state.
                    t = [x for x in sub(pins[out], "timing")
                         if x["attrs"]["related_pin"] == inp and x["attrs"]["timing_sense"] == sense]
                    assert len(t) == 1, (where, name, inp, out, sense)
                    if c.binate(inp, out):
                        assert t[0]["attrs"]["when"] == when(side), (where, name, inp, sense)
                    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        tab = sub(t[0], k)
                        assert len(tab) == 1, (where, name, inp, k)
                        rows = tab[0]["attrs"]["values"][0]
                        n1 = len(tab[0]["attrs"]["index_1"][0][0].split(","))
                        n2 = len(tab[0]["attrs"]["index_2"][0][0].split(","))
                        assert len(rows) == n1 and all(len(r.split(",")) == n2 for r in rows), \
                            (where, name, inp, k)
                    p = [x for x in sub(pins[out], "internal_power")
                         if x["attrs"]["related_pin"] == inp
                         and x["attrs"].get("when", when(side)) == when(side)]
                    assert len(p) == 1 and sub(p[0], "rise_power") and sub(p[0], "fall_power"), \
                        (where, name, inp)


# --- (c) an independent bench: one input pulse, written here, run in a fresh directory.
def table_value(g, k, i, j):
    t = sub(g, k)[0]["attrs"]
    return (float(t["values"][0][i].split(",")[j]), float(t["index_1"][0][0].split(",")[i]),
            float(t["index_2"][0][0].split(",")[j]))


LOGIC = [c for c in load_cells() if c.role == "logic"]


def fresh_check(cell, lib_path, parsed, tmp_path):
    """Re-simulate the first arc of `cell` with a bench written here and compare the middle
    table point of `lib_path`; returns the mismatches beyond 10 % (empty when it agrees)."""
    typ = CORNERS["typ"]
    text = lib_path.read_text()
    # The Liberty header names the netlist each cell was characterised from.
    net = ROOT / re.search(rf"^\s+{cell.name}: (\S+)$", text, re.M).group(1)
    g = [x for x in sub(parsed, "cell") if x["args"][0] == cell.name][0]
    inp, out, side, sense = cell.arcs()[0]
    pin = [p for p in sub(g, "pin") if p["args"][0] == out][0]
    arc = [t for t in sub(pin, "timing") if t["attrs"]["related_pin"] == inp][0]
    i, j = 2, 2                                            # the middle of a 5x5 table
    want = {k: table_value(arc, k, i, j) for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    slew, load = want["cell_rise"][1], want["cell_rise"][2]
    v = typ.vdd
    edge = slew / 0.6                                      # 20-80 % = slew
    body = []
    for ln in net.read_text().splitlines():
        if re.match(r"[MD]", ln) and re.search(r"sg13_hv_|antenna", ln):
            ln = "X" + ln
        body.append(ln)
    nodes = {p.upper(): p.lower() for p in cell.ports}
    sides = "\n".join(f"V{p} {p.lower()} 0 {v * b}" for p, b in side.items())
    tr = 20 + 40 * load * 1e3 / 100
    deck = f"""* fresh check {cell.name} {inp}->{out}
.lib {PDK}/libs.tech/ngspice/models/cornerMOShv.lib {typ.mos}
.temp {typ.temp}
.options method=gear
{chr(10).join(body)}
Vdd vdd 0 {v}
Vss vss 0 0
{sides}
Va {inp.lower()} 0 PULSE(0 {v} 1n {edge}n {edge}n {tr}n {2 * tr}n)
Xc {' '.join(nodes[p.upper()] for p in cell.ports)} {cell.name}
C1 {out.lower()} 0 {load}p
.tran 0.005n {2 * tr + 2}n 0 0.005n
.meas tran dr TRIG v({inp.lower()}) VAL={v / 2} RISE=1 TARG v({out.lower()}) VAL={v / 2} CROSS=1
.meas tran df TRIG v({inp.lower()}) VAL={v / 2} FALL=1 TARG v({out.lower()}) VAL={v / 2} CROSS=2
.meas tran tr TRIG v({out.lower()}) VAL={0.2 * v} RISE=1 TARG v({out.lower()}) VAL={0.8 * v} RISE=1
.meas tran tf TRIG v({out.lower()}) VAL={0.8 * v} FALL=1 TARG v({out.lower()}) VAL={0.2 * v} FALL=1
.end
"""
    (tmp_path / "fresh.sp").write_text(deck)
    write_spiceinit(tmp_path)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "fresh.sp"], cwd=tmp_path, capture_output=True, text=True,
                       env=env, timeout=600)
    got = {m.group(1): float(m.group(2)) * 1e9 for m in
           re.finditer(r"^(dr|df|tr|tf)\s*=\s*(\S+)", r.stdout, re.M)}
    assert set(got) == {"dr", "df", "tr", "tf"}, r.stdout[-2000:]
    # Input rise -> output edge 1; input fall -> output edge 2.
    if sense == "positive_unate":
        sim = {"cell_rise": got["dr"], "cell_fall": got["df"]}
    else:
        sim = {"cell_fall": got["dr"], "cell_rise": got["df"]}
    sim.update(rise_transition=got["tr"], fall_transition=got["tf"])
    bad = []
    for k, (val, s_, l_) in want.items():
        print(f"{cell.name} {inp}->{out} {k}: table {val:.4g} ns, fresh {sim[k]:.4g} ns")
        if abs(sim[k] - val) > 0.10 * abs(val):
            bad.append(f"{cell.name} {inp}->{out} {k} at slew {s_} ns load {l_} pF: table {val}, fresh {sim[k]}")
    return bad


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_fresh_bench_matches_typ_table(cell, libs, tmp_path):
    lib_path = ROOT / "lib" / CORNERS["typ"].lib_file
    assert fresh_check(cell, lib_path, libs[lib_path], tmp_path) == []


def halve_checked_delay(text, cell):
    """The Liberty with the cell_rise point that fresh_check reads (first arc, table middle)
    halved."""
    inp, out = cell.arcs()[0][:2]
    at = text.index(f"cell ({cell.name})")
    at = text.index(f"pin ({out})", at)
    at = text.index(f'related_pin : "{inp}"', at)
    at = text.index("values", text.index("cell_rise", at))
    nums = list(re.finditer(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text[at:text.index(");", at)]))
    m = nums[2 * 5 + 2]  # row 2, column 2 of the 5x5 table
    a, b = at + m.start(), at + m.end()
    return text[:a] + f"{float(m.group(0)) / 2:g}" + text[b:]


def test_a_halved_delay_is_caught(tmp_path):
    """Damage class 'Liberty delay halved': for every logic cell, a copy of the typ Liberty with
    the checked table point halved fails the same re-simulation check."""
    lib_path = ROOT / "lib" / CORNERS["typ"].lib_file
    escaped = []
    for cell in LOGIC:
        bad = tmp_path / cell.name / lib_path.name
        bad.parent.mkdir()
        bad.write_text(halve_checked_delay(lib_path.read_text(), cell))
        if not fresh_check(cell, bad, parse_liberty(bad.read_text()), tmp_path / cell.name):
            escaped.append(cell.name)
    out = ROOT / "build/damage"
    out.mkdir(parents=True, exist_ok=True)
    (out / "liberty_delay.json").write_text(json.dumps({"class": "liberty_delay", "made": len(LOGIC),
                                                        "caught": len(LOGIC) - len(escaped),
                                                        "escaped": escaped, "not_applicable": []}))
    assert LOGIC and escaped == []


def test_lib_equals_regeneration(tmp_path):
    """lib/ must equal what the current code, netlists and models give. Reuses only cached
    benches whose exact text (netlist and corner included) is unchanged; for a regeneration that
    simulates everything, run: python characterize/char.py --out /tmp/x --work /tmp/w --no-cache."""
    from characterize.char import regenerate
    files = regenerate(tmp_path / "lib", tmp_path / "work", cache_dir=ROOT / "build/char/cache")
    assert sorted(f.name for f in files) == sorted(p.name for p in LIBS)
    for f in files:
        assert f.read_text() == (ROOT / "lib" / f.name).read_text(), f"lib/{f.name} is stale"


def test_committed_datasheets_are_current():
    """docs/datasheets/ equals what `make` rendered from the same runs as the Liberty."""
    built = ROOT / "build/docs/datasheets"
    names = sorted(p.name for p in built.glob("*.md"))
    assert names == sorted(p.name for p in (ROOT / "docs/datasheets").glob("*.md"))
    assert len(names) == len(ROW["cells"])
    for n in names:
        assert (ROOT / "docs/datasheets" / n).read_text() == (built / n).read_text(), n

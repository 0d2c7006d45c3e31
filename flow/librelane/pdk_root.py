"""Lay out a PDK root for LibreLane in which hvx is a standard-cell library of ihp-sg13g2.

  python3 flow/librelane/pdk_root.py OUT        (OUT = build/librelane/pdk, made by `make librelane-pdk`)

LibreLane finds an SCL only as $PDK_ROOT/<pdk>/libs.tech/librelane/<scl>/config.tcl. OUT/ihp-sg13g2
links every file and folder of the kit ($PDK_ROOT/ihp-sg13g2) as it is (nothing copied), and adds:
  libs.tech/librelane/hvx/  config.tcl and pdn.tcl linked from this repository; tracks.info,
                            synth_exclude.cells, pnr_exclude.cells written from the ORFS platform
                            (make_tracks.tcl, DONT_USE_CELLS of config.mk): one source for both flows;
                            row.tcl: rail width (lib/hvx.lef) and tap distance (build/row.json)
  libs.ref/hvx/             lef/ (the kit's tech LEF, lib/hvx_tech.lef, lib/hvx.lef), lib/*.lib,
                            gds/hvx.gds (build/gds), verilog/hvx.v (lib/hvx.v, specify blocks
                            split over lines for LibreLane), cdl/*.cdl (cells/), row.json
A missing view is an error naming it; OUT is rebuilt from nothing each time.
"""
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PLATFORM = ROOT / "flow/platform/hvx"
HERE = Path(__file__).resolve().parent


def die(msg):
    sys.exit(f"pdk_root.py: {msg}")


def link(src, dst):
    src = Path(src)
    if not src.exists():
        die(f"{src}: missing (run `make` first)")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.symlink_to(src.resolve())


def tracks_info(make_tracks):
    """make_tracks.tcl lines -> LibreLane's tracks.info (`layer X|Y offset pitch`)."""
    out = []
    rx = re.compile(r"^make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)\s*$")
    for n, line in enumerate(make_tracks.read_text().splitlines(), 1):
        if line.startswith("make_tracks"):
            m = rx.match(line)
            if not m:
                die(f"{make_tracks}:{n}: cannot read '{line}'")
            layer, xo, xp, yo, yp = m.groups()
            out += [f"{layer} X {xo} {xp}", f"{layer} Y {yo} {yp}"]
    if not out:
        die(f"{make_tracks}: no make_tracks line")
    return "\n".join(out) + "\n"


def dont_use(config_mk):
    """The DONT_USE_CELLS list of the ORFS platform (with its continuation lines)."""
    text = config_mk.read_text().replace("\\\n", " ")
    m = re.search(r"^export DONT_USE_CELLS\s*=\s*(.*)$", text, re.M)
    if not m or not m.group(1).split():
        die(f"{config_mk}: no DONT_USE_CELLS")
    return "\n".join(m.group(1).split()) + "\n"


def row_tcl(lef, row_json):
    """Values LibreLane's own steps ask for, read off the library: the rail width (hvx_fill_1's
    VDD port height in the LEF, as the ORFS pdn.tcl reads it) and the tap distance OpenROAD's
    tapcell needs so that each row keeps the latch-up pitch of row.json (as tapcell.tcl)."""
    import json
    m = re.search(r"MACRO hvx_fill_1\b.*?PIN VDD.*?RECT\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s*;", lef.read_text(), re.S)
    if not m:
        die(f"{lef}: no VDD rectangle in MACRO hvx_fill_1")
    rail = round(float(m.group(2)) - float(m.group(1)), 3)
    row = json.loads(row_json.read_text())
    try:
        site, pitch = float(row["site_um"]), int(row["tap_pitch_sites"])
    except KeyError as e:
        die(f"{row_json}: no {e}")
    dist = round((pitch // 2) * site, 3)
    return (f"# written by flow/librelane/pdk_root.py from {lef} and {row_json}\n"
            f"set ::env(PDN_RAIL_WIDTH) {rail:g}\n"
            f"set ::env(FP_TAPCELL_DIST) {dist:g}\n")


def verilog_models(src):
    """lib/hvx.v with each one-line `specify ... endspecify` split over three lines: LibreLane
    strips specify blocks line by line (a block must open and close on lines of their own) before
    it blackboxes the models for Verilator and Yosys. The text is otherwise unchanged."""
    out = []
    for line in src.read_text().splitlines():
        s = line.strip()
        if s.startswith("specify") and s.endswith("endspecify") and s != "endspecify":
            ind = line[:len(line) - len(line.lstrip())]
            out += [ind + "specify", ind + "  " + s[len("specify"):-len("endspecify")].strip(), ind + "endspecify"]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def main(out):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (kit / "libs.tech/librelane/config.tcl").exists():
        die(f"{kit}/libs.tech/librelane/config.tcl: missing (is PDK_ROOT the kit's root?)")
    pdk = Path(out).resolve() / "ihp-sg13g2"
    tmp = pdk.with_name(pdk.name + ".tmp")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    # The kit as it is, with libs.tech/librelane and libs.ref opened one level to add hvx.
    for item in kit.iterdir():
        if item.name not in ("libs.tech", "libs.ref"):
            link(item, tmp / item.name)
    for item in (kit / "libs.tech").iterdir():
        if item.name != "librelane":
            link(item, tmp / "libs.tech" / item.name)
    for item in (kit / "libs.tech/librelane").iterdir():
        link(item, tmp / "libs.tech/librelane" / item.name)
    for item in (kit / "libs.ref").iterdir():
        link(item, tmp / "libs.ref" / item.name)

    scl = tmp / "libs.tech/librelane/hvx"
    link(HERE / "hvx/config.tcl", scl / "config.tcl")
    link(PLATFORM / "pdn.tcl", scl / "pdn.tcl")
    (scl / "tracks.info").write_text(tracks_info(PLATFORM / "make_tracks.tcl"))
    cells = dont_use(PLATFORM / "config.mk")
    (scl / "row.tcl").write_text(row_tcl(ROOT / "lib/hvx.lef", ROOT / "build/row.json"))
    (scl / "synth_exclude.cells").write_text(cells)
    (scl / "pnr_exclude.cells").write_text(cells)

    ref = tmp / "libs.ref/hvx"
    link(kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", ref / "lef/sg13g2_tech.lef")
    link(ROOT / "lib/hvx_tech.lef", ref / "lef/hvx_tech.lef")
    link(ROOT / "lib/hvx.lef", ref / "lef/hvx.lef")
    for lib in ("typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C"):
        link(ROOT / f"lib/hvx_{lib}.lib", ref / f"lib/hvx_{lib}.lib")
    link(ROOT / "build/gds/hvx.gds", ref / "gds/hvx.gds")
    (ref / "verilog").mkdir(parents=True)
    (ref / "verilog/hvx.v").write_text(verilog_models(ROOT / "lib/hvx.v"))
    cdls = sorted((ROOT / "cells").glob("*.cdl"))
    if not cdls:
        die(f"{ROOT / 'cells'}: no *.cdl")
    for cdl in cdls:
        link(cdl, ref / "cdl" / cdl.name)
    link(ROOT / "build/row.json", ref / "row.json")

    shutil.rmtree(pdk, ignore_errors=True)
    tmp.rename(pdk)
    print(f"LibreLane PDK root {pdk.parent}: ihp-sg13g2 (the kit, linked) with SCL hvx")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        die("usage: pdk_root.py OUT")
    main(sys.argv[1])

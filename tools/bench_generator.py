"""Time the generator (`ortap build`) on the whole library: wall time of the run, deck parse, and
the five slowest cells from the run's report (OUT/generate_report.json).

  python tools/bench_generator.py [--runs N] [--cpus 0,1]

--cpus pins the runs to those CPUs with `taskset` (the generator then uses that many threads).
Each figure is the least of N runs: the machine may be shared, and the least is the one least
disturbed by others."""
import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", type=int, default=3)
    ap.add_argument("--cpus", help="CPU list for taskset, e.g. 0,1")
    ap.add_argument("--out", default=str(ROOT / "build/bench/generator"))
    a = ap.parse_args()
    out = Path(a.out)
    cmd = [str(ROOT / "build/bin/ortap"), "build", "--cells", str(ROOT / "cells"), "--out", str(out)]
    if a.cpus:
        cmd = ["taskset", "-c", a.cpus] + cmd
    best = None
    for _ in range(a.runs):
        shutil.rmtree(out, ignore_errors=True)
        t0 = time.perf_counter()
        r = subprocess.run(cmd, capture_output=True, text=True)
        wall = time.perf_counter() - t0
        if r.returncode:
            sys.exit(f"{' '.join(cmd)} failed:\n{r.stderr}")
        rep = json.loads((out / "generate_report.json").read_text())
        rep["wall_s"] = wall
        if best is None or wall < best["wall_s"]:
            best = rep
        best["deck_parse_min_s"] = min(best.get("deck_parse_min_s", 1e9), rep["deck_parse_s"])
    where = f"{best['jobs']} threads" + (f", taskset -c {a.cpus}" if a.cpus else "")
    print(f"generator, whole library ({where}): {best['wall_s']:.2f} s wall (least of {a.runs}); "
          f"deck parse {1000 * best['deck_parse_min_s']:.1f} ms")
    print("  phases: " + ", ".join(f"{k} {v:.2f} s" for k, v in best["phases_s"].items()))
    cells = sorted(best["cells"].items(), key=lambda kv: -kv[1]["wall_s"])
    print(f"  slowest cells (wall from first to last model; solve = sum over its models):")
    for name, c in cells[:5]:
        print(f"    {name:<16} wall {c['wall_s']:.2f} s  solve {c['solve_s']:.2f} s  "
              f"orderings {c['orderings']}  models {c['models']}  solved {c['solved']}  pruned {c['pruned']}")


if __name__ == "__main__":
    main()

"""Re-solve each integer model that the C++ solver exported (build/models/*.json) with
OR-Tools CP-SAT and compare every objective value with z3's.

  python tools/cpsat_check.py build/models/*.json

Objectives are lexicographic, as in z3: optimise the first, fix it, optimise the next.
Exit 1 on any disagreement or infeasible model.
"""
import json
import sys

from ortools.sat.python import cp_model


def lin(vs, e):
    return sum(k * vs[i] for i, k in e["t"]) + e["c"]


def solve(model):
    fixed = []  # (expression, value) of earlier objectives
    values = []
    for obj in model["objectives"]:
        m = cp_model.CpModel()
        vs = [m.new_int_var(v["lo"], v["hi"], v["name"]) for v in model["vars"]]
        for c in model["cons"]:
            e = lin(vs, c["e"])
            m.add(e == 0) if c["eq"] else m.add(e >= 0)
        for e, v in fixed:
            m.add(lin(vs, e) == v)
        e = lin(vs, obj["e"])
        m.minimize(e) if obj["sense"] == "min" else m.maximize(e)
        s = cp_model.CpSolver()
        s.parameters.num_workers = 1  # the models are tiny; one worker is deterministic
        st = s.solve(m)
        if st != cp_model.OPTIMAL:
            raise RuntimeError(f"{model['name']}: CP-SAT status {s.status_name(st)} on '{obj['what']}'")
        v = round(s.objective_value)
        fixed.append((obj["e"], v))
        values.append(v)
    return values


def main(paths):
    bad = 0
    for p in paths:
        model = json.load(open(p))
        got = solve(model)
        want = [o.get("z3") for o in model["objectives"]]
        ok = got == want
        bad += not ok
        print(f"{model['name']:<16} z3 {want} cp-sat {got} {'agree' if ok else 'DISAGREE'}")
    print(f"{len(paths) - bad} passed, {bad} failed")
    return 1 if bad or not paths else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

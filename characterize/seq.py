#!/usr/bin/env python3
"""Sequential arcs of a rising-edge flip-flop with an active-low asynchronous reset, by
transient benches and bisection: clock-to-Q (rise, fall), setup and hold (D rising and
falling), recovery and removal of the reset, minimum pulse widths (clock high, clock low,
reset low) and the energy that one clock cycle draws from VDD with D and Q still.

    python characterize/seq.py NETLIST CELL --out results.json [--corners typ slow ...]

Criteria (the usual ones, stated once here): a setup time is the earliest D edge before the
clock edge for which Q takes the new value no later than 10 % beyond its clock-to-Q delay with
D long settled; a hold time, the earliest D edge after the clock edge that leaves the captured
value in Q; recovery, the earliest release of the reset before the clock edge after which Q
captures D; removal, the earliest release after the clock edge that Q still ignores; a minimum
pulse width, the narrowest pulse that still captures (clock) or clears (reset). Each is
bisected to RESOLUTION_NS between bounds that are simulated first and must pass and fail.
Inputs ramp with SLEW_NS (20-80 %), Q drives LOAD_PF: one point, not a table yet.
"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from characterize import bench  # noqa: E402
from characterize.cells import read_subckt  # noqa: E402
from characterize.corners import CORNERS  # noqa: E402
from characterize.runner import CharError, Job, run_all  # noqa: E402

SLEW_NS = 0.15
LOAD_PF = 0.01
RESOLUTION_NS = 0.005
PUSHOUT = 1.10
PINS = ("CLK", "D", "RESET_B", "Q", "Q_N")

# Each check: (bisected variable's bounds in ns: (fails, passes)), schedule(x), what passes.
# A schedule is {pin: [initial value, (time ns, value), ...]}; T is the capturing clock edge.
T = 8.0
T_END = 16.0
CHECKS = {
    # Q = 0 after reset; D rises x before the edge: Q rises in time.
    "setup_rise": ((-1.0, 4.0), lambda x: {"RESET_B": [0, (1, 1)], "CLK": [0, (T, 1)], "D": [0, (T - x, 1)]},
                   ("Q", 1, "tcq_rise")),
    # Q = 1 from a first edge at 4; D falls x before the second edge at T: Q falls in time.
    "setup_fall": ((-1.0, 1.9), lambda x: {"RESET_B": [0, (1, 1)], "CLK": [0, (4, 1), (6, 0), (T, 1)],
                                           "D": [1, (T - x, 0)]}, ("Q", 0, "tcq_fall")),
    # Q = 1; D = 0 captured at T, D rises x after it: Q stays 0.
    "hold_rise": ((-1.4, 3.0), lambda x: {"RESET_B": [0, (1, 1)], "CLK": [0, (4, 1), (6, 0), (T, 1)],
                                          "D": [1, (6.5, 0), (T + x, 1)]}, ("Q", 0, None)),
    # Q = 0; D = 1 captured at T, D falls x after it: Q stays 1.
    "hold_fall": ((-2.0, 3.0), lambda x: {"RESET_B": [0, (1, 1)], "CLK": [0, (T, 1)], "D": [1, (T + x, 0)]},
                  ("Q", 1, None)),
    # Reset released x before the edge: D = 1 is captured.
    "recovery_rise": ((-2.0, 4.0), lambda x: {"RESET_B": [0, (T - x, 1)], "CLK": [0, (T, 1)], "D": [1]},
                      ("Q", 1, None)),
    # Reset released x after the edge: Q stays 0.
    "removal_rise": ((-2.0, 4.0), lambda x: {"RESET_B": [0, (T + x, 1)], "CLK": [0, (T, 1)], "D": [1]},
                     ("Q", 0, None)),
    # Clock high for x: D = 1 is captured.
    "width_clk_high": ((0.02, 4.0), lambda x: {"RESET_B": [0, (1, 1)], "CLK": [0, (T, 1), (T + x, 0)], "D": [1]},
                       ("Q", 1, None)),
    # Clock low for x between two high phases (reset released while high): D = 1 is captured.
    "width_clk_low": ((0.02, 4.0), lambda x: {"RESET_B": [0, (1, 1)], "CLK": [1, (T - x, 0), (T, 1)], "D": [1]},
                      ("Q", 1, None)),
    # Q = 1; reset low for x: Q clears.
    "width_reset_low": ((0.02, 4.0), lambda x: {"RESET_B": [0, (1, 1), (T, 0), (T + x, 1)], "CLK": [0, (4, 1), (6, 0)],
                                                "D": [1]}, ("Q", 0, None)),
}


def pwl(events, vdd):
    ramp = SLEW_NS / (bench.V_SLEW_HI - bench.V_SLEW_LO)
    v0 = events[0] * vdd
    pts, cur = [f"0 {v0:g}"], v0
    for t, val in sorted(events[1:]):
        t = max(t, 0.1)
        pts += [f"{t - ramp / 2:.6g}n {cur:g}", f"{t + ramp / 2:.6g}n {val * vdd:g}"]
        cur = val * vdd
    return f"PWL({' '.join(pts)})"


def deck(cell, ports, net, corner, sched, tcq=None, energy=None, probe=None):
    """Transient of one schedule; measures Q and Q_N at the end, the clock-to-Q delay of the
    edge tcq = (time ns, "RISE" | "FALL" of Q) (for schedules that surely switch Q), Q at `probe` (ns), and
    optionally the charge from VDD over `energy` = (t0, t1). A clock edge is centred on its
    time: it crosses 50 % there."""
    v = corner.vdd
    nodes = {p.upper(): f"n_{p.lower()}" for p in ports}
    nodes["VDD"], nodes["VSS"] = "vdd", "vss"
    s = bench.header(f"{cell} sequential {corner.name}", corner, net)
    s.append(bench.dut(cell, ports, nodes))
    for p, ev in sched.items():
        s.append(f"V{p.lower()} {nodes[p]} 0 {pwl(ev, v)}")
    for o in ("Q", "Q_N"):
        s.append(f"Cl_{o.lower()} {nodes[o]} 0 {LOAD_PF:g}p")
    s.append(f".tran 0.01n {T_END:g}n 0 0.01n")
    names = ["m_q", "m_qn"]
    s += [f".meas tran m_q FIND v({nodes['Q']}) AT={T_END - 0.05:g}n",
          f".meas tran m_qn FIND v({nodes['Q_N']}) AT={T_END - 0.05:g}n"]
    if tcq is not None:
        vm, (t, edge) = bench.V_DELAY * v, tcq
        s.append(f".meas tran m_tcq TRIG v({nodes['CLK']}) VAL={vm:g} TD={t - 0.5:g}n RISE=1 "
                 f"TARG v({nodes['Q']}) VAL={vm:g} TD={t - 0.5:g}n {edge}=1")
        names.append("m_tcq")
    if probe is not None:
        s.append(f".meas tran m_probe FIND v({nodes['Q']}) AT={probe:.6g}n")
        names.append("m_probe")
    if energy:
        s.append(f".meas tran m_qvdd INTEG i(Vvdd) FROM={energy[0]:g}n TO={energy[1]:g}n")
        names.append("m_qvdd")
    s.append(".end")
    return "\n".join(s) + "\n", names


def characterise(netlist, cell, corners, work):
    net = Path(netlist).read_text()
    ports = read_subckt(net, cell)
    if sorted(p.upper() for p in ports) != sorted(PINS + ("VDD", "VSS")):
        raise CharError(f"{cell}: ports {ports}; this bench knows {PINS}")
    res = {}

    def run(tag, items):
        """items: [(key, sched, kwargs)] -> {key: result}; ngspice runs them in parallel."""
        jobs = []
        for key, cn, sched, kw in items:
            text, names = deck(cell, ports, net, CORNERS[cn], sched, **kw)
            jobs.append(Job(f"{cell} [{cn}] {key}", CORNERS[cn], net, text, names, f"{tag}/{cn}/{key}"))
        run_all(jobs, work, cache=False)
        return {(it[0], it[1]): j.result for it, j in zip(items, jobs)}

    # Nominal clock-to-Q (D long settled) and one clock cycle's energy, every corner.
    nom = []
    for cn in corners:
        nom.append(("tcq_rise", cn, CHECKS["setup_rise"][1](3.0), {"tcq": (T, "RISE")}))
        nom.append(("tcq_fall", cn, CHECKS["setup_fall"][1](1.5), {"tcq": (T, "FALL")}))
        nom.append(("clock_cycle", cn, {"RESET_B": [1], "D": [0], "CLK": [0, (4, 1), (7, 0), (10, 1), (13, 0)]},
                    {"energy": (3.5, 9.5)}))
    r = run("nominal", nom)
    for cn in corners:
        v = CORNERS[cn].vdd
        rr, rf = r[("tcq_rise", cn)], r[("tcq_fall", cn)]
        if rr["m_q"] < 0.9 * v or rf["m_q"] > 0.1 * v:
            raise CharError(f"{cell} [{cn}]: nominal capture failed (Q = {rr['m_q']:.3g} / {rf['m_q']:.3g} V)")
        res[cn] = {"tcq_rise_ns": rr["m_tcq"] * 1e9, "tcq_fall_ns": rf["m_tcq"] * 1e9,
                   "clock_cycle_energy_pJ": -v * r[("clock_cycle", cn)]["m_qvdd"] * 1e12,
                   "slew_ns": SLEW_NS, "load_pF": LOAD_PF}

    def passes(name, cn, m):
        v = CORNERS[cn].vdd
        pin, want, delay = CHECKS[name][2]
        q = m["m_q"]
        ok = q > 0.9 * v if want else q < 0.1 * v
        if ok and delay:  # Q past 50 % by the pushed-out clock-to-Q delay
            ok = m["m_probe"] > 0.5 * v if want else m["m_probe"] < 0.5 * v
        return ok

    def kw(name, cn):
        delay = CHECKS[name][2][2]
        return {"probe": T + PUSHOUT * res[cn][f"{delay}_ns"]} if delay else {}

    # Bounds first: the failing bound must fail and the passing one pass.
    state = {(n, cn): list(CHECKS[n][0]) for n in CHECKS for cn in corners}
    items = [(f"{n}@{b}", cn, CHECKS[n][1](x), kw(n, cn)) for (n, cn), bounds in state.items()
             for b, x in zip(("lo", "hi"), bounds)]
    r = run("bounds", items)
    for (n, cn), (lo, hi) in state.items():
        if passes(n, cn, r[(f"{n}@lo", cn)]) or not passes(n, cn, r[(f"{n}@hi", cn)]):
            raise CharError(f"{cell} [{cn}] {n}: bounds {lo} / {hi} ns do not bracket the criterion")
    rounds = 0
    while any(hi - lo > RESOLUTION_NS for lo, hi in state.values()):
        rounds += 1
        todo = [(n, cn, (lo + hi) / 2) for (n, cn), (lo, hi) in state.items() if hi - lo > RESOLUTION_NS]
        r = run(f"round{rounds}", [(n, cn, CHECKS[n][1](x), kw(n, cn)) for n, cn, x in todo])
        for n, cn, x in todo:
            state[(n, cn)][1 if passes(n, cn, r[(n, cn)]) else 0] = x
    for (n, cn), (lo, hi) in state.items():
        res[cn][f"{n}_ns"] = round(hi, 4)
    for cn in corners:
        for k in ("tcq_rise_ns", "tcq_fall_ns", "clock_cycle_energy_pJ"):
            res[cn][k] = round(res[cn][k], 5)
    res["meta"] = {"rounds": rounds, "resolution_ns": RESOLUTION_NS, "pushout": PUSHOUT,
                   "netlist": str(netlist)}
    return res


def liberty_cell(res, cn, cell, area_um2):
    """A Liberty cell group (ff with clear) from one corner of the results: scalar values at
    SLEW_NS / LOAD_PF, the clock cycle's energy split over the clock pin's two edges. Pin
    capacitances, output transitions and the RESET_B-to-Q arc are not measured yet, so this is
    what the library's Liberty will say of the sequential arcs, not yet a view of its own."""
    c = res[cn]

    def sc(kind, v):
        return f"{kind} (scalar) {{ values (\"{v:.6g}\"); }}"

    def check(pin, typ, rise=None, fall=None):
        body = [f"        related_pin : \"{pin}\";", f"        timing_type : {typ};"]
        if rise is not None:
            body.append("        " + sc("rise_constraint", rise))
        if fall is not None:
            body.append("        " + sc("fall_constraint", fall))
        return ["      timing () {"] + body + ["      }"]

    e_half = c["clock_cycle_energy_pJ"] / 2
    s = [f"  cell ({cell}) {{", f"    area : {area_um2:.6g};",
         "    ff (IQ, IQN) {", '      next_state : "D";', '      clocked_on : "CLK";', '      clear : "!RESET_B";', "    }",
         "    pin (CLK) {", "      direction : input;", "      clock : true;"]
    s += check("CLK", "min_pulse_width", c["width_clk_high_ns"], c["width_clk_low_ns"])
    s += ["      internal_power () {", "        " + sc("rise_power", e_half), "        " + sc("fall_power", e_half),
          "      }", "    }", "    pin (D) {", "      direction : input;"]
    s += check("CLK", "setup_rising", c["setup_rise_ns"], c["setup_fall_ns"])
    s += check("CLK", "hold_rising", c["hold_rise_ns"], c["hold_fall_ns"])
    s += ["    }", "    pin (RESET_B) {", "      direction : input;"]
    s += check("CLK", "recovery_rising", c["recovery_rise_ns"])
    s += check("CLK", "removal_rising", c["removal_rise_ns"])
    s += check("RESET_B", "min_pulse_width", None, c["width_reset_low_ns"])
    s.append("    }")
    for pin, fn in (("Q", "IQ"), ("Q_N", "IQN")):
        rise, fall = (c["tcq_rise_ns"], c["tcq_fall_ns"]) if pin == "Q" else (c["tcq_fall_ns"], c["tcq_rise_ns"])
        s += [f"    pin ({pin}) {{", "      direction : output;", f"      function : \"{fn}\";",
              "      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;",
              "        " + sc("cell_rise", rise), "        " + sc("cell_fall", fall), "      }", "    }"]
    return "\n".join(s + ["  }"]) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--work", default="build/char/seq")
    a = ap.parse_args(argv)
    try:
        res = characterise(a.netlist, a.cell, a.corners, Path(a.work))
    except CharError as e:
        print(f"seq.py: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(json.dumps(res, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Reverse junction leakage from the kit's own junction models, by area and perimeter.

Three junctions, each through a kit model that scales with its geometry:
  n+/p-substrate (dantenna's junction): the drain junction of sg13_hv_nmos (PSP JUNCAP2:
      bottom area, STI-edge perimeter, gate-edge; with SRH, trap-assisted and band-to-band terms)
  p+/NWell (dpantenna's junction): the same of sg13_hv_pmos
  NWell/p-substrate: the kit's `ddnwpsub` (diodes.lib, the NWell-to-substrate junction of its
      isolation box): area `ab` and perimeter `pb` diodes. Its capacitance-only corner element
      (doutcapcorner: fixed pj = 14.4, no area) adds a breakdown-tail current per instance
      whatever the size (measured 1.2e-15 A at 25 C, 1.3e-12 A at 125 C); like the kit's
      antenna cards that is no junction's area or perimeter, so an instance with neither is
      subtracted.
The kit's own dantenna/dpantenna cards are not used here: their breakdown terms (bv, ibv, nbv,
ibv not scaled by area) set the whole reverse range, so they give the same current for any size.

A MOS used as a junction: drain, gate and source tied (Vds = 0: no channel current; Vgd = 0: no
GIDL), bulk on the other side. Its junction has a gate edge of length W per side that a diode
does not have; every junction is simulated at W and 2W and extrapolated to W = 0 (all terms
are linear in W): I = 2 I(W) - I(2W). The PSP device also carries a term with neither area nor
perimeter (measured: 1.4e-16 A at 25 C, 4.3e-15 A at 125 C per device, whatever A, P and W), which
a diode does not have: the same pair with no area and no perimeter is subtracted. Drain and
source each take half the area and perimeter (PSP SWJUNCAP=3: STI edge = PS - W, gate edge = W).

Each junction sits on its own 0 V source (the node read is at the reference: no round-off) with
the other side at -V (n+/psub, NWell/psub) or +V (p+/NWell). Every solve is repeated with every
tolerance 10x tighter (leakage.NOMINAL / TIGHT) and must agree (leakage.converged)."""
import re

from . import leakage
from .bench import MODEL_DIR
from .cells import join_continuations
from .runner import Job

KINDS = ("n+/psub", "p+/nwell", "nwell/psub")
W_UM, L_UM = 0.15, 0.45        # MOS junction device: W (the kit's wmin) is extrapolated away, L in range
KIT_DIODE = {"dantenna": "n+/psub", "dpantenna": "p+/nwell"}


def kit_diodes(netlist_text, subckt):
    """[{model, kind, anode, cathode, area_um2, perim_um}] of the kit antenna diodes in `subckt`
    (w, l in m or with a u suffix; the kit card takes area w*l and perimeter 2(w+l))."""
    def num(x):
        m = re.fullmatch(r"([-+0-9.eE]+)(u|n|p|m)?", x)
        return float(m.group(1)) * {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, None: 1}[m.group(2)]
    out, inside = [], False
    for ln in join_continuations(netlist_text):
        f = ln.split()
        if f and f[0].upper() == ".SUBCKT":
            inside = f[1] == subckt
        elif f and f[0].upper() == ".ENDS":
            inside = False
        elif inside and f and f[0][0] not in "*.":
            m = re.search(r"\b(dantenna|dpantenna)\b", ln)
            if not m:
                continue
            kv = dict(t.split("=", 1) for t in f if "=" in t)
            w, l = num(kv["w"]) * 1e6, num(kv["l"]) * 1e6
            mult = float(kv.get("m", 1))
            out.append({"model": m.group(1), "kind": KIT_DIODE[m.group(1)], "anode": f[1],
                        "cathode": f[2], "area_um2": w * l * mult, "perim_um": 2 * (w + l) * mult})
    return out


def deck(items, corner, opts):
    """items: [(kind, area_um2, perim_um, V)]. One operating point, every junction on its own
    source; returns (text, names): m_j<i>w / m_j<i>z (NWell, with the geometry and with none), m_j<i>w1/w2 and m_j<i>z1/z2 (MOS junction at
    W and 2W, with the geometry and with none)."""
    v = corner.vdd
    s = [f"* junction leakage {corner.name}", f".lib {MODEL_DIR / 'cornerMOShv.lib'} {corner.mos}",
         f".lib {MODEL_DIR / 'cornerDIO.lib'} {corner.dio}", f".temp {corner.temp:g}",
         leakage.options_line(opts)]
    names = []
    biases = {}
    for i, (kind, a, p, vr) in enumerate(items):
        if kind not in KINDS:
            raise ValueError(f"unknown junction kind {kind!r}")
        # The other side of the junction, at -V or +V (one source per distinct bias).
        sign = 1 if kind == "p+/nwell" else -1
        b = biases.setdefault((sign, vr), f"bias{len(biases)}")
        if kind == "nwell/psub":
            # (a diode of zero area is a NaN in ngspice: 1e-9 um2 / um stands for none)
            # Its derived sizes (abus = ab in um2, pbs = pb in um) are passed too, as the kit's
            # own isolbox does: a subcircuit's .params are not re-derived from instance values.
            for z, (aa, pp) in (("w", (a, p)), ("z", (0.0, 0.0))):
                aa, pp = max(aa, 1e-9), max(pp, 1e-9)
                n = f"j{i}{z}"
                s += [f"X{n} k{n} {b} ddnwpsub ab={aa:.9g}p pb={pp:.9g}u abus={aa:.9g} pbs={pp:.9g}",
                      f"V{n} k{n} 0 0"]
                names.append(f"m_{n}")
            continue
        dev = "sg13_hv_nmos" if kind == "n+/psub" else "sg13_hv_pmos"
        for z, (aa, pp) in (("w", (a, p)), ("z", (0.0, 0.0))):
            for k in (1, 2):
                w = W_UM * k
                half_a, half_p = max(aa, 1e-9) / 2, pp / 2 + w
                n = f"j{i}{z}{k}"
                s += [f"X{n} k{n} k{n} k{n} {b} {dev} w={w:g}u l={L_UM:g}u "
                      f"as={half_a:.9g}p ad={half_a:.9g}p ps={half_p:.9g}u pd={half_p:.9g}u",
                      f"V{n} k{n} 0 0"]
                names.append(f"m_{n}")
    for (sign, vr), b in biases.items():
        s.append(f"V{b} {b} 0 {sign * vr:g}")
    ctl = [".control", "optran 1 1 1 1n 10n 0", "op"]
    for n in names:
        ctl += [f"let {n} = i(v{n[2:]})", f"print {n}"]
    return "\n".join(s + ctl + [".endc", ".end"]) + "\n", names


def jobs(items, corner, tag):
    """Two jobs (nominal, 10x tighter) for `items` at `corner`."""
    out = []
    for k, o in enumerate((leakage.NOMINAL, leakage.TIGHT)):
        text, names = deck(items, corner, o)
        j = Job(f"junctions {tag} [{corner.name}]", corner, "", text, names,
                f"junction/{corner.name}/{tag}/{k}")
        out.append(j)
    return out


def currents(items, job_pair, label):
    """(reverse current in A, positive; resolution in pW: the change under 10x tighter
    tolerances; the current from the tighter solve) of each item from the two solves; ValueError when a solve
    failed or tightening moved a figure by more than max(1 %, 1 fW)."""
    res = []
    for j in job_pair:
        if j.result is None:
            raise ValueError(f"{label}: junction bench failed: {j.error}")
    for i, (kind, a, p, vr) in enumerate(items):
        vals = []
        for j in job_pair:
            m = j.result
            if kind == "nwell/psub":
                cur = m[f"m_j{i}w"] - m[f"m_j{i}z"]
            else:
                cur = (2 * m[f"m_j{i}w1"] - m[f"m_j{i}w2"]) - (2 * m[f"m_j{i}z1"] - m[f"m_j{i}z2"])
            # The read node is the junction's n side for n+/psub and NWell/psub (current flows
            # out of it into the source: negative), its p side for p+/NWell (flows in: positive).
            vals.append(-cur if kind != "p+/nwell" else cur)
        p0, p1 = (x * vr * 1e12 for x in vals)
        if not leakage.converged(p0, p1):
            raise ValueError(f"{label}: {kind} A={a} P={p} at {vr} V moved {p0:.6g} -> {p1:.6g} pW "
                             "under 10x tighter tolerances")
        res.append((vals[0], max(abs(p1 - p0), leakage.NOMINAL["reltol"] * abs(p0)), vals[1]))
    return res

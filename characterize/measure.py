"""Turn bench measurements into Liberty quantities (ns, pF, pJ, pW, fF). Every value here is
computed from a named ngspice measurement; a value that makes no physical sense is an error."""
import math

from .runner import CharError

# Table axes (ns, pF). The x1 cells' input pins measure ~4.5-5 fF (inv_4: ~19 fF), so 1 fF is
# an unloaded output, 4-12 fF a fanout of 1-2, 100 fF a fanout of ~20 or a long route. Slews:
# 0.05 ns is about what an hvx_inv_1 gives into one x1 input at typ; 3 ns covers the slowest
# output edge in the tables (hvx_aoi21_1 rising into 100 fF at the slow corner, ~3.06 ns), so
# every output transition a table produces can be looked up as an input transition.
SLEWS = [0.05, 0.15, 0.45, 1.2, 3.0]
LOADS = [0.001, 0.004, 0.012, 0.035, 0.1]     # for drive 1; loads(cell) scales by drive


def loads(cell):
    """Load axis of one cell (pF): LOADS times its drive (inv_4 up to 400 fF). With one axis for
    every drive the resizer never saw a reason for inv_4, and above 100 fF it extrapolated."""
    return [round(x * cell.drive, 6) for x in LOADS]
# Table point whose input charge gives the pin capacitance: a mid-table slew, the smallest load
# (the Miller share of the output swing is then what a lightly loaded receiver shows).
CAP_POINT = (2, 0)
SETTLE_FRAC = 0.02     # output must be within 2 % of its rail at the end of each half period
LOGIC_FRAC = 0.10      # DC output must be within 10 % of the rail the function says


def arc_point(m, sense, vdd, load, label):
    """One (slew, load) point of an arc -> dict of Liberty quantities."""
    exp1 = vdd if sense == "positive_unate" else 0.0
    exp2 = vdd - exp1
    for name, got, want in (("m_vend1", m["m_vend1"], exp1), ("m_vend2", m["m_vend2"], exp2)):
        if abs(got - want) > SETTLE_FRAC * vdd:
            raise CharError(f"{label}: output not settled ({name}={got:.4g} V, want {want:g} V)")
    if m["m_tr"] <= 0 or m["m_tf"] <= 0:
        raise CharError(f"{label}: non-positive output transition {m['m_tr']}, {m['m_tf']}")
    e1 = -vdd * m["m_q1"]                          # J drawn from VDD during window 1
    e2 = -vdd * m["m_q2"]
    cv2 = load * 1e-12 * vdd * vdd                 # J that the load takes per rise+fall pair
    if sense == "positive_unate":
        d_rise, d_fall, e_rise, e_fall = m["m_d1"], m["m_d2"], e1, e2
    else:
        d_rise, d_fall, e_rise, e_fall = m["m_d2"], m["m_d1"], e2, e1
    return {
        "cell_rise": d_rise * 1e9, "cell_fall": d_fall * 1e9,
        "rise_transition": m["m_tr"] * 1e9, "fall_transition": m["m_tf"] * 1e9,
        # Internal energy: total from VDD minus the C*V^2 that OpenSTA books as switching power
        # (0.5*C*V^2 per toggle); the rising output edge is the one that draws it.
        "rise_power": (e_rise - cv2) * 1e12, "fall_power": e_fall * 1e12,   # pJ
        "cin_rise": -m["m_qin1"] / vdd * 1e12, "cin_fall": m["m_qin2"] / vdd * 1e12,  # pF
    }


SIMPSON = (0.0, 0.5, 1.0)   # bias points (fractions of VDD) for charge from C(V)


def simpson(cs):
    """Q/VDD = (1/VDD) * integral of C dV over 0..VDD, from C at 0, VDD/2, VDD."""
    return (cs[0] + 4 * cs[1] + cs[2]) / 6


def ac_cap(m, freq):
    """fF from the imaginary AC current of VDD (1 V AC)."""
    return abs(m["m_iac_im"]) / (2 * math.pi * freq) * 1e15

// Passes: a trunk that crosses another net's signal strap clears the whole strap, from its
// contacts to its trunk. In the first pass a strap runs from its contacts toward the gap, so a
// trunk passes on the gap side of that net's trunk. With D.detours a trunk may also run beyond
// the strap's contacts, over the strip, and a signal strap may reach a trunk that lies there:
// that is the track by which a net crosses a gate output, whose N and P straps and trunk
// otherwise wall off the cell from rail to rail in Metal1.
#include "logic_parts.hpp"

namespace ortap::logic {

namespace {
const long M = 100000;  // big-M: larger than any height difference in a row
}

void reach_own_strap(const Dims& D, const std::vector<Slot>& sl, int i, int side, int e,
                     const std::vector<Element>& el, const Columns& C, Model& m) {
  const Lin zero = m.constant(0);
  Lin lo, hi;
  cont_span(D, sl[i], side, C.ncont[side][i], lo, hi);
  const long len = (D.pad_area + 2 * D.strap_hw - 1) / (2 * D.strap_hw);  // M1.d on its own
  const std::string n = el[e].net;
  if (!D.detours || sl[i].rail[side]) {
    if (side == 0) m.ge(el[e].y, hi, n + ": trunk above its N contacts");
    else m.le(el[e].y, lo, n + ": trunk below its P contacts");
    // M1.d: a strap long enough for the Metal1 minimum area on its own, where it is all the
    // Metal1 of its net (a one-column element); a trunk across columns joins it otherwise.
    if (!D.detours && el[e].lo != el[e].hi) return;
    if (side == 0) m.ge(el[e].y + D.trunk_hw - lo, zero + (len + D.m1c1), n + " M1.d: strap area");
    else m.ge(hi - el[e].y + D.trunk_hw, zero + (len + D.m1c1), n + " M1.d: strap area");
    return;
  }
  // rail = 1: the trunk lies beyond the contacts (toward the strip's rail).
  Lin rail = m.var("railward_" + std::to_string(i) + (side ? "p" : "n") + "_" + std::to_string(e), 0, 1);
  Lin gap = (zero + 1) - rail;
  const Lin& y = el[e].y;
  if (side == 0) {
    m.ge(y - hi + M * rail, zero, n + ": trunk above its N contacts");
    m.ge(y + D.trunk_hw - lo + M * rail, zero + (len + D.m1c1), n + " M1.d: strap area");
    m.ge(lo - y + M * gap, zero, n + ": trunk below its N contacts");
    m.ge(hi - y + D.trunk_hw + M * gap, zero + (len + D.m1c1), n + " M1.d: strap area");
  } else {
    m.ge(lo - y + M * rail, zero, n + ": trunk below its P contacts");
    m.ge(hi - y + D.trunk_hw + M * rail, zero + (len + D.m1c1), n + " M1.d: strap area");
    m.ge(y - hi + M * gap, zero, n + ": trunk above its P contacts");
    m.ge(y + D.trunk_hw - lo + M * gap, zero + (len + D.m1c1), n + " M1.d: strap area");
  }
}

void pass_owned_strap(const Dims& D, const std::vector<Slot>& sl, int i, int side, int e, int o,
                      const std::vector<long>& hw, const std::vector<Element>& el, const Columns& C, Model& m) {
  const Lin zero = m.constant(0);
  const Lin& y = el[e].y;
  const std::string why = el[e].net + " M1.b: trunk clears a strap";
  const long sep = hw[e] + hw[o] + D.m1b, edge = D.m1c1 + D.m1b + hw[e];
  if (!D.detours) {
    if (side == 0) m.ge(y - el[o].y, zero + sep, why);
    else m.ge(el[o].y - y, zero + sep, why);
    return;
  }
  // The strap spans its contacts and its trunk: pass wholly above (b = 0) or below (b = 1).
  Lin b = m.var("below_" + std::to_string(e) + "_" + std::to_string(o) + "_" + std::to_string(i) + (side ? "p" : "n"), 0, 1);
  Lin nb = (zero + 1) - b;
  Lin lo, hi;
  cont_span(D, sl[i], side, C.ncont[side][i], lo, hi);
  const Lin off = BRIDGE_M * el[e].bridge;  // a Metal2 bridge passes over the strap
  const Lin land = el[o].landing * el[o].bridge;  // a Via1 landing on the strap (logic_metal2.cpp)
  m.ge(y - el[o].y + M * b + off - land, zero + sep, why);
  m.ge(y - hi + M * b + off, zero + edge, why + " (above its contacts)");
  m.ge(el[o].y - y + M * nb + off - land, zero + sep, why);
  m.ge(lo - y + M * nb + off, zero + edge, why + " (below its contacts)");
  for (int s : joined_at(el, o, i)) {  // the strap reaches these segments of its net too
    const long ss = hw[e] + hw[s] + D.m1b;
    const Lin ls = el[s].landing * el[s].bridge;
    m.ge(y - el[s].y + M * b + off - ls, zero + ss, why);
    m.ge(el[s].y - y + M * nb + off - ls, zero + ss, why);
  }
}

}  // namespace ortap::logic

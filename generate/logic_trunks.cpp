// Trunks of one ordering: a horizontal Metal1 per element at a solved height, between the rails
// and (with gate pads) over the gap; signal straps reach their trunk; trunks clear the straps
// they cross and each other; the two gate contacts of a split column keep their poly apart.
#include "logic_parts.hpp"

namespace ortap::logic {

std::vector<long> add_trunks(const Deck& d, const Dims& D, const RowTemplate& T, const std::vector<Slot>& sl,
                             std::vector<Element>& el, const Columns& C, Model& m) {
  const int S = int(sl.size());
  const long a = D.a, m1b = D.m1b, m1c1 = D.m1c1;
  const Lin zero = m.constant(0);
  const long ylo = T.rail_hw + m1b, yhi = T.height - T.rail_hw - m1b;
  const long pad_ylo = T.n1 + d.len("Cnt.e") + a / 2, pad_yhi = T.p0 - d.len("Cnt.e") - a / 2;
  std::vector<long> hw(el.size());
  for (size_t e = 0; e < el.size(); ++e) {
    hw[e] = el[e].pads ? D.pad_half : D.trunk_hw;
    el[e].y = m.var("y_" + el[e].net + "_" + std::to_string(e), 0, T.height);
    m.ge(el[e].y, zero + (ylo + hw[e]), el[e].net + ": trunk above the VSS rail");
    m.le(el[e].y, zero + (yhi - hw[e]), el[e].net + ": trunk below the VDD rail");
    if (el[e].pads) {
      m.ge(el[e].y, zero + pad_ylo, el[e].net + " Cnt.e: gate Cont to Activ");
      m.le(el[e].y, zero + pad_yhi, el[e].net + " Cnt.e: gate Cont to Activ");
    }
  }
  // Signal straps reach their trunk.
  for (int i = 0; i < S; ++i)
    for (int side = 0; side < 2; ++side) {
      const int e = sl[i].owner[side];
      if (sl[i].gate || e < 0) continue;
      Lin lo, hi;
      cont_span(D, sl[i], side, C.ncont[side][i], lo, hi);
      if (side == 0) m.ge(el[e].y, hi, el[e].net + ": trunk above its N contacts");
      else m.le(el[e].y, lo, el[e].net + ": trunk below its P contacts");
      // M1.d: a strap long enough for the Metal1 minimum area on its own.
      const long len = (D.pad_area + 2 * D.strap_hw - 1) / (2 * D.strap_hw);
      if (side == 0) m.ge(el[e].y + D.trunk_hw - lo, zero + (len + m1c1), el[e].net + " M1.d: strap area");
      else m.ge(hi - el[e].y + D.trunk_hw, zero + (len + m1c1), el[e].net + " M1.d: strap area");
    }
  // A trunk crossing a column must clear the straps there that are not its own.
  for (size_t e = 0; e < el.size(); ++e) {
    const Lin& y = el[e].y;
    for (int i = el[e].lo; i <= el[e].hi; ++i) {
      if (sl[i].gate) continue;
      for (int side = 0; side < 2; ++side) {
        if (!sl[i].contact[side]) continue;
        const int o = sl[i].owner[side];
        if (o == int(e)) continue;
        const std::string why = el[e].net + " M1.b: trunk clears a strap";
        if (o >= 0) {  // the other strap runs to its own trunk
          if (side == 0) m.ge(y - el[o].y, zero + (hw[e] + hw[o] + m1b), why);
          else m.ge(el[o].y - y, zero + (hw[e] + hw[o] + m1b), why);
        } else {  // rail strap or a pin-only strap: it ends at its contacts
          Lin lo, hi;
          cont_span(D, sl[i], side, C.ncont[side][i], lo, hi);
          if (side == 0) m.ge(y - hi, zero + (m1c1 + m1b + hw[e]), why);
          else m.ge(lo - y, zero + (m1c1 + m1b + hw[e]), why);
        }
      }
    }
  }
  // Trunks whose spans meet are stacked one above the other (a 0/1 choice each pair).
  for (size_t e = 0; e < el.size(); ++e)
    for (size_t o = e + 1; o < el.size(); ++o) {
      if (el[e].hi < el[o].lo || el[o].hi < el[e].lo) continue;
      Lin b = m.var("above_" + std::to_string(e) + "_" + std::to_string(o), 0, 1);
      const long sep = hw[e] + hw[o] + m1b, M = 2 * T.height;
      m.ge(el[o].y - el[e].y + M * b, zero + sep, "M1.b: trunks " + el[e].net + "/" + el[o].net);
      m.ge(el[e].y - el[o].y - M * b, zero + (sep - M), "M1.b: trunks " + el[e].net + "/" + el[o].net);
    }
  // Split columns: the N gate's contact below the P gate's, their poly apart.
  for (int i = 0; i < S; ++i)
    if (sl[i].gate && sl[i].split)
      m.ge(el[sl[i].pad_elem[1]].y - el[sl[i].pad_elem[0]].y,
           zero + std::max(a + 2 * d.len("Cnt.d") + d.len("Gat.b"), 2 * D.pad_half + m1b),
           "Gat.b/M1.b: split gate contacts");
  return hw;
}

}  // namespace ortap::logic

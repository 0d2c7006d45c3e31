// Pin access: every signal pin offers at least two points on the routing grid (x on a Metal2
// track, y on a Metal1 track) where a Via1 with its Metal1 enclosure lies inside the pin. The
// solver picks, per pin, one way among: its trunk on a Metal1 track spanning two Metal2 tracks;
// one of its straps centred on a Metal2 track spanning two Metal1 tracks; one of its gate pads
// centred on a Metal2 track and drawn tall enough for two Metal1 tracks. Each way is guarded by
// a 0/1 variable (big-M), and at least one holds.
#include "logic_parts.hpp"

namespace ortap::logic {

PinVars add_pin_access(const CellSpec& s, const Dims& D, const RowTemplate& T, const std::vector<Slot>& sl,
                       const std::vector<Element>& el, const std::vector<long>& hw, const Columns& C, Model& m) {
  const int S = int(sl.size());
  const Lin zero = m.constant(0);
  const long P = D.m2_pitch, Q = D.m1_pitch, cap = D.via_cap, H = T.height;
  const long rail_lo = T.rail_hw + D.m1b, rail_hi = T.height - T.rail_hw - D.m1b;
  PinVars pv;
  pv.pad_lo.resize(S);
  pv.pad_hi.resize(S);
  pv.extent = zero;
  auto end_hw = [&](int i) { return sl[i].gate ? D.pad_half : strap_hw_at(D, sl[i]); };
  for (size_t e = 0; e < el.size(); ++e) {
    if (!el[e].pin) continue;
    const std::string p = el[e].net + "_" + std::to_string(e);
    const std::string why = s.name + " " + el[e].net + ": pin access, two Via1 on the track grid";
    const Lin& y = el[e].y;
    Lin ways = zero;
    // A way: a 0/1 variable v. on_track puts `at` on a track when v = 1; holds_two asks [lo, hi]
    // to hold two enclosures on neighbouring tracks t, t + 1 when v = 1. The big-M values are
    // as small as leave an unused way free (tight ones solve faster).
    auto way = [&](const std::string& name) {
      Lin v = m.var("pin_" + name, 0, 1);
      ways = ways + v;
      return v;
    };
    auto on_track = [&](const Lin& v, const Lin& at, long pitch, const std::string& n, long hi) {
      Lin t = m.var(n, 0, hi);
      m.le(at - pitch * t, pitch * ((zero + 1) - v), why);
      m.ge(at - pitch * t, (-pitch) * ((zero + 1) - v), why);
      return t;
    };
    auto holds_two = [&](const Lin& v, const Lin& lo, const Lin& hi, const Lin& t, long pitch) {
      const long M = 2 * pitch + 2 * cap;  // t = the first track above lo: hi >= lo
      m.le(lo, pitch * t - cap + M * ((zero + 1) - v), why);
      m.ge(hi, pitch * (t + 1) + cap - M * ((zero + 1) - v), why);
    };
    // 1. The trunk on a Metal1 track, over two Metal2 tracks (a trunk is drawn only if it spans).
    if (el[e].lo < el[e].hi) {
      Lin v = way("trunk_" + p);
      on_track(v, y, Q, "pin_trunk_y_" + p, H / Q + 1);
      Lin t = m.var("pin_trunk_x_" + p, 0, BIG / P);
      holds_two(v, C.x[el[e].lo] - end_hw(el[e].lo), C.x[el[e].hi] + end_hw(el[e].hi), t, P);
    }
    // 2. A strap on a Metal2 track, over two Metal1 tracks. It runs from its contacts to the
    //    trunk; N and P straps of one column meet at the trunk.
    for (int i = el[e].lo; i <= el[e].hi; ++i) {
      if (sl[i].gate) continue;
      const bool n = sl[i].owner[0] == int(e) && sl[i].pin_strap[0], pp = sl[i].owner[1] == int(e) && sl[i].pin_strap[1];
      if (!n && !pp) continue;
      // The contact end of a strap as with one contact (more only lengthen it): no coupling
      // to the contact counts, which keeps the model quick.
      Lin nlo, nhi, plo, phi;
      if (n) cont_span(D, sl[i], 0, zero + 1, nlo, nhi);
      if (pp) cont_span(D, sl[i], 1, zero + 1, plo, phi);
      const Lin lo = n ? nlo - D.m1c1 : y - el[e].bar_hw;
      const Lin hi = pp ? phi + D.m1c1 : y + el[e].bar_hw;
      const std::string q = std::to_string(i) + "_" + p;
      Lin v = way("strap_" + q);
      on_track(v, C.x[i], P, "pin_strap_x_" + q, BIG / P);
      Lin j = m.var("pin_strap_y_" + q, 0, H / Q + 2);
      holds_two(v, lo, hi, j, Q);
    }
    // 3. A gate pad on a Metal2 track, drawn from pad_lo to pad_hi over two Metal1 tracks; the
    //    trunks crossing its column keep M1.b from all of it.
    for (int g = el[e].lo; g <= el[e].hi; ++g) {
      if (!sl[g].gate || sl[g].split || sl[g].no_pad || (sl[g].pad_elem[0] != int(e) && sl[g].pad_elem[1] != int(e)))
        continue;
      const std::string q = std::to_string(g) + "_" + p;
      Lin v = way("pad_" + q);
      Lin lo = m.var("pad_lo_" + q, 0, H), hi = m.var("pad_hi_" + q, 0, H);
      pv.pad_lo[g] = lo;
      pv.pad_hi[g] = hi;
      pv.extent = pv.extent + hi - lo;
      m.le(lo, y - D.pad_half, why);
      m.ge(hi, y + D.pad_half, why);
      m.ge(lo, y - D.pad_half - H * v, why);  // the plain pad unless this way is taken
      m.le(hi, y + D.pad_half + H * v, why);
      m.ge(lo, zero + rail_lo, why);
      m.le(hi, zero + rail_hi, why);
      on_track(v, C.x[g], P, "pin_pad_x_" + q, BIG / P);
      Lin j = m.var("pin_pad_y_" + q, 0, H / Q + 2);
      holds_two(v, lo, hi, j, Q);
      for (size_t o = 0; o < el.size(); ++o) {
        if (o == e || !(el[o].lo < g && g < el[o].hi)) continue;
        Lin u = m.var("pad_below_" + q + "_" + std::to_string(o), 0, 1);  // 1: the trunk below the pad
        const long sep = hw[o] + D.m1b;
        m.ge(el[o].y - hi + 2 * H * u, zero + sep, el[o].net + " M1.b: trunk clears a tall pin pad");
        m.ge(lo - el[o].y + 2 * H * ((zero + 1) - u), zero + sep, el[o].net + " M1.b: trunk clears a tall pin pad");
      }
    }
    m.ge(ways, zero + 1, why);
  }
  return pv;
}

}  // namespace ortap::logic

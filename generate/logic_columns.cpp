// Columns of one ordering: the width, slot positions and contact counts, and the spacing rules
// between neighbouring columns and to the cell edges.
#include <stdexcept>

#include "logic_parts.hpp"

namespace ortap::logic {

long gate_l(const std::vector<Finger> f[2], const Slot& g) {
  long l = 0;
  for (int side = 0; side < 2; ++side)
    if (g.fing[side] >= 0) l = std::max(l, f[side][g.fing[side]].l);
  return l;
}

long act_lo(const Dims& D, const Slot& ds, int side) { return side ? D.strip_top[1] : D.strip_top[0] - ds.act_w[0]; }
long act_hi(const Dims& D, const Slot& ds, int side) { return side ? D.strip_top[1] + ds.act_w[1] : D.strip_top[0]; }

void cont_span(const Dims& D, const Slot& ds, int side, const Lin& ncont, Lin& lo, Lin& hi) {
  Lin zero;
  Lin h = (D.a + D.cb) * ncont - D.cb;
  const bool toward_rail = ds.rail[side] && ds.owner[side] < 0;
  if (side == 0) {
    if (toward_rail) { lo = zero + (act_lo(D, ds, 0) + D.cc); hi = lo + h; }
    else { hi = zero + (act_hi(D, ds, 0) - D.cc); lo = hi - h; }
  } else {
    if (toward_rail) { hi = zero + (act_hi(D, ds, 1) - D.cc); lo = hi - h; }
    else { lo = zero + (act_lo(D, ds, 1) + D.cc); hi = lo + h; }
  }
}

Columns add_column_vars(const Dims& D, const RowTemplate& T, const CellSpec& s, const std::vector<Slot>& sl, Model& m) {
  const int S = int(sl.size());
  Columns C;
  C.k = m.var("sites", 1, 1000);
  C.W = T.site * C.k;
  C.x.resize(S);
  for (int i = 0; i < S; ++i) C.x[i] = m.var("x" + std::to_string(i), 0, BIG);
  // Contacts per strap: stacked along the Activ height.
  for (int side = 0; side < 2; ++side) C.ncont[side].resize(S);
  for (int i = 0; i < S; ++i)
    for (int side = 0; side < 2; ++side) {
      if (sl[i].gate || !sl[i].contact[side]) continue;
      const long room = sl[i].act_w[side] - 2 * D.cc;
      if (room < D.a)
        throw std::runtime_error(s.name + ": a " + std::string(side ? "P" : "N") + " device is too narrow for a contact");
      C.ncont[side][i] =
          m.var("nc" + std::string(side ? "p" : "n") + std::to_string(i), 1, (room + D.cb) / (D.a + D.cb));
    }
  return C;
}

void add_column_spacing(const Deck& d, const Dims& D, const CellSpec& s, const std::vector<Finger> f[2],
                        const std::vector<Slot>& sl, const Columns& C, Model& m) {
  const int S = int(sl.size());
  const long a = D.a, cc = D.cc;
  const Lin zero = m.constant(0);
  const std::vector<Lin>& x = C.x;
  auto contacted = [&](int i) { return sl[i].contact[0] || sl[i].contact[1]; };
  for (int i = 0; i + 1 < S; ++i) {
    if (sl[i].island != sl[i + 1].island) {  // diffusion break
      m.ge(x[i + 1] - x[i], zero + (a + 2 * cc + d.len("Act.b")), "Act.b: Activ space across a break");
      m.ge(x[i + 1] - x[i], zero + (2 * D.strap_hw + D.m1b), "M1.b: straps across a break");
      continue;
    }
    const int g = sl[i].gate ? i : i + 1, dd = sl[i].gate ? i + 1 : i;
    Lin gap = sl[i].gate ? x[dd] - x[g] : x[g] - x[dd];
    const long l = gate_l(f, sl[g]);
    if (contacted(dd)) {
      m.ge(gap, zero + (l / 2 + D.cf + a / 2 + l % 2), "Cnt.f: Cont on Activ to GatPoly");
      m.ge(gap, zero + (D.strap_hw + D.m1b + D.pad_half), "M1.b: strap to gate contact pad");
    } else {
      m.ge(gap, zero + (l / 2 + l % 2 + (D.gate_space + 1) / 2), "Gat.b1/Act.c: gates beside an uncontacted node");
    }
  }
  for (int i = 0; i + 2 < S; ++i)
    if (sl[i].gate && sl[i + 2].gate)
      m.ge(x[i + 2] - x[i], zero + (2 * D.pad_half + D.m1b), "M1.b: gate contact pads side by side");
  // Cell edges.
  m.ge(x[0], zero + (a / 2 + cc + D.half_actb), "Act.b/2: Activ to the cell edge");
  m.ge(x[0], zero + (D.strap_hw + D.half_m1b), "M1.b/2: Metal1 to the cell edge");
  m.ge(C.W - x[S - 1], zero + (a / 2 + cc + D.half_actb), "Act.b/2: Activ to the cell edge");
  m.ge(C.W - x[S - 1], zero + (D.strap_hw + D.half_m1b), "M1.b/2: Metal1 to the cell edge");
  if (s.sites) m.eq(C.k, zero + s.sites, s.file + ": sites");
}

}  // namespace ortap::logic

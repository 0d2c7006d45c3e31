// Gate contacts: their heights in the gap between the strips, the order of the two contacts of
// a split column, and (D.detours) contacts off their trunk. A riser lets a gate net's trunk run
// where the gap is full, e.g. over the P strip beyond other nets' contacts (logic_passes.cpp),
// and lets the two phases of a clock cross between split columns.
#include "logic_parts.hpp"

namespace ortap::logic {

namespace {
int key(int i, int side) { return 2 * i + side; }
}  // namespace

const Lin& pad_height(const std::vector<Slot>& sl, const std::vector<Element>& el, int i, int side) {
  const int s = (side == 1 && !sl[i].split) ? 0 : side;
  return el[sl[i].pad_elem[s]].pad_y.at(key(i, s));
}

void add_pads(const Deck& d, const Dims& D, const RowTemplate& T, const std::vector<Slot>& sl,
              std::vector<Element>& el, const std::vector<long>& hw, Model& m) {
  const int S = int(sl.size());
  const Lin zero = m.constant(0);
  const long M = 4 * T.height;
  const long ylo = T.n1 + d.len("Cnt.e") + D.a / 2, yhi = T.p0 - d.len("Cnt.e") - D.a / 2;
  std::vector<std::pair<int, int>> risers;  // (slot, side) of contacts with a riser
  for (int i = 0; i < S; ++i) {
    if (!sl[i].gate || sl[i].no_pad) continue;
    for (int side = 0; side < 2; ++side) {
      const int e = sl[i].pad_elem[side];
      if (e < 0 || (side == 1 && !sl[i].split)) continue;
      const bool riser = riser_pads(D, el[e]);
      const Lin yp = riser ? m.var("yp_" + el[e].net + "_" + std::to_string(i) + "_" + std::to_string(side), 0, T.height)
                           : el[e].y;
      el[e].pad_y[key(i, side)] = yp;
      m.ge(yp, zero + ylo, el[e].net + " Cnt.e: gate Cont to Activ");
      m.le(yp, zero + yhi, el[e].net + " Cnt.e: gate Cont to Activ");
      if (riser) risers.push_back({i, side});
    }
  }
  // Split columns: the N gate's contact below the P gate's, their poly apart.
  for (int i = 0; i < S; ++i)
    if (sl[i].gate && sl[i].split && !sl[i].no_pad)
      m.ge(pad_height(sl, el, i, 1) - pad_height(sl, el, i, 0),
           zero + std::max(D.a + 2 * d.len("Cnt.d") + d.len("Gat.b"), 2 * D.pad_half + D.m1b),
           "Gat.b/M1.b: split gate contacts");
  // A riser spans its contact and its trunk: every other trunk crossing the column passes
  // wholly above or wholly below it, and the two risers of a split column stay apart.
  for (auto [i, side] : risers) {
    const int e = sl[i].pad_elem[side];
    const Lin& yp = el[e].pad_y.at(key(i, side));
    std::vector<int> reach = joined_at(el, e, i);  // segments of the net that end here too
    reach.insert(reach.begin(), e);
    for (int r : reach) {
      const std::string tag = std::to_string(i) + "_" + std::to_string(side) + "_" + std::to_string(r);
      for (size_t f = 0; f < el.size(); ++f) {
        if (el[f].net == el[e].net || el[f].lo > i || el[f].hi < i) continue;
        const std::string why = el[f].net + " M1.b: trunk clears the riser of " + el[e].net;
        Lin b = m.var("over_" + std::to_string(f) + "_" + tag, 0, 1);
        const long sp = pad_hw_at(D, el, e, i) + D.m1b + hw[f], st = hw[r] + D.m1b + hw[f];
        // (a trunk f on Metal2 clears nothing here; nor does a riser to a segment on Metal2)
        const Lin offp = BRIDGE_M * el[f].bridge, offt = BRIDGE_M * (el[f].bridge + el[r].bridge);
        m.ge(el[f].y - yp + M * b + offp, zero + sp, why);
        m.ge(el[f].y - el[r].y + M * b + offt, zero + st, why);
        m.ge(yp - el[f].y + M * ((zero + 1) - b) + offp, zero + sp, why);
        m.ge(el[r].y - el[f].y + M * ((zero + 1) - b) + offt, zero + st, why);
      }
      if (sl[i].split) {
        const int o = sl[i].pad_elem[1 - side];
        const Lin& yo = pad_height(sl, el, i, 1 - side);
        const long sep = hw[r] + D.m1b + (riser_pads(D, el[o]) ? pad_hw_at(D, el, o, i) : D.pad_half);
        const Lin off = BRIDGE_M * el[r].bridge;
        if (side == 0) m.ge(yo - el[r].y + off, zero + sep, el[r].net + " M1.b: N riser below the P contact");
        else m.ge(el[r].y - yo + off, zero + sep, el[r].net + " M1.b: P riser above the N contact");
      }
    }
  }
}

}  // namespace ortap::logic

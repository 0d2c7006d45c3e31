// Segments (detour pass): a signal net's trunk is cut at each of its contacts into segments,
// each at a height of its own; the strap or the gate contact's riser at a cut reaches every
// segment that ends there. A net can so change height where it touches a column of its own,
// e.g. run low to one clock stack and high over another net's output to the next.
#include <algorithm>
#include <set>

#include "logic_parts.hpp"

namespace ortap::logic {

std::vector<int> touch_columns(const std::vector<Slot>& sl, int e) {
  std::set<int> t;
  for (int i = 0; i < int(sl.size()); ++i)
    for (int side = 0; side < 2; ++side) {
      if (!sl[i].gate && sl[i].owner[side] == e) t.insert(i);
      if (sl[i].gate && !sl[i].no_pad && sl[i].pad_elem[side] == e) t.insert(i);
    }
  return {t.begin(), t.end()};
}

void split_segments(std::vector<Slot>& sl, std::vector<Element>& el) {
  const size_t n = el.size();
  for (size_t e = 0; e < n; ++e) {
    if (is_rail(el[e].net)) continue;
    const std::vector<int> t = touch_columns(sl, int(e));
    if (t.size() < 3) continue;
    // Segment j spans t[j]..t[j+1]; the contacts at t[j] belong to segment j (the last
    // segment also holds those at the last column), the segment on the left reaches them.
    std::vector<int> seg(t.size() - 1);
    seg[0] = int(e);
    for (size_t j = 1; j < seg.size(); ++j) {
      el.push_back({});
      el.back().net = el[e].net;
      seg[j] = int(el.size() - 1);
    }
    for (size_t j = 0; j < seg.size(); ++j) {
      Element& s = el[seg[j]];
      s.lo = t[j];
      s.hi = t[j + 1];
      s.pads = false;
      s.reach_at.clear();
    }
    for (size_t k = 0; k < t.size(); ++k) {
      const int owner = seg[std::min(k, seg.size() - 1)];
      const int i = t[k];
      for (int side = 0; side < 2; ++side) {
        if (!sl[i].gate && sl[i].owner[side] == int(e)) sl[i].owner[side] = owner;
        if (sl[i].gate && sl[i].pad_elem[side] == int(e)) {
          sl[i].pad_elem[side] = owner;
          el[owner].pads = true;
        }
      }
      if (k > 0 && k < seg.size()) {  // the segment on the left ends on these contacts
        el[seg[k - 1]].reach_at.push_back(i);
        if (sl[i].gate) el[seg[k - 1]].pads = true;
      }
    }
    el[e].n_pad_slots.clear();
    el[e].p_pad_slots.clear();
  }
}

std::vector<int> joined_at(const std::vector<Element>& el, int o, int i) {
  std::vector<int> r;
  for (size_t s = 0; s < el.size(); ++s)
    if (int(s) != o && el[s].net == el[o].net &&
        std::find(el[s].reach_at.begin(), el[s].reach_at.end(), i) != el[s].reach_at.end())
      r.push_back(int(s));
  return r;
}

}  // namespace ortap::logic

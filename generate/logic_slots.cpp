// Slots (the columns of the row) and elements (the nets that get a Metal1 trunk) of one ordering.
#include <map>
#include <stdexcept>

#include "logic_parts.hpp"

namespace ortap::logic {

Dims::Dims(const Deck& d, const RowTemplate& T) {
  a = T.cont;
  cb = d.len("Cnt.b");
  cc = d.len("Cnt.c");
  cf = d.len("Cnt.f");
  m1b = d.len("M1.b");
  m1c1 = d.len("M1.c1");
  m1w = T.m1_width;
  strap_hw = a / 2 + d.len("M1.c");
  pad_hw = (std::max(a + 2 * m1c1, 0L) + 1) / 2;
  pad_area = d.area("M1.d");
  pad_half = pad_hw;
  while ((2 * pad_half) * (2 * pad_half) < pad_area) ++pad_half;
  trunk_hw = m1w / 2;
  gate_space = std::max(d.len("Gat.b1"), d.len("Act.c"));  // uncontacted diffusion
  half_actb = (d.len("Act.b") + 1) / 2;
  half_m1b = (m1b + 1) / 2;
  via_hh = std::max(trunk_hw, (d.len("V1.a") + 2 * d.len("V1.c") + 1) / 2);
  via_hw = (d.len("V1.a") + 2 * d.len("V1.c1") + 1) / 2;
  strip_top[0] = T.n1;
  strip_top[1] = T.p0;
}

std::vector<Slot> make_slots(const CellSpec& s, const CdlCell& c, const std::vector<Finger> f[2], const Ordering& ord) {
  // Which nets touch which diffusion slots, to know where a contact is needed.
  std::map<std::string, int> uses;
  for (auto& isl : ord) {
    for (auto& col : isl.cols) {
      if (col.n >= 0) uses[col.gate_n] += 2;
      if (col.p >= 0) uses[col.gate_p] += 2;
    }
    for (auto& n : isl.n_nodes) uses[n]++;
    for (auto& n : isl.p_nodes) uses[n]++;
  }
  std::vector<Slot> sl;
  for (size_t ii = 0; ii < ord.size(); ++ii) {
    const Island& isl = ord[ii];
    for (size_t k = 0; k <= isl.cols.size(); ++k) {
      Slot ds;
      ds.island = int(ii);
      ds.island_end = k == 0 || k == isl.cols.size();
      for (int side = 0; side < 2; ++side) {
        const bool has = side ? isl.has_p : isl.has_n;
        if (!has) continue;
        ds.has[side] = true;
        ds.node[side] = side ? isl.p_nodes[k] : isl.n_nodes[k];
        long w = 0;
        auto fw = [&](const Column& col) {
          const int fi = side ? col.p : col.n;
          return fi >= 0 ? f[side][fi].w : 0;
        };
        if (k > 0) w = std::max(w, fw(isl.cols[k - 1]));
        if (k < isl.cols.size()) w = std::max(w, fw(isl.cols[k]));
        ds.act_w[side] = w;
        const std::string& n = ds.node[side];
        ds.contact[side] = ds.island_end || is_rail(n) || c.is_pin(n) || uses[n] > 1;
        ds.rail[side] = ds.contact[side] && n == (side ? "VDD" : "VSS");
        if (ds.contact[side] && is_rail(n) && !ds.rail[side])
          throw std::runtime_error(s.name + ": " + n + " on the " + (side ? "P" : "N") + " diffusion is not supported");
      }
      sl.push_back(ds);
      if (k < isl.cols.size()) {
        Slot gs;
        gs.gate = true;
        gs.island = int(ii);
        const Column& col = isl.cols[k];
        gs.fing[0] = col.n;
        gs.fing[1] = col.p;
        gs.gnet[0] = col.gate_n;
        gs.gnet[1] = col.gate_p;
        gs.split = col.n >= 0 && col.p >= 0 && col.gate_n != col.gate_p;
        sl.push_back(gs);
      }
    }
  }
  return sl;
}

void join_gate_runs(std::vector<Slot>& sl, int pad_choice) {
  // Neighbouring fingers of one gate net (folded devices) are joined by a poly bar across the
  // gap, and only one of them gets a gate contact: no Metal1 has to cross their outputs.
  const int S = int(sl.size());
  auto gnet_of = [&](int i) { return sl[i].fing[0] >= 0 ? sl[i].gnet[0] : sl[i].gnet[1]; };
  auto sides = [&](int i) { return (sl[i].fing[0] >= 0) + 2 * (sl[i].fing[1] >= 0); };
  // (Across a diffusion break too: no other gate lies between two consecutive gate columns.)
  auto next_gate = [&](int i) {
    for (int k = i + 1; k < S; ++k)
      if (sl[k].gate) return k;
    return -1;
  };
  std::vector<bool> in_run(S, false);
  for (int i = 0; i < S; ++i) {
    if (!sl[i].gate || sl[i].split || in_run[i]) continue;
    std::vector<int> run = {i};
    for (int k = next_gate(i); k >= 0 && !sl[k].split && gnet_of(k) == gnet_of(i) && sides(k) == sides(i);
         k = next_gate(k)) {
      sl[run.back()].bar_to = k;
      run.push_back(k);
    }
    for (int g : run) in_run[g] = true;
    if (run.size() == 1) continue;
    const int keep = run[pad_choice == 0 ? 0 : pad_choice == 1 ? run.size() - 1 : run.size() / 2];
    for (int g : run) {
      sl[g].no_pad = g != keep;
      sl[g].pad_slot = keep;
    }
  }
  for (int i = 0; i < S; ++i)
    if (sl[i].gate && sl[i].pad_slot < 0) sl[i].pad_slot = i;
}

std::vector<Element> make_elements(const CellSpec& s, std::vector<Slot>& sl) {
  // One element per signal net with pins in the cell; rail gates join the rail strap of a
  // neighbouring diffusion column (VSS from the N side, VDD from the P side).
  const int S = int(sl.size());
  std::vector<Element> el;
  std::map<std::string, int> net_el;
  auto elem_of = [&](const std::string& net) {
    auto f2 = net_el.find(net);
    if (f2 != net_el.end()) return f2->second;
    el.push_back({});
    el.back().net = net;
    net_el[net] = int(el.size() - 1);
    return int(el.size() - 1);
  };
  std::map<int, std::string> claimed;  // diffusion slot -> rail it carries into the gap
  std::map<int, int> rail_el;          // diffusion slot -> element
  for (int i = 0; i < S; ++i) {
    Slot& g = sl[i];
    if (!g.gate || g.no_pad) continue;
    for (int side = 0; side < 2; ++side) {
      if (g.fing[side] < 0 || (side == 1 && !g.split && g.fing[0] >= 0)) continue;
      const std::string& net = g.gnet[side];
      int e;
      if (is_rail(net)) {
        const int rs = net == "VDD" ? 1 : 0;  // the side whose strap reaches that rail
        int pick = -1;
        for (int cand : {i - 1, i + 1}) {
          const Slot& ds = sl[cand];
          if (!ds.rail[rs] || ds.node[rs] != net) continue;
          auto cl = claimed.find(cand);
          if (cl != claimed.end() && cl->second != net) continue;
          if (pick < 0 || (cl != claimed.end())) pick = cand;
        }
        if (pick < 0) throw std::runtime_error(s.name + ": gate tied to " + net + " has no " + net + " strap beside it");
        claimed[pick] = net;
        if (!rail_el.count(pick)) {
          el.push_back({});
          el.back().net = net;
          rail_el[pick] = int(el.size() - 1);
          sl[pick].owner[rs] = rail_el[pick];
          el.back().cover(pick);
        }
        e = rail_el[pick];
      } else {
        e = elem_of(net);
      }
      g.pad_elem[side] = e;
      el[e].pads = true;
      el[e].cover(i);
      if (g.split) (side ? el[e].p_pad_slots : el[e].n_pad_slots).push_back(i);
    }
    if (!g.split && g.fing[0] >= 0) g.pad_elem[1] = g.pad_elem[0];
  }
  for (int i = 0; i < S; ++i)
    for (int side = 0; side < 2; ++side) {
      Slot& ds = sl[i];
      if (ds.gate || !ds.contact[side] || ds.rail[side]) continue;
      const int e = elem_of(ds.node[side]);
      ds.owner[side] = e;
      el[e].cover(i);
    }
  return el;
}

}  // namespace ortap::logic

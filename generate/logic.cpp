#include "logic.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>

#include "euler.hpp"

namespace ortap {
namespace {

const long BIG = 100000;  // 500 um: variable bounds for CP-SAT

// One diffusion or gate column of the row, left to right.
struct Slot {
  bool gate = false;
  int island = 0;
  bool island_end = false;
  // diffusion slot, per side (0 = N, 1 = P):
  std::string node[2];
  bool has[2] = {false, false};
  bool contact[2] = {false, false};
  long act_w[2] = {0, 0};  // Activ height at this column
  int owner[2] = {-1, -1}; // element that this strap reaches (-1: rail strap or pin-only strap)
  bool rail[2] = {false, false};
  // gate slot:
  int fing[2] = {-1, -1};
  std::string gnet[2];
  int pad_elem[2] = {-1, -1};  // element of the gate contact on each side (split) or [0] for both
  bool split = false;
  int bar_to = -1;  // gate slot: joined by a poly bar in the gap to this gate slot (same net)
  bool no_pad = false;  // gate slot whose net reaches it through a poly bar only
  int pad_slot = -1;    // gate slot holding the contact of this gate's net
};

// A net segment that needs a horizontal Metal1 trunk in the cell.
struct Element {
  std::string net;
  int lo = 1 << 30, hi = -1;  // slot span
  bool pads = false;
  std::vector<int> n_pad_slots, p_pad_slots;  // split-column pad sides, for their order
  Lin y;
  void cover(int i) { lo = std::min(lo, i); hi = std::max(hi, i); }
};

struct Built {
  CellLayout layout;
  Model model;
  std::vector<long> obj;
};

long grid_of(double um, const Deck& d, const std::string& where) {
  const double q = um * 1e3 / double(d.grid_nm());
  const long n = std::lround(q);
  if (std::fabs(q - n) > 1e-6) throw std::runtime_error(where + ": " + std::to_string(um) + " um is off the grid");
  return n;
}

bool is_rail(const std::string& n) { return n == "VDD" || n == "VSS"; }

// Builds and solves the model of one ordering; throws if it cannot be routed.
Built solve_ordering(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c,
                     const std::vector<Finger> f[2], const Ordering& ord, int pad_choice) {
  const long a = T.cont, cb = d.len("Cnt.b"), cc = d.len("Cnt.c"), cf = d.len("Cnt.f");
  const long m1b = d.len("M1.b"), m1c1 = d.len("M1.c1"), m1w = T.m1_width;
  const long strap_hw = a / 2 + d.len("M1.c");        // Metal1 over a diffusion Cont column
  const long pad_hw = (std::max(a + 2 * m1c1, 0L) + 1) / 2;  // Metal1 over a gate Cont
  const long pad_area = d.area("M1.d");
  long pad_half = pad_hw;  // square pad large enough for M1.d
  while ((2 * pad_half) * (2 * pad_half) < pad_area) ++pad_half;
  const long trunk_hw = m1w / 2;
  // Metal1 under a Via1 (the router's pin access): V1.a with V1.c across, V1.c1 along.
  const long via_hh = std::max(trunk_hw, (d.len("V1.a") + 2 * d.len("V1.c") + 1) / 2);
  const long via_hw = (d.len("V1.a") + 2 * d.len("V1.c1") + 1) / 2;
  const long gate_space = std::max(d.len("Gat.b1"), d.len("Act.c"));  // uncontacted diffusion
  const long half_actb = (d.len("Act.b") + 1) / 2, half_m1b = (m1b + 1) / 2;
  const long strip_top[2] = {T.n1, T.p0};  // gap-side edge of each strip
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
  // Slots.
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
  const int S = int(sl.size());
  // Neighbouring fingers of one gate net (folded devices) are joined by a poly bar across the
  // gap, and only one of them gets a gate contact: no Metal1 has to cross their outputs.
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
  // Elements: one per signal net with pins in the cell; rail gates join the rail strap of a
  // neighbouring diffusion column (VSS from the N side, VDD from the P side).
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
  // Every element gets a trunk height, even a lone strap (its pin): its length then answers M1.d.
  const std::vector<bool> trunk(el.size(), true);

  Model m(s.name);
  Lin zero = m.constant(0);
  Lin k = m.var("sites", 1, 1000);
  Lin W = T.site * k;
  std::vector<Lin> x(S);
  for (int i = 0; i < S; ++i) x[i] = m.var("x" + std::to_string(i), 0, BIG);
  std::vector<Lin> ncont[2] = {std::vector<Lin>(S), std::vector<Lin>(S)};
  // Contacts per strap: stacked along the Activ height.
  for (int i = 0; i < S; ++i)
    for (int side = 0; side < 2; ++side) {
      if (sl[i].gate || !sl[i].contact[side]) continue;
      const long room = sl[i].act_w[side] - 2 * cc;
      if (room < a)
        throw std::runtime_error(s.name + ": a " + std::string(side ? "P" : "N") + " device is too narrow for a contact");
      ncont[side][i] = m.var("nc" + std::string(side ? "p" : "n") + std::to_string(i), 1, (room + cb) / (a + cb));
    }
  // Strap extents (y) as expressions. Rail straps hug the rail side of the Activ; signal straps
  // the gap side, so that trunks can pass over the Activ above a VSS strap and below a VDD one.
  auto act_lo = [&](int i, int side) { return side ? strip_top[1] : strip_top[0] - sl[i].act_w[0]; };
  auto act_hi = [&](int i, int side) { return side ? strip_top[1] + sl[i].act_w[1] : strip_top[0]; };
  auto cont_span = [&](int i, int side, Lin& lo, Lin& hi) {  // contact stack edges
    Lin h = (a + cb) * ncont[side][i] - cb;
    const bool toward_rail = sl[i].rail[side] && sl[i].owner[side] < 0;
    if (side == 0) {
      if (toward_rail) { lo = zero + (act_lo(i, 0) + cc); hi = lo + h; }
      else { hi = zero + (act_hi(i, 0) - cc); lo = hi - h; }
    } else {
      if (toward_rail) { hi = zero + (act_hi(i, 1) - cc); lo = hi - h; }
      else { lo = zero + (act_lo(i, 1) + cc); hi = lo + h; }
    }
  };
  // Column spacing.
  auto gate_l = [&](int i) {
    long l = 0;
    for (int side = 0; side < 2; ++side)
      if (sl[i].fing[side] >= 0) l = std::max(l, f[side][sl[i].fing[side]].l);
    return l;
  };
  auto contacted = [&](int i) { return sl[i].contact[0] || sl[i].contact[1]; };
  for (int i = 0; i + 1 < S; ++i) {
    if (sl[i].island != sl[i + 1].island) {  // diffusion break
      m.ge(x[i + 1] - x[i], zero + (a + 2 * cc + d.len("Act.b")), "Act.b: Activ space across a break");
      m.ge(x[i + 1] - x[i], zero + (2 * strap_hw + m1b), "M1.b: straps across a break");
      continue;
    }
    const int g = sl[i].gate ? i : i + 1, dd = sl[i].gate ? i + 1 : i;
    Lin gap = sl[i].gate ? x[dd] - x[g] : x[g] - x[dd];
    const long l = gate_l(g);
    if (contacted(dd)) {
      m.ge(gap, zero + (l / 2 + cf + a / 2 + l % 2), "Cnt.f: Cont on Activ to GatPoly");
      m.ge(gap, zero + (strap_hw + m1b + pad_half), "M1.b: strap to gate contact pad");
    } else {
      m.ge(gap, zero + (l / 2 + l % 2 + (gate_space + 1) / 2), "Gat.b1/Act.c: gates beside an uncontacted node");
    }
  }
  for (int i = 0; i + 2 < S; ++i)
    if (sl[i].gate && sl[i + 2].gate)
      m.ge(x[i + 2] - x[i], zero + (2 * pad_half + m1b), "M1.b: gate contact pads side by side");
  // Cell edges.
  m.ge(x[0], zero + (a / 2 + cc + half_actb), "Act.b/2: Activ to the cell edge");
  m.ge(x[0], zero + (strap_hw + half_m1b), "M1.b/2: Metal1 to the cell edge");
  m.ge(W - x[S - 1], zero + (a / 2 + cc + half_actb), "Act.b/2: Activ to the cell edge");
  m.ge(W - x[S - 1], zero + (strap_hw + half_m1b), "M1.b/2: Metal1 to the cell edge");
  if (s.sites) m.eq(k, zero + s.sites, s.file + ": sites");

  // Trunks.
  const long ylo = T.rail_hw + m1b, yhi = T.height - T.rail_hw - m1b;
  const long pad_ylo = T.n1 + d.len("Cnt.e") + a / 2, pad_yhi = T.p0 - d.len("Cnt.e") - a / 2;
  std::vector<long> hw(el.size());
  for (size_t e = 0; e < el.size(); ++e) {
    // A gate contact on a trunk is covered by the trunk (M1.c across it, M1.c1 along it); a
    // square pad only where the contact is all the Metal1 of its net (M1.d); an input pin's
    // trunk is as tall as a Via1 landing (V1.a, V1.c), so the router can reach its pads.
    hw[e] = !el[e].pads ? trunk_hw : el[e].lo == el[e].hi ? pad_half : c.is_pin(el[e].net) ? via_hh : trunk_hw;
    if (!trunk[e]) continue;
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
      if (sl[i].gate || e < 0 || !trunk[e]) continue;
      Lin lo, hi;
      cont_span(i, side, lo, hi);
      if (side == 0) m.ge(el[e].y, hi, el[e].net + ": trunk above its N contacts");
      else m.le(el[e].y, lo, el[e].net + ": trunk below its P contacts");
      // M1.d: a strap long enough for the Metal1 minimum area on its own, where it is all the
      // Metal1 of its net (a one-column element); a trunk across columns joins it otherwise.
      if (el[e].lo != el[e].hi) continue;
      const long len = (pad_area + 2 * strap_hw - 1) / (2 * strap_hw);
      if (side == 0) m.ge(el[e].y + trunk_hw - lo, zero + (len + m1c1), el[e].net + " M1.d: strap area");
      else m.ge(hi - el[e].y + trunk_hw, zero + (len + m1c1), el[e].net + " M1.d: strap area");
    }
  // A trunk crossing a column must clear the straps there that are not its own.
  for (size_t e = 0; e < el.size(); ++e) {
    if (!trunk[e]) continue;
    const Lin& y = el[e].y;
    for (int i = el[e].lo; i <= el[e].hi; ++i) {
      if (sl[i].gate) continue;
      for (int side = 0; side < 2; ++side) {
        if (!sl[i].contact[side]) continue;
        const int o = sl[i].owner[side];
        if (o == int(e)) continue;
        const std::string why = el[e].net + " M1.b: trunk clears a strap";
        if (o >= 0 && trunk[o]) {  // the other strap runs to its own trunk
          if (side == 0) m.ge(y - el[o].y, zero + (hw[e] + hw[o] + m1b), why);
          else m.ge(el[o].y - y, zero + (hw[e] + hw[o] + m1b), why);
        } else {  // rail strap or a pin-only strap: it ends at its contacts
          Lin lo, hi;
          cont_span(i, side, lo, hi);
          if (side == 0) m.ge(y - hi, zero + (m1c1 + m1b + hw[e]), why);
          else m.ge(lo - y, zero + (m1c1 + m1b + hw[e]), why);
        }
      }
    }
  }
  // Trunks whose spans meet are stacked one above the other (a 0/1 choice each pair).
  for (size_t e = 0; e < el.size(); ++e)
    for (size_t o = e + 1; o < el.size(); ++o) {
      if (!trunk[e] || !trunk[o] || el[e].hi < el[o].lo || el[o].hi < el[e].lo) continue;
      Lin b = m.var("above_" + std::to_string(e) + "_" + std::to_string(o), 0, 1);
      const long sep = hw[e] + hw[o] + m1b, M = 2 * T.height;
      m.ge(el[o].y - el[e].y + M * b, zero + sep, "M1.b: trunks " + el[e].net + "/" + el[o].net);
      m.ge(el[e].y - el[o].y - M * b, zero + (sep - M), "M1.b: trunks " + el[e].net + "/" + el[o].net);
    }
  // Split columns: the N gate's contact below the P gate's, their poly apart.
  for (int i = 0; i < S; ++i)
    if (sl[i].gate && sl[i].split)
      m.ge(el[sl[i].pad_elem[1]].y - el[sl[i].pad_elem[0]].y,
           zero + std::max(a + 2 * d.len("Cnt.d") + d.len("Gat.b"), 2 * pad_half + m1b),
           "Gat.b/M1.b: split gate contacts");

  TieVars ties = add_ties(d, T, m, W, zero + phase, "", 1, false);

  m.minimize(k, "width in sites");
  Lin total_c = zero, ysum = zero, xsum = zero;
  for (int i = 0; i < S; ++i) {
    for (int side = 0; side < 2; ++side)
      if (!sl[i].gate && sl[i].contact[side]) total_c = total_c + ncont[side][i];
    xsum = xsum + x[i];
  }
  for (size_t e = 0; e < el.size(); ++e)
    if (trunk[e]) ysum = ysum + el[e].y;
  m.maximize(total_c, "diffusion contacts");
  m.maximize(ties.n[0] + ties.n[1], "tie contacts");
  m.minimize(xsum + ysum, "columns left, trunks low (a unique answer)");
  m.solve();

  // Geometry.
  CellLayout L = row_background(s.name, T, m.val(W));
  draw_ties(T, m, ties, phase, L);
  auto xv = [&](int i) { return m.val(x[i]); };
  auto add_m1 = [&](const std::string& net, const Rect& r) { L.add_metal1(net, r, c.is_pin(net) && !is_rail(net)); };
  for (auto& p : c.pins)
    if (!is_rail(p)) {
      const char io = c.pininfo.at(p);
      L.pins[p] = {io == 'I' ? "INPUT" : io == 'O' ? "OUTPUT" : "INOUT", "SIGNAL", 0, 0};
    }
  for (int side = 0; side < 2; ++side)  // antenna gate area: every finger's W x L on its gate net
    for (auto& fg : f[side])
      if (L.pins.count(fg.gate)) L.pins[fg.gate].gate_area += fg.w * fg.l;
  std::map<std::string, std::pair<long, long>> label_at;
  for (int i = 0; i < S; ++i) {
    const Slot& sx = sl[i];
    if (sx.gate) {
      const long xc = xv(i);
      long ypad[2] = {0, 0};
      const int src = sx.pad_slot;  // the gate of this poly bar that holds the contact
      for (int side = 0; side < 2; ++side)
        if (sl[src].pad_elem[side] >= 0) ypad[side] = m.val(el[sl[src].pad_elem[side]].y);
      for (int side = 0; side < 2; ++side) {
        if (sx.fing[side] < 0) continue;
        const Finger& fg = f[side][sx.fing[side]];
        const long hl = fg.l / 2, hr = fg.l - fg.l / 2;
        const long yc = ypad[side] ? ypad[side] : ypad[1 - side];
        if (side == 0) L.add("GatPoly.drawing", {xc - hl, strip_top[0] - fg.w - d.len("Gat.c"), xc + hr, yc + a / 2 + d.len("Cnt.d")});
        else L.add("GatPoly.drawing", {xc - hl, yc - a / 2 - d.len("Cnt.d"), xc + hr, strip_top[1] + fg.w + d.len("Gat.c")});
        // Activ under the gate.
        if (side == 0) L.add("Activ.drawing", {xc - hl, strip_top[0] - fg.w, xc + hr, strip_top[0]});
        else L.add("Activ.drawing", {xc - hl, strip_top[1], xc + hr, strip_top[1] + fg.w});
      }
      if (sx.bar_to >= 0) {  // poly bar to the next finger, through the contact height
        const long yc = ypad[0] ? ypad[0] : ypad[1], h = a / 2 + d.len("Cnt.d");
        const long l0 = gate_l(i), l1 = gate_l(sx.bar_to);
        L.add("GatPoly.drawing", {xc - l0 / 2, yc - h, xv(sx.bar_to) + l1 - l1 / 2, yc + h});
      }
      for (int side = 0; side < 2; ++side) {
        if (sx.pad_elem[side] < 0 || (side == 1 && !sx.split)) continue;
        const long yc = ypad[side];
        L.add("Cont.drawing", {xc - a / 2, yc - a / 2, xc - a / 2 + a, yc - a / 2 + a});
        const std::string& net = el[sx.pad_elem[side]].net;
        const Element& pe = el[sx.pad_elem[side]];
        const long ph = pe.lo == pe.hi ? pad_half : c.is_pin(net) ? via_hh : trunk_hw;
        const long pw = std::max({ph, pad_hw, c.is_pin(net) ? via_hw : 0L});
        add_m1(net, {xc - pw, yc - ph, xc + pw, yc + ph});
        if (!label_at.count(net)) label_at[net] = {xc, yc};
      }
      continue;
    }
    // Diffusion slot: Activ from the neighbouring gate edges, contacts, strap.
    for (int side = 0; side < 2; ++side) {
      if (!sx.has[side]) continue;
      const long xl = (i > 0 && sl[i - 1].gate && sl[i - 1].island == sx.island)
                          ? xv(i - 1) + f[side][sl[i - 1].fing[side]].l - f[side][sl[i - 1].fing[side]].l / 2
                          : xv(i) - a / 2 - cc;
      const long xr = (i + 1 < S && sl[i + 1].gate && sl[i + 1].island == sx.island)
                          ? xv(i + 1) - f[side][sl[i + 1].fing[side]].l / 2
                          : xv(i) - a / 2 + a + cc;
      L.add("Activ.drawing", {xl, act_lo(i, side), xr, act_hi(i, side)});
      if (L.pins.count(sx.node[side])) L.pins[sx.node[side]].diff_area += (xr - xl) * (act_hi(i, side) - act_lo(i, side));
      if (!sx.contact[side]) continue;
      Lin lo, hi;
      cont_span(i, side, lo, hi);
      const long clo = m.val(lo), n = m.val(ncont[side][i]);
      for (long q = 0; q < n; ++q)
        L.add("Cont.drawing", {xv(i) - a / 2, clo + q * (a + cb), xv(i) - a / 2 + a, clo + q * (a + cb) + a});
      long y0 = clo - m1c1, y1 = m.val(hi) + m1c1;
      const int o = sx.owner[side];
      if (sx.rail[side] && o < 0) (side ? y1 : y0) = side ? T.height : 0;  // down/up to the rail
      if (sx.rail[side] && o >= 0) {  // rail strap also carrying the rail to gate contacts
        (side ? y1 : y0) = side ? T.height : 0;
        (side ? y0 : y1) = side ? std::min(y0, m.val(el[o].y) - hw[o]) : std::max(y1, m.val(el[o].y) + hw[o]);
      } else if (o >= 0 && trunk[o]) {
        if (side == 0) y1 = std::max(y1, m.val(el[o].y) + trunk_hw);
        else y0 = std::min(y0, m.val(el[o].y) - trunk_hw);
      }
      const std::string net = sx.node[side];
      add_m1(net, {xv(i) - strap_hw, y0, xv(i) - strap_hw + 2 * strap_hw, y1});
      if (!label_at.count(net)) label_at[net] = {xv(i), (y0 + y1) / 2};
    }
  }
  for (size_t e = 0; e < el.size(); ++e) {
    if (!trunk[e] || el[e].lo == el[e].hi) continue;
    const long y = m.val(el[e].y);
    auto end_hw = [&](int i) { return sl[i].gate ? pad_hw : strap_hw; };
    add_m1(el[e].net, {xv(el[e].lo) - end_hw(el[e].lo), y - trunk_hw, xv(el[e].hi) + end_hw(el[e].hi), y + trunk_hw});
  }
  for (auto& [net, at] : label_at)
    if (c.is_pin(net) && !is_rail(net)) L.labels.push_back({net, "Metal1.text", at.first, at.second});
  return {L, m, m.objective_values()};
}

}  // namespace

DeviceCell build_device_cell(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c) {
  std::vector<Finger> f[2];
  const long strip[2] = {T.n1 - T.n0, T.p1 - T.p0};
  for (const auto& mo : c.mos) {
    const std::string where = c.file + ":" + std::to_string(mo.line);
    const int side = mo.pmos ? 1 : 0;
    const long l = grid_of(mo.l, d, where + " l");
    const long lmin = d.len(mo.pmos ? "Gat.a4" : "Gat.a3");
    if (l < lmin)
      throw std::runtime_error(where + ": " + mo.name + " l is below the 3.3 V minimum (" +
                               (mo.pmos ? "Gat.a4" : "Gat.a3") + ")");
    const long w = grid_of(mo.w / mo.ng, d, where + " w/ng");
    if (w > strip[side])
      throw std::runtime_error(where + ": " + mo.name + " finger width exceeds the row's " +
                               (mo.pmos ? "P" : "N") + " strip: raise ng");
    for (int i = 0; i < mo.ng; ++i) f[side].push_back({mo.g, mo.d, mo.s, mo.name, w, l});
  }
  if (f[0].empty() && f[1].empty()) throw std::runtime_error(c.file + ": " + c.name + " has no MOS device");
  auto orders = euler_orderings(f[0], f[1], 48);
  if (orders.empty()) throw std::runtime_error(c.file + ": no ordering of the devices of " + c.name);
  std::optional<Built> best;
  std::string last_err;
  int islands = 0;
  for (auto& o : orders)
    for (int pad_choice = 0; pad_choice < 3; ++pad_choice) try {
      Built b = solve_ordering(d, T, phase, s, c, f, o, pad_choice);
      if (!best || b.obj < best->obj) {
        best = std::move(b);
        islands = int(o.size());
      }
    } catch (const std::runtime_error& e) {
      last_err = e.what();
      if (std::getenv("ORTAP_DEBUG")) {  // which orderings failed, and why
        std::string sig;
        for (auto& isl : o) {
          sig += " |";
          for (size_t q = 0; q < isl.cols.size(); ++q)
            sig += " " + (isl.has_n ? isl.n_nodes[q] : "") + "/" + (isl.has_p ? isl.p_nodes[q] : "") + " [" +
                   isl.cols[q].gate_n + "/" + isl.cols[q].gate_p + "]";
          sig += " " + (isl.has_n ? isl.n_nodes.back() : "") + "/" + (isl.has_p ? isl.p_nodes.back() : "");
        }
        std::fprintf(stderr, "%s pad%d:%s: %s\n", c.name.c_str(), pad_choice, sig.c_str(), e.what());
      }
    }
  if (!best)
    throw std::runtime_error(c.file + ":" + std::to_string(c.line) + ": " + c.name +
                             " cannot be placed and routed in the row template (" + last_err + ")");
  return {best->layout, best->model, islands};
}

}  // namespace ortap

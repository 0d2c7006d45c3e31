#include "logic.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <optional>
#include <stdexcept>

#include "euler.hpp"
#include "logic_parts.hpp"

namespace ortap {
namespace {

using namespace logic;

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

// Builds and solves the model of one ordering, family by family (logic_parts.hpp); throws if
// it cannot be routed.
Built solve_ordering(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c,
                     const std::vector<Finger> f[2], const Ordering& ord, int pad_choice, bool detours) {
  Dims D(d, T);
  D.detours = detours;
  std::vector<Slot> sl = make_slots(s, c, f, ord);
  join_gate_runs(sl, pad_choice);
  std::vector<Element> el = make_elements(s, sl);
  if (detours) split_segments(sl, el);

  Model m(s.name);
  const Lin zero = m.constant(0);
  const Columns C = add_column_vars(D, T, s, sl, m);
  add_column_spacing(d, D, s, f, sl, C, m);
  const std::vector<long> hw = add_trunks(d, D, T, sl, el, C, m);
  TieVars ties = add_ties(d, T, m, C.W, zero + phase, "", 1, false);

  m.minimize(C.k, "width in sites");
  if (detours) {  // Metal2 only where the cell cannot do without (logic_metal2.cpp)
    Lin bridges = zero;
    for (auto& e : el) bridges = bridges + e.bridge;
    m.minimize(bridges, "fewest Metal2 bridges");
  }
  Lin total_c = zero, ysum = zero, xsum = zero;
  for (size_t i = 0; i < sl.size(); ++i) {
    for (int side = 0; side < 2; ++side)
      if (!sl[i].gate && sl[i].contact[side]) total_c = total_c + C.ncont[side][i];
    xsum = xsum + C.x[i];
  }
  for (auto& e : el) ysum = ysum + e.y;
  m.maximize(total_c, "diffusion contacts");
  m.maximize(ties.n[0] + ties.n[1], "tie contacts");
  m.minimize(xsum + ysum, "columns left, trunks low (a unique answer)");
  m.solve();
  CellLayout L = draw_ordering(d, D, T, phase, s, c, f, sl, el, hw, C, ties, m);
  return {L, m, m.objective_values()};
}

}  // namespace

namespace logic {

void device_fingers(const Deck& d, const RowTemplate& T, const CdlCell& c, std::vector<Finger> f[2]) {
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
}

}  // namespace logic

DeviceCell build_device_cell(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c) {
  std::vector<Finger> f[2];
  logic::device_fingers(d, T, c, f);
  auto orders = euler_orderings(f[0], f[1], std::getenv("ORTAP_CAP") ? std::atoi(std::getenv("ORTAP_CAP")) : 48);
  if (orders.empty()) throw std::runtime_error(c.file + ": no ordering of the devices of " + c.name);
  std::optional<Built> best;
  std::string last_err;
  int islands = 0;
  // Gate contacts on their trunks first; detours only for a cell that cannot do
  // without (so that a cell that routes the simple way keeps its layout).
  for (int detours = 0; detours < 2 && !best; ++detours)
  for (auto& o : orders)
    for (int pad_choice = 0; pad_choice < 3; ++pad_choice) try {
      Built b = solve_ordering(d, T, phase, s, c, f, o, pad_choice, detours);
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

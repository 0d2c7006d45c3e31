#include "euler.hpp"

#include <functional>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

namespace ortap {
namespace {

struct Search {
  const std::vector<Finger>& nf;
  const std::vector<Finger>& pf;
  size_t cap;
  std::vector<std::vector<bool>> pairable;  // N finger i may share a gate column with P finger j
  // N finger i and P finger j of different gates in one channel-connected group (a clocked
  // inverter: N gate on the clock, P gate on its complement) may share a split gate column.
  std::vector<std::vector<bool>> stack_split;
  // state: used masks, island kind (0 none, 1 both, 2 n-only, 3 p-only), current nodes
  using Key = std::tuple<uint64_t, uint64_t, int, std::string, std::string>;
  std::map<Key, int> memo;
  std::vector<Ordering> found;
  std::set<std::string> seen;

  struct Move {
    int n, p;          // finger or -1
    bool flip_n, flip_p;
    bool new_island;
    int kind;
    bool clocked = false;  // a split column of a clocked stack (costs half an island)
  };
  // Islands cost 2, split columns within a clocked stack 1 (wherever they fall in the order):
  // a split column joins two stacks that would otherwise need a diffusion break between them.
  static int cost(const Move& mv) { return 2 * int(mv.new_island) + int(mv.clocked); }

  bool gate_left(uint64_t mask, const std::vector<Finger>& f, const std::string& g) const {
    for (size_t i = 0; i < f.size(); ++i)
      if (!(mask >> i & 1) && f[i].gate == g) return true;
    return false;
  }

  // Fingers of one folded device (same gate, nodes and size) are interchangeable: only the
  // first unused one of each such class is tried, which keeps the search small.
  static bool same(const Finger& x, const Finger& y) {
    return x.gate == y.gate && x.w == y.w && x.l == y.l &&
           ((x.a == y.a && x.b == y.b) || (x.a == y.b && x.b == y.a));
  }
  static bool shadowed(uint64_t mask, const std::vector<Finger>& f, size_t i) {
    for (size_t j = 0; j < i; ++j)
      if (!(mask >> j & 1) && same(f[j], f[i])) return true;
    return false;
  }

  std::vector<Move> moves(uint64_t mn, uint64_t mp, int kind, const std::string& cn, const std::string& cp) const {
    std::vector<Move> out;
    auto ends = [](const Finger& f, const std::string& at, bool any, std::vector<bool>& flips) {
      flips.clear();
      if (any) { flips = {false, true}; if (f.a == f.b) flips = {false}; return; }
      if (f.a == at) flips.push_back(false);
      if (f.b == at && f.a != f.b) flips.push_back(true);
    };
    std::vector<bool> fn, fp;
    for (int cont = 1; cont >= 0; --cont) {  // continuing moves first: they cost nothing
      const bool fresh = !cont;
      if (cont && kind == 0) continue;
      // both-sided column
      if (fresh || kind == 1)
        for (size_t i = 0; i < nf.size(); ++i) {
          if ((mn >> i & 1) || shadowed(mn, nf, i)) continue;
          ends(nf[i], cn, fresh, fn);
          if (fn.empty()) continue;
          for (size_t j = 0; j < pf.size(); ++j) {
            if ((mp >> j & 1) || shadowed(mp, pf, j) || !pairable[i][j]) continue;
            // Same gate net; or a split column (two gate contacts) for gates without partners,
            // or for the two gates of one clocked stack.
            const bool clocked = stack_split[i][j];
            if (pf[j].gate != nf[i].gate && !clocked &&
                (gate_left(mp, pf, nf[i].gate) || gate_left(mn, nf, pf[j].gate)))
              continue;
            ends(pf[j], cp, fresh, fp);
            for (bool a : fn)
              for (bool b : fp) out.push_back({int(i), int(j), a, b, fresh, 1, clocked});
          }
        }
      // one-sided columns: only for gates that have no partner left on the other side
      if (fresh || kind == 2)
        for (size_t i = 0; i < nf.size(); ++i) {
          if ((mn >> i & 1) || shadowed(mn, nf, i) || gate_left(mp, pf, nf[i].gate)) continue;
          ends(nf[i], cn, fresh, fn);
          for (bool a : fn) out.push_back({int(i), -1, a, false, fresh, 2});
        }
      if (fresh || kind == 3)
        for (size_t j = 0; j < pf.size(); ++j) {
          if ((mp >> j & 1) || shadowed(mp, pf, j) || gate_left(mn, nf, pf[j].gate)) continue;
          ends(pf[j], cp, fresh, fp);
          for (bool b : fp) out.push_back({-1, int(j), false, b, fresh, 3});
        }
    }
    return out;
  }

  static const std::string& far(const Finger& f, bool flip) { return flip ? f.a : f.b; }
  static const std::string& near(const Finger& f, bool flip) { return flip ? f.b : f.a; }

  int best(uint64_t mn, uint64_t mp, int kind, const std::string& cn, const std::string& cp) {
    const uint64_t all_n = nf.size() == 64 ? ~0ull : (1ull << nf.size()) - 1;
    const uint64_t all_p = pf.size() == 64 ? ~0ull : (1ull << pf.size()) - 1;
    if (mn == all_n && mp == all_p) return 0;
    Key k{mn, mp, kind, cn, cp};
    auto it = memo.find(k);
    if (it != memo.end()) return it->second;
    int b = 1 << 20;
    for (auto& mv : moves(mn, mp, kind, cn, cp)) {
      uint64_t n2 = mn, p2 = mp;
      std::string cn2 = cn, cp2 = cp;
      if (mv.n >= 0) { n2 |= 1ull << mv.n; cn2 = far(nf[mv.n], mv.flip_n); } else if (mv.new_island) cn2.clear();
      if (mv.p >= 0) { p2 |= 1ull << mv.p; cp2 = far(pf[mv.p], mv.flip_p); } else if (mv.new_island) cp2.clear();
      b = std::min(b, cost(mv) + best(n2, p2, mv.kind, cn2, cp2));
    }
    memo[k] = b;
    return b;
  }

  void collect(uint64_t mn, uint64_t mp, int kind, const std::string& cn, const std::string& cp, Ordering& cur) {
    if (found.size() >= cap) return;
    const uint64_t all_n = (1ull << nf.size()) - 1, all_p = (1ull << pf.size()) - 1;
    if (mn == all_n && mp == all_p) {
      std::string sig;
      for (auto& isl : cur) {
        sig += "|";
        for (size_t i = 0; i < isl.cols.size(); ++i)
          sig += (isl.has_n ? isl.n_nodes[i] : "") + "," + (isl.has_p ? isl.p_nodes[i] : "") + "/" +
                 isl.cols[i].gate_n + isl.cols[i].gate_p + "/" +
                 (isl.cols[i].n >= 0 ? std::to_string(nf[isl.cols[i].n].w) : "") +
                 (isl.cols[i].p >= 0 ? std::to_string(pf[isl.cols[i].p].w) : "") + ";";
        sig += (isl.has_n ? isl.n_nodes.back() : "") + "," + (isl.has_p ? isl.p_nodes.back() : "");
      }
      if (seen.insert(sig).second) found.push_back(cur);
      return;
    }
    const int need = best(mn, mp, kind, cn, cp);
    for (auto& mv : moves(mn, mp, kind, cn, cp)) {
      uint64_t n2 = mn, p2 = mp;
      std::string cn2 = cn, cp2 = cp;
      if (mv.n >= 0) { n2 |= 1ull << mv.n; cn2 = far(nf[mv.n], mv.flip_n); } else if (mv.new_island) cn2.clear();
      if (mv.p >= 0) { p2 |= 1ull << mv.p; cp2 = far(pf[mv.p], mv.flip_p); } else if (mv.new_island) cp2.clear();
      if (cost(mv) + best(n2, p2, mv.kind, cn2, cp2) != need) continue;
      Ordering saved = cur;
      if (mv.new_island) {
        Island isl;
        isl.has_n = mv.n >= 0;
        isl.has_p = mv.p >= 0;
        if (isl.has_n) isl.n_nodes.push_back(near(nf[mv.n], mv.flip_n));
        if (isl.has_p) isl.p_nodes.push_back(near(pf[mv.p], mv.flip_p));
        cur.push_back(isl);
      }
      Island& isl = cur.back();
      Column c;
      c.n = mv.n;
      c.p = mv.p;
      if (mv.n >= 0) { c.gate_n = nf[mv.n].gate; isl.n_nodes.push_back(cn2); }
      if (mv.p >= 0) { c.gate_p = pf[mv.p].gate; isl.p_nodes.push_back(cp2); }
      isl.cols.push_back(c);
      collect(n2, p2, mv.kind, cn2, cp2, cur);
      cur = saved;
      if (found.size() >= cap) return;
    }
  }
};

}  // namespace

std::vector<Ordering> euler_orderings(const std::vector<Finger>& nf, const std::vector<Finger>& pf, size_t cap) {
  if (nf.size() > 63 || pf.size() > 63) throw std::runtime_error("too many fingers for one cell");
  // Channel-connected components: diffusion nets joined through devices, rails excluded.
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> root = [&](const std::string& x) -> std::string {
    auto it = parent.find(x);
    if (it == parent.end() || it->second == x) return x;
    return it->second = root(it->second);
  };
  auto rail = [](const std::string& n) { return n == "VDD" || n == "VSS"; };
  for (auto* fs : {&nf, &pf})
    for (auto& f : *fs)
      if (!rail(f.a) && !rail(f.b)) parent[root(f.a)] = root(f.b);
  auto ccc = [&](const Finger& f) { return rail(f.a) ? root(f.b) : root(f.a); };
  // A gate net's N and P fingers pair within one component when such a partner exists (the
  // devices of one logic gate), so that a spare cell keeps its gates apart.
  std::vector<std::vector<bool>> pairable(nf.size(), std::vector<bool>(pf.size(), true));
  for (size_t i = 0; i < nf.size(); ++i)
    for (size_t j = 0; j < pf.size(); ++j) {
      if (nf[i].gate != pf[j].gate || ccc(nf[i]) == ccc(pf[j])) continue;
      bool n_has = false, p_has = false;
      for (auto& q : pf) n_has |= q.gate == nf[i].gate && ccc(q) == ccc(nf[i]);
      for (auto& q : nf) p_has |= q.gate == pf[j].gate && ccc(q) == ccc(pf[j]);
      pairable[i][j] = !n_has && !p_has;
    }
  std::vector<std::vector<bool>> stack_split(nf.size(), std::vector<bool>(pf.size(), false));
  for (size_t i = 0; i < nf.size(); ++i)
    for (size_t j = 0; j < pf.size(); ++j) {
      if (nf[i].gate == pf[j].gate || (rail(nf[i].a) && rail(nf[i].b)) || (rail(pf[j].a) && rail(pf[j].b)) ||
          ccc(nf[i]) != ccc(pf[j]))
        continue;
      // One of the two gates is a clock phase that the group drives on one side only.
      bool n_alone = true, p_alone = true;
      for (auto& q : pf) n_alone &= !(q.gate == nf[i].gate && ccc(q) == ccc(nf[i]));
      for (auto& q : nf) p_alone &= !(q.gate == pf[j].gate && ccc(q) == ccc(pf[j]));
      stack_split[i][j] = n_alone || p_alone;
    }
  Search s{nf, pf, cap, pairable, stack_split, {}, {}, {}};
  Ordering cur;
  s.collect(0, 0, 0, "", "", cur);
  return s.found;
}

}  // namespace ortap

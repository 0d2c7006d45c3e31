// Line-of-diffusion ordering: gate columns whose N and P devices share a gate net, chained so
// that neighbouring columns share a diffusion node (an Euler trail through each diffusion
// graph with a common gate order). A new island (diffusion break) only where no common trail
// exists. Finds every ordering with the fewest islands (up to a cap).
#pragma once
#include <string>
#include <vector>

namespace ortap {

struct Finger {  // one gate finger: an edge of the diffusion graph
  std::string gate, a, b, device;
  long w = 0, l = 0;  // grid units
};

struct Column {
  int n = -1, p = -1;          // finger index on each side, -1: none
  std::string gate_n, gate_p;  // gate nets
};

struct Island {
  bool has_n = false, has_p = false;
  std::vector<Column> cols;
  std::vector<std::string> n_nodes, p_nodes;  // cols.size() + 1 diffusion nodes per side
};

using Ordering = std::vector<Island>;

std::vector<Ordering> euler_orderings(const std::vector<Finger>& nf, const std::vector<Finger>& pf, size_t cap);

}  // namespace ortap

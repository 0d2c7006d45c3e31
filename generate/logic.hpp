// Device cells from hand-written CDL: Euler-ordered gate columns on one N and one P diffusion
// strip, source/drain straps, gate contacts in the gap between the strips, Metal1 trunks, ties
// under the rails. Column positions, contact counts, trunk heights and ties are z3 variables;
// the narrowest feasible ordering is kept.
#pragma once
#include <atomic>
#include <chrono>
#include <limits>
#include <vector>

#include "../rules/deck.hpp"
#include "../solve/model.hpp"
#include "../solve/row_template.hpp"
#include "cdl.hpp"
#include "cells.hpp"
#include "euler.hpp"
#include "layout.hpp"

namespace ortap {

// How a cell's ordering search went, for the run's report.
struct SearchStats {
  int orderings = 0;         // device orderings found
  int candidates = 0;        // distinct models (ordering x gate-contact choice)
  int solved = 0;            // models solved: the others were pruned by their width bound
  double solve_seconds = 0;  // sum of the solve times of its models (on any thread)
  double wall_seconds = 0;   // first model started to last model ended
};

struct DeviceCell {
  CellLayout layout;
  Model model{""};
  int islands = 0;  // diffusion islands (1 = one unbroken line of diffusion)
  SearchStats stats;
};

struct Built;

// The ordering search of one device cell in three steps, so that one pool of threads can solve
// the models of every cell: the constructor lists the candidate models (orderings x gate-contact
// choices) with a lower bound on their width; solve(i) solves the i-th (any thread, each model
// in its own z3 context), unless its bound is wider than a solution already found; finish()
// picks the winner, the same one whatever the number of threads.
class DeviceSearch {
 public:
  DeviceSearch(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c);
  DeviceSearch(const DeviceSearch&) = delete;
  ~DeviceSearch();
  size_t size() const;
  void solve(size_t i);
  // When no candidate routed: adds the detour pass's candidates (indices size()/2 .. size()-1
  // afterwards) and returns true; otherwise false.
  bool add_detour_pass();
  DeviceCell finish();
  // The cell's copy of the deck, with the rules its search used (after finish()).
  const Deck& deck() const { return d_; }

 private:
  struct Candidate;
  Deck d_;
  RowTemplate T_;
  long phase_;
  CellSpec s_;
  CdlCell c_;
  std::vector<Finger> f_[2];
  std::vector<Ordering> orders_;
  std::vector<Candidate> cands_;
  std::vector<size_t> by_bound_;
  std::atomic<long> best_sites_{std::numeric_limits<long>::max()};
  std::chrono::steady_clock::time_point t_made_;
};

// phase: the library's tie-contact grid phase (solved with the tap cells).
DeviceCell build_device_cell(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c);

}  // namespace ortap

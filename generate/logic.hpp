// Device cells from hand-written CDL: Euler-ordered gate columns on one N and one P diffusion
// strip, source/drain straps, gate contacts in the gap between the strips, Metal1 trunks, ties
// under the rails. Column positions, contact counts, trunk heights and ties are z3 variables;
// the narrowest feasible ordering is kept.
#pragma once
#include "../rules/deck.hpp"
#include "../solve/model.hpp"
#include "../solve/row_template.hpp"
#include "cdl.hpp"
#include "cells.hpp"
#include "layout.hpp"

namespace ortap {

struct DeviceCell {
  CellLayout layout;
  Model model{""};
  int islands = 0;  // diffusion islands (1 = one unbroken line of diffusion)
};

// phase: the library's tie-contact grid phase (solved with the tap cells).
DeviceCell build_device_cell(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c);

}  // namespace ortap

// Cell geometry on the grid, by the kit's layer names ("Activ.drawing"), and its GDS writer.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "../rules/deck.hpp"

namespace ortap {

struct Rect {
  long x0, y0, x1, y1;  // grid units
};

struct Label {
  std::string text, layer;  // layer e.g. "Metal1.text"
  long x, y;
};

struct CellLayout {
  std::string name;
  long width = 0, height = 0;  // the prBoundary, grid units
  std::map<std::string, std::vector<Rect>> shapes;
  std::vector<Label> labels;
  void add(const std::string& layer, const Rect& r) { shapes[layer].push_back(r); }
};

// Writes every cell into one GDSII stream (1 nm database unit); shapes of a layer are merged
// with Boost.Polygon first. Written to a temporary file and renamed, so a failed run leaves the
// previous good file in place.
void write_gds(const std::string& path, const std::string& libname, const std::vector<CellLayout>& cells,
               const std::map<std::string, LayerNum>& layers, long grid_nm);

}  // namespace ortap

// Antenna-diode cells from hand CDL: dantenna (N+ Activ in the substrate) and dpantenna (P+
// Activ in the NWell) under the kit's Recog.diode marker, one contact array each, joined by a
// Metal1 bar through the gap to the pin (DIODE); ties under the rails as in every device cell.
#pragma once
#include "cdl.hpp"
#include "cells.hpp"
#include "logic.hpp"

namespace ortap {

DeviceCell build_antenna_cell(const Deck& d, const RowTemplate& T, long phase, const CellSpec& s, const CdlCell& c);

}  // namespace ortap

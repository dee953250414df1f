#pragma once
#include <string>
#include <vector>

#include "characterise/corner.h"
#include "characterise/deck_writer.h"
#include "characterise/liberty_writer.h"
#include "characterise/output_parser.h"
#include "characterise/plan.h"

namespace sumplace {

// One cell at one corner: its arcs, the windows the screen gave, and what the grid gave.
struct Characterised {
  std::vector<double> windows;
  std::vector<ArcPlan> arcs;
  std::vector<Transient> transients;
  DeckResults results;
};

// The internal energy of one output edge (J): what the supplies gave over its
// window, less the current they have settled to by the window's end over the
// whole window, and less what the loads took.
double edgeEnergy(double vdd, double supplyCharge, double settledCurrent, double window, double loadEnergy);

// The Liberty cell of one corner's results.
LibertyCell libertyCell(const DeckCell& cell, double area, const Corner& corner, const Characterised& c);

}  // namespace sumplace

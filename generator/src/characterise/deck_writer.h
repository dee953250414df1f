#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterise/corner.h"
#include "characterise/plan.h"

namespace sumplace {

// The disable arc of a three-state output is timed as this resistor to ground
// pulls the output off its level.
constexpr double kDisablePullOhms = 10e3;

struct DeckCell {
  std::string name;
  std::string netlist;                   // build/extracted/CELL.spice
  std::vector<std::string> ports;        // in .subckt order
  std::vector<std::string> inputs, outputs;
  std::map<std::string, std::string> functions;   // output -> cell.toml's function
  std::vector<std::string> threeState;            // outputs that can be off
  std::string power = "VPWR", ground = "VGND", nwell = "VPB", pwell = "VNB";
};

// What one deck runs: its transients, the window each load's edges get to
// settle in, and whether it also measures the leakage of every input state
// and the charge of three-state outputs.
struct DeckStage {
  std::vector<Transient> transients;
  std::vector<double> windowsNs;         // one per load of the grid
  bool leakage = false;
};

// The ngspice deck for one cell at one corner, running every transient in a
// .control loop with one thread.
std::string writeDeck(const DeckCell& cell, const Corner& corner, const std::vector<ArcPlan>& arcs, const DeckStage& stage,
                      const std::string& kitModels);

}  // namespace sumplace

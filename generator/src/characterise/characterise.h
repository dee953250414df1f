#pragma once
#include <string>
#include <vector>

#include "characterise/corner.h"
#include "characterise/deck_writer.h"
#include "characterise/output_parser.h"
#include "characterise/plan.h"

namespace sumplace {

struct CharacteriseOptions {
  std::string limits = "signoff/sumplace.limits.toml";
  std::string out = "build";
  std::string kitModels;                 // libs.tech/combined/sky130.lib.spice
  int jobs = 0;                          // 0: the cores this process may use
};

// Characterises every cell at every corner and writes build/lib/sumplace__CORNER.lib,
// and each cell's Verilog model again with the tt corner's delays.
void characterise(const std::vector<std::string>& cellDirs, const CharacteriseOptions& options);

// Reads a deck's log, naming the transient whose measure failed: a disable arc
// whose output does not leave its level through the pull resistor fails as an
// output that holds.
DeckResults readDeckLog(const std::string& text, const std::string& log, const std::string& cell, const std::vector<ArcPlan>& arcs,
                        const DeckStage& stage, int leakageStates, const std::vector<std::string>& chargedOutputs);

}  // namespace sumplace

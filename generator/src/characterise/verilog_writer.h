#pragma once
#include <string>
#include <vector>

#include "characterise/liberty_writer.h"
#include "netlist.h"
#include "writers.h"

namespace sumplace {

// A specify path delay in ns: rise and fall, and for a three-state output the turn-off.
struct SpecifyPath {
  std::string input, output;
  double rise = 0, fall = 0;
  double turnOff = -1;   // negative: no third value
};

// The behavioural model of a cell from its cell.toml, with a specify block
// where `specify` holds paths.
std::string writeVerilog(const Schematic& schematic, const CellSpec& spec, const Provenance& source,
                         const std::vector<SpecifyPath>& specify = {}, const std::string& specifyNote = "");

// The specify block takes every delay at this point of the tt tables: a
// 0.053 ns input slew into 0.0034 pF, about two kit inputs.
constexpr int kSpecifySlew = 2, kSpecifyLoad = 2;

// One path per input and output of the cell's Liberty arcs, each the largest
// delay of its arcs at the specify point.
std::vector<SpecifyPath> specifyPaths(const LibertyCell& cell);

}  // namespace sumplace

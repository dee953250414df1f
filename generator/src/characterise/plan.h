#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterise/output_parser.h"
#include "netlist.h"

namespace sumplace {

// The kit's grid: input slews (20% to 80%) in ns and loads in pF.
const std::vector<double>& gridSlews();
const std::vector<double>& gridLoads();

// One arc of a cell: an input edge and the output edge it causes. A
// combinational arc holds one sense; an adder output that is non-unate in an
// input has one positive and one negative arc. The side states are the
// values of the other inputs under which the arc has that sense.
struct ArcPlan {
  std::string input, output;
  std::string type = "combinational";   // or three_state_enable, three_state_disable
  bool positive = true;                  // the output follows the input
  bool drivenHigh = true;                // three-state: the level the output is driven to
  std::vector<std::map<std::string, bool>> sideStates;
};

// The arcs of a cell, from the functions of its cell.toml.
std::vector<ArcPlan> planArcs(const CellSpec& spec, const std::vector<std::string>& ports);

// Whether the one edge of a three-state arc is a rise of its output: an enable
// towards 1, or a disable from 0 through the pull resistor.
bool timesOutputRise(const ArcPlan& arc);

// One transient: the arc's input makes both edges at one grid point, each in a
// run of its own.
struct Transient {
  int arc = 0;
  std::map<std::string, bool> side;
  int slew = 0, load = 0;       // grid indices
};

// The transient's arc, side state and grid point in words, for messages.
std::string describeTransient(const ArcPlan& arc, const Transient& transient);

// The screen runs every arc in every side state at the grid's four corner
// points, with a long window. From it each load of the grid gets the window
// that its edges have to settle in (ns): twice the screen's longest delay plus
// slew, taken along a straight line between the smallest and the largest load,
// and at least 10 ns.
std::vector<Transient> screenTransients(const std::vector<ArcPlan>& arcs);
std::vector<double> loadWindows(const std::vector<Transient>& screen, const std::vector<Measured>& measured);

// Every arc in every side state at every point of the grid.
std::vector<Transient> gridTransients(const std::vector<ArcPlan>& arcs);

// Which transient of `transients` sets a table's value at each point: of the
// side states of arc `arc` at that point, the one whose edge is the slowest.
// Delay and slew both come from that state, as the arcs check asks.
std::vector<std::vector<int>> slowestAt(const std::vector<Transient>& transients, const std::vector<Measured>& measured, int arc, bool rising);

}  // namespace sumplace

#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty.h"
#include "netlist.h"

namespace sumplace {

// A corner of signoff/sumplace.limits.toml.
struct Corner {
  std::string name;      // tt_025C_1v80
  std::string process;   // tt
  double vdd = 0;
  double temperature = 0;
};
std::vector<Corner> readCorners(const std::string& limitsPath);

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

// One transient: the arc's input goes through both edges at one grid point.
struct Transient {
  int arc = 0;
  std::map<std::string, bool> side;
  int slew = 0, load = 0;       // grid indices
};

// What one transient gave: the delays and slews of the output's rise and fall;
// for each edge the supply charge over its energy window (C, negative where the
// supplies deliver it), that window (s), the supply current at the window's
// end (A, negative likewise) and the energy its loads took from the
// supplies (J); and the charge the input's source gave over each edge's time
// (C, negative where it charged the input).
struct Measured {
  double riseDelay = 0, fallDelay = 0, riseSlew = 0, fallSlew = 0;
  double riseSupply = 0, fallSupply = 0;
  double riseWindow = 0, fallWindow = 0;
  double riseSettled = 0, fallSettled = 0;
  double riseLoad = 0, fallLoad = 0;
  double riseInputCharge = 0, fallInputCharge = 0;
};

// Reads ngspice's output of a deck: one line `sumplace K NAME VALUE` for each
// measure of transient K, and `sumplace leak K VALUE` for each leakage state.
// A failed measure, an ngspice error, a line that does not parse, a value that
// is not a finite number or a missing value fails, naming the log.
// Three-state outputs also give `sumplace cap OUTPUT rise|fall VALUE`, the
// charge that a ramp on the output draws while the output is off.
struct DeckResults {
  std::vector<Measured> transients;
  std::vector<double> leakage;                         // W, one per state of everyState(inputs)
  std::map<std::string, std::pair<double, double>> outputCharge;   // C, rise and fall
};
// The internal energy of one output edge (J): what the supplies gave over its
// window, less the current they have settled to by the window's end over the
// whole window, and less what the loads took.
double edgeEnergy(double vdd, double supplyCharge, double settledCurrent, double window, double loadEnergy);

DeckResults parseDeckOutput(const std::string& text, const std::string& log, int transients, int leakageStates,
                            const std::vector<std::string>& chargedOutputs = {});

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

struct DeckCell {
  std::string name;
  std::string netlist;                   // build/extracted/CELL.spice
  std::vector<std::string> ports;        // in .subckt order
  std::vector<std::string> inputs, outputs;
  std::map<std::string, std::string> functions;   // output -> cell.toml's function
  std::vector<std::string> threeState;            // outputs that can be off
  std::string power = "VPWR", ground = "VGND", nwell = "VPB", pwell = "VNB";
};

// The ngspice deck for one cell at one corner, running every transient in a
// .control loop with one thread, then the leakage of every input state.
std::string writeDeck(const DeckCell& cell, const Corner& corner, const std::vector<ArcPlan>& arcs, const std::vector<Transient>& transients,
                      const std::string& kitModels, bool leakage, const std::vector<double>& windowsNs);

struct CharacteriseOptions {
  std::string limits = "signoff/sumplace.limits.toml";
  std::string out = "build";
  std::string kitModels;                 // libs.tech/combined/sky130.lib.spice
  std::string rules = "rules/sky130.toml";
  int jobs = 0;                          // 0: the cores this process may use
};

// Characterises every cell at every corner and writes build/lib/sumplace__CORNER.lib.
void characterise(const std::vector<std::string>& cellDirs, const CharacteriseOptions& options);

}  // namespace sumplace

#pragma once
#include <string>
#include <vector>

namespace sumplace {

// A table over the grid: values[i][j] at input slew i and output load j.
struct LibertyTable {
  std::vector<std::vector<double>> values;
};

// One timing group of an output pin. Three-state arcs have the types
// "three_state_enable" and "three_state_disable".
struct LibertyTiming {
  std::string relatedPin;
  std::string sense;   // "positive_unate" or "negative_unate"
  std::string type;    // "combinational", "three_state_enable" or "three_state_disable"
  LibertyTable cellRise, cellFall, riseTransition, fallTransition;
  bool hasRise = true, hasFall = true;   // a disable arc may hold one edge only
};

// Internal energy of an output pin per edge of the output, in pJ.
struct LibertyPower {
  std::string relatedPin;
  LibertyTable risePower, fallPower;
};

struct LibertyPin {
  std::string name;
  std::string direction;             // "input" or "output"
  double capacitance = 0;            // pF; inputs and three-state outputs
  double riseCapacitance = 0, fallCapacitance = 0;
  std::string function;              // outputs, in Liberty's syntax
  std::string threeState;            // the condition that turns the output off
  double maxCapacitance = 0;         // outputs: the grid's largest load
  std::vector<LibertyTiming> timings;
  std::vector<LibertyPower> powers;
};

struct LibertyLeakage {
  std::string when;                  // in Liberty's syntax, such as "!A&B&CIN"
  double value = 0;                  // nW
};

struct LibertyPgPin {
  std::string name;
  std::string type;                  // primary_power, primary_ground, nwell, pwell
};

struct LibertyCell {
  std::string name;
  double area = 0;                   // um2
  std::vector<LibertyLeakage> leakages;
  std::vector<LibertyPgPin> pgPins;
  std::vector<LibertyPin> pins;
};

struct LibertyLibrary {
  std::string name;                  // sumplace__tt_025C_1v80
  std::string corner;                // tt_025C_1v80, the operating conditions
  double process = 1, voltage = 0, temperature = 0;
  std::vector<double> slews;         // ns, 20% to 80%
  std::vector<double> loads;         // pF
  std::vector<LibertyCell> cells;
};

// The Liberty text, first line naming its generator and sources. Fails, naming
// the cell, pin and table, on a table that does not fill the grid or holds a
// value that is not a finite number.
std::string writeLiberty(const LibertyLibrary& library, const std::string& generatedBy);

}  // namespace sumplace

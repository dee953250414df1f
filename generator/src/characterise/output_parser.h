#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "common.h"

namespace sumplace {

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

// The measures that the deck echoes for every transient, in order.
const std::vector<std::string>& measureNames();

struct DeckResults {
  std::vector<Measured> transients;
  std::vector<double> leakage;                                     // W, one per state of everyState(inputs)
  std::map<std::string, std::pair<double, double>> outputCharge;   // C, rise and fall
};

// A measure that ngspice could not take, or another ngspice error, inside one
// transient. `transient` is -1 where the error came before the first one.
class DeckFailure : public Error {
 public:
  DeckFailure(const std::string& what, int transient, std::string measure)
      : Error(what), transient(transient), measure(std::move(measure)) {}
  int transient;
  std::string measure;   // the failed measure's name, or empty
};

// Reads ngspice's output of a deck. Each transient K starts with the line
// `sumplace K begin` and gives one line `sumplace K NAME VALUE` for each
// measure; leakage state S gives `sumplace leak S VALUE`, and a three-state
// output `sumplace cap OUTPUT rise|fall VALUE`, the charge that a ramp on the
// output draws while it is off. A failed measure, an ngspice error or a
// netlist line that ngspice dropped throws DeckFailure; a line that does not
// parse, a value that is not a finite number or a missing value throws Error.
// Each names the log and its line.
DeckResults parseDeckOutput(const std::string& text, const std::string& log, int transients, int leakageStates,
                            const std::vector<std::string>& chargedOutputs = {});

}  // namespace sumplace

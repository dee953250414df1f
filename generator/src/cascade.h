#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterise/corner.h"

namespace sumplace {

// The share by which the cascade bench's delay may differ from OpenSTA's on
// the routed block before the two disagree.
constexpr double kCascadeTolerance = 0.15;

// A bench deck ready for ngspice at one corner: its title line, then the kit's
// models, the temperature, vdd and each netlist, then the rest of the bench.
std::string benchDeck(const std::string& bench, const std::string& benchPath, const Corner& corner, const std::string& kitModels,
                      const std::vector<std::string>& netlists);

// The cascade bench runs both settings of A and B, and each of its delays is
// the slower one's.
constexpr size_t kCascadeSettings = 2;

// The `NAME_ns = VALUE` lines of a log. Other lines are left alone; a figure
// whose value is no finite number, or one given twice, fails.
std::map<std::string, double> readFigureLines(const std::string& text, const std::string& log);

// The delays of the cascade bench's ngspice log, each the greater of the two
// that its settings of A and B print. A line that ngspice dropped, an error or
// a failed measure anywhere in the log fails, and so does a figure that is not
// printed once for each setting.
std::map<std::string, double> readBenchFigures(const std::string& text, const std::string& log);

struct CascadeRow {
  std::string figure;
  double bench = 0, sta = 0;
  double share = 0;      // (sta - bench) / bench
  bool within = true;
  bool listed = false;   // a miss that signoff/pending lists
};

// Each figure of the bench beside OpenSTA's. A figure that either side lacks
// fails. Rows outside the tolerance are misses; a miss must be listed in
// `listed` (keys cascade:CORNER/FIGURE), and a listed figure that is within it
// fails as a stale row. A row that names no corner of `corners`, or no figure
// of the bench at this corner, fails as unknown.
std::vector<CascadeRow> compareCascade(const std::map<std::string, double>& bench, const std::map<std::string, double>& sta,
                                       const std::string& corner, const std::vector<std::string>& listed,
                                       const std::vector<std::string>& corners);

// The keys of signoff/pending's rows that start with `prefix`.
std::vector<std::string> pendingKeys(const std::string& pendingPath, const std::string& prefix);

}  // namespace sumplace

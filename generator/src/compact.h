#pragma once
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "draw.h"
#include "routeshapes.h"

namespace sumplace {

// v[j] - v[i] >= d, named by the rule that asks for it.
struct Difference {
  int i = 0, j = 0;
  Coord d = 0;
  std::string rule;
};

struct Variables {
  int columns = 0;
  int regions = 0;
  int zero() const { return columns + regions; }
  int width() const { return columns + regions + 1; }
  int count() const { return columns + regions + 2; }
  int edge(int region) const { return columns + region; }
};

// The least solution of difference constraints with the zero variable at 0:
// each variable takes the greatest of the lower bounds that reach it.
std::vector<Coord> leastSolution(const std::vector<Difference>& constraints, const Variables& vars);

// The widest cell, in sites.
constexpr int kMaxSites = 96;

// Whole sites that a cell at least `width` wide takes; more than kMaxSites
// fails, naming the cell and the draw stage.
int siteCount(Coord width, Coord site, const std::string& cell);

// Index of the narrowest of the widths, the earliest of equal ones; -1 for none.
int narrowest(const std::vector<Coord>& widths);

// The device rules between the columns for one set of contacts.
struct DeviceModel {
  Variables vars;
  std::vector<Difference> constraints;
  std::vector<std::string> edgeKind;   // per region: "", "end" or "start"
};

// The device rules between the columns for the contacts of each region.
// heights gives the y of each contact, as contactsAt its column; without them
// every contact keeps licon.5c along the row to a diffusion end.
DeviceModel deviceConstraints(const ColumnPlan& plan, const Template& tmpl, const RuleTable& rules,
                              const std::map<int, std::vector<int>>& contactsAt, const std::map<int, std::vector<Coord>>* heights);

// One legal route with the least column positions that its shapes allow.
struct CompactedRoute {
  RoutedShapes routed;
  DeviceModel model;
  std::vector<Difference> constraints;   // the device rules and the spacings of the shapes
  std::vector<Coord> least;
  Coord width() const { return least[model.vars.width()]; }
};

// What the compact stage hands on: the narrowest route of the last round that
// narrowed the cell, and how many rounds found a legal route.
struct CompactedCell {
  CompactedRoute best;
  int rounds = 0;
  bool countReached = false;   // the last round still narrowed the cell
};

// Which round the rounds of route and compaction keep, how many ran, and
// whether the count ran out while the width still fell.
struct RoundsOutcome {
  int kept = -1;
  int run = 0;
  bool countReached = false;
};

// Runs round 0, then rounds 1, 2 and on, each from the round kept so far,
// until a round has no legal route (nullopt), a round is no narrower, or
// maxRounds have run. The narrowest round is kept, the earliest of equal ones.
// A first round without a legal route fails.
RoundsOutcome runRounds(int maxRounds, const std::function<std::optional<Coord>(int)>& round);

// Rounds of route and compaction, each routing on the columns where the last
// one packed them, until the width stops falling or options.drawRounds is spent.
CompactedCell routeAndCompact(const PlacedCell& cell, const DrawOptions& options);

// What the final draw hands on: the x of every column and of every free
// diffusion end, and the cell's width in whole sites.
struct ColumnDraw {
  std::vector<Coord> x;           // per column
  std::vector<Coord> regionEnd;   // per region, where its diffusion ends without a gate
  Coord width = 0;
  int sites = 0;
};

// SMT over the x of every column: the fewest sites first, then everything packed left.
ColumnDraw drawColumns(const PlacedCell& cell, const CompactedRoute& route, const SolverSettings& settings,
                       std::vector<SolveRecord>* records);

}  // namespace sumplace

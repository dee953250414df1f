#pragma once
#include <string>
#include <vector>

#include "layout.h"
#include "place.h"
#include "route.h"
#include "rules.h"
#include "smt.h"
#include "template.h"

namespace sumplace {

// Magic's paint types for the layers that the generator draws.
enum class Paint { NDiff, PDiff, NDiffC, PDiffC, NMos, PMosHvt, PMos, Poly, PolyCont, Li, Mcon, Met1, NWell, PWell };
const char* paintName(Paint paint);

struct PaintRect {
  Paint paint = Paint::Li;
  Rect rect;
  std::string net;   // "" where the shape belongs to no net (wells)
};

struct ContactLanding {
  std::string net;
  std::string where;       // "N diffusion", "P diffusion" or "poly"
  int column = 0;
  Coord x = 0, y = 0;
  int cuts = 1;
  std::string reason;      // why one cut, where there is one
};

struct CellLayout {
  std::string name;
  Coord width = 0;
  int sites = 0;
  std::vector<Coord> x;
  std::vector<PaintRect> paints;
  std::vector<ContactLanding> landings;
  std::vector<SolveRecord> solves;
  std::vector<std::string> ports;
  std::map<std::string, PinUse> pins;
  int routeIterations = 0;
  int routeRounds = 0;
  Coord npcBottom = 0, npcTop = 0;
};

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

// A piece of one layer along a line, from low to high.
struct Span {
  Coord low = 0, high = 0;
};

// The pieces merged where they overlap or leave a gap narrower than `space`,
// in order along the line.
std::vector<Span> mergeSpans(std::vector<Span> spans, Coord space);

struct DrawOptions {
  int routeIterations = 300;
  int drawRounds = 6;   // rounds of route and compaction at most
};

// Index of the narrowest of the widths, the earliest of equal ones; -1 for none.
int narrowest(const std::vector<Coord>& widths);

// The whole flow for one cell: fold, place, route, draw, contact.
CellLayout generateCell(const Schematic& schematic, const CellSpec& spec, const RuleTable& rules, const SolverSettings& settings,
                        const DrawOptions& options);

}  // namespace sumplace

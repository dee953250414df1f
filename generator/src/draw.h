#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "layout.h"
#include "netlist.h"
#include "place.h"
#include "route.h"
#include "rules.h"
#include "smt.h"
#include "template.h"

namespace sumplace {

// Magic's paint types for the layers that the generator draws.
enum class Paint { NDiff, PDiff, NDiffC, PDiffC, NMos, NMosLvt, PMosHvt, PMos, Poly, PolyCont, Li, Mcon, Met1, Via1, Met2, NWell, PWell };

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
  std::string switchRail;   // the output drawn on met2, if any
  int routeIterations = 0;
  int routeRounds = 0;
  bool roundCountReached = false;
  Coord npcBottom = 0, npcTop = 0;
  std::vector<Rect> hvtpPieces;   // the hvtp band, as mask hints
  std::vector<Rect> lvtnIslands;  // the lvtn over nfet_01v8_lvt gates, as mask hints
};

struct DrawOptions {
  int routeIterations = 300;
  int drawRounds = 6;   // rounds of route and compaction at most
};

// What the place stage hands on: the fingers in their slots and the columns
// under them, beside the cell and the rules that every later stage reads.
struct PlacedCell {
  const Schematic& schematic;
  const CellSpec& spec;
  const RuleTable& rules;
  const Template& tmpl;
  Placement placement;
  ColumnPlan plan;
  std::map<std::pair<int, int>, int> regionOfContact;   // (column, row) -> region
};

// The whole flow for one cell: place, route and compact, draw, paint, contact.
CellLayout generateCell(const Schematic& schematic, const CellSpec& spec, const RuleTable& rules, const SolverSettings& settings,
                        const DrawOptions& options);

}  // namespace sumplace

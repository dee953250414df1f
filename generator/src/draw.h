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
  int softConflicts = 0;
  Coord npcBottom = 0, npcTop = 0;
  std::vector<std::string> templateNotes;
};

struct DrawOptions {
  int routeIterations = 300;
};

// The whole flow for one cell: fold, place, route, draw, contact.
CellLayout generateCell(const Schematic& schematic, const CellSpec& spec, const RuleTable& rules, const SolverSettings& settings,
                        const DrawOptions& options);

}  // namespace sumplace

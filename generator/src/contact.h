#pragma once
#include <functional>
#include <string>
#include <vector>

#include "common.h"
#include "compact.h"
#include "draw.h"

namespace sumplace {

// Where the cuts of one landing may sit: the routed cut, the range its centre
// may take in each direction, and the pitch of two cuts.
struct CutSpace {
  Coord x = 0, y = 0;
  Coord yLow = 0, yHigh = 0;
  Coord xLow = 0, xHigh = 0;
  Coord pitch = 0;
  std::string what;   // "diffusion" or "poly", for the reason
};

struct CutPlan {
  bool two = false;
  Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;   // both cuts when two
  std::string reason;                      // why one, when one
};

// Tries a stacked pair, then a pair side by side, each placed so that the
// routed cut's position stays covered. `clear(x1, y1, x2, y2)` says whether the
// pair and the li that covers it leave every other shape at its spacing.
CutPlan planSecondCut(const CutSpace& space, const std::function<bool(Coord, Coord, Coord, Coord)>& clear);

// Whether a piece grown over a pair keeps every painted shape of one layer at
// `space`. A shape of the landing's own net may overlap or touch the piece. A
// gap under the spacing to one is a notch: `own`, the landing's routed piece,
// may fill it, or else a fill across the gap, at least `width` wide and clear
// of other nets, joins the two, and goes into `fills`.
bool pieceClear(const Rect& grown, const Rect& own, const std::vector<PaintRect>& paints, Paint type, const std::string& net, Coord space,
                Coord width, std::vector<Rect>* fills);

// The contact stage: a second cut on every landing where a pair fits without
// moving anything else. Each landing takes its x from the draw, and its cut
// count, or its reason for one cut. The li and poly grown over each pair go
// into `paints`, and then every cut.
void addSecondCuts(const PlacedCell& cell, const ColumnDraw& drawn, std::vector<ContactLanding>* landings, std::vector<PaintRect>* paints);

}  // namespace sumplace

#include "contact.h"

#include <algorithm>

namespace sumplace {

CutPlan planSecondCut(const CutSpace& space, const std::function<bool(Coord, Coord, Coord, Coord)>& clear) {
  CutPlan plan;
  std::string stacked, side;

  // a stacked pair spans the routed cut
  if (space.yHigh == space.yLow) {
    stacked = "the " + space.what + " row holds one cut across";
  } else if (space.yHigh - space.yLow < space.pitch) {
    stacked = "the " + space.what + " offers " + formatUm(std::max<Coord>(0, space.yHigh - space.yLow)) + " um between cut centres across, a stacked pair needs " +
              formatUm(space.pitch);
  } else {
    for (Coord low = std::max(space.yLow, space.y - space.pitch); low <= std::min(space.yHigh - space.pitch, space.y); ++low)
      if (clear(space.x, low, space.x, low + space.pitch)) {
        plan.two = true;
        plan.x1 = plan.x2 = space.x;
        plan.y1 = low;
        plan.y2 = low + space.pitch;
        return plan;
      }
    stacked = "a stacked pair would come too close to the shapes around it";
  }

  if (space.xHigh - space.xLow < space.pitch) {
    side = "along it " + formatUm(std::max<Coord>(0, space.xHigh - space.xLow)) + " um";
  } else {
    for (Coord low = std::max(space.xLow, space.x - space.pitch); low <= std::min(space.xHigh - space.pitch, space.x); ++low)
      if (clear(low, space.y, low + space.pitch, space.y)) {
        plan.two = true;
        plan.x1 = low;
        plan.x2 = low + space.pitch;
        plan.y1 = plan.y2 = space.y;
        return plan;
      }
    side = "a pair side by side would come too close to the shapes around it";
  }
  plan.x1 = space.x;
  plan.y1 = space.y;
  plan.reason = stacked + "; " + side;
  return plan;
}

}  // namespace sumplace

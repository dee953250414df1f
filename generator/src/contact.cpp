#include "contact.h"

#include <algorithm>
#include <cstdlib>
#include <tuple>

#include "paint.h"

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

bool pieceClear(const Rect& grown, const Rect& own, const std::vector<PaintRect>& paints, Paint type, const std::string& net, Coord space,
                Coord width, std::vector<Rect>* fills) {
  std::vector<Rect> found;
  for (const auto& p : paints) {
    if (p.paint != type) continue;
    Coord gap = gapBetween(grown, p.rect);
    if (gap >= space) continue;
    if (p.net != net) return false;
    if (gap == 0) continue;
    bool apartX = std::max(grown.x0, p.rect.x0) > std::min(grown.x1, p.rect.x1);
    bool apartY = std::max(grown.y0, p.rect.y0) > std::min(grown.y1, p.rect.y1);
    Rect between = {std::min(grown.x1, p.rect.x1), std::min(grown.y1, p.rect.y1), std::max(grown.x0, p.rect.x0), std::max(grown.y0, p.rect.y0)};
    if (between.x0 > between.x1) std::swap(between.x0, between.x1);
    if (between.y0 > between.y1) std::swap(between.y0, between.y1);
    if (own.x0 <= between.x0 && own.x1 >= between.x1 && own.y0 <= between.y0 && own.y1 >= between.y1) continue;
    // The gap is filled where it spans at least a wire's width across.
    if (apartX == apartY) return false;
    if ((apartY ? between.x1 - between.x0 : between.y1 - between.y0) < width) return false;
    found.push_back(between);
  }
  for (const auto& fill : found)
    for (const auto& p : paints)
      if (p.paint == type && p.net != net && gapBetween(fill, p.rect) < space) return false;
  if (fills) fills->insert(fills->end(), found.begin(), found.end());
  return true;
}

void addSecondCuts(const PlacedCell& cell, const ColumnDraw& drawn, std::vector<ContactLanding>* landingList, std::vector<PaintRect>* paints) {
  const Template& tmpl = cell.tmpl;
  const RuleTable& rules = cell.rules;
  const auto& x = drawn.x;
  const Coord W = drawn.width;
  auto& landings = *landingList;
  auto paint = [&](Paint p, Rect r, const std::string& net) { addPaint(paints, p, r, net); };
  const Coord halfLicon = rules["licon_size"] / 2;

  // one cut per landing, as routed
  const Coord cutPitch = rules["licon_size"] + rules["licon_space"];
  auto cutAt = [&](Coord cx, Coord cy) -> Rect { return {cx - halfLicon, cy - halfLicon, cx + halfLicon, cy + halfLicon}; };
  std::vector<Rect> cuts;
  for (auto& landing : landings) {
    landing.x = x[landing.column];
    cuts.push_back(cutAt(landing.x, landing.y));
  }
  // the li over a pair encloses both cuts by li.5 along the pair
  auto pairLi = [&](Coord x1, Coord y1, Coord x2, Coord y2) -> Rect {
    bool stacked = x1 == x2;
    Coord alongX = stacked ? tmpl.liHalf : tmpl.contactLiHalfY, alongY = stacked ? tmpl.contactLiHalfY : tmpl.liHalf;
    return {std::min(x1, x2) - alongX, std::min(y1, y2) - alongY, std::max(x1, x2) + alongX, std::max(y1, y2) + alongY};
  };
  // li or poly grown for a pair clears every shape that it does not already overlap
  auto grownClear = [&](const Rect& grown, const Rect& own, Paint type, const std::string& net, Coord space, std::vector<Rect>* fills = nullptr) {
    Coord width = type == Paint::Li ? rules["li_width"] : rules["poly_width"];
    return pieceClear(grown, own, *paints, type, net, space, width, fills);
  };
  for (size_t i = 0; i < landings.size(); ++i) {
    auto& landing = landings[i];
    CutSpace space;
    space.x = landing.x;
    space.y = landing.y;
    space.pitch = cutPitch;
    bool poly = landing.where == "poly";
    Rect ownLi = {landing.x - tmpl.liHalf, landing.y - tmpl.contactLiHalfY, landing.x + tmpl.liHalf, landing.y + tmpl.contactLiHalfY};
    Rect ownPoly = {landing.x - tmpl.padHalfX, landing.y - tmpl.padHalfY, landing.x + tmpl.padHalfX, landing.y + tmpl.padHalfY};
    if (poly) {
      space.what = "poly contact";
      space.yLow = space.yHigh = landing.y;
      space.xLow = landing.x - cutPitch;
      space.xHigh = landing.x + cutPitch;
    } else {
      int row = landing.where == "N diffusion" ? 0 : 1;
      int regionIndex = cell.regionOfContact.at({landing.column, row});
      const Region& region = cell.plan.regions[regionIndex];
      space.what = "diffusion";
      const auto& pins = cell.spec.pins;
      bool ground = pins.count(region.node) && pins.at(region.node) == PinUse::Ground;
      bool power = pins.count(region.node) && pins.at(region.node) == PinUse::Power;
      std::tie(space.yLow, space.yHigh) =
          tmpl.contactRange(row, region.heightMin, row == 0 ? ground : power, rules, cell.schematic.name, "contact", region.lowVt);
      // along the row: the gates on both sides, or the diffusion's own end
      Coord end = drawn.regionEnd[regionIndex];
      Coord inset = halfLicon + rules["diff_enclose_licon_one"];
      bool atEnd = region.leftGate < 0 || region.rightGate < 0;
      if (atEnd && std::abs(landing.x - end) < inset) {
        // The routed cut took licon.5a along the row, so every cut of the pair
        // keeps licon.5c across the finger instead.
        inset = halfLicon + rules["diff_enclose_licon"];
        Coord across = rules["diff_enclose_licon_one"] - rules["diff_enclose_licon"];
        space.yLow += across;
        space.yHigh -= across;
      }
      space.xLow = region.leftGate >= 0 ? x[region.leftGate] + tmpl.contactToGate : end + inset;
      space.xHigh = region.rightGate >= 0 ? x[region.rightGate] - tmpl.contactToGate : end - inset;
    }
    auto clear = [&](Coord x1, Coord y1, Coord x2, Coord y2) {
      for (size_t j = 0; j < cuts.size(); ++j) {
        if (j == i) continue;
        if (gapBetween(cutAt(x1, y1), cuts[j]) < rules["licon_space"] || gapBetween(cutAt(x2, y2), cuts[j]) < rules["licon_space"]) return false;
      }
      Rect li = pairLi(x1, y1, x2, y2);
      if (li.x0 < tmpl.edgeLi || li.x1 > W - tmpl.edgeLi) return false;
      if (!grownClear(li, ownLi, Paint::Li, landing.net, rules["li_space"])) return false;
      if (poly) {
        Rect pad = {std::min(x1, x2) - tmpl.padHalfX, ownPoly.y0, std::max(x1, x2) + tmpl.padHalfX, ownPoly.y1};
        if (pad.x0 < tmpl.edgePoly || pad.x1 > W - tmpl.edgePoly) return false;
        if (!grownClear(pad, ownPoly, Paint::Poly, landing.net, rules["poly_space"])) return false;
      }
      return true;
    };
    CutPlan cutPlan = planSecondCut(space, clear);
    if (!cutPlan.two) {
      landing.reason = cutPlan.reason;
      continue;
    }
    landing.cuts = 2;
    cuts[i] = cutAt(cutPlan.x1, cutPlan.y1);
    cuts.push_back(cutAt(cutPlan.x2, cutPlan.y2));
    Rect li = pairLi(cutPlan.x1, cutPlan.y1, cutPlan.x2, cutPlan.y2);
    std::vector<Rect> liFills, polyFills;
    grownClear(li, ownLi, Paint::Li, landing.net, rules["li_space"], &liFills);
    paint(Paint::Li, li, landing.net);
    for (const auto& fill : liFills) paint(Paint::Li, fill, landing.net);
    if (poly) {
      Rect pad = {std::min(cutPlan.x1, cutPlan.x2) - tmpl.padHalfX, ownPoly.y0, std::max(cutPlan.x1, cutPlan.x2) + tmpl.padHalfX, ownPoly.y1};
      grownClear(pad, ownPoly, Paint::Poly, landing.net, rules["poly_space"], &polyFills);
      paint(Paint::Poly, pad, landing.net);
      for (const auto& fill : polyFills) paint(Paint::Poly, fill, landing.net);
    }
  }
  for (const auto& cut : cuts) {
    bool padRow = cut.y0 > tmpl.nDiffTopMax && cut.y1 < tmpl.pDiffBottomMin;
    bool nRow = cut.y1 <= tmpl.nDiffTopMax;
    paint(padRow ? Paint::PolyCont : (nRow ? Paint::NDiffC : Paint::PDiffC), cut, "");
  }
}

}  // namespace sumplace

#include "paint.h"

#include <utility>

namespace sumplace {

const char* paintName(Paint paint) {
  switch (paint) {
    case Paint::NDiff: return "ndiff";
    case Paint::PDiff: return "pdiff";
    case Paint::NDiffC: return "ndiffc";
    case Paint::PDiffC: return "pdiffc";
    case Paint::NMos: return "nmos";
    case Paint::PMosHvt: return "pmoshvt";
    case Paint::PMos: return "pmos";
    case Paint::Poly: return "poly";
    case Paint::PolyCont: return "polycont";
    case Paint::Li: return "locali";
    case Paint::Mcon: return "viali";
    case Paint::Met1: return "metal1";
    case Paint::NWell: return "nwell";
    case Paint::PWell: return "pwell";
  }
  return "?";
}

void addPaint(std::vector<PaintRect>* paints, Paint paint, const Rect& rect, const std::string& net) {
  if (rect.x1 > rect.x0 && rect.y1 > rect.y0) paints->push_back({paint, rect, net});
}

void paintDevices(const PlacedCell& cell, const std::vector<ColumnShape>& shapes, const ColumnDraw& drawn, std::vector<PaintRect>* paints) {
  const Template& tmpl = cell.tmpl;
  const RuleTable& rules = cell.rules;
  const Placement& placement = cell.placement;
  const ColumnPlan& plan = cell.plan;
  const auto& x = drawn.x;
  auto paint = [&](Paint p, Rect r, const std::string& net) { addPaint(paints, p, r, net); };
  const Coord halfGate = rules["poly_width"] / 2;
  for (const auto& s : shapes) {
    Rect r = s.at(x);
    switch (s.layer) {
      case Layer::Li: paint(Paint::Li, r, s.net); break;
      case Layer::Met1: paint(Paint::Met1, r, s.net); break;
      case Layer::Mcon: paint(Paint::Mcon, r, s.net); break;
      case Layer::Poly: {
        bool gateLine = s.colLeft == s.colRight && s.offLeft == -halfGate && s.offRight == halfGate;
        if (!gateLine) paint(Paint::Poly, r, s.net);
        break;
      }
      case Layer::Licon: break;  // drawn with the contacts
      case Layer::Diff: break;
    }
  }

  // devices: diffusion, gates and the gate lines around them
  for (size_t r = 0; r < plan.regions.size(); ++r) {
    const Region& region = plan.regions[r];
    Coord x0 = region.leftGate >= 0 ? x[region.leftGate] + halfGate : drawn.regionEnd[r];
    Coord x1 = region.rightGate >= 0 ? x[region.rightGate] - halfGate : drawn.regionEnd[r];
    Paint p = region.row == 0 ? Paint::NDiff : Paint::PDiff;
    auto band = [&](Coord h) -> std::pair<Coord, Coord> {
      return region.row == 0 ? std::make_pair(tmpl.nDiffBottom, tmpl.nDiffBottom + h) : std::make_pair(tmpl.pDiffTop - h, tmpl.pDiffTop);
    };
    if (region.heightMin == region.heightMax || region.leftGate < 0 || region.rightGate < 0) {
      auto [y0, y1] = band(region.heightMax);
      paint(p, {x0, y0, x1, y1}, region.node);
    } else {
      // the wide side keeps its height up to poly.4 short of the narrow gate
      const Slot& ls = placement.slots[plan.columns[region.leftGate].slot];
      Coord leftWidth = placement.fingers[ls.finger[region.row]].width;
      bool leftWide = leftWidth == region.heightMax;
      auto [ny0, ny1] = band(region.heightMin);
      auto [wy0, wy1] = band(region.heightMax);
      paint(p, {x0, ny0, x1, ny1}, region.node);
      if (leftWide) paint(p, {x0, wy0, x1 - rules["poly_space_diff"], wy1}, region.node);
      else paint(p, {x0 + rules["poly_space_diff"], wy0, x1, wy1}, region.node);
    }
  }
  const int columns = static_cast<int>(plan.columns.size());
  for (int c = 0; c < columns; ++c) {
    const Column& column = plan.columns[c];
    if (column.kind != ColumnKind::Gate) continue;
    const Slot& slot = placement.slots[column.slot];
    Coord ext = rules["poly_extend_gate"];
    bool n = slot.finger[0] >= 0, p = slot.finger[1] >= 0;
    Coord bottom = n ? tmpl.nDiffBottom - ext : tmpl.padCentre - tmpl.padHalfY;
    Coord top = p ? tmpl.pDiffTop + ext : tmpl.padCentre + tmpl.padHalfY;
    std::vector<std::pair<Coord, Coord>> gates;
    if (n) {
      Coord w = placement.fingers[slot.finger[0]].width;
      gates.push_back({tmpl.nDiffBottom, tmpl.nDiffBottom + w});
      paint(Paint::NMos, {x[c] - halfGate, tmpl.nDiffBottom, x[c] + halfGate, tmpl.nDiffBottom + w}, column.gate);
    }
    if (p) {
      Coord w = placement.fingers[slot.finger[1]].width;
      gates.push_back({tmpl.pDiffTop - w, tmpl.pDiffTop});
      const Device& d = cell.schematic.devices[placement.fingers[slot.finger[1]].device];
      Paint kind = d.model == "sky130_fd_pr__pfet_01v8" ? Paint::PMos : Paint::PMosHvt;
      paint(kind, {x[c] - halfGate, tmpl.pDiffTop - w, x[c] + halfGate, tmpl.pDiffTop}, column.gate);
    }
    Coord y = bottom;
    for (const auto& g : gates) {
      paint(Paint::Poly, {x[c] - halfGate, y, x[c] + halfGate, g.first}, column.gate);
      y = g.second;
    }
    paint(Paint::Poly, {x[c] - halfGate, y, x[c] + halfGate, top}, column.gate);
  }
}

void paintRails(const Template& tmpl, const RuleTable& rules, Coord width, std::vector<PaintRect>* paints) {
  const Coord W = width;
  const Coord halfMcon = rules["mcon_size"] / 2;
  auto paint = [&](Paint p, Rect r, const std::string& net) { addPaint(paints, p, r, net); };

  // The rails and their mcons are the kit's, so that every abutment with the
  // kit's cells, across the rail too, meets the same shapes.
  for (Coord cx = tmpl.liTrackOffset; cx < W; cx += tmpl.liTrackPitch) {
    paint(Paint::Mcon, {cx - halfMcon, -halfMcon, cx + halfMcon, halfMcon}, "VGND");
    paint(Paint::Mcon, {cx - halfMcon, tmpl.height - halfMcon, cx + halfMcon, tmpl.height + halfMcon}, "VPWR");
  }
  paint(Paint::Li, {0, -tmpl.railLiHalf, W, tmpl.railLiHalf}, "VGND");
  paint(Paint::Li, {0, tmpl.height - tmpl.railLiHalf, W, tmpl.height + tmpl.railLiHalf}, "VPWR");
  paint(Paint::Met1, {0, -tmpl.railMet1Half, W, tmpl.railMet1Half}, "VGND");
  paint(Paint::Met1, {0, tmpl.height - tmpl.railMet1Half, W, tmpl.height + tmpl.railMet1Half}, "VPWR");
  paint(Paint::NWell, {-tmpl.nwellOverhang, tmpl.nwellBottom, W + tmpl.nwellOverhang, tmpl.nwellTop}, "VPB");
  paint(Paint::PWell, {0, 0, W, tmpl.nsdmTop}, "VNB");
}

}  // namespace sumplace

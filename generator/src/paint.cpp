#include "paint.h"

#include <algorithm>
#include <cstdlib>
#include <optional>
#include <utility>

namespace sumplace {

const char* paintName(Paint paint) {
  switch (paint) {
    case Paint::NDiff: return "ndiff";
    case Paint::PDiff: return "pdiff";
    case Paint::NDiffC: return "ndiffc";
    case Paint::PDiffC: return "pdiffc";
    case Paint::NMos: return "nmos";
    case Paint::NMosLvt: return "nfetlvt";
    case Paint::PMosHvt: return "pmoshvt";
    case Paint::PMos: return "pmos";
    case Paint::Poly: return "poly";
    case Paint::PolyCont: return "polycont";
    case Paint::Li: return "locali";
    case Paint::Mcon: return "viali";
    case Paint::Met1: return "metal1";
    case Paint::Via1: return "via1";
    case Paint::Met2: return "metal2";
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
    const Coord nBottom = tmpl.nBottom(region.lowVt);
    auto band = [&](Coord h) -> std::pair<Coord, Coord> {
      return region.row == 0 ? std::make_pair(nBottom, nBottom + h) : std::make_pair(tmpl.pDiffTop - h, tmpl.pDiffTop);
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
    const Coord nBottom = tmpl.nBottom(column.lowVt);
    Coord bottom = n ? nBottom - ext : tmpl.padCentre - tmpl.padHalfY;
    Coord top = p ? tmpl.pDiffTop + ext : tmpl.padCentre + tmpl.padHalfY;
    std::vector<std::pair<Coord, Coord>> gates;
    if (n) {
      Coord w = column.nWidth;
      gates.push_back({nBottom, nBottom + w});
      paint(column.lowVt ? Paint::NMosLvt : Paint::NMos, {x[c] - halfGate, nBottom, x[c] + halfGate, nBottom + w}, column.gate);
    }
    if (p) {
      Coord w = column.pWidth;
      gates.push_back({tmpl.pDiffTop - w, tmpl.pDiffTop});
      paint(column.standardVt ? Paint::PMos : Paint::PMosHvt, {x[c] - halfGate, tmpl.pDiffTop - w, x[c] + halfGate, tmpl.pDiffTop}, column.gate);
    }
    Coord y = bottom;
    for (const auto& g : gates) {
      paint(Paint::Poly, {x[c] - halfGate, y, x[c] + halfGate, g.first}, column.gate);
      y = g.second;
    }
    paint(Paint::Poly, {x[c] - halfGate, y, x[c] + halfGate, top}, column.gate);
  }
}

std::vector<Rect> hvtpPieces(const Template& tmpl, const RuleTable& rules, const std::vector<PaintRect>& paints, Coord width) {
  // holes, each open at the band's bottom
  std::vector<Rect> holes;
  const Coord overLvt = rules["lvtn_enclose_gate"] + rules["lvtn_space_hvtp"];
  for (const auto& p : paints) {
    if (p.paint == Paint::PMos)
      holes.push_back({p.rect.x0 - rules["hvtp_space_gate"], tmpl.hvtpBottom, p.rect.x1 + rules["hvtp_space_gate"], p.rect.y1 + rules["hvtp_space_gate"]});
    if (p.paint == Paint::NMosLvt) holes.push_back({p.rect.x0 - overLvt, tmpl.hvtpBottom, p.rect.x1 + overLvt, tmpl.lvtCutTop(p.rect.y1, rules)});
  }

  // the band's bottom along the cell, one interval at a time
  std::vector<Coord> cuts{0, width};
  for (const auto& h : holes)
    for (Coord x : {h.x0, h.x1}) cuts.push_back(std::clamp<Coord>(x, 0, width));
  std::sort(cuts.begin(), cuts.end());
  cuts.erase(std::unique(cuts.begin(), cuts.end()), cuts.end());
  struct Interval {
    Coord x0, x1, bottom;
  };
  std::vector<Interval> band;
  for (size_t k = 0; k + 1 < cuts.size(); ++k) {
    Coord bottom = tmpl.hvtpBottom;
    for (const auto& h : holes)
      if (h.x0 < cuts[k + 1] && h.x1 > cuts[k]) bottom = std::max(bottom, h.y1);
    if (!band.empty() && band.back().bottom == bottom) band.back().x1 = cuts[k + 1];
    else band.push_back({cuts[k], cuts[k + 1], bottom});
  }

  // A piece that reaches lower than its neighbours and is narrower than hvtp.1
  // rises to the lower of them, so that holes closer than hvtp.1 merge. At a
  // side edge the hole then reaches the edge, where the neighbour's band meets it.
  for (bool changed = true; changed;) {
    changed = false;
    for (size_t k = 0; k < band.size() && !changed; ++k) {
      Coord left = k > 0 ? band[k - 1].bottom : -1, right = k + 1 < band.size() ? band[k + 1].bottom : -1;
      Coord higher = std::min(left < 0 ? right : left, right < 0 ? left : right);
      if (higher <= band[k].bottom || band[k].x1 - band[k].x0 >= rules["hvtp_width"]) continue;
      band[k].bottom = higher;
      changed = true;
    }
    for (size_t k = 1; k < band.size(); ++k)
      if (band[k - 1].bottom == band[k].bottom) {
        band[k - 1].x1 = band[k].x1;
        band.erase(band.begin() + static_cast<long>(k));
        --k;
      }
  }

  std::vector<Rect> pieces;
  for (const auto& b : band) pieces.push_back({b.x0, b.bottom, b.x1, tmpl.hvtpTop});
  return pieces;
}

std::vector<Rect> lvtnIslands(const RuleTable& rules, const std::vector<PaintRect>& paints) {
  std::vector<Rect> islands;
  const Coord enclose = rules["lvtn_enclose_gate"];
  for (const auto& p : paints)
    if (p.paint == Paint::NMosLvt) islands.push_back({p.rect.x0 - enclose, p.rect.y0 - enclose, p.rect.x1 + enclose, p.rect.y1 + enclose});
  std::sort(islands.begin(), islands.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });

  // Islands closer than lvtn.2 join across the gap. The draw stage keeps every
  // other N gate lvtn.3a outside an island, so no gate lies in such a gap.
  std::vector<Rect> bridges;
  for (size_t k = 0; k + 1 < islands.size(); ++k) {
    const Rect& a = islands[k];
    const Rect& b = islands[k + 1];
    if (b.x0 > a.x1 && b.x0 - a.x1 < rules["lvtn_space"]) bridges.push_back({a.x1, std::max(a.y0, b.y0), b.x0, std::min(a.y1, b.y1)});
  }
  islands.insert(islands.end(), bridges.begin(), bridges.end());
  return islands;
}

void fillNotches(const RuleTable& rules, std::vector<PaintRect>* paints) {
  struct LayerRules {
    Paint paint;
    Coord width, space;
  };
  const LayerRules layers[] = {{Paint::Li, rules["li_width"], rules["li_space"]}, {Paint::Met1, rules["m1_width"], rules["m1_space"]}};

  // The gap between two pieces in one direction, over the stretch where they
  // face each other, or nothing. `along` picks the axis of the gap: false for a
  // gap in y, true for one in x. With `width`, the stretch grows to it.
  auto bridge = [](const Rect& a, const Rect& b, bool along, Coord width, Coord space) -> std::optional<Rect> {
    auto lo = [&](const Rect& r) { return along ? r.y0 : r.x0; };
    auto hi = [&](const Rect& r) { return along ? r.y1 : r.x1; };
    auto lo2 = [&](const Rect& r) { return along ? r.x0 : r.y0; };
    auto hi2 = [&](const Rect& r) { return along ? r.x1 : r.y1; };
    Coord from = std::max(lo(a), lo(b)), to = std::min(hi(a), hi(b));
    if (to <= from) return std::nullopt;
    const Rect& first = lo2(a) < lo2(b) ? a : b;
    const Rect& second = lo2(a) < lo2(b) ? b : a;
    Coord gap = lo2(second) - hi2(first);
    if (gap <= 0 || gap >= space) return std::nullopt;
    if (to - from < width) {
      Coord low = std::min(lo(a), lo(b)), high = std::max(hi(a), hi(b));
      from = std::max(low, (from + to - width) / 2);
      to = std::min(high, from + width);
      from = to - width;
      if (from < low) return std::nullopt;
    }
    return along ? Rect{hi2(first), from, lo2(second), to} : Rect{from, hi2(first), to, lo2(second)};
  };

  // Whether the pieces of one net cover the whole of `area`.
  auto covered = [](const Rect& area, const std::vector<Rect>& pieces) {
    std::vector<Coord> xs{area.x0, area.x1}, ys{area.y0, area.y1};
    for (const auto& r : pieces) {
      if (r.x0 > area.x0 && r.x0 < area.x1) xs.push_back(r.x0);
      if (r.x1 > area.x0 && r.x1 < area.x1) xs.push_back(r.x1);
      if (r.y0 > area.y0 && r.y0 < area.y1) ys.push_back(r.y0);
      if (r.y1 > area.y0 && r.y1 < area.y1) ys.push_back(r.y1);
    }
    std::sort(xs.begin(), xs.end());
    std::sort(ys.begin(), ys.end());
    for (size_t i = 0; i + 1 < xs.size(); ++i)
      for (size_t j = 0; j + 1 < ys.size(); ++j) {
        if (xs[i] == xs[i + 1] || ys[j] == ys[j + 1]) continue;
        Coord mx = xs[i] + xs[i + 1], my = ys[j] + ys[j + 1];   // twice the cell's centre
        bool in = false;
        for (const auto& r : pieces) in = in || (2 * r.x0 <= mx && 2 * r.x1 >= mx && 2 * r.y0 <= my && 2 * r.y1 >= my);
        if (!in) return false;
      }
    return true;
  };

  for (const auto& layer : layers) {
    // Slivers: a piece thinner than the layer's width where no other piece of
    // its net covers it, such as the join of two pieces that barely overlapped
    // as routed, grows to the width where that clears every other net.
    auto clearOfOthers = [&](const Rect& r, const std::string& net) {
      for (const auto& p : *paints)
        if (p.paint == layer.paint && !p.net.empty() && p.net != net && gapBetween(r, p.rect) < layer.space) return false;
      return true;
    };
    for (size_t i = 0; i < paints->size(); ++i) {
      PaintRect& piece = (*paints)[i];
      if (piece.paint != layer.paint || piece.net.empty()) continue;
      for (bool inX : {false, true}) {
        Coord low = inX ? piece.rect.x0 : piece.rect.y0, high = inX ? piece.rect.x1 : piece.rect.y1;
        if (high - low >= layer.width) continue;
        std::vector<Rect> rest;
        for (size_t k = 0; k < paints->size(); ++k)
          if (k != i && (*paints)[k].paint == layer.paint && (*paints)[k].net == piece.net) rest.push_back((*paints)[k].rect);
        if (covered(piece.rect, rest)) continue;
        for (Coord from : {(low + high - layer.width) / 2, low, high - layer.width}) {
          Rect grown = piece.rect;
          (inX ? grown.x0 : grown.y0) = from;
          (inX ? grown.x1 : grown.y1) = from + layer.width;
          if (!clearOfOthers(grown, piece.net)) continue;
          piece.rect = grown;
          break;
        }
      }
    }

    std::map<std::string, std::vector<Rect>> byNet;
    for (const auto& p : *paints)
      if (p.paint == layer.paint && !p.net.empty()) byNet[p.net].push_back(p.rect);
    std::vector<PaintRect> fills;
    for (const auto& [net, pieces] : byNet)
      for (size_t i = 0; i < pieces.size(); ++i)
        for (size_t j = i + 1; j < pieces.size(); ++j)
          for (bool along : {false, true}) {
            auto gap = bridge(pieces[i], pieces[j], along, 0, layer.space);
            if (!gap || covered(*gap, pieces)) continue;
            auto fill = bridge(pieces[i], pieces[j], along, layer.width, layer.space);
            if (!fill) continue;
            bool clear = true;
            for (const auto& [other, rects] : byNet)
              if (other != net)
                for (const auto& r : rects) clear = clear && gapBetween(*fill, r) >= layer.space;
            if (clear) fills.push_back({layer.paint, *fill, net});
          }
    paints->insert(paints->end(), fills.begin(), fills.end());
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

void paintVirtualRail(const Template& tmpl, const RuleTable& rules, const std::string& cell, const std::string& rail, Coord width,
                      std::vector<PaintRect>* paints) {
  const Coord halfVia = rules["via_size"] / 2;
  const Coord m1HalfX = halfVia + rules["m1_enclose_via_one"], m1HalfY = halfVia + rules["m1_enclose_via"];
  const Coord m2HalfX = halfVia + rules["m2_enclose_via"], m2HalfY = halfVia + rules["m2_enclose_via_one"];
  const Coord m2Half = rules["m2_width"] / 2;
  const Coord m1Edge = (rules["m1_space"] + 1) / 2, m2Edge = (rules["m2_space"] + 1) / 2;

  // Magic draws a via1 as its cut with the kit's via.4a border around it.
  const Coord magicBorder = toCoord(rules.rule("m1_enclose_via").minimumUm);

  // candidate vias on the rail's met1
  std::vector<Rect> own, others;
  for (const auto& p : *paints)
    if (p.paint == Paint::Met1) (p.net == rail ? own : others).push_back(p.rect);
  if (own.empty()) throw Error(cell + ": rail stage: the virtual rail " + rail + " has no met1 to carry its via to met2");
  bool found = false;
  Coord bestX = 0, bestY = 0;
  for (Coord x = tmpl.liTrackOffset; x + std::max(m1HalfX, m2HalfX) <= width; x += tmpl.liTrackPitch) {
    if (x - m1HalfX < m1Edge || x + m1HalfX > width - m1Edge || x - m2HalfX < m2Edge || x + m2HalfX > width - m2Edge) continue;
    for (const auto& line : own) {
      if (x < line.x0 || x > line.x1) continue;
      Coord y = (line.y0 + line.y1) / 2;
      Rect pad{x - m1HalfX, y - m1HalfY, x + m1HalfX, y + m1HalfY};
      // A same-net shape that misses the pad by less than the spacing leaves a notch.
      bool clear = true;
      for (const auto& other : others) clear = clear && gapBetween(pad, other) >= rules["m1_space"];
      for (const auto& mine : own) clear = clear && (gapBetween(pad, mine) == 0 || gapBetween(pad, mine) >= rules["m1_space"]);
      if (!clear) continue;
      if (!found || std::abs(2 * x - width) < std::abs(2 * bestX - width)) {
        found = true;
        bestX = x;
        bestY = y;
      }
    }
  }
  if (!found) throw Error(cell + ": rail stage: no met2 track meets the met1 of " + rail + " where a via1 fits");

  addPaint(paints, Paint::Met1, {bestX - m1HalfX, bestY - m1HalfY, bestX + m1HalfX, bestY + m1HalfY}, rail);
  addPaint(paints, Paint::Via1, {bestX - halfVia - magicBorder, bestY - halfVia - magicBorder, bestX + halfVia + magicBorder, bestY + halfVia + magicBorder}, rail);
  addPaint(paints, Paint::Met2, {bestX - m2HalfX, bestY - m2HalfY, bestX + m2HalfX, bestY + m2HalfY}, rail);
  // The line stops a met2 space short of each rail's band, where a power grid's
  // via stacks put their met2 on the rails.
  const Coord railClear = tmpl.railMet1Half + rules["m2_space"];
  addPaint(paints, Paint::Met2, {bestX - m2Half, railClear, bestX + m2Half, tmpl.height - railClear}, rail);
}

}  // namespace sumplace

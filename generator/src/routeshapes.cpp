#include "routeshapes.h"

#include <algorithm>
#include <string>
#include <utility>

namespace sumplace {

std::vector<Span> mergeSpans(std::vector<Span> spans, Coord space) {
  std::sort(spans.begin(), spans.end(), [](const Span& a, const Span& b) { return a.low < b.low; });
  std::vector<Span> merged;
  for (const auto& span : spans) {
    if (!merged.empty() && span.low < merged.back().high + space) merged.back().high = std::max(merged.back().high, span.high);
    else merged.push_back(span);
  }
  return merged;
}

namespace {

// The shapes of one legal route, with same-net gaps filled, and the gate lines.
// `xmin` is where the columns stood while it was routed.
RoutedShapes routeShapes(const PlacedCell& cell, const RoutingGrid& grid, const Router& router, const std::vector<RoutedNet>& routedNets,
                         const std::vector<Coord>& xmin) {
  const Template& tmpl = cell.tmpl;
  const RuleTable& rules = cell.rules;
  const Coord halfLicon = rules["licon_size"] / 2;
  const Coord halfMcon = rules["mcon_size"] / 2;
  RoutedShapes routed;
  auto& shapes = routed.shapes;
  auto& contactsAt = routed.contactsAt;
  auto& landings = routed.landings;

  for (const auto& net : routedNets) {
    std::map<int, std::vector<Span>> li;               // column -> spans
    std::map<int, std::vector<int>> liRuns;            // level -> columns with LH to the next
    std::map<int, std::vector<int>> met1Runs;
    std::map<int, std::vector<int>> polyRuns;
    for (int r : net.resources) {
      int c = router.columnOf(r), k = router.levelOf(r);
      Coord y = grid.level[k];
      switch (router.kindOf(r)) {
        case ResourceKind::L: li[c].push_back({y - tmpl.liHalf, y + tmpl.liHalf}); break;
        case ResourceKind::C: {
          li[c].push_back({y - tmpl.contactLiHalfY, y + tmpl.contactLiHalfY});
          shapes.push_back({Layer::Licon, c, c, -halfLicon, halfLicon, y - halfLicon, y + halfLicon, net.name});
          int row = y < tmpl.padCentre ? 0 : 1;
          int region = cell.regionOfContact.at({c, row});
          contactsAt[region].push_back(c);
          routed.contactHeights[region].push_back(y);
          ContactLanding landing;
          landing.net = net.name;
          landing.where = row == 0 ? "N diffusion" : "P diffusion";
          landing.column = c;
          landing.y = y;
          landings.push_back(landing);
          break;
        }
        case ResourceKind::P: {
          Coord py = tmpl.padCentre;
          li[c].push_back({py - tmpl.contactLiHalfY, py + tmpl.contactLiHalfY});
          shapes.push_back({Layer::Licon, c, c, -halfLicon, halfLicon, py - halfLicon, py + halfLicon, net.name});
          shapes.push_back({Layer::Poly, c, c, -tmpl.padHalfX, tmpl.padHalfX, py - tmpl.padHalfY, py + tmpl.padHalfY, net.name});
          ContactLanding landing;
          landing.net = net.name;
          landing.where = "poly";
          landing.column = c;
          landing.y = py;
          landings.push_back(landing);
          break;
        }
        case ResourceKind::LH: liRuns[k].push_back(c); break;
        case ResourceKind::MH: met1Runs[k].push_back(c); break;
        case ResourceKind::PB: polyRuns[k].push_back(c); break;
        case ResourceKind::V:
          shapes.push_back({Layer::Mcon, c, c, -halfMcon, halfMcon, y - halfMcon, y + halfMcon, net.name});
          shapes.push_back({Layer::Met1, c, c, -tmpl.landingHalfX, tmpl.landingHalfX, y - tmpl.landingHalfY, y + tmpl.landingHalfY, net.name});
          li[c].push_back({y - tmpl.liHalf, y + tmpl.liHalf});
          break;
        case ResourceKind::G: break;
      }
    }
    // li in each column: merge, and fill gaps narrower than the spacing
    for (auto& [c, list] : li) {
      list = mergeSpans(list, rules["li_space"]);
      for (const auto& in : list) shapes.push_back({Layer::Li, c, c, -tmpl.liHalf, tmpl.liHalf, in.low, in.high, net.name});
    }
    for (auto& bridge : neighbourBridges(li, rules["li_width"], net.name)) shapes.push_back(bridge);
    auto runs = [&](std::map<int, std::vector<int>>& byLevel, Layer layer, Coord half) {
      for (auto& [k, cols] : byLevel) {
        std::sort(cols.begin(), cols.end());
        size_t i = 0;
        while (i < cols.size()) {
          size_t j = i;
          while (j + 1 < cols.size() && cols[j + 1] == cols[j] + 1) ++j;
          Coord y = layer == Layer::Poly ? tmpl.padCentre : grid.level[k];
          shapes.push_back({layer, cols[i], cols[j] + 1, 0, 0, y - half, y + half, net.name});
          i = j + 1;
        }
      }
    };
    runs(liRuns, Layer::Li, tmpl.liHalf);
    runs(met1Runs, Layer::Met1, tmpl.met1LineHalf);
    runs(polyRuns, Layer::Poly, tmpl.padHalfY);
    for (auto& fill : nearbyLineFills(met1Runs, grid, Layer::Met1, tmpl.met1LineHalf, rules["m1_space"], false, net.name)) shapes.push_back(fill);
    for (auto& fill : nearbyLineFills(liRuns, grid, Layer::Li, tmpl.liHalf, rules["li_space"], true, net.name)) shapes.push_back(fill);
  }
  for (const auto& [id, gate] : router.fixedOwners()) {
    for (auto s : router.shapesOf(id, gate)) shapes.push_back(s);
  }
  // Two shapes of one net in different columns that overlap as routed would part
  // when the columns spread; a shape across both keeps them one piece.
  {
    std::vector<ColumnShape> joins;
    for (size_t a = 0; a < shapes.size(); ++a)
      for (size_t b = 0; b < shapes.size(); ++b) {
        const ColumnShape& sa = shapes[a];
        const ColumnShape& sb = shapes[b];
        if (a == b || sa.layer != sb.layer || sa.net != sb.net || sa.colRight >= sb.colLeft) continue;
        if (sa.layer == Layer::Licon || sa.layer == Layer::Mcon) continue;
        Rect p = sa.at(xmin), q = sb.at(xmin);
        if (!overlaps(p, q)) continue;
        Coord y0 = std::max(p.y0, q.y0), y1 = std::min(p.y1, q.y1);
        joins.push_back({sa.layer, sa.colLeft, sb.colRight, sa.offLeft, sb.offRight, y0, y1, sa.net});
      }
    shapes.insert(shapes.end(), joins.begin(), joins.end());
  }
  return routed;
}

}  // namespace

std::vector<ColumnShape> neighbourBridges(const std::map<int, std::vector<Span>>& spans, Coord width, const std::string& net) {
  std::vector<ColumnShape> bridges;
  for (const auto& [c, list] : spans) {
    auto next = spans.find(c + 1);
    if (next == spans.end()) continue;
    for (const auto& a : list)
      for (const auto& b : next->second) {
        Coord y0 = std::max(a.low, b.low), y1 = std::min(a.high, b.high);
        if (y1 <= y0) continue;
        if (y1 - y0 < width) {
          Coord low = std::min(a.low, b.low), high = std::max(a.high, b.high);
          y0 = std::max(low, (y0 + y1 - width) / 2);
          y1 = std::min(high, y0 + width);
          y0 = std::max(low, y1 - width);
        }
        bridges.push_back({Layer::Li, c, c + 1, 0, 0, y0, y1, net});
      }
  }
  return bridges;
}

std::vector<ColumnShape> nearbyLineFills(const std::map<int, std::vector<int>>& runs, const RoutingGrid& grid, Layer layer, Coord half, Coord space,
                                         bool atColumns, const std::string& net) {
  std::vector<std::pair<int, std::pair<int, int>>> lines;   // level, (first, last column)
  for (const auto& [k, unsorted] : runs) {
    std::vector<int> cols = unsorted;
    std::sort(cols.begin(), cols.end());
    size_t i = 0;
    while (i < cols.size()) {
      size_t j = i;
      while (j + 1 < cols.size() && cols[j + 1] == cols[j] + 1) ++j;
      lines.push_back({k, {cols[i], cols[j] + 1}});
      i = j + 1;
    }
  }
  std::vector<ColumnShape> fills;
  for (size_t a = 0; a < lines.size(); ++a)
    for (size_t b = 0; b < lines.size(); ++b) {
      if (lines[b].first <= lines[a].first) continue;
      Coord ya = grid.level[lines[a].first], yb = grid.level[lines[b].first];
      if (yb - ya - 2 * half >= space) continue;
      int c0 = std::max(lines[a].second.first, lines[b].second.first);
      int c1 = std::min(lines[a].second.second, lines[b].second.second);
      if (c0 < c1) fills.push_back({layer, c0, c1, 0, 0, ya - half, yb + half, net});
      else if (atColumns && c0 == c1) fills.push_back({layer, c0, c0, -half, half, ya - half, yb + half, net});
    }
  return fills;
}

std::vector<RoutedShapes> routeColumns(const PlacedCell& cell, const RoutingGrid& grid, const std::vector<Coord>& x, NetOrder order,
                                       int maxIterations) {
  Router router(cell.plan, cell.placement, cell.tmpl, cell.rules, grid, x, cell.spec.pins);
  RouteResult route = router.run(cell.schematic.name, maxIterations, order);
  std::vector<RoutedShapes> routes;
  for (const auto& legal : route.legal) {
    routes.push_back(routeShapes(cell, grid, router, legal, x));
    routes.back().routeIterations = route.iterations;
  }
  return routes;
}

}  // namespace sumplace

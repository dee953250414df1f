#include "draw.h"

#include "contact.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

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

std::vector<Coord> leastSolution(const std::vector<Difference>& constraints, const Variables& vars) {
  std::vector<Coord> value(vars.count(), 0);
  for (int round = 0; round <= vars.count() + 1; ++round) {
    bool changed = false;
    for (const auto& c : constraints)
      if (value[c.j] < value[c.i] + c.d) {
        value[c.j] = value[c.i] + c.d;
        changed = true;
      }
    if (!changed) return value;
    if (value[vars.zero()] != 0) break;
  }
  throw Error("the device constraints of the cell contradict each other");
}

int siteCount(Coord width, Coord site, const std::string& cell) {
  Coord sites = (width + site - 1) / site;
  if (sites > kMaxSites)
    throw Error(cell + ": draw stage: the cell is at least " + formatUm(width) + " um wide and needs " + std::to_string(sites) + " sites, more than the " +
                std::to_string(kMaxSites) + " allowed");
  return static_cast<int>(sites);
}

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

struct DeviceModel {
  Variables vars;
  std::vector<Difference> constraints;
  std::vector<std::string> edgeKind;   // per region: "", "end" or "start"
};

// What one round of route and compaction leaves for the final draw.
struct DrawRound {
  int routeIterations = 0;
  std::vector<ColumnShape> shapes;
  std::map<int, std::vector<int>> contactsAt;
  std::vector<ContactLanding> landings;
  DeviceModel model;
  std::vector<Difference> constraints;
  std::vector<Coord> least;
};

// Device rules between columns: gates, contacts, diffusion ends and breaks.
DeviceModel deviceConstraints(const ColumnPlan& plan, const Template& tmpl, const RuleTable& rules,
                              const std::map<int, std::vector<int>>& contactsAt) {
  DeviceModel model;
  model.vars.columns = static_cast<int>(plan.columns.size());
  model.vars.regions = static_cast<int>(plan.regions.size());
  model.edgeKind.assign(plan.regions.size(), "");
  auto& out = model.constraints;
  const Variables& v = model.vars;
  const Coord halfGate = rules["poly_width"] / 2;
  const Coord halfLicon = rules["licon_size"] / 2;

  for (int c = 0; c + 1 < v.columns; ++c) out.push_back({c, c + 1, 0, "order"});
  int previousGate = -1;
  for (int c = 0; c < v.columns; ++c) {
    if (plan.columns[c].kind != ColumnKind::Gate) continue;
    if (previousGate >= 0) out.push_back({previousGate, c, tmpl.gatePitch, "poly.2"});
    previousGate = c;
    out.push_back({v.zero(), c, tmpl.edgePoly + halfGate, "poly edge"});
    out.push_back({c, v.width(), tmpl.edgePoly + halfGate, "poly edge"});
  }

  for (int r = 0; r < v.regions; ++r) {
    const Region& region = plan.regions[r];
    auto found = contactsAt.find(r);
    std::vector<int> contacts = found == contactsAt.end() ? std::vector<int>() : found->second;
    for (int c : contacts) {
      if (region.leftGate >= 0) out.push_back({region.leftGate, c, tmpl.contactToGate, "licon.11"});
      if (region.rightGate >= 0) out.push_back({c, region.rightGate, tmpl.contactToGate, "licon.11"});
    }
    if (region.leftGate >= 0 && region.rightGate >= 0 && region.heightMin != region.heightMax) {
      // the wider finger's diffusion steps down before the narrower gate
      out.push_back({region.leftGate, region.rightGate, 2 * halfGate + rules["diff_width"] + rules["poly_space_diff"], "poly.4"});
    }
    if (region.rightGate < 0 && region.leftGate >= 0) {
      model.edgeKind[r] = "end";
      out.push_back({region.leftGate, v.edge(r), halfGate + rules["diff_extend_gate"], "poly.7"});
      for (int c : contacts) out.push_back({c, v.edge(r), halfLicon + rules["diff_enclose_licon_one"], "licon.5c"});
      out.push_back({v.edge(r), v.width(), tmpl.edgeDiff, "diff edge"});
    }
    if (region.leftGate < 0 && region.rightGate >= 0) {
      model.edgeKind[r] = "start";
      out.push_back({v.edge(r), region.rightGate, halfGate + rules["diff_extend_gate"], "poly.7"});
      for (int c : contacts) out.push_back({v.edge(r), c, halfLicon + rules["diff_enclose_licon_one"], "licon.5c"});
      out.push_back({v.zero(), v.edge(r), tmpl.edgeDiff, "diff edge"});
    }
  }
  // breaks: an end region and the next start region of the same row
  for (int row = 0; row < 2; ++row) {
    int lastEnd = -1;
    std::vector<int> ordered;
    for (int r = 0; r < v.regions; ++r)
      if (plan.regions[r].row == row) ordered.push_back(r);
    std::sort(ordered.begin(), ordered.end(), [&](int a, int b) { return plan.regions[a].first < plan.regions[b].first; });
    for (int r : ordered) {
      if (model.edgeKind[r] == "start" && lastEnd >= 0) out.push_back({v.edge(lastEnd), v.edge(r), rules["diff_space"], "difftap.3"});
      if (model.edgeKind[r] == "end") lastEnd = r;
    }
  }
  return model;
}

}  // namespace

int narrowest(const std::vector<Coord>& widths) {
  int best = -1;
  for (size_t i = 0; i < widths.size(); ++i)
    if (best < 0 || widths[i] < widths[best]) best = static_cast<int>(i);
  return best;
}

CellLayout generateCell(const Schematic& schematic, const CellSpec& spec, const RuleTable& rules, const SolverSettings& settings,
                        const DrawOptions& options) {
  CellLayout layout;
  layout.name = schematic.name;
  layout.ports = schematic.ports;
  layout.pins = spec.pins;
  const Template tmpl = Template::compute(rules);

  // place
  Placement placement = placeCell(schematic, spec, tmpl, settings, &layout.solves);
  std::set<std::string> terminalNets;
  for (const auto& [pin, use] : spec.pins) terminalNets.insert(pin);
  for (const auto& f : placement.fingers) terminalNets.insert(f.gate);
  ColumnPlan plan = buildColumns(placement, terminalNets);
  if (std::getenv("SUMPLACE_DEBUG")) {
    for (int row = 1; row >= 0; --row) {
      std::cerr << (row ? "P " : "N ");
      for (size_t s = 0; s < placement.slots.size(); ++s) {
        if (placement.slots[s].finger[row] < 0) std::cerr << " -";
        else std::cerr << " " << placement.left(s, row) << "|" << placement.fingers[placement.slots[s].finger[row]].gate << "|" << placement.right(s, row);
      }
      std::cerr << "\n";
    }
  }
  const int columns = static_cast<int>(plan.columns.size());

  // route on the columns at their widest contact spacing
  std::map<int, std::vector<int>> everyContact;
  for (size_t r = 0; r < plan.regions.size(); ++r)
    if (plan.regions[r].contacted) everyContact[static_cast<int>(r)] = plan.regions[r].contactColumns;
  DeviceModel loose = deviceConstraints(plan, tmpl, rules, everyContact);
  std::vector<Coord> xmin = leastSolution(loose.constraints, loose.vars);
  if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "device floor " << formatUm(xmin[loose.vars.width()]) << " um with every contact\n";
  xmin.resize(columns);
  const RoutingGrid grid = makeGrid(tmpl);
  std::map<std::pair<int, int>, int> regionOfContact;   // (column, row) -> region
  for (size_t r = 0; r < plan.regions.size(); ++r)
    for (int c : plan.regions[r].contactColumns) regionOfContact[{c, plan.regions[r].row}] = static_cast<int>(r);
  const Coord halfLicon = rules["licon_size"] / 2;
  const Coord halfMcon = rules["mcon_size"] / 2;

  // One round routes on the columns at `xmin` and finds the least width that
  // the routed shapes allow.
  auto drawRoute = [&](const std::vector<Coord>& xmin, const Router& router, const std::vector<RoutedNet>& routedNets) {
    DrawRound round;

    // shapes of every net, with same-net gaps filled
    auto& shapes = round.shapes;
    auto& contactsAt = round.contactsAt;
    auto& landings = round.landings;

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
            int region = regionOfContact.at({c, row});
            contactsAt[region].push_back(c);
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
      // li between neighbouring columns where both hold the net at the same height
      for (auto& [c, list] : li) {
        auto next = li.find(c + 1);
        if (next == li.end()) continue;
        for (const auto& a : list)
          for (const auto& b : next->second) {
            Coord y0 = std::max(a.low, b.low), y1 = std::min(a.high, b.high);
            if (y1 > y0) shapes.push_back({Layer::Li, c, c + 1, 0, 0, y0, y1, net.name});
          }
      }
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
      // met1 lines of the net on nearby levels merge into one piece
      std::vector<std::pair<int, std::pair<int, int>>> lines;   // level, (first, last column)
      for (auto& [k, cols] : met1Runs) {
        size_t i = 0;
        while (i < cols.size()) {
          size_t j = i;
          while (j + 1 < cols.size() && cols[j + 1] == cols[j] + 1) ++j;
          lines.push_back({k, {cols[i], cols[j] + 1}});
          i = j + 1;
        }
      }
      for (size_t a = 0; a < lines.size(); ++a)
        for (size_t b = 0; b < lines.size(); ++b) {
          if (lines[b].first <= lines[a].first) continue;
          Coord ya = grid.level[lines[a].first], yb = grid.level[lines[b].first];
          if (yb - ya - 2 * tmpl.met1LineHalf >= rules["m1_space"]) continue;
          int c0 = std::max(lines[a].second.first, lines[b].second.first);
          int c1 = std::min(lines[a].second.second, lines[b].second.second);
          if (c0 < c1) shapes.push_back({Layer::Met1, c0, c1, 0, 0, ya - tmpl.met1LineHalf, yb + tmpl.met1LineHalf, net.name});
        }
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

    // draw: SMT over the x of every column
    round.model = deviceConstraints(plan, tmpl, rules, contactsAt);
    const Variables& vars = round.model.vars;
    auto& all = round.constraints;
    all = round.model.constraints;
    auto spacingOf = [&](Layer layer) -> std::pair<Coord, std::string> {
      switch (layer) {
        case Layer::Li: return {rules["li_space"], "li.3"};
        case Layer::Met1: return {rules["m1_space"], "m1.2"};
        case Layer::Poly: return {rules["poly_space"], "poly.2"};
        case Layer::Licon: return {rules["licon_space"], "licon.2"};
        case Layer::Mcon: return {rules["mcon_space"], "ct.2"};
        case Layer::Diff: return {rules["diff_space"], "difftap.3"};
      }
      return {0, ""};
    };
    auto edgeOf = [&](Layer layer) -> Coord {
      switch (layer) {
        case Layer::Li: return tmpl.edgeLi;
        case Layer::Met1: return tmpl.edgeMet1;
        case Layer::Poly: return tmpl.edgePoly;
        case Layer::Licon: return (rules["licon_space"] + 1) / 2;
        case Layer::Mcon: return (rules["mcon_space"] + 1) / 2;
        case Layer::Diff: return tmpl.edgeDiff;
      }
      return 0;
    };
    auto covered = [&](const ColumnShape& a, const ColumnShape& b) {
      // a same-net gap that a third shape of the net fills is no notch
      Rect p = a.at(xmin), q = b.at(xmin);
      Coord gx0 = std::min(p.x1, q.x1), gx1 = std::max(p.x0, q.x0);
      Coord gy0 = std::max(p.y0, q.y0), gy1 = std::min(p.y1, q.y1);
      if (gy1 <= gy0) return false;
      for (const auto& s : shapes) {
        if (s.layer != a.layer || s.net != a.net) continue;
        Rect r = s.at(xmin);
        if (r.x0 <= gx0 && r.x1 >= gx1 && r.y0 <= gy0 && r.y1 >= gy1) return true;
      }
      return false;
    };
    for (size_t a = 0; a < shapes.size(); ++a) {
      const ColumnShape& sa = shapes[a];
      Coord edge = edgeOf(sa.layer);
      all.push_back({vars.zero(), sa.colLeft, edge - sa.offLeft, std::string(layerName(sa.layer)) + " edge"});
      all.push_back({sa.colRight, vars.width(), edge + sa.offRight, std::string(layerName(sa.layer)) + " edge"});
      for (size_t b = 0; b < shapes.size(); ++b) {
        if (a == b) continue;
        const ColumnShape& sb = shapes[b];
        if (sa.layer != sb.layer || sa.colRight >= sb.colLeft || sb.colLeft - sa.colRight > 4) continue;
        auto [space, rule] = spacingOf(sa.layer);
        Coord gapY = std::max(sa.y0, sb.y0) - std::min(sa.y1, sb.y1);
        if (gapY >= space) continue;
        if (sa.net == sb.net && sa.layer != Layer::Licon && sa.layer != Layer::Mcon) {
          Rect p = sa.at(xmin), q = sb.at(xmin);
          if (p.x1 >= q.x0 && gapY <= 0) continue;   // touching pieces of one net
          if (covered(sa, sb)) continue;
        }
        all.push_back({sa.colRight, sb.colLeft, space + sa.offRight - sb.offLeft, rule});
      }
    }

    // A cell past the widest fails here, by name, rather than as an unsat solve.
    try {
      round.least = leastSolution(all, vars);
    } catch (const Error& e) {
      throw Error(schematic.name + ": draw stage: " + e.what());
    }
    return round;
  };

  // The router starts twice, with the nets in two orders. Of the legal routes
  // that it settles on, the narrowest is kept. A start without a legal route
  // only fails the round when the other has none either.
  auto drawRound = [&](const std::vector<Coord>& xmin) {
    std::vector<DrawRound> rounds;
    std::vector<Coord> widths;
    std::string failures;
    for (NetOrder order : {NetOrder::MostTerminalsFirst, NetOrder::FewestTerminalsFirst}) {
      Router router(plan, placement, tmpl, rules, grid, xmin, spec.pins);
      RouteResult route;
      try {
        route = router.run(schematic.name, options.routeIterations, order);
      } catch (const Error& e) {
        failures += std::string(failures.empty() ? "" : "; ") + e.what();
        continue;
      }
      for (const auto& legal : route.legal) {
        rounds.push_back(drawRoute(xmin, router, legal));
        rounds.back().routeIterations = route.iterations;
        widths.push_back(rounds.back().least[rounds.back().model.vars.width()]);
        if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "legal route: " << formatUm(widths.back()) << " um\n";
      }
    }
    if (rounds.empty()) throw Error(failures);
    return std::move(rounds.at(narrowest(widths)));
  };

  // Route and compaction alternate: each round routes on the columns where the
  // last one packed them, until the width stops falling or the count is spent.
  DrawRound best = drawRound(xmin);
  layout.routeRounds = 1;
  std::vector<Coord> previous = best.least;
  for (int count = 1; count < options.drawRounds; ++count) {
    std::vector<Coord> packed(previous.begin(), previous.begin() + columns);
    DrawRound next;
    try {
      next = drawRound(packed);
    } catch (const Error& e) {
      if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "round " << count << " has no legal route: " << e.what() << "\n";
      break;
    }
    ++layout.routeRounds;
    if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "draw round " << count << ": " << formatUm(next.least[next.model.vars.width()]) << " um\n";
    if (next.least[next.model.vars.width()] >= best.least[best.model.vars.width()]) break;
    previous = next.least;
    best = std::move(next);
  }
  layout.routeIterations = best.routeIterations;
  layout.npcBottom = tmpl.npcBottom;
  layout.npcTop = tmpl.npcTop;
  auto& shapes = best.shapes;
  auto& landings = best.landings;
  const DeviceModel& model = best.model;
  const Variables& vars = model.vars;
  const auto& all = best.constraints;
  const auto& least = best.least;
  siteCount(least[vars.width()], tmpl.site, schematic.name);

  std::ostringstream smt;
  auto var = [&](int index) -> std::string {
    if (index < vars.columns) return "x" + std::to_string(index);
    if (index < vars.zero()) return "e" + std::to_string(index - vars.columns);
    if (index == vars.zero()) return "0";
    return "width";
  };
  for (int c = 0; c < vars.columns; ++c) smt << "(declare-const x" << c << " Int)\n";
  for (int r = 0; r < vars.regions; ++r) smt << "(declare-const e" << r << " Int)\n";
  smt << "(declare-const width Int)\n(declare-const sites Int)\n";
  smt << "(assert (= width (* " << tmpl.site << " sites)))\n";
  smt << "(assert (<= sites " << kMaxSites << "))\n";
  std::set<std::string> seen;
  for (const auto& c : all) {
    std::string line = "(assert (>= (- " + var(c.j) + " " + var(c.i) + ") " + smtInt(c.d) + "))";
    if (!seen.insert(line).second) continue;
    smt << line << " ; " << c.rule << "\n";
  }
  std::vector<std::string> pack;
  for (int c = 0; c < vars.columns; ++c) pack.push_back("x" + std::to_string(c));
  for (int r = 0; r < vars.regions; ++r) {
    if (model.edgeKind[r] == "end") pack.push_back("e" + std::to_string(r));
    if (model.edgeKind[r] == "start") pack.push_back("(- e" + std::to_string(r) + ")");
  }
  smt << "(minimize sites)\n(minimize " << smtSum(pack) << ")\n";
  SolveResult solved = solveModel(smt.str(), schematic.name, "draw", settings);
  layout.solves.push_back({"draw", solved.rlimitUsed, solved.seconds});
  std::vector<Coord> value(vars.count(), 0);
  for (int c = 0; c < vars.columns; ++c) value[c] = solved.values.at("x" + std::to_string(c));
  for (int r = 0; r < vars.regions; ++r) {
    auto found = solved.values.find("e" + std::to_string(r));
    if (found != solved.values.end()) value[vars.edge(r)] = found->second;
    else if (!model.edgeKind[r].empty()) throw Error(schematic.name + ": draw stage: the end of region " + std::to_string(r) + " has no value");
  }
  layout.sites = static_cast<int>(solved.values.at("sites"));
  layout.width = solved.values.at("width");
  layout.x.assign(value.begin(), value.begin() + vars.columns);
  const auto& x = layout.x;
  const Coord W = layout.width;
  // final rectangles
  auto paint = [&](Paint p, Rect r, const std::string& net) {
    if (r.x1 > r.x0 && r.y1 > r.y0) layout.paints.push_back({p, r, net});
  };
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
    Coord x0 = region.leftGate >= 0 ? x[region.leftGate] + halfGate : value[vars.edge(static_cast<int>(r))];
    Coord x1 = region.rightGate >= 0 ? x[region.rightGate] - halfGate : value[vars.edge(static_cast<int>(r))];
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
      const Device& d = schematic.devices[placement.fingers[slot.finger[1]].device];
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

  // contact: a second cut wherever a pair fits without moving anything else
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
  auto grownClear = [&](const Rect& grown, const Rect& own, Paint type, const std::string& net, Coord space) {
    for (const auto& p : layout.paints) {
      if (p.paint != type) continue;
      if (p.net == net && (overlaps(p.rect, own) || overlaps(p.rect, grown))) continue;
      if (gapBetween(grown, p.rect) < space) return false;
    }
    return true;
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
      int regionIndex = regionOfContact.at({landing.column, row});
      const Region& region = plan.regions[regionIndex];
      space.what = "diffusion";
      bool ground = spec.pins.count(region.node) && spec.pins.at(region.node) == PinUse::Ground;
      bool power = spec.pins.count(region.node) && spec.pins.at(region.node) == PinUse::Power;
      std::tie(space.yLow, space.yHigh) = tmpl.contactRange(row, region.heightMin, row == 0 ? ground : power, rules, schematic.name, "contact");
      // along the row: the gates on both sides, or the diffusion's own end
      Coord end = value[vars.edge(regionIndex)];
      Coord inset = halfLicon + rules["diff_enclose_licon_one"];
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
    paint(Paint::Li, pairLi(cutPlan.x1, cutPlan.y1, cutPlan.x2, cutPlan.y2), landing.net);
    if (poly) paint(Paint::Poly, {std::min(cutPlan.x1, cutPlan.x2) - tmpl.padHalfX, ownPoly.y0, std::max(cutPlan.x1, cutPlan.x2) + tmpl.padHalfX, ownPoly.y1}, landing.net);
  }
  for (const auto& cut : cuts) {
    bool padRow = cut.y0 > tmpl.nDiffTopMax && cut.y1 < tmpl.pDiffBottomMin;
    bool nRow = cut.y1 <= tmpl.nDiffTopMax;
    paint(padRow ? Paint::PolyCont : (nRow ? Paint::NDiffC : Paint::PDiffC), cut, "");
  }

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

  layout.landings = landings;
  return layout;
}

}  // namespace sumplace

#include "compact.h"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>
#include <utility>

namespace sumplace {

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

int narrowest(const std::vector<Coord>& widths) {
  int best = -1;
  for (size_t i = 0; i < widths.size(); ++i)
    if (best < 0 || widths[i] < widths[best]) best = static_cast<int>(i);
  return best;
}

// Device rules between columns: gates, contacts, diffusion ends and breaks.
DeviceModel deviceConstraints(const ColumnPlan& plan, const Template& tmpl, const RuleTable& rules,
                              const std::map<int, std::vector<int>>& contactsAt, const std::map<int, std::vector<Coord>>* heights) {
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

  // A pfet_01v8 gate sits in a hole of the hvtp band: hvtp.4 from its own gate,
  // hvtp.3 around the next hvt gate, and hvtp.4 from a neighbour's band at the side edges.
  int previousPmos = -1;
  for (int c = 0; c < v.columns; ++c) {
    const Column& column = plan.columns[c];
    if (column.kind != ColumnKind::Gate || !column.pmos) continue;
    if (previousPmos >= 0 && plan.columns[previousPmos].standardVt != column.standardVt)
      out.push_back({previousPmos, c, 2 * halfGate + rules["hvtp_enclose_gate"] + rules["hvtp_space_gate"], "hvtp.3"});
    previousPmos = c;
    if (column.standardVt) {
      out.push_back({v.zero(), c, tmpl.pfetEdge, "hvtp.4"});
      out.push_back({c, v.width(), tmpl.pfetEdge, "hvtp.4"});
    }
  }

  // An nfet_01v8_lvt gate sits under an island of lvtn: lvtn.3a from the next N
  // gates of the other flavour, lvtn.9 from a neighbour's band at the side edges,
  // and a cut in the hvtp band over it that an hvt gate keeps hvtp.3 from.
  int previousNmos = -1;
  for (int c = 0; c < v.columns; ++c) {
    const Column& column = plan.columns[c];
    if (column.kind != ColumnKind::Gate || !column.nmos) continue;
    if (previousNmos >= 0 && plan.columns[previousNmos].lowVt != column.lowVt) out.push_back({previousNmos, c, tmpl.lvtToGate, "lvtn.3a"});
    previousNmos = c;
    if (!column.lowVt) continue;
    out.push_back({v.zero(), c, tmpl.lvtEdge, "lvtn.9"});
    out.push_back({c, v.width(), tmpl.lvtEdge, "lvtn.9"});
    for (int d = 0; d < v.columns; ++d) {
      const Column& other = plan.columns[d];
      if (other.kind != ColumnKind::Gate || !other.pmos || other.standardVt || !tmpl.lvtUnderHvt(column.nWidth, other.pWidth)) continue;
      if (d == c) throw Error("an hvt gate shares a column with an nfet_01v8_lvt under the hvtp band's cut");
      out.push_back(d > c ? Difference{c, d, tmpl.lvtToHvtGate, "hvtp.3"} : Difference{d, c, tmpl.lvtToHvtGate, "hvtp.3"});
    }
  }

  for (int r = 0; r < v.regions; ++r) {
    const Region& region = plan.regions[r];
    auto found = contactsAt.find(r);
    std::vector<int> contacts = found == contactsAt.end() ? std::vector<int>() : found->second;
    // licon.5c asks 0.06 um on both sides in one direction. A contact that has
    // it across the finger needs only licon.5a along the row to the diffusion's end.
    auto toEnd = [&](size_t k) {
      Coord along = halfLicon + rules["diff_enclose_licon_one"];
      if (!heights || !heights->count(r)) return along;
      Coord y = heights->at(r).at(k);
      Coord bottom = region.row == 0 ? tmpl.nBottom(region.lowVt) : tmpl.pDiffTop - region.heightMin;
      Coord top = region.row == 0 ? tmpl.nBottom(region.lowVt) + region.heightMin : tmpl.pDiffTop;
      if (std::min(y - halfLicon - bottom, top - y - halfLicon) >= rules["diff_enclose_licon_one"]) along = halfLicon + rules["diff_enclose_licon"];
      return along;
    };
    for (int c : contacts) {
      if (region.leftGate >= 0) out.push_back({region.leftGate, c, tmpl.contactToGate, "licon.11"});
      if (region.rightGate >= 0) out.push_back({c, region.rightGate, tmpl.contactToGate, "licon.11"});
    }
    if (region.leftGate >= 0 && region.rightGate >= 0 && region.heightMin != region.heightMax) {
      // the wider finger's diffusion steps down before the narrower gate
      out.push_back({region.leftGate, region.rightGate, 2 * halfGate + rules["diff_width"] + rules["poly_space_diff"], "poly.4"});
      out.push_back({region.leftGate, region.rightGate, 2 * halfGate + rules["diff_extend_gate"] + rules["poly_space_diff"], "poly.7"});
    }
    if (region.rightGate < 0 && region.leftGate >= 0) {
      model.edgeKind[r] = "end";
      out.push_back({region.leftGate, v.edge(r), halfGate + rules["diff_extend_gate"], "poly.7"});
      for (size_t k = 0; k < contacts.size(); ++k) out.push_back({contacts[k], v.edge(r), toEnd(k), "licon.5c"});
      out.push_back({v.edge(r), v.width(), tmpl.edgeDiff, "diff edge"});
    }
    if (region.leftGate < 0 && region.rightGate >= 0) {
      model.edgeKind[r] = "start";
      out.push_back({v.edge(r), region.rightGate, halfGate + rules["diff_extend_gate"], "poly.7"});
      for (size_t k = 0; k < contacts.size(); ++k) out.push_back({v.edge(r), contacts[k], toEnd(k), "licon.5c"});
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

namespace {

// The least width that one legal route's shapes allow, with the columns where
// they stood while it was routed (`xmin`) telling touching same-net pieces apart.
CompactedRoute compactRoute(const PlacedCell& cell, RoutedShapes routed, const std::vector<Coord>& xmin) {
  const Template& tmpl = cell.tmpl;
  const RuleTable& rules = cell.rules;
  CompactedRoute round;
  round.routed = std::move(routed);
  const auto& shapes = round.routed.shapes;

  // device rules, then the spacing of every pair of shapes
  round.model = deviceConstraints(cell.plan, tmpl, rules, round.routed.contactsAt, &round.routed.contactHeights);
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
    throw Error(cell.schematic.name + ": draw stage: " + e.what());
  }
  return round;
}

// The router starts twice, with the nets in two orders. Of the legal routes
// that it settles on, the narrowest is kept. A start without a legal route
// only fails the round when the other has none either.
CompactedRoute compactRound(const PlacedCell& cell, const RoutingGrid& grid, const std::vector<Coord>& xmin, const DrawOptions& options) {
  std::vector<CompactedRoute> rounds;
  std::vector<Coord> widths;
  std::string failures;
  for (NetOrder order : {NetOrder::MostTerminalsFirst, NetOrder::FewestTerminalsFirst}) {
    std::vector<RoutedShapes> routes;
    try {
      routes = routeColumns(cell, grid, xmin, order, options.routeIterations);
    } catch (const Error& e) {
      failures += std::string(failures.empty() ? "" : "; ") + e.what();
      continue;
    }
    for (auto& routed : routes) {
      rounds.push_back(compactRoute(cell, std::move(routed), xmin));
      widths.push_back(rounds.back().width());
      if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "legal route: " << formatUm(widths.back()) << " um\n";
    }
  }
  if (rounds.empty()) throw Error(failures);
  return std::move(rounds.at(narrowest(widths)));
}

}  // namespace

CompactedCell routeAndCompact(const PlacedCell& cell, const DrawOptions& options) {
  const ColumnPlan& plan = cell.plan;
  const int columns = static_cast<int>(plan.columns.size());

  // route on the columns at their widest contact spacing
  std::map<int, std::vector<int>> everyContact;
  for (size_t r = 0; r < plan.regions.size(); ++r)
    if (plan.regions[r].contacted) everyContact[static_cast<int>(r)] = plan.regions[r].contactColumns;
  DeviceModel loose = deviceConstraints(plan, cell.tmpl, cell.rules, everyContact, nullptr);
  std::vector<Coord> xmin = leastSolution(loose.constraints, loose.vars);
  if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "device floor " << formatUm(xmin[loose.vars.width()]) << " um with every contact\n";
  xmin.resize(columns);
  const RoutingGrid grid = makeGrid(cell.tmpl);

  // Route and compaction alternate. runRounds asks for another round only after
  // one that narrowed the cell, so the last round is the one to route on.
  std::vector<CompactedRoute> rounds;
  RoundsOutcome outcome = runRounds(options.drawRounds, [&](int index) -> std::optional<Coord> {
    std::vector<Coord> x = xmin;
    if (index > 0) x.assign(rounds.back().least.begin(), rounds.back().least.begin() + columns);
    try {
      rounds.push_back(compactRound(cell, grid, x, options));
    } catch (const Error& e) {
      if (index == 0) throw;
      if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "round " << index << " has no legal route: " << e.what() << "\n";
      return std::nullopt;
    }
    if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "draw round " << index << ": " << formatUm(rounds.back().width()) << " um\n";
    return rounds.back().width();
  });
  CompactedCell compacted;
  compacted.best = std::move(rounds.at(outcome.kept));
  compacted.rounds = outcome.run;
  compacted.countReached = outcome.countReached;
  return compacted;
}

RoundsOutcome runRounds(int maxRounds, const std::function<std::optional<Coord>(int)>& round) {
  if (maxRounds < 1) throw Error("route and compaction need at least one round");
  RoundsOutcome outcome;
  std::optional<Coord> first = round(0);
  if (!first) throw Error("the first round of route and compaction found no legal route");
  Coord best = *first;
  outcome.kept = 0;
  outcome.run = 1;
  for (int index = 1; index < maxRounds; ++index) {
    std::optional<Coord> width = round(index);
    if (!width) return outcome;
    ++outcome.run;
    if (*width >= best) return outcome;
    best = *width;
    outcome.kept = index;
  }
  outcome.countReached = true;
  return outcome;
}

ColumnDraw drawColumns(const PlacedCell& cell, const CompactedRoute& route, const SolverSettings& settings,
                       std::vector<SolveRecord>* records) {
  const std::string& name = cell.schematic.name;
  const DeviceModel& model = route.model;
  const Variables& vars = model.vars;
  siteCount(route.width(), cell.tmpl.site, name);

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
  smt << "(assert (= width (* " << cell.tmpl.site << " sites)))\n";
  smt << "(assert (<= sites " << kMaxSites << "))\n";
  std::set<std::string> seen;
  for (const auto& c : route.constraints) {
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
  SolveResult solved = solveModel(smt.str(), name, "draw", settings);
  if (records) records->push_back({"draw", solved.rlimitUsed, solved.seconds});

  ColumnDraw drawn;
  drawn.x.assign(vars.columns, 0);
  for (int c = 0; c < vars.columns; ++c) drawn.x[c] = solved.values.at("x" + std::to_string(c));
  drawn.regionEnd.assign(vars.regions, 0);
  for (int r = 0; r < vars.regions; ++r) {
    auto found = solved.values.find("e" + std::to_string(r));
    if (found != solved.values.end()) drawn.regionEnd[r] = found->second;
    else if (!model.edgeKind[r].empty()) throw Error(name + ": draw stage: the end of region " + std::to_string(r) + " has no value");
  }
  drawn.sites = static_cast<int>(solved.values.at("sites"));
  drawn.width = solved.values.at("width");
  return drawn;
}

}  // namespace sumplace

#include "route.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <numeric>
#include <set>
#include <queue>
#include <tuple>

namespace sumplace {

const char* layerName(Layer layer) {
  switch (layer) {
    case Layer::Diff: return "diff";
    case Layer::Poly: return "poly";
    case Layer::Licon: return "licon";
    case Layer::Li: return "li";
    case Layer::Mcon: return "mcon";
    case Layer::Met1: return "met1";
  }
  return "?";
}

RoutingGrid makeGrid(const Template& tmpl) {
  RoutingGrid grid;
  Coord pitch = tmpl.levelPitch;
  Coord first = tmpl.padCentre - pitch * (tmpl.padCentre / pitch);
  for (Coord y = first; y <= tmpl.height; y += pitch) grid.level.push_back(y);
  const int count = static_cast<int>(grid.level.size());
  grid.padLevel = static_cast<int>((tmpl.padCentre - first) / pitch);
  grid.railLow = 0;
  grid.railHigh = count - 1;
  grid.liLow = count;
  grid.liHigh = -1;
  grid.met1Low = count;
  grid.met1High = -1;
  for (int k = 0; k < count; ++k) {
    Coord y = grid.level[k];
    if (y >= tmpl.liLowest && y <= tmpl.liHighest) {
      grid.liLow = std::min(grid.liLow, k);
      grid.liHigh = std::max(grid.liHigh, k);
    }
    if (y >= tmpl.met1Lowest && y <= tmpl.met1Highest) {
      grid.met1Low = std::min(grid.met1Low, k);
      grid.met1High = std::max(grid.met1High, k);
    }
  }
  if (grid.level[0] - tmpl.liHalf > tmpl.railLiHalf || grid.level.back() + tmpl.liHalf < tmpl.height - tmpl.railLiHalf)
    throw Error("the routing levels do not reach the li rails");
  return grid;
}

namespace {
constexpr int kResourceKinds = 8;
constexpr double kBlocked = 1e12;
}  // namespace

Router::Router(const ColumnPlan& plan, const Placement& placement, const Template& tmpl, const RuleTable& rules, const RoutingGrid& grid,
               const std::vector<Coord>& x, const std::map<std::string, PinUse>& pins)
    : plan_(plan), placement_(placement), tmpl_(tmpl), rules_(rules), grid_(grid), x_(x), pins_(pins) {
  columns_ = static_cast<int>(plan.columns.size());
  levels_ = static_cast<int>(grid.level.size());
  buildResources();
  buildConflicts();
}

int Router::resourceId(ResourceKind kind, int column, int level) const {
  int k = static_cast<int>(kind);
  return (k * columns_ + column) * levels_ + level;
}

void Router::buildResources() {
  resources_.assign(static_cast<size_t>(kResourceKinds) * columns_ * levels_, Resource{ResourceKind::L, 0, 0, 0, 0, {}});
  const Coord licon = rules_["licon_size"] / 2;
  const Coord mcon = rules_["mcon_size"] / 2;
  for (int kind = 0; kind < kResourceKinds; ++kind)
    for (int c = 0; c < columns_; ++c)
      for (int k = 0; k < levels_; ++k) {
        Resource& r = resources_[resourceId(static_cast<ResourceKind>(kind), c, k)];
        r.kind = static_cast<ResourceKind>(kind);
        r.column = c;
        r.level = k;
        r.colLo = c;
        r.colHi = c;
        Coord y = grid_.level[k];
        auto shape = [&](Layer layer, int cl, Coord ol, int cr, Coord orr, Coord y0, Coord y1) {
          ColumnShape s;
          s.layer = layer;
          s.colLeft = cl;
          s.offLeft = ol;
          s.colRight = cr;
          s.offRight = orr;
          s.y0 = y0;
          s.y1 = y1;
          r.shapes.push_back(s);
        };
        switch (r.kind) {
          case ResourceKind::L:
            shape(Layer::Li, c, -tmpl_.liHalf, c, tmpl_.liHalf, y - tmpl_.liHalf, y + tmpl_.liHalf);
            break;
          case ResourceKind::LH:
            if (c + 1 < columns_) {
              r.colHi = c + 1;
              shape(Layer::Li, c, 0, c + 1, 0, y - tmpl_.liHalf, y + tmpl_.liHalf);
            }
            break;
          case ResourceKind::MH:
            if (c + 1 < columns_) {
              r.colHi = c + 1;
              shape(Layer::Met1, c, 0, c + 1, 0, y - tmpl_.met1LineHalf, y + tmpl_.met1LineHalf);
            }
            break;
          case ResourceKind::V:
            shape(Layer::Met1, c, -tmpl_.landingHalfX, c, tmpl_.landingHalfX, y - tmpl_.landingHalfY, y + tmpl_.landingHalfY);
            shape(Layer::Mcon, c, -mcon, c, mcon, y - mcon, y + mcon);
            break;
          case ResourceKind::C:
            shape(Layer::Licon, c, -licon, c, licon, y - licon, y + licon);
            shape(Layer::Li, c, -tmpl_.liHalf, c, tmpl_.liHalf, y - tmpl_.contactLiHalfY, y + tmpl_.contactLiHalfY);
            break;
          case ResourceKind::P:
            if (k == grid_.padLevel) {
              Coord py = tmpl_.padCentre;
              shape(Layer::Poly, c, -tmpl_.padHalfX, c, tmpl_.padHalfX, py - tmpl_.padHalfY, py + tmpl_.padHalfY);
              shape(Layer::Licon, c, -licon, c, licon, py - licon, py + licon);
              shape(Layer::Li, c, -tmpl_.liHalf, c, tmpl_.liHalf, py - tmpl_.contactLiHalfY, py + tmpl_.contactLiHalfY);
            }
            break;
          case ResourceKind::PB:
            if (k == grid_.padLevel && c + 1 < columns_) {
              r.colHi = c + 1;
              shape(Layer::Poly, c, 0, c + 1, 0, tmpl_.padCentre - tmpl_.padHalfY, tmpl_.padCentre + tmpl_.padHalfY);
            }
            break;
          case ResourceKind::G:
            break;
        }
      }

  // fixed gate lines
  const Coord half = rules_["poly_width"] / 2;
  for (int c = 0; c < columns_; ++c) {
    const Column& column = plan_.columns[c];
    if (column.kind != ColumnKind::Gate) continue;
    const Slot& slot = placement_.slots[column.slot];
    bool n = slot.finger[0] >= 0, p = slot.finger[1] >= 0;
    Coord ext = rules_["poly_extend_gate"];
    Coord y0 = n ? tmpl_.nBottom(column.lowVt) - ext : tmpl_.padCentre - tmpl_.padHalfY;
    Coord y1 = p ? tmpl_.pDiffTop + ext : tmpl_.padCentre + tmpl_.padHalfY;
    int id = resourceId(ResourceKind::G, c, grid_.padLevel);
    Resource& r = resources_[id];
    ColumnShape s;
    s.layer = Layer::Poly;
    s.colLeft = s.colRight = c;
    s.offLeft = -half;
    s.offRight = half;
    s.y0 = y0;
    s.y1 = y1;
    r.shapes.push_back(s);
    fixed_[id] = column.gate;
  }
}

void Router::buildConflicts() {
  const size_t count = resources_.size();
  hard_.assign(count, {});
  soft_.assign(count, {});
  anyNet_.assign(count, {});
  std::vector<std::vector<int>> byColumn(columns_);
  for (size_t id = 0; id < count; ++id)
    if (!resources_[id].shapes.empty()) byColumn[resources_[id].column].push_back(static_cast<int>(id));
  auto spacing = [&](Layer layer) -> Coord {
    switch (layer) {
      case Layer::Li: return rules_["li_space"];
      case Layer::Met1: return rules_["m1_space"];
      case Layer::Poly: return rules_["poly_space"];
      case Layer::Licon: return rules_["licon_space"];
      case Layer::Mcon: return rules_["mcon_space"];
      case Layer::Diff: return rules_["diff_space"];
    }
    return 0;
  };
  for (int c = 0; c < columns_; ++c)
    for (int a : byColumn[c])
      for (int c2 = c; c2 < std::min(columns_, c + 4); ++c2)
        for (int b : byColumn[c2]) {
          if (c2 == c && b <= a) continue;
          const Resource& ra = resources_[a];
          const Resource& rb = resources_[b];
          bool conflict = false, any = false;
          for (const auto& sa : ra.shapes)
            for (const auto& sb : rb.shapes) {
              if (sa.layer != sb.layer) continue;
              Rect p = sa.at(x_), q = sb.at(x_);
              if (gapBetween(p, q) >= spacing(sa.layer)) continue;
              conflict = true;
              if ((sa.layer == Layer::Licon || sa.layer == Layer::Mcon) && !overlaps(p, q)) any = true;
            }
          if (!conflict) continue;
          bool separable = ra.colHi < rb.colLo || rb.colHi < ra.colLo;
          auto& list = separable ? soft_ : hard_;
          list[a].push_back(b);
          list[b].push_back(a);
          if (any && !separable) {
            anyNet_[a].push_back(b);
            anyNet_[b].push_back(a);
          }
        }
}

bool Router::liAllowed(int net, int level) const {
  if (level < 0 || level >= levels_) return false;
  int low = netKind_[net] == 1 ? grid_.railLow : grid_.liLow;
  int high = netKind_[net] == 2 ? grid_.railHigh : grid_.liHigh;
  return level >= low && level <= high;
}

int Router::nodeId(int layer, int column, int level) const { return (layer * columns_ + column) * levels_ + level; }

Router::Node Router::node(int id) const {
  Node n;
  n.level = id % levels_;
  n.column = (id / levels_) % columns_;
  n.layer = id / levels_ / columns_;
  return n;
}

double Router::cost(int resource, int net) const {
  if (owner_[resource] != kFree && owner_[resource] != net) return kBlocked;
  int hard = 0, soft = 0;
  for (int user : users_[resource])
    if (user != net) hard += 4;
  for (int other : hard_[resource]) {
    for (int user : users_[other])
      if (user != net) ++hard;
    if (owner_[other] != kFree && owner_[other] != net) ++hard;
  }
  for (int other : anyNet_[resource])
    if (!users_[other].empty()) ++hard;
  for (int other : soft_[resource]) {
    for (int user : users_[other])
      if (user != net) ++soft;
    if (owner_[other] != kFree && owner_[other] != net) ++soft;
  }
  return (1 + history_[resource]) * (1 + present_ * hard) - 1 + softWeight_ * soft;
}

bool Router::routeNet(int net, std::vector<int>* used) {
  const auto& terms = terminals_[net];
  const int nodes = 3 * columns_ * levels_;
  std::vector<char> inTree(nodes, 0);
  std::vector<int> pending;
  std::vector<int> seedTerminal;   // region terminal used as the root, if any
  // Resources that clash with this net's own tree whatever the net, such as a
  // second mcon too close to one already placed, are closed to it.
  std::vector<char> ownClash(resources_.size(), 0);
  auto addUsed = [&](int r) {
    if (std::find(used->begin(), used->end(), r) != used->end()) return;
    used->push_back(r);
    for (int other : anyNet_[r]) ownClash[other] = 1;
  };

  if (netKind_[net] != 0) {
    int rail = netKind_[net] == 1 ? grid_.railLow : grid_.railHigh;
    for (int c = 0; c < columns_; ++c) inTree[nodeId(0, c, rail)] = 1;
    for (size_t t = 0; t < terms.size(); ++t) pending.push_back(static_cast<int>(t));
  } else {
    int root = -1;
    for (size_t t = 0; t < terms.size(); ++t)
      if (terms[t].kind == Terminal::Kind::Gate && root < 0) root = static_cast<int>(t);
    if (root >= 0) {
      inTree[nodeId(2, terms[root].index, grid_.padLevel)] = 1;
    } else {
      root = 0;
      seedTerminal.push_back(0);
    }
    for (size_t t = 0; t < terms.size(); ++t)
      if (static_cast<int>(t) != root) pending.push_back(static_cast<int>(t));
  }

  struct Prev {
    int from = -2;                  // -1: a seed
    std::vector<int> resources;
  };
  bool seeded = !seedTerminal.empty();
  while (!pending.empty()) {
    // targets of the pending terminals
    std::map<int, std::vector<std::pair<int, std::pair<int, int>>>> regionTargets;   // li node -> (terminal, option)
    std::map<int, int> gateTargets;                                                   // poly node -> terminal
    int pinTerminal = -1;                                                             // any li piece will do
    for (int t : pending) {
      if (terms[t].kind == Terminal::Kind::Pin) {
        pinTerminal = t;
        continue;
      }
      if (terms[t].kind == Terminal::Kind::Gate) gateTargets[nodeId(2, terms[t].index, grid_.padLevel)] = t;
      else
        for (const auto& option : terms[t].options) regionTargets[nodeId(0, option.first, option.second)].push_back({t, option});
    }
    std::vector<double> dist(nodes + 1, std::numeric_limits<double>::infinity());
    std::vector<Prev> prev(nodes + 1);
    using Item = std::tuple<double, long, int>;
    std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
    long counter = 0;
    for (int id = 0; id < nodes; ++id)
      if (inTree[id]) {
        dist[id] = 0;
        prev[id].from = -1;
        queue.emplace(0.0, counter++, id);
      }
    if (seeded) {
      for (const auto& option : terms[seedTerminal[0]].options) {
        int id = nodeId(0, option.first, option.second);
        int contact = resourceId(ResourceKind::C, option.first, option.second);
        int li = resourceId(ResourceKind::L, option.first, option.second);
        double c = 1 + cost(contact, net) + cost(li, net);
        if (c < dist[id]) {
          dist[id] = c;
          prev[id].from = -1;
          prev[id].resources = {contact, li};
          queue.emplace(c, counter++, id);
        }
      }
    }
    // The finish node records a region contact at the end of a path.
    const int finish = nodes;
    int finishTerminal = -1;
    int reached = -1;
    while (!queue.empty()) {
      double d = std::get<0>(queue.top());
      int id = std::get<2>(queue.top());
      queue.pop();
      if (d > dist[id]) continue;
      if (id == finish) {
        reached = finish;
        break;
      }
      if (!inTree[id] && gateTargets.count(id)) {
        reached = id;
        break;
      }
      if (pinTerminal >= 0 && !inTree[id] && node(id).layer == 0) {
        reached = id;
        gateTargets[id] = pinTerminal;
        break;
      }
      auto targets = regionTargets.find(id);
      if (targets != regionTargets.end()) {
        for (const auto& [t, option] : targets->second) {
          int contact = resourceId(ResourceKind::C, option.first, option.second);
          double c = d + 1 + cost(contact, net);
          if (c < dist[finish]) {
            dist[finish] = c;
            prev[finish].from = id;
            prev[finish].resources = {contact};
            finishTerminal = t;
            queue.emplace(c, counter++, finish);
          }
        }
      }
      Node at = node(id);
      auto relax = [&](int to, std::vector<int> resources, double base) {
        double c = d + base;
        for (int r : resources) {
          if (ownClash[r] && std::find(used->begin(), used->end(), r) == used->end()) return;
          double rc = cost(r, net);
          if (rc >= kBlocked) return;
          c += rc;
        }
        if (c < dist[to]) {
          dist[to] = c;
          prev[to].from = id;
          prev[to].resources = std::move(resources);
          queue.emplace(c, counter++, to);
        }
      };
      if (at.layer == 0) {
        for (int dc : {-1, 1}) {
          int c2 = at.column + dc;
          if (c2 < 0 || c2 >= columns_) continue;
          if (!liAllowed(net, at.level) || at.level < grid_.liLow || at.level > grid_.liHigh) continue;
          relax(nodeId(0, c2, at.level), {resourceId(ResourceKind::LH, std::min(at.column, c2), at.level), resourceId(ResourceKind::L, c2, at.level)}, costLiH_);
        }
        for (int dk : {-1, 1}) {
          int k2 = at.level + dk;
          if (liAllowed(net, k2)) relax(nodeId(0, at.column, k2), {resourceId(ResourceKind::L, at.column, k2)}, costLiV_);
        }
        if (at.level >= grid_.met1Low && at.level <= grid_.met1High)
          relax(nodeId(1, at.column, at.level), {resourceId(ResourceKind::V, at.column, at.level)}, costVia_);
        if (at.level == grid_.padLevel) relax(nodeId(2, at.column, grid_.padLevel), {resourceId(ResourceKind::P, at.column, grid_.padLevel)}, 6);
      } else if (at.layer == 1) {
        for (int dc : {-1, 1}) {
          int c2 = at.column + dc;
          if (c2 < 0 || c2 >= columns_) continue;
          relax(nodeId(1, c2, at.level), {resourceId(ResourceKind::MH, std::min(at.column, c2), at.level)}, costMetH_);
        }
        relax(nodeId(0, at.column, at.level), {resourceId(ResourceKind::V, at.column, at.level), resourceId(ResourceKind::L, at.column, at.level)}, costVia_);
      } else {
        for (int dc : {-1, 1}) {
          int c2 = at.column + dc;
          if (c2 < 0 || c2 >= columns_) continue;
          const Column& target = plan_.columns[c2];
          if (target.kind == ColumnKind::Gate && target.gate != netNames_[net]) continue;
          // Poly leaves a gate sideways into the gap beside it, to a contact
          // there or on to the next gate of the net, but never from gap to gap.
          if (target.kind == ColumnKind::Gap && plan_.columns[at.column].kind != ColumnKind::Gate) continue;
          relax(nodeId(2, c2, grid_.padLevel), {resourceId(ResourceKind::PB, std::min(at.column, c2), grid_.padLevel)}, 2);
        }
        relax(nodeId(0, at.column, grid_.padLevel), {resourceId(ResourceKind::P, at.column, grid_.padLevel), resourceId(ResourceKind::L, at.column, grid_.padLevel)}, 6);
      }
    }
    if (reached < 0) return false;

    int terminal = -1;
    if (reached == finish) {
      terminal = finishTerminal;
    } else {
      terminal = gateTargets[reached];
    }
    // walk back into the tree
    int cur = reached;
    while (true) {
      const Prev& p = prev[cur];
      for (int r : p.resources) addUsed(r);
      if (cur != finish) inTree[cur] = 1;
      if (p.from == -1) break;
      cur = p.from;
    }
    seeded = false;
    pending.erase(std::find(pending.begin(), pending.end(), terminal));
  }
  return true;
}

RouteResult Router::run(const std::string& cell, int maxIterations, NetOrder netOrder) {
  // nets and their terminals
  std::map<std::string, std::vector<Terminal>> byNet;
  for (size_t r = 0; r < plan_.regions.size(); ++r) {
    const Region& region = plan_.regions[r];
    if (!region.contacted) continue;
    Terminal t;
    t.kind = Terminal::Kind::Region;
    t.index = static_cast<int>(r);
    bool ground = pins_.count(region.node) && pins_.at(region.node) == PinUse::Ground;
    bool power = pins_.count(region.node) && pins_.at(region.node) == PinUse::Power;
    auto [lo, hi] = tmpl_.contactRange(region.row, region.heightMin, region.row == 0 ? ground : power, rules_, cell, "route", region.lowVt);
    for (int c : region.contactColumns)
      for (int k = 0; k < levels_; ++k)
        if (grid_.level[k] >= lo && grid_.level[k] <= hi) t.options.push_back({c, k});
    if (t.options.empty())
      throw Error(cell + ": route stage: the " + std::string(region.row == 0 ? "N" : "P") + " region of " + region.node + " has no level for a contact");
    byNet[region.node].push_back(t);
  }
  for (int c = 0; c < columns_; ++c)
    if (plan_.columns[c].kind == ColumnKind::Gate) {
      Terminal t;
      t.kind = Terminal::Kind::Gate;
      t.index = c;
      byNet[plan_.columns[c].gate].push_back(t);
    }
  // A signal pin reached only through poly still needs li for its pin.
  for (auto& [name, terms] : byNet) {
    bool signalPin = pins_.count(name) && (pins_.at(name) == PinUse::Input || pins_.at(name) == PinUse::Output);
    bool anyRegion = std::any_of(terms.begin(), terms.end(), [](const Terminal& t) { return t.kind == Terminal::Kind::Region; });
    if (signalPin && !anyRegion) {
      Terminal pin;
      pin.kind = Terminal::Kind::Pin;
      terms.push_back(pin);
    }
  }
  for (auto& [name, terms] : byNet) {
    netNames_.push_back(name);
    int kind = 0;
    if (pins_.count(name) && pins_.at(name) == PinUse::Ground) kind = 1;
    if (pins_.count(name) && pins_.at(name) == PinUse::Power) kind = 2;
    netKind_.push_back(kind);
    terminals_.push_back(terms);
  }
  const int netCount = static_cast<int>(netNames_.size());
  std::vector<int> order(netCount);
  std::iota(order.begin(), order.end(), 0);
  std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
    if ((netKind_[a] != 0) != (netKind_[b] != 0)) return netKind_[a] == 0;
    if (netOrder == NetOrder::FewestTerminalsFirst) return terminals_[a].size() < terminals_[b].size();
    return terminals_[a].size() > terminals_[b].size();
  });

  // Gate lines belong to their gate's net, or to no routed net at all.
  owner_.assign(resources_.size(), kFree);
  for (const auto& [id, gate] : fixed_) {
    auto found = std::find(netNames_.begin(), netNames_.end(), gate);
    owner_[id] = found == netNames_.end() ? kNoNet : static_cast<int>(found - netNames_.begin());
  }
  users_.assign(resources_.size(), {});
  history_.assign(resources_.size(), 0);
  present_ = 0.3;
  std::vector<std::vector<int>> used(netCount);

  RouteResult result, best;
  int legalRounds = 0;
  std::set<int> dirty(order.begin(), order.end());
  for (int iteration = 0; iteration < maxIterations; ++iteration) {
    for (int net : order) {
      if (!dirty.count(net)) continue;
      for (int r : used[net]) users_[r].erase(std::remove(users_[r].begin(), users_[r].end(), net), users_[r].end());
      used[net].clear();
      if (!routeNet(net, &used[net]))
        throw Error(cell + ": route stage: net " + netNames_[net] + " cannot be connected");
      for (int r : used[net]) users_[r].push_back(net);
    }
    std::set<int> bad;
    int soft = 0;
    dirty.clear();
    for (int net = 0; net < netCount; ++net)
      for (int r : used[net]) {
        size_t before = bad.size();
        if (users_[r].size() > 1) bad.insert(r);
        if (owner_[r] != kFree && owner_[r] != net) bad.insert(r);
        for (int other : hard_[r]) {
          for (int user : users_[other])
            if (user != net) bad.insert(r);
          if (owner_[other] != kFree && owner_[other] != net) bad.insert(r);
        }
        for (int other : anyNet_[r])
          if (!users_[other].empty()) bad.insert(r);
        if (bad.size() != before) dirty.insert(net);
        for (int other : soft_[r])
          for (int user : users_[other])
            if (user != net) ++soft;
      }
    // the nets that meet a conflicting net are routed again too
    std::set<int> touched = dirty;
    for (int r : bad) {
      for (int other : hard_[r])
        for (int user : users_[other]) touched.insert(user);
      for (int user : users_[r]) touched.insert(user);
    }
    dirty = touched;
    result.iterations = iteration + 1;
    if (std::getenv("SUMPLACE_DEBUG")) std::cerr << "round " << iteration << " conflicts " << bad.size() << " soft " << soft / 2 << "\n";
    if (bad.empty()) {
      std::vector<RoutedNet> round;
      for (int net = 0; net < netCount; ++net) round.push_back({netNames_[net], used[net]});
      bool known = std::any_of(best.legal.begin(), best.legal.end(), [&](const std::vector<RoutedNet>& other) {
        for (int net = 0; net < netCount; ++net)
          if (other[net].resources != round[net].resources) return false;
        return true;
      });
      if (!known) best.legal.push_back(round);
      best.iterations = result.iterations;
      // Soft conflicts cost width once the columns pack, so a few more rounds
      // press on them; the compact stage keeps the narrowest legal round.
      if (++legalRounds > settleRounds_) return best;
      softWeight_ *= 1.5;
      for (int net = 0; net < netCount; ++net)
        for (int r : used[net])
          for (int other : soft_[r])
            for (int user : users_[other])
              if (user != net) {
                history_[r] += 0.2;
                dirty.insert(net);
              }
      continue;
    }
    for (int r : bad) history_[r] += 1.0;
    present_ = std::min(present_ * 1.3, 1e4);
  }
  if (!best.legal.empty()) return best;
  throw Error(cell + ": route stage: conflicts remain after " + std::to_string(maxIterations) + " rounds");
}

std::vector<ColumnShape> Router::shapesOf(int resource, const std::string& net) const {
  std::vector<ColumnShape> shapes = resources_[resource].shapes;
  for (auto& s : shapes) s.net = net;
  return shapes;
}

}  // namespace sumplace

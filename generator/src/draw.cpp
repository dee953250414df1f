#include "draw.h"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <numeric>
#include <set>
#include <tuple>
#include <utility>

#include "compact.h"
#include "contact.h"
#include "paint.h"
#include "place.h"

namespace sumplace {
namespace {

// The fingers in their slots, and the columns and diffusion regions under them.
PlacedCell placeColumns(const Schematic& schematic, const CellSpec& spec, const RuleTable& rules, const Template& tmpl,
                        const SolverSettings& settings, std::vector<SolveRecord>* records) {
  PlacedCell cell{schematic, spec, rules, tmpl, placeCell(schematic, spec, tmpl, settings, records), {}, {}};
  const Placement& placement = cell.placement;
  std::set<std::string> terminalNets;
  for (const auto& [pin, use] : spec.pins) terminalNets.insert(pin);
  for (const auto& f : placement.fingers) terminalNets.insert(f.gate);
  cell.plan = buildColumns(placement, terminalNets);
  for (auto& column : cell.plan.columns) {
    if (column.kind != ColumnKind::Gate) continue;
    const Slot& slot = placement.slots[column.slot];
    if (slot.finger[0] >= 0) {
      const Finger& n = placement.fingers[slot.finger[0]];
      column.nmos = true;
      column.nWidth = n.width;
      column.lowVt = n.lowVt;
    }
    if (slot.finger[1] >= 0) {
      const Finger& p = placement.fingers[slot.finger[1]];
      column.pmos = true;
      column.pWidth = p.width;
      column.standardVt = p.standardVt;
    }
  }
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
  for (size_t r = 0; r < cell.plan.regions.size(); ++r)
    for (int c : cell.plan.regions[r].contactColumns) cell.regionOfContact[{c, cell.plan.regions[r].row}] = static_cast<int>(r);
  return cell;
}

// The devices in an order of their own, so that the placement's ties fall the
// same way whatever order the netlist lists them in. Each device's source is
// the channel net nearer a supply, counted in devices through inner nodes, and
// the net first in name order where both are as near. The devices are then
// sorted by the gates of their branch, row, gate, channel nets, body, model
// and width, and by name last. The orientation matters because the solver's
// choice between two equal flips follows it: taking name order instead drew
// the CCMOS 28T at 50 sites against 44.
Schematic canonicalOrder(Schematic schematic, const CellSpec& spec) {
  auto& devices = schematic.devices;
  std::set<std::string> split, supplies;
  for (const auto& [pin, use] : spec.pins) {
    split.insert(pin);
    if (use == PinUse::Power || use == PinUse::Ground) supplies.insert(pin);
  }
  for (const auto& device : devices) split.insert(device.gate);

  // distance from a supply
  std::map<std::string, int> distance;
  std::vector<std::string> frontier(supplies.begin(), supplies.end());
  for (const auto& net : frontier) distance[net] = 0;
  for (int step = 1; !frontier.empty(); ++step) {
    std::vector<std::string> next;
    for (const auto& net : frontier) {
      if (step > 1 && split.count(net)) continue;
      for (const auto& device : devices)
        for (const auto& [from, to] : {std::pair{device.drain, device.source}, std::pair{device.source, device.drain}})
          if (from == net && !distance.count(to)) {
            distance[to] = step;
            next.push_back(to);
          }
    }
    frontier = std::move(next);
  }
  auto far = [&](const std::string& net) { return distance.count(net) ? distance.at(net) : std::numeric_limits<int>::max(); };
  for (auto& device : devices)
    if (std::pair{far(device.source), device.source} > std::pair{far(device.drain), device.drain}) std::swap(device.drain, device.source);

  // branches of one row through inner nodes
  std::vector<size_t> parent(devices.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<size_t(size_t)> root = [&](size_t i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
  for (size_t i = 0; i < devices.size(); ++i)
    for (size_t j = i + 1; j < devices.size(); ++j)
      if (devices[i].row == devices[j].row)
        for (const auto& node : {devices[i].drain, devices[i].source})
          if (!split.count(node) && (node == devices[j].drain || node == devices[j].source)) parent[root(i)] = root(j);
  std::map<size_t, std::vector<std::string>> branchGates;
  for (size_t i = 0; i < devices.size(); ++i) branchGates[root(i)].push_back(devices[i].gate);
  for (auto& [branch, gates] : branchGates) std::sort(gates.begin(), gates.end());

  std::vector<std::pair<std::vector<std::string>, Device>> keyed;
  for (size_t i = 0; i < devices.size(); ++i) keyed.push_back({branchGates.at(root(i)), devices[i]});
  auto key = [](const std::pair<std::vector<std::string>, Device>& k) {
    const Device& d = k.second;
    return std::tie(k.first, d.row, d.gate, d.source, d.drain, d.bulk, d.model, d.width, d.name);
  };
  std::sort(keyed.begin(), keyed.end(), [&](const auto& a, const auto& b) { return key(a) < key(b); });
  for (size_t i = 0; i < devices.size(); ++i) devices[i] = keyed[i].second;
  return schematic;
}

}  // namespace

CellLayout generateCell(const Schematic& netlist, const CellSpec& spec, const RuleTable& rules, const SolverSettings& settings,
                        const DrawOptions& options) {
  const Schematic schematic = canonicalOrder(netlist, spec);
  CellLayout layout;
  layout.name = schematic.name;
  layout.ports = schematic.ports;
  layout.pins = spec.pins;
  layout.switchRail = spec.switchRail;
  const bool standardVt = std::any_of(schematic.devices.begin(), schematic.devices.end(),
                                      [](const Device& d) { return d.model == kStandardVtModel; });
  const Template tmpl = standardVt ? Template::withStandardVt(rules) : Template::compute(rules);

  // place
  const PlacedCell cell = placeColumns(schematic, spec, rules, tmpl, settings, &layout.solves);

  // route and compact
  CompactedCell compacted = routeAndCompact(cell, options);
  layout.routeRounds = compacted.rounds;
  layout.roundCountReached = compacted.countReached;
  layout.routeIterations = compacted.best.routed.routeIterations;
  layout.npcBottom = tmpl.npcBottom;
  layout.npcTop = tmpl.npcTop;

  // draw
  const ColumnDraw drawn = drawColumns(cell, compacted.best, settings, &layout.solves);
  layout.sites = drawn.sites;
  layout.width = drawn.width;
  layout.x = drawn.x;

  // paint and contact
  paintDevices(cell, compacted.best.routed.shapes, drawn, &layout.paints);
  layout.landings = std::move(compacted.best.routed.landings);
  addSecondCuts(cell, drawn, &layout.landings, &layout.paints);

  layout.hvtpPieces = hvtpPieces(tmpl, rules, layout.paints, layout.width);
  layout.lvtnIslands = lvtnIslands(rules, layout.paints);

  // The rails go in after the contact stage, whose clearance checks leave them
  // out. contactRange already keeps the cuts of other nets clear of them.
  paintRails(tmpl, rules, layout.width, &layout.paints);

  // rail
  if (!spec.switchRail.empty()) paintVirtualRail(tmpl, rules, layout.name, spec.switchRail, layout.width, &layout.paints);
  fillNotches(rules, &layout.paints);
  return layout;
}

}  // namespace sumplace

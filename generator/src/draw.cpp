#include "draw.h"

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <set>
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

}  // namespace

CellLayout generateCell(const Schematic& schematic, const CellSpec& spec, const RuleTable& rules, const SolverSettings& settings,
                        const DrawOptions& options) {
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

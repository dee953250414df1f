#include <algorithm>
#include <map>

#include "layout.h"

namespace sumplace {

ColumnPlan buildColumns(const Placement& placement, const std::set<std::string>& terminalNets) {
  ColumnPlan plan;
  const int slots = static_cast<int>(placement.slots.size());
  auto finger = [&](int slot, int row) { return placement.slots[slot].finger[row]; };
  auto lowVt = [&](int slot, int row) { return placement.fingers[finger(slot, row)].lowVt; };
  // Fingers of two N flavours never share diffusion, since an lvt finger's starts higher.
  auto shares = [&](int j1, int j2, int row) { return placement.right(j1, row) == placement.left(j2, row) && lowVt(j1, row) == lowVt(j2, row); };

  // A gap takes two columns where a row has fingers on both sides that do not share.
  std::vector<bool> breaks(slots + 1, false);
  for (int j = 1; j < slots; ++j)
    for (int row = 0; row < 2; ++row)
      if (finger(j - 1, row) >= 0 && finger(j, row) >= 0 && !shares(j - 1, j, row)) breaks[j] = true;

  std::vector<int> gapFirst(slots + 1), gapLast(slots + 1), gateColumn(slots);
  for (int j = 0; j <= slots; ++j) {
    gapFirst[j] = static_cast<int>(plan.columns.size());
    plan.columns.push_back(Column{});
    if (breaks[j]) plan.columns.push_back(Column{});
    gapLast[j] = static_cast<int>(plan.columns.size()) - 1;
    if (j < slots) {
      Column gate;
      gate.kind = ColumnKind::Gate;
      gate.slot = j;
      for (int row = 0; row < 2; ++row)
        if (finger(j, row) >= 0) gate.gate = placement.fingers[finger(j, row)].gate;
      gateColumn[j] = static_cast<int>(plan.columns.size());
      plan.columns.push_back(gate);
    }
  }

  auto addRegion = [&](int row, const std::string& node, int first, int last, int leftGate, int rightGate, Coord hMin, Coord hMax, bool low) {
    Region region;
    region.lowVt = low;
    region.row = row;
    region.node = node;
    region.first = first;
    region.last = last;
    region.leftGate = leftGate;
    region.rightGate = rightGate;
    region.heightMin = hMin;
    region.heightMax = hMax;
    plan.regions.push_back(region);
  };

  for (int row = 0; row < 2; ++row) {
    std::vector<int> at;
    for (int j = 0; j < slots; ++j)
      if (finger(j, row) >= 0) at.push_back(j);
    if (at.empty()) continue;
    auto width = [&](int j) { return placement.fingers[finger(j, row)].width; };

    int first = at.front();
    addRegion(row, placement.left(first, row), gapLast[first], gapLast[first], -1, gateColumn[first], width(first), width(first), lowVt(first, row));
    for (size_t k = 0; k + 1 < at.size(); ++k) {
      int j1 = at[k], j2 = at[k + 1];
      const std::string right = placement.right(j1, row), left = placement.left(j2, row);
      Coord lo = std::min(width(j1), width(j2)), hi = std::max(width(j1), width(j2));
      if (j2 == j1 + 1 && shares(j1, j2, row)) {
        addRegion(row, right, gapFirst[j2], gapLast[j2], gateColumn[j1], gateColumn[j2], lo, hi, lowVt(j1, row));
      } else if (j2 == j1 + 2 && shares(j1, j2, row)) {
        addRegion(row, right, gapFirst[j1 + 1], gapLast[j2], gateColumn[j1], gateColumn[j2], lo, hi, lowVt(j1, row));
      } else {
        addRegion(row, right, gapFirst[j1 + 1], gapFirst[j1 + 1], gateColumn[j1], -1, width(j1), width(j1), lowVt(j1, row));
        addRegion(row, left, gapLast[j2], gapLast[j2], -1, gateColumn[j2], width(j2), width(j2), lowVt(j2, row));
      }
    }
    int last = at.back();
    addRegion(row, placement.right(last, row), gapFirst[last + 1], gapFirst[last + 1], gateColumn[last], -1, width(last), width(last), lowVt(last, row));
  }

  // Contacts: terminal nets, and nodes that lie in more than one region.
  std::map<std::string, int> seen;
  for (const auto& region : plan.regions) seen[region.node]++;
  for (size_t r = 0; r < plan.regions.size(); ++r) {
    Region& region = plan.regions[r];
    region.contacted = terminalNets.count(region.node) || seen[region.node] > 1;
    for (int c = region.first; c <= region.last; ++c)
      if (plan.columns[c].kind == ColumnKind::Gap) {
        region.contactColumns.push_back(c);
        plan.columns[c].region[region.row] = static_cast<int>(r);
      }
  }
  return plan;
}

}  // namespace sumplace

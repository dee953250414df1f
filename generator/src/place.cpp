#include "place.h"

#include <algorithm>
#include <functional>
#include <numeric>
#include <sstream>

namespace sumplace {

std::string Placement::left(int slot, int row) const {
  const Slot& s = slots[slot];
  if (s.finger[row] < 0) return "";
  const Finger& f = fingers[s.finger[row]];
  return s.flip[row] ? f.b : f.a;
}

std::string Placement::right(int slot, int row) const {
  const Slot& s = slots[slot];
  if (s.finger[row] < 0) return "";
  const Finger& f = fingers[s.finger[row]];
  return s.flip[row] ? f.a : f.b;
}

std::vector<Finger> foldDevices(const Schematic& schematic, const Template& tmpl) {
  std::vector<Finger> fingers;
  for (size_t i = 0; i < schematic.devices.size(); ++i) {
    const Device& device = schematic.devices[i];
    const bool lowVt = device.model == kLowVtModel;
    Coord limit = device.row == Row::P ? tmpl.pFingerMax : lowVt ? tmpl.lvtFingerMax : tmpl.nFingerMax;
    int count = foldCount(device.width, limit);
    std::string where = schematic.name + ": fold stage: " + schematic.file + ":" + std::to_string(device.line) + ": " + device.name;
    if (count > kMaxFingers)
      throw Error(where + " is " + formatUm(device.width) + " um wide and needs " + std::to_string(count) + " fingers of at most " + formatUm(limit) +
                  " um, more than the " + std::to_string(kMaxFingers) + " a device may take");
    if (device.width % count != 0 || device.width / count > limit)
      throw Error(where + " cannot be folded into equal fingers on the grid");
    if (device.width / count < tmpl.fingerMin)
      throw Error(where + " is " + formatUm(device.width) + " um wide and folds into " + std::to_string(count) + " fingers of " +
                  formatUm(device.width / count) + " um, under difftap.2's " + formatUm(tmpl.fingerMin) + " um; no split into fingers of at least " +
                  formatUm(tmpl.fingerMin) + " um fits the row's " + formatUm(limit) + " um");
    for (int k = 0; k < count; ++k) {
      Finger finger;
      finger.device = static_cast<int>(i);
      finger.row = device.row;
      finger.gate = device.gate;
      finger.a = device.source;
      finger.b = device.drain;
      finger.width = device.width / count;
      finger.index = k;
      finger.count = count;
      finger.lowVt = lowVt;
      finger.standardVt = device.model == kStandardVtModel;
      fingers.push_back(finger);
    }
  }
  return fingers;
}

bool columnAllows(const Finger& n, const Finger& p, const Template& tmpl) {
  if (n.gate != p.gate) return false;
  return !n.lowVt || p.standardVt || !tmpl.lvtUnderHvt(n.width, p.width);
}

namespace {

struct Stage {
  std::vector<int> fingers;        // global finger indices
  std::vector<Slot> slots;         // solved order, in global finger indices
  std::set<std::string> nets;      // non-supply nets it touches; stages that share one prefer to meet
};

std::string name(const std::string& prefix, int a, int b = -1) {
  std::string text = prefix + std::to_string(a);
  if (b >= 0) text += "_" + std::to_string(b);
  return text;
}

// Right node of finger i (flip fi) equals left node of finger j (flip fj).
bool joins(const Finger& i, bool fi, const Finger& j, bool fj) {
  if (i.lowVt != j.lowVt) return false;
  const std::string& right = fi ? i.a : i.b;
  const std::string& left = fj ? j.b : j.a;
  return right == left;
}

std::string flipIs(const std::string& var, bool value) { return value ? var : "(not " + var + ")"; }

// Conditions on the flips of i and j under which they share a region.
std::string joinCondition(const Finger& fi, const std::string& flipI, const Finger& fj, const std::string& flipJ) {
  std::vector<std::string> cases;
  for (bool a : {false, true})
    for (bool b : {false, true})
      if (joins(fi, a, fj, b)) cases.push_back("(and " + flipIs(flipI, a) + " " + flipIs(flipJ, b) + ")");
  if (cases.empty()) return "";
  if (cases.size() == 1) return cases[0];
  std::string text = "(or";
  for (const auto& c : cases) text += " " + c;
  return text + ")";
}

void solveStage(Stage& stage, const std::vector<Finger>& all, const Template& tmpl, const std::string& cell, int index, const SolverSettings& settings,
                std::vector<SolveRecord>* records) {
  const int count = static_cast<int>(stage.fingers.size());
  int perRow[2] = {0, 0};
  for (int f : stage.fingers) perRow[rowIndex(all[f].row)]++;
  const int slots = std::max(perRow[0], perRow[1]) + 2;
  auto finger = [&](int i) -> const Finger& { return all[stage.fingers[i]]; };

  std::ostringstream smt;
  for (int i = 0; i < count; ++i) {
    smt << "(declare-const " << name("fl", i) << " Bool)\n";
    for (int s = 0; s < slots; ++s) smt << "(declare-const " << name("x", i, s) << " Bool)\n";
  }
  // each finger in one slot, each slot at most one finger per row
  for (int i = 0; i < count; ++i) {
    smt << "(assert ((_ pbeq 1";
    for (int s = 0; s < slots; ++s) smt << " 1";
    smt << ")";
    for (int s = 0; s < slots; ++s) smt << " " << name("x", i, s);
    smt << "))\n";
  }
  auto occupied = [&](int row, int s) {
    std::string text = "(or false";
    for (int i = 0; i < count; ++i)
      if (rowIndex(finger(i).row) == row) text += " " + name("x", i, s);
    return text + ")";
  };
  for (int row = 0; row < 2; ++row)
    for (int s = 0; s < slots; ++s) {
      std::vector<int> in;
      for (int i = 0; i < count; ++i)
        if (rowIndex(finger(i).row) == row) in.push_back(i);
      if (in.size() < 2) continue;
      smt << "(assert ((_ at-most 1)";
      for (int i : in) smt << " " << name("x", i, s);
      smt << "))\n";
    }
  // a shared column carries one gate net, and no hvt gate over the hvtp band's cut
  for (int i = 0; i < count; ++i)
    for (int j = 0; j < count; ++j)
      if (finger(i).row == Row::N && finger(j).row == Row::P && !columnAllows(finger(i), finger(j), tmpl))
        for (int s = 0; s < slots; ++s) smt << "(assert (not (and " << name("x", i, s) << " " << name("x", j, s) << ")))\n";
  // the fingers of one device sit side by side and share their middle region
  for (int i = 0; i + 1 < count; ++i)
    if (finger(i).device == finger(i + 1).device) {
      for (int s = 0; s + 1 < slots; ++s) smt << "(assert (= " << name("x", i, s) << " " << name("x", i + 1, s + 1) << "))\n";
      smt << "(assert (not " << name("x", i, slots - 1) << "))\n";
      smt << "(assert (not (= " << name("fl", i) << " " << name("fl", i + 1) << ")))\n";
    }
  // sharing between neighbours, and across one empty slot
  for (int row = 0; row < 2; ++row)
    for (int step = 1; step <= 2; ++step)
      for (int s = 0; s + step < slots; ++s) {
        std::string terms;
        for (int i = 0; i < count; ++i)
          for (int j = 0; j < count; ++j) {
            if (i == j || rowIndex(finger(i).row) != row || rowIndex(finger(j).row) != row) continue;
            std::string condition = joinCondition(finger(i), name("fl", i), finger(j), name("fl", j));
            if (condition.empty()) continue;
            terms += " (and " + name("x", i, s) + " " + name("x", j, s + step) + " " + condition + ")";
          }
        std::string var = name(step == 1 ? "sh" : "th", row, s);
        smt << "(declare-const " << var << " Bool)\n";
        std::string body = terms.empty() ? "false" : "(or" + terms + ")";
        if (step == 2) body = "(and (not " + occupied(row, s + 1) + ") " + body + ")";
        smt << "(assert (= " << var << " " << body << "))\n";
      }
  // used slots form a prefix
  std::vector<std::string> used(slots), strips, pairs;
  for (int s = 0; s < slots; ++s) used[s] = "(or " + occupied(0, s) + " " + occupied(1, s) + ")";
  for (int s = 0; s + 1 < slots; ++s) smt << "(assert (=> " << used[s + 1] << " " << used[s] << "))\n";
  for (int row = 0; row < 2; ++row)
    for (int s = 0; s < slots; ++s) {
      std::string start = occupied(row, s);
      if (s >= 1) start = "(and " + start + " (not " + name("sh", row, s - 1) + "))";
      if (s >= 2) start = "(and " + start + " (not " + name("th", row, s - 2) + "))";
      strips.push_back("(ite " + start + " 1 0)");
    }
  std::set<std::string> gates;
  for (int i = 0; i < count; ++i) gates.insert(finger(i).gate);
  for (int s = 0; s + 1 < slots; ++s)
    for (const auto& gate : gates) {
      std::string here = "(or false", next = "(or false";
      for (int i = 0; i < count; ++i)
        if (finger(i).gate == gate) {
          here += " " + name("x", i, s);
          next += " " + name("x", i, s + 1);
        }
      pairs.push_back("(ite (and " + here + ") " + next + ")) 1 0)");
    }
  std::vector<std::string> usedTerms;
  for (const auto& u : used) usedTerms.push_back("(ite " + u + " 1 0)");
  smt << "(minimize (- (+ (* 10 " << smtSum(usedTerms) << ") (* 4 " << smtSum(strips) << ")) (* 3 " << smtSum(pairs) << ")))\n";

  SolveResult result = solveModel(smt.str(), cell, "place" + std::to_string(index), settings);
  if (records) records->push_back({"place" + std::to_string(index), result.rlimitUsed, result.seconds});

  stage.slots.assign(slots, Slot());
  int last = -1;
  for (int i = 0; i < count; ++i)
    for (int s = 0; s < slots; ++s)
      if (result.values[name("x", i, s)]) {
        int row = rowIndex(finger(i).row);
        stage.slots[s].finger[row] = stage.fingers[i];
        stage.slots[s].flip[row] = result.values[name("fl", i)] != 0;
        last = std::max(last, s);
      }
  stage.slots.resize(last + 1);
}

// End node of a stage's row at one side, after an optional flip of the whole stage.
std::string stageEnd(const Stage& stage, const std::vector<Finger>& all, int row, bool flipped, bool rightSide) {
  bool takeLast = rightSide != flipped;
  const Slot& slot = takeLast ? stage.slots.back() : stage.slots.front();
  if (slot.finger[row] < 0) return "";
  const Finger& f = all[slot.finger[row]];
  bool fingerFlip = slot.flip[row] != flipped;
  std::string leftNode = fingerFlip ? f.b : f.a;
  std::string rightNode = fingerFlip ? f.a : f.b;
  return rightSide ? rightNode : leftNode;
}

// The slot at one end of a stage, after an optional flip of the whole stage.
Slot stageEndSlot(const Stage& stage, bool flipped, bool rightSide) {
  Slot slot = rightSide != flipped ? stage.slots.back() : stage.slots.front();
  if (flipped)
    for (int row = 0; row < 2; ++row) slot.flip[row] = !slot.flip[row];
  return slot;
}

// Two slots, each with a finger in one row only, the rows apart and the column
// allowing both.
bool columnsJoin(const Slot& left, const Slot& right, const std::vector<Finger>& all, const Template& tmpl) {
  for (int row = 0; row < 2; ++row)
    if (left.finger[row] >= 0 && left.finger[1 - row] < 0 && right.finger[1 - row] >= 0 && right.finger[row] < 0) {
      const Finger& one = all[left.finger[row]];
      const Finger& other = all[right.finger[1 - row]];
      return row == 0 ? columnAllows(one, other, tmpl) : columnAllows(other, one, tmpl);
    }
  return false;
}

std::string stageEndGate(const Stage& stage, const std::vector<Finger>& all, bool flipped, bool rightSide) {
  bool takeLast = rightSide != flipped;
  const Slot& slot = takeLast ? stage.slots.back() : stage.slots.front();
  for (int row = 0; row < 2; ++row)
    if (slot.finger[row] >= 0) return all[slot.finger[row]].gate;
  return "";
}

}  // namespace

std::vector<std::pair<int, bool>> bestOrder(int count, const std::function<int(int, bool, int, bool)>& boundary) {
  if (count <= 0) return {};
  const int states = 1 << count;
  const int kNone = 1 << 30;
  // best[set][last * 2 + flip]: the least cost of an order of `set` that ends there
  std::vector<std::vector<int>> best(states, std::vector<int>(2 * count, kNone));
  std::vector<std::vector<int>> from(states, std::vector<int>(2 * count, -1));
  for (int t = 0; t < count; ++t)
    for (int f = 0; f < 2; ++f) best[1 << t][2 * t + f] = 0;
  for (int set = 1; set < states; ++set)
    for (int end = 0; end < 2 * count; ++end) {
      if (best[set][end] == kNone) continue;
      for (int u = 0; u < count; ++u) {
        if (set & (1 << u)) continue;
        for (int fu = 0; fu < 2; ++fu) {
          int next = set | (1 << u);
          int value = best[set][end] + boundary(end / 2, end % 2, u, fu);
          if (value < best[next][2 * u + fu]) {
            best[next][2 * u + fu] = value;
            from[next][2 * u + fu] = end;
          }
        }
      }
    }
  int full = states - 1, end = 0;
  for (int e = 1; e < 2 * count; ++e)
    if (best[full][e] < best[full][end]) end = e;
  std::vector<std::pair<int, bool>> order;
  for (int set = full; end >= 0;) {
    order.push_back({end / 2, end % 2 != 0});
    int previous = from[set][end];
    set &= ~(1 << (end / 2));
    end = previous;
  }
  std::reverse(order.begin(), order.end());
  return order;
}

namespace {

int sharedColumns(const Schematic& schematic, const std::vector<int>& devices, const std::vector<int>& fingersOf) {
  std::map<std::string, int> balance[2];
  for (int d : devices) balance[rowIndex(schematic.devices[d].row)][schematic.devices[d].gate] += fingersOf[d];
  int shared = 0;
  for (const auto& [gate, count] : balance[0]) {
    auto other = balance[1].find(gate);
    if (other != balance[1].end()) shared += std::min(count, other->second);
  }
  return shared;
}

}  // namespace

std::vector<std::vector<int>> groupBySharedColumns(const Schematic& schematic, std::vector<std::vector<int>> groups, const std::vector<int>& fingersOf,
                                                   const std::function<bool(const std::vector<int>&)>& allowed) {
  auto size = [&](const std::vector<int>& devices) {
    int total = 0;
    for (int d : devices) total += fingersOf[d];
    return total;
  };
  while (true) {
    int bestGain = 0;
    size_t bestA = 0, bestB = 0;
    for (size_t a = 0; a < groups.size(); ++a)
      for (size_t b = a + 1; b < groups.size(); ++b) {
        std::vector<int> joined = groups[a];
        joined.insert(joined.end(), groups[b].begin(), groups[b].end());
        if (size(joined) > kWholeCellFingers || !allowed(joined)) continue;
        int gain = sharedColumns(schematic, joined, fingersOf) - sharedColumns(schematic, groups[a], fingersOf) -
                   sharedColumns(schematic, groups[b], fingersOf);
        if (gain > bestGain) {
          bestGain = gain;
          bestA = a;
          bestB = b;
        }
      }
    if (bestGain == 0) return groups;
    groups[bestA].insert(groups[bestA].end(), groups[bestB].begin(), groups[bestB].end());
    std::sort(groups[bestA].begin(), groups[bestA].end());
    groups.erase(groups.begin() + static_cast<long>(bestB));
  }
}

Placement placeCell(const Schematic& schematic, const CellSpec& spec, const Template& tmpl, const SolverSettings& settings,
                    std::vector<SolveRecord>* records) {
  Placement placement;
  placement.fingers = foldDevices(schematic, tmpl);
  const auto& fingers = placement.fingers;

  // Split nodes end a branch: supplies, pins and nets that drive gates.
  std::set<std::string> split, supplies;
  for (const auto& [pin, use] : spec.pins) {
    split.insert(pin);
    if (use == PinUse::Power || use == PinUse::Ground) supplies.insert(pin);
  }
  for (const auto& device : schematic.devices) split.insert(device.gate);

  // Branches: devices of one row joined through inner nodes.
  const int deviceCount = static_cast<int>(schematic.devices.size());
  std::vector<int> parent(deviceCount);
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
  for (int i = 0; i < deviceCount; ++i)
    for (int j = i + 1; j < deviceCount; ++j) {
      const Device& a = schematic.devices[i];
      const Device& b = schematic.devices[j];
      if (a.row != b.row) continue;
      for (const auto& node : {a.drain, a.source})
        if (!split.count(node) && (node == b.drain || node == b.source)) parent[root(i)] = root(j);
    }
  std::map<int, std::vector<int>> branches;
  for (int i = 0; i < deviceCount; ++i) branches[root(i)].push_back(i);

  // Pair an N branch with a P branch of the same gates and outputs.
  auto key = [&](const std::vector<int>& devices) {
    std::vector<std::string> gateList;
    std::set<std::string> outputs;
    for (int d : devices) {
      const Device& device = schematic.devices[d];
      gateList.push_back(device.gate);
      for (const auto& node : {device.drain, device.source})
        if (split.count(node) && !supplies.count(node)) outputs.insert(node);
    }
    std::sort(gateList.begin(), gateList.end());
    std::string text;
    for (const auto& g : gateList) text += g + ",";
    text += "|";
    for (const auto& o : outputs) text += o + ",";
    return text;
  };
  std::vector<std::vector<int>> nBranches, pBranches;
  for (const auto& [r, devices] : branches) (schematic.devices[r].row == Row::N ? nBranches : pBranches).push_back(devices);
  // Inner nodes of folded devices lie in two regions and need a join. Where both
  // rows would need two joins over the same columns, the rows keep apart.
  auto foldedInner = [&](const std::vector<int>& devices) {
    std::set<std::string> inner;
    for (int d : devices) {
      const Device& device = schematic.devices[d];
      Coord limit = device.row == Row::P ? tmpl.pFingerMax : device.model == kLowVtModel ? tmpl.lvtFingerMax : tmpl.nFingerMax;
      if (device.width <= limit) continue;
      for (const auto& node : {device.drain, device.source})
        if (!split.count(node)) inner.insert(node);
    }
    return static_cast<int>(inner.size());
  };
  std::vector<std::vector<int>> stageDevices;
  if (static_cast<int>(fingers.size()) <= kWholeCellFingers) {
    stageDevices.emplace_back(deviceCount);
    std::iota(stageDevices.back().begin(), stageDevices.back().end(), 0);
  } else {
    std::vector<std::vector<int>> leftovers;
    std::vector<bool> pTaken(pBranches.size(), false);
    for (const auto& n : nBranches) {
      std::vector<int> devices = n;
      bool paired = false;
      for (size_t p = 0; p < pBranches.size() && !paired; ++p)
        if (!pTaken[p] && key(pBranches[p]) == key(n) && foldedInner(n) + foldedInner(pBranches[p]) <= 2) {
          pTaken[p] = paired = true;
          devices.insert(devices.end(), pBranches[p].begin(), pBranches[p].end());
        }
      (paired ? stageDevices : leftovers).push_back(devices);
    }
    for (size_t p = 0; p < pBranches.size(); ++p)
      if (!pTaken[p]) leftovers.push_back(pBranches[p]);
    auto fewJoins = [&](const std::vector<int>& devices) { return foldedInner(devices) <= 2; };
    std::vector<int> fingersOf(deviceCount, 0);
    for (const auto& finger : fingers) ++fingersOf[finger.device];
    for (auto& group : groupBySharedColumns(schematic, leftovers, fingersOf, fewJoins)) stageDevices.push_back(group);
  }

  std::vector<Stage> stages;
  for (const auto& devices : stageDevices) {
    Stage stage;
    std::set<int> members(devices.begin(), devices.end());
    for (int f = 0; f < static_cast<int>(fingers.size()); ++f)
      if (members.count(fingers[f].device)) {
        stage.fingers.push_back(f);
        for (const auto& node : {fingers[f].a, fingers[f].b, fingers[f].gate})
          if (!supplies.count(node)) stage.nets.insert(node);
      }
    stages.push_back(stage);
  }
  const int count = static_cast<int>(stages.size());
  if (count > kMaxStages)
    throw Error(schematic.name + ": place stage: " + std::to_string(count) + " stages are more than the " + std::to_string(kMaxStages) +
                " that the order search takes");
  for (size_t i = 0; i < stages.size(); ++i) solveStage(stages[i], fingers, tmpl, schematic.name, static_cast<int>(i), settings, records);

  // Order and flip of the stages: an exact search over every order by dynamic
  // programming on the set of stages placed so far (the boundary costs add up).
  auto boundary = [&](int t, bool ft, int u, bool fu) {
    int cost = 0;
    for (int row = 0; row < 2; ++row) {
      std::string left = stageEnd(stages[t], fingers, row, ft, true);
      std::string right = stageEnd(stages[u], fingers, row, fu, false);
      if (left.empty() || right.empty()) cost += 3;
      else if (left != right) cost += 6;
    }
    if (stageEndGate(stages[t], fingers, ft, true) == stageEndGate(stages[u], fingers, fu, false)) cost -= 3;
    if (columnsJoin(stageEndSlot(stages[t], ft, true), stageEndSlot(stages[u], fu, false), fingers, tmpl)) cost -= 9;
    cost *= 4;
    // stages that share a net are better side by side
    for (const auto& net : stages[t].nets)
      if (stages[u].nets.count(net)) cost -= 1;
    return cost;
  };
  // The search asks for each boundary many times over; the table holds each once.
  std::vector<int> costs(4 * count * count);
  auto at = [&](int t, bool ft, int u, bool fu) { return ((t * 2 + ft) * count + u) * 2 + fu; };
  for (int t = 0; t < count; ++t)
    for (int u = 0; u < count; ++u)
      for (bool ft : {false, true})
        for (bool fu : {false, true}) costs[at(t, ft, u, fu)] = boundary(t, ft, u, fu);
  std::vector<int> order;
  std::vector<bool> flips(count, false);
  for (const auto& [stage, flip] : bestOrder(count, [&](int t, bool ft, int u, bool fu) { return costs[at(t, ft, u, fu)]; })) {
    order.push_back(stage);
    flips[stage] = flip;
  }

  for (int q = 0; q < count; ++q) {
    const Stage& stage = stages[order[q]];
    bool flipped = flips[order[q]];
    for (int k = 0; k < static_cast<int>(stage.slots.size()); ++k) {
      Slot slot = stage.slots[flipped ? stage.slots.size() - 1 - k : k];
      if (flipped)
        for (int row = 0; row < 2; ++row) slot.flip[row] = !slot.flip[row];
      // A stage that ends with one row's finger and a stage that starts with the
      // other row's finger on the same gate share that column.
      if (k == 0 && !placement.slots.empty() && columnsJoin(placement.slots.back(), slot, fingers, tmpl)) {
        int row = slot.finger[0] >= 0 ? 0 : 1;
        placement.slots.back().finger[row] = slot.finger[row];
        placement.slots.back().flip[row] = slot.flip[row];
        continue;
      }
      placement.slots.push_back(slot);
    }
  }
  return placement;
}

}  // namespace sumplace

#include "characterise/plan.h"

#include <algorithm>
#include <cstdio>

#include "logic.h"

namespace sumplace {

const std::vector<double>& gridSlews() {
  static const std::vector<double> slews{0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5};
  return slews;
}

const std::vector<double>& gridLoads() {
  static const std::vector<double> loads{0.0005, 0.0013, 0.0034, 0.0088, 0.0231, 0.0601, 0.1566};
  return loads;
}

std::vector<ArcPlan> planArcs(const CellSpec& spec, const std::vector<std::string>& ports) {
  using V = Expression::Value;
  std::vector<std::string> inputs;
  for (const auto& port : ports)
    if (spec.pins.at(port) == PinUse::Input) inputs.push_back(port);
  std::vector<ArcPlan> arcs;
  for (const auto& output : ports) {
    if (spec.pins.at(output) != PinUse::Output) continue;
    Expression function = Expression::parse(spec.functions.at(output));
    for (const auto& input : inputs) {
      std::vector<std::string> others;
      for (const auto& other : inputs)
        if (other != input) others.push_back(other);
      auto plan = [&](const std::string& type, bool positive) {
        ArcPlan arc;
        arc.input = input;
        arc.output = output;
        arc.type = type;
        arc.positive = positive;
        return arc;
      };
      ArcPlan rising = plan("combinational", true), falling = plan("combinational", false);
      ArcPlan enable = plan("three_state_enable", true), disable = plan("three_state_disable", true);
      for (auto side : everyState(others)) {
        side[input] = false;
        V low = function.evaluate(side);
        side[input] = true;
        V high = function.evaluate(side);
        side.erase(input);
        if (low == high) continue;
        if (low == V::Floating || high == V::Floating) {
          // The input turns the output on towards the driven level, and off again.
          bool onWhenHigh = low == V::Floating;
          enable.positive = onWhenHigh;
          disable.positive = !onWhenHigh;
          enable.drivenHigh = disable.drivenHigh = (onWhenHigh ? high : low) == V::One;
          enable.sideStates.push_back(side);
          disable.sideStates.push_back(side);
          continue;
        }
        (low == V::Zero ? rising : falling).sideStates.push_back(side);
      }
      for (ArcPlan* arc : {&rising, &falling, &enable, &disable})
        if (!arc->sideStates.empty()) arcs.push_back(*arc);
    }
  }
  return arcs;
}

bool timesOutputRise(const ArcPlan& arc) { return arc.type == "three_state_enable" ? arc.drivenHigh : !arc.drivenHigh; }

std::string describeTransient(const ArcPlan& arc, const Transient& transient) {
  std::string side;
  for (const auto& [pin, high] : transient.side) side += (side.empty() ? "" : " ") + pin + "=" + (high ? "1" : "0");
  std::string sense = arc.type == "combinational" ? (arc.positive ? "positive" : "negative") : arc.type;
  char point[96];
  std::snprintf(point, sizeof point, " at %g ns into %g pF", gridSlews().at(transient.slew),
                gridLoads().at(transient.load));
  return "the " + sense + " arc from " + arc.input + " to " + arc.output + (side.empty() ? "" : " with " + side) + point;
}

std::vector<Transient> screenTransients(const std::vector<ArcPlan>& arcs) {
  std::vector<Transient> list;
  const int last = static_cast<int>(gridSlews().size()) - 1;
  for (size_t a = 0; a < arcs.size(); ++a)
    for (const auto& side : arcs[a].sideStates)
      for (int slew : {0, last})
        for (int load : {0, last}) list.push_back({static_cast<int>(a), side, slew, load});
  return list;
}

std::vector<double> loadWindows(const std::vector<Transient>& screen, const std::vector<Measured>& measured) {
  if (screen.size() != measured.size())
    throw Error("the screen has " + std::to_string(screen.size()) + " transients and " + std::to_string(measured.size()) + " results");
  const auto& loads = gridLoads();
  double smallest = 0, largest = 0;
  for (size_t k = 0; k < screen.size(); ++k) {
    const Measured& m = measured[k];
    double longest = std::max(m.riseDelay + m.riseSlew, m.fallDelay + m.fallSlew) * 1e9;
    (screen[k].load == 0 ? smallest : largest) = std::max(screen[k].load == 0 ? smallest : largest, longest);
  }
  std::vector<double> windows;
  for (double load : loads) {
    double share = (load - loads.front()) / (loads.back() - loads.front());
    windows.push_back(std::max(10.0, 2 * (smallest + (largest - smallest) * share)));
  }
  return windows;
}

std::vector<Transient> gridTransients(const std::vector<ArcPlan>& arcs) {
  std::vector<Transient> list;
  for (size_t a = 0; a < arcs.size(); ++a)
    for (const auto& side : arcs[a].sideStates)
      for (int slew = 0; slew < static_cast<int>(gridSlews().size()); ++slew)
        for (int load = 0; load < static_cast<int>(gridLoads().size()); ++load) list.push_back({static_cast<int>(a), side, slew, load});
  return list;
}

std::vector<std::vector<int>> slowestAt(const std::vector<Transient>& transients, const std::vector<Measured>& measured, int arc, bool rising) {
  std::vector<std::vector<int>> chosen(gridSlews().size(), std::vector<int>(gridLoads().size(), -1));
  for (size_t k = 0; k < transients.size(); ++k) {
    if (transients[k].arc != arc) continue;
    int& best = chosen[transients[k].slew][transients[k].load];
    double delay = rising ? measured[k].riseDelay : measured[k].fallDelay;
    if (best < 0 || delay > (rising ? measured[best].riseDelay : measured[best].fallDelay)) best = static_cast<int>(k);
  }
  return chosen;
}

}  // namespace sumplace

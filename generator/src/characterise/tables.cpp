#include "characterise/tables.h"

#include <cmath>
#include <functional>
#include <map>

#include "logic.h"

namespace sumplace {
namespace {

// A table from the slowest side state at each point: `pick` reads the value
// from that state's transient.
LibertyTable tableOf(const Characterised& c, int arc, bool rising, const std::function<double(const Measured&)>& pick) {
  auto chosen = slowestAt(c.transients, c.results.transients, arc, rising);
  LibertyTable table;
  for (const auto& row : chosen) {
    table.values.emplace_back();
    for (int k : row) table.values.back().push_back(k < 0 ? std::nan("") : pick(c.results.transients[k]));
  }
  return table;
}

// Charge into the pin on its rise and out of it on its fall, over the swing,
// from the arcs of the input at the grid's first point.
LibertyPin inputPin(const std::string& cellName, const std::string& input, double vdd, const Characterised& c) {
  LibertyPin pin;
  pin.name = input;
  pin.direction = "input";
  double rise = 0, fall = 0;
  int rises = 0, falls = 0;
  for (size_t k = 0; k < c.transients.size(); ++k) {
    const ArcPlan& arc = c.arcs[c.transients[k].arc];
    if (arc.input != input || c.transients[k].slew != 0 || c.transients[k].load != 0) continue;
    const Measured& m = c.results.transients[k];
    const bool firstIsRise = arc.positive;   // the input starts low on a positive arc
    if (arc.type != "combinational") {
      // A three-state arc makes one edge, whose charge sits with the output's edge.
      double charge = m.riseInputCharge + m.fallInputCharge;
      (firstIsRise ? rise : fall) += (firstIsRise ? -charge : charge) / vdd;
      (firstIsRise ? rises : falls) += 1;
      continue;
    }
    (firstIsRise ? rise : fall) += (firstIsRise ? -m.riseInputCharge : m.riseInputCharge) / vdd;
    (firstIsRise ? rises : falls) += 1;
    (firstIsRise ? fall : rise) += (firstIsRise ? m.fallInputCharge : -m.fallInputCharge) / vdd;
    (firstIsRise ? falls : rises) += 1;
  }
  if (rises == 0 || falls == 0) throw Error(cellName + ": input " + input + " has no arc that moves it both ways");
  pin.riseCapacitance = rise / rises * 1e12;
  pin.fallCapacitance = fall / falls * 1e12;
  pin.capacitance = (pin.riseCapacitance + pin.fallCapacitance) / 2;
  return pin;
}

LibertyTiming timingOf(const Characterised& c, int index) {
  const ArcPlan& arc = c.arcs[index];
  LibertyTiming timing;
  timing.relatedPin = arc.input;
  timing.sense = arc.positive ? "positive_unate" : "negative_unate";
  timing.type = arc.type;
  timing.cellRise = tableOf(c, index, true, [](const Measured& m) { return m.riseDelay * 1e9; });
  timing.cellFall = tableOf(c, index, false, [](const Measured& m) { return m.fallDelay * 1e9; });
  timing.riseTransition = tableOf(c, index, true, [](const Measured& m) { return m.riseSlew * 1e9; });
  timing.fallTransition = tableOf(c, index, false, [](const Measured& m) { return m.fallSlew * 1e9; });
  if (arc.type == "three_state_enable") {
    timing.hasRise = arc.drivenHigh;
    timing.hasFall = !arc.drivenHigh;
  } else if (arc.type == "three_state_disable") {
    // Leaving a high level is the 1-to-Z edge, which Liberty files under fall.
    timing.hasRise = !arc.drivenHigh;
    timing.hasFall = arc.drivenHigh;
  }
  return timing;
}

// Energy per output edge, averaged over the arcs and side states of one
// input. The supplies' settled current stands in for the state's leakage: a
// node that a pass device leaves at a weak level keeps an inverter drawing
// microamperes for tens of ns after the edge, which DC leakage does not see
// and a longer window would otherwise count as the edge's.
LibertyTable energyTable(const Characterised& c, const std::vector<int>& arcs, bool rising, double vdd) {
  LibertyTable table;
  table.values.assign(gridSlews().size(), std::vector<double>(gridLoads().size(), 0));
  std::vector<std::vector<int>> count(gridSlews().size(), std::vector<int>(gridLoads().size(), 0));
  for (int a : arcs)
    for (size_t k = 0; k < c.transients.size(); ++k) {
      if (c.transients[k].arc != a) continue;
      const Transient& tr = c.transients[k];
      const Measured& m = c.results.transients[k];
      table.values[tr.slew][tr.load] += edgeEnergy(vdd, rising ? m.riseSupply : m.fallSupply, rising ? m.riseSettled : m.fallSettled,
                                                   rising ? m.riseWindow : m.fallWindow, rising ? m.riseLoad : m.fallLoad) *
                                        1e12;
      count[tr.slew][tr.load] += 1;
    }
  for (size_t i = 0; i < table.values.size(); ++i)
    for (size_t j = 0; j < table.values[i].size(); ++j) table.values[i][j] = count[i][j] ? table.values[i][j] / count[i][j] : std::nan("");
  return table;
}

LibertyPin outputPin(const DeckCell& cell, const std::string& output, double vdd, const Characterised& c) {
  LibertyPin pin;
  pin.name = output;
  pin.direction = "output";
  Expression function = Expression::parse(cell.functions.at(output));
  pin.function = function.libertyFunction();
  pin.threeState = function.libertyThreeState();
  pin.maxCapacitance = gridLoads().back();
  if (c.results.outputCharge.count(output)) {
    auto [rise, fall] = c.results.outputCharge.at(output);
    pin.riseCapacitance = -rise / vdd * 1e12;
    pin.fallCapacitance = fall / vdd * 1e12;
    pin.capacitance = (pin.riseCapacitance + pin.fallCapacitance) / 2;
  }
  std::map<std::string, std::vector<int>> powerArcs;
  for (size_t a = 0; a < c.arcs.size(); ++a) {
    if (c.arcs[a].output != output) continue;
    pin.timings.push_back(timingOf(c, static_cast<int>(a)));
    if (c.arcs[a].type == "combinational") powerArcs[c.arcs[a].input].push_back(static_cast<int>(a));
  }
  for (const auto& [input, list] : powerArcs) {
    LibertyPower power;
    power.relatedPin = input;
    power.risePower = energyTable(c, list, true, vdd);
    power.fallPower = energyTable(c, list, false, vdd);
    pin.powers.push_back(power);
  }
  return pin;
}

}  // namespace

double edgeEnergy(double vdd, double supplyCharge, double settledCurrent, double window, double loadEnergy) {
  return -vdd * supplyCharge + vdd * settledCurrent * window - loadEnergy;
}

LibertyCell libertyCell(const DeckCell& cell, double area, const Corner& corner, const Characterised& c) {
  LibertyCell liberty;
  liberty.name = cell.name;
  liberty.area = area;
  liberty.pgPins = {{"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
  auto states = everyState(cell.inputs);
  for (size_t s = 0; s < states.size(); ++s) liberty.leakages.push_back({libertyWhen(cell.inputs, states[s]), c.results.leakage[s] * 1e9});
  for (const auto& input : cell.inputs) liberty.pins.push_back(inputPin(cell.name, input, corner.vdd, c));
  for (const auto& output : cell.outputs) liberty.pins.push_back(outputPin(cell, output, corner.vdd, c));
  return liberty;
}

}  // namespace sumplace

#include "characterise.h"

#include <sched.h>

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <mutex>
#include <numeric>
#include <sstream>
#include <thread>

#include "logic.h"
#include "toml.h"
#include "writers.h"

namespace sumplace {
namespace {

namespace fs = std::filesystem;

// The screen gives each edge this long to settle. SS16T's COUT at ss, rising
// into the largest load from a weak low on coutb, passed 50% after 21 ns.
constexpr double kScreenWindowNs = 150;
constexpr double kStartNs = 1;
// The largest time step; the error control sets the steps on every edge.
constexpr double kMaxStepNs = 1;

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

double rampNs(double slewNs) { return slewNs / 0.6; }

// The edge times of one transient: the input's first edge starts at kStartNs
// and its second one window after the first ends.
struct Timing {
  double ramp, t1, t2, stop;
};

Timing timingOf(double slewNs, double windowNs) {
  Timing t;
  t.ramp = rampNs(slewNs);
  t.t1 = kStartNs;
  t.t2 = t.t1 + t.ramp + windowNs;
  t.stop = t.t2 + t.ramp + windowNs;
  return t;
}

}  // namespace

std::vector<Corner> readCorners(const std::string& limitsPath) {
  TomlDocument doc = TomlDocument::load(limitsPath);
  std::vector<Corner> corners;
  for (int k = 1; doc.hasTable("corner." + std::to_string(k)); ++k) {
    std::string table = "corner." + std::to_string(k);
    Corner c;
    c.name = tomlString(doc, table, "name");
    c.process = tomlString(doc, table, "process");
    c.vdd = tomlNumber(doc, table, "vdd");
    c.temperature = tomlNumber(doc, table, "temp");
    if (!(c.vdd > 0)) throw Error(doc.where(doc.table(table).at("vdd").line) + ": vdd must be positive");
    corners.push_back(c);
  }
  if (corners.empty()) throw Error(limitsPath + ": no [[corner]]");
  return corners;
}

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

double edgeEnergy(double vdd, double supplyCharge, double settledCurrent, double window, double loadEnergy) {
  return -vdd * supplyCharge + vdd * settledCurrent * window - loadEnergy;
}

DeckResults parseDeckOutput(const std::string& text, const std::string& log, int transients, int leakageStates,
                            const std::vector<std::string>& chargedOutputs) {
  static const std::vector<std::string> names{"tin1", "tin2", "a50", "alo", "ahi", "b50", "blo", "bhi", "qa", "qb",
                                              "ea", "eb", "sa", "sb", "la", "lb", "ca", "cb"};
  std::vector<std::map<std::string, double>> values(transients);
  std::map<int, double> leak;
  std::map<std::string, std::map<std::string, double>> charge;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::string where = log + ":" + std::to_string(number);
    std::string lowered = lower(line);
    if (lowered.find("failed") != std::string::npos || lowered.rfind("error", 0) == 0 || lowered.find(" error") != std::string::npos)
      throw Error(where + ": ngspice: " + trim(line));
    auto words = splitWords(line);
    if (words.empty() || words[0] != "sumplace") continue;
    auto value = [&](const std::string& word) {
      char* end = nullptr;
      double v = std::strtod(word.c_str(), &end);
      if (end == word.c_str() || *end != '\0' || !std::isfinite(v)) throw Error(where + ": '" + word + "' is not a number");
      return v;
    };
    if (words.size() == 5 && words[1] == "cap") {
      if (std::find(chargedOutputs.begin(), chargedOutputs.end(), words[2]) == chargedOutputs.end() || (words[3] != "rise" && words[3] != "fall"))
        throw Error(where + ": '" + trim(line) + "' is no charge this deck measures");
      charge[words[2]][words[3]] = value(words[4]);
      continue;
    }
    if (words.size() == 4 && words[1] == "leak") {
      int state = static_cast<int>(value(words[2]));
      if (state < 0 || state >= leakageStates) throw Error(where + ": leakage state " + words[2] + " is out of range");
      leak[state] = value(words[3]);
      continue;
    }
    if (words.size() != 4) throw Error(where + ": '" + trim(line) + "' is not 'sumplace K NAME VALUE'");
    int k = static_cast<int>(value(words[1]));
    if (k < 0 || k >= transients) throw Error(where + ": transient " + words[1] + " is out of range");
    if (std::find(names.begin(), names.end(), words[2]) == names.end()) throw Error(where + ": unknown measure " + words[2]);
    values[k][words[2]] = value(words[3]);
  }
  DeckResults results;
  for (int k = 0; k < transients; ++k)
    for (const auto& name : names)
      if (!values[k].count(name)) throw Error(log + ": transient " + std::to_string(k) + " has no value for " + name);
  for (int s = 0; s < leakageStates; ++s)
    if (!leak.count(s)) throw Error(log + ": leakage state " + std::to_string(s) + " has no value");
  for (int k = 0; k < transients; ++k) {
    const auto& v = values[k];
    Measured m;
    // edge a follows the input's first edge and edge b its second
    m.riseDelay = v.at("a50") - v.at("tin1");
    m.riseSlew = std::fabs(v.at("ahi") - v.at("alo"));
    m.fallDelay = v.at("b50") - v.at("tin2");
    m.fallSlew = std::fabs(v.at("bhi") - v.at("blo"));
    m.riseSupply = v.at("qa");
    m.fallSupply = v.at("qb");
    m.riseWindow = v.at("ea");
    m.fallWindow = v.at("eb");
    m.riseSettled = v.at("sa");
    m.fallSettled = v.at("sb");
    m.riseLoad = v.at("la");
    m.fallLoad = v.at("lb");
    m.riseInputCharge = v.at("ca");
    m.fallInputCharge = v.at("cb");
    results.transients.push_back(m);
  }
  for (int s = 0; s < leakageStates; ++s) results.leakage.push_back(leak.at(s));
  for (const auto& output : chargedOutputs) {
    if (!charge[output].count("rise") || !charge[output].count("fall")) throw Error(log + ": output " + output + " has no charge for both edges");
    results.outputCharge[output] = {charge[output].at("rise"), charge[output].at("fall")};
  }
  return results;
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

std::string writeDeck(const DeckCell& cell, const Corner& corner, const std::vector<ArcPlan>& arcs, const std::vector<Transient>& transients,
                      const std::string& kitModels, bool leakage, const std::vector<double>& windowsNs) {
  std::ostringstream d;
  const double vdd = corner.vdd, ns = 1e-9;
  const double half = vdd / 2, low = 0.2 * vdd, high = 0.8 * vdd;
  d << "* sumplace characterise: " << cell.name << " at " << corner.name << "\n";
  d << ".lib \"" << kitModels << "\" " << corner.process << "\n";
  d << ".temp " << number(corner.temperature) << "\n";
  d << ".include \"" << cell.netlist << "\"\n";
  d << "xdut";
  for (const auto& port : cell.ports) d << " " << port;
  d << " " << cell.name << "\n";
  d << "vpower " << cell.power << " 0 " << number(vdd) << "\n";
  d << "vnwell " << cell.nwell << " 0 " << number(vdd) << "\n";
  d << "vground " << cell.ground << " 0 0\n";
  d << "vpwell " << cell.pwell << " 0 0\n";
  for (const auto& input : cell.inputs) d << "v_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  // Each output has its load, a pull-down for a disable arc, and a conductance
  // of v(hold) siemens that holds it at ground until an enable arc begins or
  // while it is off, and is exactly zero otherwise.
  for (const auto& output : cell.outputs) {
    d << "cload_" << output << " " << output << " 0 1e-18\n";
    d << "rpull_" << output << " " << output << " 0 1e18\n";
    d << "bhold_" << output << " " << output << " 0 i=v(hold_" << output << ")*v(" << output << ")\n";
    d << "vhold_" << output << " hold_" << output << " 0 pwl(0 0 1 0)\n";
  }
  for (const auto& output : cell.threeState) {
    d << "vdrive_" << output << " drive_" << output << " 0 pwl(0 0 1 0)\n";
    d << "rdrive_" << output << " drive_" << output << " " << output << " 1e18\n";
  }
  d << ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10\n";
  d << ".control\nset num_threads=1\n";

  for (size_t k = 0; k < transients.size(); ++k) {
    const Transient& tr = transients[k];
    const ArcPlan& arc = arcs[tr.arc];
    const Timing t = timingOf(gridSlews()[tr.slew], windowsNs.at(tr.load));
    const bool enable = arc.type == "three_state_enable", disable = arc.type == "three_state_disable";

    // A combinational arc's input starts at the level whose change gives the
    // output's rise first. A three-state arc's input starts where the output is
    // off for an enable arc and on for a disable arc, and makes one edge.
    const bool startHigh = !arc.positive;
    double v0 = startHigh ? vdd : 0, v1 = startHigh ? 0 : vdd;
    for (const auto& input : cell.inputs) {
      d << "alter @v_" << input << "[pwl] = [ ";
      if (input == arc.input) {
        d << "0 " << number(v0) << " " << number(t.t1 * ns) << " " << number(v0) << " " << number((t.t1 + t.ramp) * ns) << " " << number(v1);
        if (!enable && !disable) d << " " << number(t.t2 * ns) << " " << number(v1) << " " << number((t.t2 + t.ramp) * ns) << " " << number(v0);
      } else {
        double level = tr.side.at(input) ? vdd : 0;
        d << "0 " << number(level) << " 1 " << number(level);
      }
      d << " ]\n";
    }
    // Every output takes the grid's load, as the arcs check loads them.
    for (const auto& output : cell.outputs) {
      d << "alter cload_" << output << " = " << number(gridLoads()[tr.load] * 1e-12) << "\n";
      d << "alter rpull_" << output << " = " << (disable && output == arc.output ? "10000" : "1e18") << "\n";
      d << "alter @vhold_" << output << "[pwl] = [ 0 ";
      if (enable && output == arc.output)
        d << "1 " << number((t.t1 - 0.2) * ns) << " 1 " << number((t.t1 - 0.1) * ns) << " 0";
      else
        d << "0 1 0";
      d << " ]\n";
    }
    d << "tran " << number(0.005 * ns) << " " << number(t.stop * ns) << " 0 " << number(kMaxStepNs * ns) << "\n";

    const std::string in = arc.input, out = arc.output;
    d << "meas tran tin1 when v(" << in << ")=" << number(half) << " " << (startHigh ? "fall" : "rise") << "=1\n";
    auto edge = [&](const std::string& tag, bool rising, double from) {
      std::string sense = rising ? "rise" : "fall";
      d << "meas tran " << tag << "50 when v(" << out << ")=" << number(half) << " " << sense << "=1 td=" << number(from * ns) << "\n";
      d << "meas tran " << tag << "lo when v(" << out << ")=" << number(low) << " " << sense << "=1 td=" << number(from * ns) << "\n";
      d << "meas tran " << tag << "hi when v(" << out << ")=" << number(high) << " " << sense << "=1 td=" << number(from * ns) << "\n";
    };
    // Energy of an edge: the supply charge from the input's edge until ten times
    // the edge's delay and slew have passed, within its window, the supply
    // current at that time, and the energy that the rising outputs' loads took
    // over the same time.
    auto energy = [&](const std::string& tag, double from, double to) {
      std::string e = "e" + tag, q = "q" + tag, l = "l" + tag, s = "s" + tag;
      d << "let " << e << " = 10 * ((" << tag << "50 - " << number(from * ns) << ") + abs(" << tag << "hi - " << tag << "lo))\n";
      // Stops a little short of the edge's window, so the last point lies inside the run.
      const double limit = 0.999 * (to - from) * ns;
      d << "if " << e << " > " << number(limit) << "\n  let " << e << " = " << number(limit) << "\nend\n";
      d << "let " << tag << "end = " << number(from * ns) << " + " << e << "\n";
      d << "meas tran " << q << "p integ i(vpower) from=" << number(from * ns) << " to=$&" << tag << "end\n";
      d << "meas tran " << q << "n integ i(vnwell) from=" << number(from * ns) << " to=$&" << tag << "end\n";
      d << "let " << q << " = " << q << "p + " << q << "n\n";
      d << "meas tran " << s << "p find i(vpower) at=$&" << tag << "end\n";
      d << "meas tran " << s << "n find i(vnwell) at=$&" << tag << "end\n";
      d << "let " << s << " = " << s << "p + " << s << "n\n";
      d << "let " << l << " = 0\n";
      for (const auto& output : cell.outputs) {
        d << "meas tran " << tag << "_" << output << "0 find v(" << output << ") at=" << number(from * ns) << "\n";
        d << "meas tran " << tag << "_" << output << "1 find v(" << output << ") at=$&" << tag << "end\n";
        // C vdd dV over a rise, nothing over a fall: (x + |x|) / 2 keeps the rise.
        std::string rise = tag + "_" + output + "1 - " + tag + "_" + output + "0";
        d << "let " << l << " = " << l << " + " << number(gridLoads()[tr.load] * 1e-12 * vdd) << " * ((" << rise << ") + abs(" << rise << ")) / 2\n";
      }
    };
    auto none = [&](const std::string& tag) {
      for (const char* suffix : {"50", "lo", "hi"}) d << "let " << tag << suffix << " = 0\n";
      for (const char* prefix : {"q", "e", "s", "l"}) d << "let " << prefix << tag << " = 0\n";
    };
    auto inputCharge = [&](const std::string& name, double from, double to) {
      d << "meas tran " << name << " integ i(v_" << in << ") from=" << number(from * ns) << " to=" << number(to * ns) << "\n";
    };
    if (enable || disable) {
      // One edge: the output moves to the driven level, or leaves it through the pull-down.
      bool rising = enable ? arc.drivenHigh : !arc.drivenHigh;
      const std::string tag = rising ? "a" : "b";
      edge(tag, rising, t.t1);
      energy(tag, t.t1, t.t2);
      none(rising ? "b" : "a");
      d << "let tin2 = tin1\n";
      inputCharge(rising ? "ca" : "cb", t.t1, t.t2);
      d << "let " << (rising ? "cb" : "ca") << " = 0\n";
    } else {
      d << "meas tran tin2 when v(" << in << ")=" << number(half) << " " << (startHigh ? "rise" : "fall") << "=1\n";
      // Edge a is the output's rise, edge b its fall.
      edge("a", true, t.t1);
      edge("b", false, t.t2);
      energy("a", t.t1, t.t2);
      energy("b", t.t2, t.stop);
      inputCharge("ca", t.t1, t.t2);
      inputCharge("cb", t.t2, t.stop);
    }
    for (const char* name : {"tin1", "tin2", "a50", "alo", "ahi", "b50", "blo", "bhi", "qa", "qb", "ea", "eb", "sa", "sb", "la", "lb", "ca", "cb"})
      d << "echo \"sumplace " << k << " " << name << " $&" << name << "\"\n";
    d << "destroy all\n";
  }

  // The charge a ramp on a three-state output draws while the output is off.
  for (const auto& output : leakage ? cell.threeState : std::vector<std::string>{}) {
    std::map<std::string, bool> off;
    for (const auto& state : everyState(cell.inputs))
      if (Expression::parse(cell.functions.at(output)).evaluate(state) == Expression::Value::Floating) {
        off = state;
        break;
      }
    for (const auto& input : cell.inputs) {
      double level = off.at(input) ? vdd : 0;
      d << "alter @v_" << input << "[pwl] = [ 0 " << number(level) << " 1 " << number(level) << " ]\n";
    }
    for (const auto& other : cell.outputs) {
      d << "alter cload_" << other << " = 1e-18\n";
      d << "alter rpull_" << other << " = 1e18\n";
      d << "alter @vhold_" << other << "[pwl] = [ 0 0 1 0 ]\n";
    }
    d << "alter rdrive_" << output << " = 1\n";
    d << "alter @vdrive_" << output << "[pwl] = [ 0 0 1e-09 0 1.1e-09 " << number(vdd) << " 2e-08 " << number(vdd) << " 2.01e-08 0 ]\n";
    d << "tran 5e-12 4e-08 0 2e-10\n";
    d << "meas tran capr integ i(vdrive_" << output << ") from=1e-09 to=2e-08\n";
    d << "meas tran capf integ i(vdrive_" << output << ") from=2e-08 to=4e-08\n";
    d << "echo \"sumplace cap " << output << " rise $&capr\"\n";
    d << "echo \"sumplace cap " << output << " fall $&capf\"\n";
    d << "alter rdrive_" << output << " = 1e18\n";
    d << "alter @vdrive_" << output << "[pwl] = [ 0 0 1 0 ]\n";
    d << "destroy all\n";
  }

  if (leakage) {
    // Leakage runs at a gmin of 1e-15 S: the default 1e-12 S across each
    // reverse-biased junction passes about as much as a switched-off hvt device leaks.
    d << "option gmin=1e-15\n";
    auto states = everyState(cell.inputs);
    for (size_t s = 0; s < states.size(); ++s) {
      for (const auto& input : cell.inputs) {
        double level = states[s].at(input) ? vdd : 0;
        d << "alter @v_" << input << "[pwl] = [ 0 " << number(level) << " 1 " << number(level) << " ]\n";
      }
      // An output that is off is held at ground, where a gated load would pull it.
      for (const auto& output : cell.outputs) {
        bool off = Expression::parse(cell.functions.at(output)).evaluate(states[s]) == Expression::Value::Floating;
        d << "alter cload_" << output << " = 1e-18\n";
        d << "alter rpull_" << output << " = 1e18\n";
        d << "alter @vhold_" << output << "[pwl] = [ 0 " << (off ? "1 1 1" : "0 1 0") << " ]\n";
      }
      d << "op\n";
      d << "let leak = -" << number(vdd) << " * (i(vpower) + i(vnwell))\n";
      d << "echo \"sumplace leak " << s << " $&leak\"\n";
      d << "destroy all\n";
    }
  }
  d << "quit\n.endc\n.end\n";
  return d.str();
}

namespace {

int usableCores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
  return std::max(1u, std::thread::hardware_concurrency());
}

// Runs every deck in its own folder, as many at once as `jobs`. Returns each
// deck's output, or fails naming the first deck whose run failed.
std::vector<std::string> runDecks(const std::vector<std::string>& folders, int jobs) {
  std::vector<std::string> outputs(folders.size());
  std::vector<std::string> failures(folders.size());
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t k = next++; k < folders.size(); k = next++) {
      std::string command = "cd \"" + folders[k] + "\" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
      int status = std::system(command.c_str());
      try {
        outputs[k] = readFile(folders[k] + "/ngspice.log");
      } catch (const Error& e) {
        failures[k] = e.what();
        continue;
      }
      if (status != 0) failures[k] = folders[k] + "/ngspice.log: ngspice exited with status " + std::to_string(status);
    }
  };
  std::vector<std::thread> threads;
  for (int j = 0; j < std::max(1, jobs); ++j) threads.emplace_back(worker);
  for (auto& t : threads) t.join();
  for (const auto& failure : failures)
    if (!failure.empty()) throw Error(failure);
  return outputs;
}

std::vector<std::string> subcktPorts(const std::string& netlist, const std::string& cell) {
  std::istringstream lines(readFile(netlist));
  std::string line;
  while (std::getline(lines, line)) {
    auto words = splitWords(line);
    if (words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == cell) return std::vector<std::string>(words.begin() + 2, words.end());
  }
  throw Error(netlist + ": no .subckt " + cell);
}

}  // namespace

namespace {

struct CellJob {
  std::string name;
  Schematic schematic;
  CellSpec spec;
  DeckCell deck;
  double area = 0;
};

double lefArea(const std::string& lef, const std::string& cell) {
  std::istringstream lines(readFile(lef));
  std::string line;
  while (std::getline(lines, line)) {
    auto words = splitWords(line);
    if (words.size() >= 4 && words[0] == "SIZE" && words[2] == "BY") return std::stod(words[1]) * std::stod(words[3]);
  }
  throw Error(lef + ": no SIZE line for " + cell);
}

CellJob loadCell(const std::string& dir, const std::string& out) {
  CellJob job;
  job.name = fs::path(dir).filename().string();
  job.schematic = readSchematic(dir + "/" + job.name + ".spice");
  job.spec = readCellSpec(dir + "/cell.toml");
  checkPorts(job.schematic, job.spec);
  DeckCell& d = job.deck;
  d.name = job.name;
  d.netlist = fs::absolute(out + "/extracted/" + job.name + ".spice").string();
  d.ports = subcktPorts(d.netlist, job.name);
  if (d.ports != job.schematic.ports) throw Error(d.netlist + ": the ports of .subckt " + job.name + " differ from the schematic's");
  for (const auto& port : d.ports) {
    PinUse use = job.spec.pins.at(port);
    if (use == PinUse::Input) d.inputs.push_back(port);
    if (use == PinUse::Output) {
      d.outputs.push_back(port);
      d.functions[port] = job.spec.functions.at(port);
      if (!Expression::parse(d.functions[port]).libertyThreeState().empty()) d.threeState.push_back(port);
    }
  }
  job.area = lefArea(out + "/lef/" + job.name + ".lef", job.name);
  return job;
}

// One cell at one corner: its arcs, the windows the screen gave, and what the grid gave.
struct Characterised {
  std::vector<double> windows = std::vector<double>(gridLoads().size(), kScreenWindowNs);
  std::vector<ArcPlan> arcs;
  std::vector<Transient> transients;
  DeckResults results;
};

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

LibertyCell libertyCell(const CellJob& job, const Corner& corner, const Characterised& c) {
  const double vdd = corner.vdd;
  const auto& inputs = job.deck.inputs;
  LibertyCell cell;
  cell.name = job.name;
  cell.area = job.area;
  cell.pgPins = {{"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
  auto states = everyState(inputs);
  for (size_t s = 0; s < states.size(); ++s) cell.leakages.push_back({libertyWhen(inputs, states[s]), c.results.leakage[s] * 1e9});

  // inputs: charge over swing, from the arcs of the input at the grid's first point
  for (const auto& input : inputs) {
    LibertyPin pin;
    pin.name = input;
    pin.direction = "input";
    // Charge into the pin on its rise and out of it on its fall, over the swing.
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
    if (rises == 0 || falls == 0) throw Error(job.name + ": input " + input + " has no arc that moves it both ways");
    rise /= rises;
    fall /= falls;
    pin.riseCapacitance = rise * 1e12;
    pin.fallCapacitance = fall * 1e12;
    pin.capacitance = (pin.riseCapacitance + pin.fallCapacitance) / 2;
    cell.pins.push_back(pin);
  }

  for (const auto& output : job.deck.outputs) {
    LibertyPin pin;
    pin.name = output;
    pin.direction = "output";
    Expression function = Expression::parse(job.deck.functions.at(output));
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
      const ArcPlan& arc = c.arcs[a];
      if (arc.output != output) continue;
      LibertyTiming timing;
      timing.relatedPin = arc.input;
      timing.sense = arc.positive ? "positive_unate" : "negative_unate";
      timing.type = arc.type;
      const int index = static_cast<int>(a);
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
      pin.timings.push_back(timing);
      if (arc.type == "combinational") powerArcs[arc.input].push_back(index);
    }

    // Energy per output edge, averaged over the arcs and side states of one
    // input. The supplies' settled current stands in for the state's leakage:
    // a node that a pass device leaves at a weak level keeps an inverter
    // drawing microamperes for tens of ns after the edge, which DC leakage does
    // not see and a longer window would otherwise count as the edge's.
    for (const auto& [input, list] : powerArcs) {
      LibertyPower power;
      power.relatedPin = input;
      auto energy = [&](bool rising) {
        LibertyTable table;
        table.values.assign(gridSlews().size(), std::vector<double>(gridLoads().size(), 0));
        std::vector<std::vector<int>> count(gridSlews().size(), std::vector<int>(gridLoads().size(), 0));
        for (int a : list) {
          for (size_t k = 0; k < c.transients.size(); ++k) {
            if (c.transients[k].arc != a) continue;
            const Transient& tr = c.transients[k];
            const Measured& m = c.results.transients[k];
            table.values[tr.slew][tr.load] += edgeEnergy(vdd, rising ? m.riseSupply : m.fallSupply, rising ? m.riseSettled : m.fallSettled,
                                                         rising ? m.riseWindow : m.fallWindow, rising ? m.riseLoad : m.fallLoad) *
                                              1e12;
            count[tr.slew][tr.load] += 1;
          }
        }
        for (size_t i = 0; i < table.values.size(); ++i)
          for (size_t j = 0; j < table.values[i].size(); ++j) table.values[i][j] = count[i][j] ? table.values[i][j] / count[i][j] : std::nan("");
        return table;
      };
      power.risePower = energy(true);
      power.fallPower = energy(false);
      pin.powers.push_back(power);
    }
    cell.pins.push_back(pin);
  }
  return cell;
}

// The specify block takes every delay at this point of the tt tables: a
// 0.053 ns input slew into 0.0034 pF, about two kit inputs.
constexpr int kSpecifySlew = 2, kSpecifyLoad = 2;

std::vector<SpecifyPath> specifyPaths(const LibertyCell& cell) {
  std::vector<SpecifyPath> paths;
  for (const auto& pin : cell.pins)
    for (const auto& timing : pin.timings) {
      auto found = std::find_if(paths.begin(), paths.end(), [&](const SpecifyPath& p) { return p.input == timing.relatedPin && p.output == pin.name; });
      if (found == paths.end()) {
        paths.push_back({timing.relatedPin, pin.name, 0, 0, -1});
        found = paths.end() - 1;
      }
      auto at = [](const LibertyTable& table) { return table.values[kSpecifySlew][kSpecifyLoad]; };
      if (timing.type == "three_state_disable") {
        found->turnOff = std::max(found->turnOff, at(timing.hasFall ? timing.cellFall : timing.cellRise));
        continue;
      }
      // An output that an enable arc drives one way only takes that edge for both.
      double rise = timing.hasRise ? at(timing.cellRise) : at(timing.cellFall);
      double fall = timing.hasFall ? at(timing.cellFall) : at(timing.cellRise);
      found->rise = std::max(found->rise, rise);
      found->fall = std::max(found->fall, fall);
    }
  return paths;
}

std::string deckFolder(const std::string& out, const std::string& cell, const std::string& corner, const std::string& stage) {
  std::string folder = out + "/characterise/" + cell + "/" + corner + "/" + stage;
  fs::create_directories(folder);
  return folder;
}

}  // namespace

void characterise(const std::vector<std::string>& cellDirs, const CharacteriseOptions& options) {
  if (options.kitModels.empty() || !fs::exists(options.kitModels)) throw Error("characterise: the kit's models '" + options.kitModels + "' cannot be read");
  const std::vector<Corner> corners = readCorners(options.limits);
  const int jobs = options.jobs > 0 ? options.jobs : usableCores();
  std::vector<CellJob> cells;
  for (const auto& dir : cellDirs) cells.push_back(loadCell(dir, options.out));

  // plans, then the screen of every cell and corner
  std::vector<std::vector<Characterised>> found(cells.size(), std::vector<Characterised>(corners.size()));
  std::vector<std::string> folders;
  std::vector<std::pair<size_t, size_t>> owners;
  std::vector<std::vector<Transient>> screens;
  for (size_t i = 0; i < cells.size(); ++i)
    for (size_t j = 0; j < corners.size(); ++j) {
      found[i][j].arcs = planArcs(cells[i].spec, cells[i].deck.ports);
      auto screen = screenTransients(found[i][j].arcs);
      if (screen.empty()) continue;
      std::string folder = deckFolder(options.out, cells[i].name, corners[j].name, "screen");
      writeFile(folder + "/deck.sp", writeDeck(cells[i].deck, corners[j], found[i][j].arcs, screen, options.kitModels, false,
                                               std::vector<double>(gridLoads().size(), kScreenWindowNs)));
      folders.push_back(folder);
      owners.push_back({i, j});
      screens.push_back(screen);
    }
  auto outputs = runDecks(folders, jobs);
  for (size_t k = 0; k < folders.size(); ++k) {
    auto [i, j] = owners[k];
    DeckResults screened = parseDeckOutput(outputs[k], folders[k] + "/ngspice.log", static_cast<int>(screens[k].size()), 0);
    found[i][j].windows = loadWindows(screens[k], screened.transients);
  }

  // the full grid, with leakage and the charge of three-state outputs
  folders.clear();
  owners.clear();
  for (size_t i = 0; i < cells.size(); ++i)
    for (size_t j = 0; j < corners.size(); ++j) {
      found[i][j].transients = gridTransients(found[i][j].arcs);
      std::string folder = deckFolder(options.out, cells[i].name, corners[j].name, "grid");
      writeFile(folder + "/deck.sp",
                writeDeck(cells[i].deck, corners[j], found[i][j].arcs, found[i][j].transients, options.kitModels, true, found[i][j].windows));
      folders.push_back(folder);
      owners.push_back({i, j});
    }
  outputs = runDecks(folders, jobs);
  for (size_t k = 0; k < folders.size(); ++k) {
    auto [i, j] = owners[k];
    found[i][j].results = parseDeckOutput(outputs[k], folders[k] + "/ngspice.log", static_cast<int>(found[i][j].transients.size()),
                                          1 << cells[i].deck.inputs.size(), cells[i].deck.threeState);
  }

  // one library per corner
  for (size_t j = 0; j < corners.size(); ++j) {
    LibertyLibrary library;
    library.name = "sumplace__" + corners[j].name;
    library.corner = corners[j].name;
    library.voltage = corners[j].vdd;
    library.temperature = corners[j].temperature;
    library.slews = gridSlews();
    library.loads = gridLoads();
    std::string sources;
    for (size_t i = 0; i < cells.size(); ++i) {
      library.cells.push_back(libertyCell(cells[i], corners[j], found[i][j]));
      sources += (i ? ", " : "") + projectPath(cells[i].deck.netlist);
    }
    writeFile(options.out + "/lib/" + library.name + ".lib",
              writeLiberty(library, "generated by sumplace characterise from " + sources + " with the kit's " + corners[j].process + " models"));

    // The Verilog models carry the typical corner's delays.
    if (corners[j].process != "tt") continue;
    char note[160];
    std::snprintf(note, sizeof note, "delays from %s at a %.3f ns input slew into %.4f pF", library.name.c_str(), gridSlews()[kSpecifySlew],
                  gridLoads()[kSpecifyLoad]);
    for (size_t i = 0; i < cells.size(); ++i) {
      Provenance source{cellDirs[i] + "/" + cells[i].name + ".spice", cellDirs[i] + "/cell.toml"};
      writeFile(options.out + "/verilog/" + cells[i].name + ".v",
                writeVerilog(cells[i].schematic, cells[i].spec, source, specifyPaths(library.cells[i]), note));
    }
  }
}

}  // namespace sumplace

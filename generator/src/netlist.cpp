#include "netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <limits>
#include <sstream>

#include "logic.h"
#include "toml.h"

namespace sumplace {

bool knownModel(const std::string& model, Row* row) {
  static const std::map<std::string, Row> models = {
      {"sky130_fd_pr__nfet_01v8", Row::N},
      {"sky130_fd_pr__pfet_01v8_hvt", Row::P},
      {"sky130_fd_pr__pfet_01v8", Row::P},
      {"sky130_fd_pr__nfet_01v8_lvt", Row::N},
  };
  auto found = models.find(model);
  if (found == models.end()) return false;
  if (row) *row = found->second;
  return true;
}

std::string flavourName(const std::string& model) {
  const std::string prefix = "sky130_fd_pr__";
  return model.rfind(prefix, 0) == 0 ? model.substr(prefix.size()) : model;
}

namespace {

// Net, device and pin names stay within what SPICE, Magic, LEF and Verilog all take unchanged.
bool plainName(const std::string& name) {
  if (name.empty()) return false;
  for (char c : name)
    if (!((c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
  return true;
}

}  // namespace

Schematic readSchematic(const std::string& path) { return parseSchematic(readFile(path), path); }

Schematic parseSchematic(const std::string& text, const std::string& file) {
  Schematic schematic;
  schematic.file = file;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  bool inside = false, ended = false;

  // Continuation lines start with '+'; they are joined before parsing.
  std::vector<std::pair<int, std::string>> lines;
  while (std::getline(stream, raw)) {
    ++number;
    std::string line = trim(raw);
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+') {
      if (lines.empty()) throw Error(file + ":" + std::to_string(number) + ": a continuation line has nothing to continue");
      lines.back().second += " " + line.substr(1);
      continue;
    }
    lines.emplace_back(number, line);
  }

  // SPICE reads names without regard to case, so two that differ only in case are one.
  std::map<std::string, std::pair<std::string, int>> nets;
  auto plain = [&](const std::string& name, const std::string& what, const std::string& where) {
    if (!plainName(name)) throw Error(where + ": " + what + " '" + name + "' is not plain ASCII letters, digits and '_'");
  };
  auto addNet = [&](const std::string& net, int at) {
    auto [found, added] = nets.emplace(lower(net), std::make_pair(net, at));
    if (!added && found->second.first != net)
      throw Error(file + ":" + std::to_string(at) + ": net " + net + " and net " + found->second.first + " (line " +
                  std::to_string(found->second.second) + ") differ only in case");
  };

  for (const auto& [at, line] : lines) {
    std::string where = file + ":" + std::to_string(at);
    auto words = splitWords(line);
    std::string head = lower(words[0]);
    if (head == ".subckt") {
      if (inside || ended) throw Error(where + ": only one subcircuit is expected");
      if (words.size() < 2) throw Error(where + ": .subckt needs a name");
      schematic.name = words[1];
      plain(schematic.name, "subcircuit name", where);
      for (size_t i = 2; i < words.size(); ++i) {
        plain(words[i], "port", where);
        for (const auto& port : schematic.ports)
          if (port == words[i]) throw Error(where + ": port " + port + " appears twice");
        addNet(words[i], at);
        schematic.ports.push_back(words[i]);
      }
      inside = true;
      schematic.line = at;
      continue;
    }
    if (head == ".ends") {
      if (!inside) throw Error(where + ": .ends without .subckt");
      inside = false;
      ended = true;
      continue;
    }
    if (!inside) throw Error(where + ": a line outside the subcircuit");
    if (head[0] != 'x' && head[0] != 'm') throw Error(where + ": only MOS devices (X or M lines) are expected");
    if (words.size() < 6) throw Error(where + ": a device needs drain, gate, source, bulk and model");
    Device device;
    device.name = words[0];
    device.line = at;
    device.drain = words[1];
    device.gate = words[2];
    device.source = words[3];
    device.bulk = words[4];
    device.model = words[5];
    plain(device.name, "device name", where);
    for (const auto* net : {&device.drain, &device.gate, &device.source, &device.bulk}) {
      plain(*net, "net", where);
      addNet(*net, at);
    }
    if (!knownModel(device.model, &device.row)) throw Error(where + ": unknown device model '" + device.model + "'");
    for (size_t i = 6; i < words.size(); ++i) {
      std::string word = lower(words[i]);
      size_t equals = word.find('=');
      if (equals == std::string::npos) throw Error(where + ": '" + words[i] + "' is not a parameter");
      std::string key = word.substr(0, equals), value = word.substr(equals + 1);
      char* stop = nullptr;
      double um = std::strtod(value.c_str(), &stop);
      if (value.empty() || *stop != '\0' || um <= 0) throw Error(where + ": '" + words[i] + "' is not a size in um");
      if (std::fabs(um / kStepUm - std::round(um / kStepUm)) > 1e-6) throw Error(where + ": '" + words[i] + "' is off the 0.005 um grid");
      if (key == "w") device.width = toCoord(um);
      else if (key == "l") device.length = toCoord(um);
      else throw Error(where + ": unknown parameter '" + key + "'");
    }
    if (device.width == 0 || device.length == 0) throw Error(where + ": w and l are both needed");
    for (const auto& other : schematic.devices) {
      if (other.name == device.name) throw Error(where + ": device " + device.name + " appears twice");
      if (lower(other.name) == lower(device.name))
        throw Error(where + ": device " + device.name + " and device " + other.name + " (line " + std::to_string(other.line) + ") differ only in case");
    }
    schematic.devices.push_back(device);
  }
  if (inside) throw Error(file + ":" + std::to_string(schematic.line) + ": .subckt " + schematic.name + " has no .ends");
  if (!ended) throw Error(file + ": no subcircuit found");
  return schematic;
}

namespace {

// Holds a function to what the Verilog writer copies out unchanged: the
// grammar of Expression, over input pins only.
void checkFunction(const std::string& output, const std::string& text, const CellSpec& spec, const std::string& where) {
  std::vector<std::string> pins;
  try {
    pins = Expression::parse(text).pins();
  } catch (const Error& e) {
    throw Error(where + ": the function of " + output + ": " + e.what());
  }
  for (const auto& name : pins) {
    auto pin = spec.pins.find(name);
    if (pin == spec.pins.end() || pin->second != PinUse::Input) throw Error(where + ": the function of " + output + ": " + name + " is not an input pin");
  }
}

}  // namespace

CellSpec readCellSpec(const std::string& path) { return parseCellSpec(readFile(path), path); }

CellSpec parseCellSpec(const std::string& text, const std::string& file) {
  TomlDocument doc = TomlDocument::parse(text, file);
  CellSpec spec;
  spec.file = file;
  for (const auto& table : doc.tables()) {
    if (table.empty()) {
      if (!doc.table("").empty()) throw Error(doc.where(doc.table("").begin()->second.line) + ": keys must sit in a table");
      continue;
    }
    if (table != "cell" && table != "pins" && table != "function" && table != "switch")
      throw Error(doc.where(doc.tableLine(table)) + ": unknown table [" + table + "]");
  }

  tomlOnlyKeys(doc, "cell", {"name", "drive", "description", "verilog"});
  spec.name = tomlString(doc, "cell", "name");
  spec.description = tomlString(doc, "cell", "description");
  int64_t drive = tomlInteger(doc, "cell", "drive");
  if (drive < 1 || drive > std::numeric_limits<int>::max())
    throw Error(doc.where(doc.table("cell").at("drive").line) + ": drive " + std::to_string(drive) + " is outside 1 to " +
                std::to_string(std::numeric_limits<int>::max()));
  spec.drive = static_cast<int>(drive);
  if (doc.table("cell").count("verilog")) spec.verilogBody = tomlString(doc, "cell", "verilog");

  spec.pinsLine = doc.tableLine("pins");
  for (const auto& [pin, value] : doc.table("pins")) {
    std::string where = doc.where(value.line);
    if (!plainName(pin)) throw Error(where + ": pin '" + pin + "' is not plain ASCII letters, digits and '_'");
    if (value.kind != TomlValue::Kind::String) throw Error(where + ": a pin's use is a string");
    if (value.text == "input") spec.pins[pin] = PinUse::Input;
    else if (value.text == "output") spec.pins[pin] = PinUse::Output;
    else if (value.text == "power") spec.pins[pin] = PinUse::Power;
    else if (value.text == "ground") spec.pins[pin] = PinUse::Ground;
    else throw Error(where + ": pin use '" + value.text + "' is not input, output, power or ground");
    spec.pinLines[pin] = value.line;
  }

  if (doc.hasTable("function")) {
    if (!spec.verilogBody.empty())
      throw Error(doc.where(doc.tableLine("function")) + ": [function] and the cell's verilog text cannot both describe it");
    for (const auto& [pin, value] : doc.table("function")) {
      std::string where = doc.where(value.line);
      if (value.kind != TomlValue::Kind::String) throw Error(where + ": a function is a string");
      if (!spec.pins.count(pin) || spec.pins.at(pin) != PinUse::Output) throw Error(where + ": '" + pin + "' is not an output pin");
      checkFunction(pin, value.text, spec, where);
      spec.functions[pin] = value.text;
      spec.functionLines[pin] = value.line;
    }
  }
  if (doc.hasTable("switch")) {
    tomlOnlyKeys(doc, "switch", {"rail", "load_current_ua"});
    spec.switchRail = tomlString(doc, "switch", "rail");
    spec.switchLine = doc.table("switch").at("rail").line;
    std::string where = doc.where(spec.switchLine);
    if (!spec.pins.count(spec.switchRail) || spec.pins.at(spec.switchRail) != PinUse::Output)
      throw Error(where + ": the switch's rail '" + spec.switchRail + "' is not an output pin");
    spec.switchLoadUa = tomlNumber(doc, "switch", "load_current_ua");
    spec.switchLoadLine = doc.table("switch").at("load_current_ua").line;
    if (!(spec.switchLoadUa > 0)) throw Error(doc.where(spec.switchLoadLine) + ": 'load_current_ua' must be positive");
  }
  if (spec.verilogBody.empty())
    for (const auto& [pin, use] : spec.pins)
      if (use == PinUse::Output && !spec.functions.count(pin))
        throw Error(doc.where(spec.pinLines.at(pin)) + ": output " + pin + " has no function");
  return spec;
}

void checkPorts(const Schematic& schematic, const CellSpec& spec) {
  for (const auto& port : schematic.ports)
    if (!spec.pins.count(port))
      throw Error(spec.file + ":" + std::to_string(spec.pinsLine) + ": [pins] gives no use for port " + port + " of " + schematic.file);
  for (const auto& [pin, line] : spec.pinLines)
    if (std::find(schematic.ports.begin(), schematic.ports.end(), pin) == schematic.ports.end())
      throw Error(spec.file + ":" + std::to_string(line) + ": pin " + pin + " is not a port of .subckt " + schematic.name + " (" + schematic.file +
                  ":" + std::to_string(schematic.line) + ")");
}

void checkLengths(const Schematic& schematic, const SizingRule& sizing) {
  for (const auto& device : schematic.devices)
    if (device.length != sizing.length)
      throw Error(schematic.file + ":" + std::to_string(device.line) + ": " + device.name + " has l=" + formatUm(device.length) +
                  " um, and the generator draws every gate at the sizing rule's length of " + formatUm(sizing.length) + " um");
}

namespace {

// The devices' channels as a graph. Terminal nodes end a path: supplies and
// inputs drive it; gate nets and outputs are charged by it.
struct Channels {
  std::set<std::string> terminal;
  std::map<std::string, std::vector<size_t>> byNode;   // node -> devices whose channel ends there

  Channels(const Schematic& schematic, const CellSpec& spec) {
    for (const auto& [pin, use] : spec.pins) terminal.insert(pin);
    for (const auto& device : schematic.devices) terminal.insert(device.gate);
    for (size_t i = 0; i < schematic.devices.size(); ++i) {
      byNode[schematic.devices[i].drain].push_back(i);
      byNode[schematic.devices[i].source].push_back(i);
    }
  }

  const std::vector<size_t>& at(const std::string& node) const {
    static const std::vector<size_t> none;
    auto found = byNode.find(node);
    return found == byNode.end() ? none : found->second;
  }
};

}  // namespace

std::map<std::string, int> seriesDepth(const Schematic& schematic, const CellSpec& spec) {
  const Channels channels(schematic, spec);
  const auto& terminal = channels.terminal;
  std::vector<bool> used(schematic.devices.size(), false);

  // Longest run of devices from `node` through inner nodes to a terminal node.
  std::function<int(const std::string&)> reach = [&](const std::string& node) -> int {
    if (terminal.count(node)) return 0;
    int best = -1;
    for (size_t j : channels.at(node)) {
      if (used[j]) continue;
      const Device& next = schematic.devices[j];
      const std::string& far = next.drain == node ? next.source : next.drain;
      used[j] = true;
      int depth = reach(far);
      used[j] = false;
      if (depth >= 0) best = std::max(best, depth + 1);
    }
    return best;
  };

  std::map<std::string, int> depth;
  for (size_t i = 0; i < schematic.devices.size(); ++i) {
    const Device& device = schematic.devices[i];
    used[i] = true;
    int up = reach(device.drain);
    int down = reach(device.source);
    used[i] = false;
    if (up < 0 || down < 0)
      throw Error(schematic.file + ":" + std::to_string(device.line) + ": " + device.name + " lies on no path between terminal nodes");
    depth[device.name] = 1 + up + down;
  }
  return depth;
}

Coord ruleWidth(const SizingRule& sizing, Row row, int depth) {
  Coord unit = row == Row::N ? sizing.nmosUnit : sizing.pmosUnit;
  return std::max(sizing.minWidth, unit * depth);
}

namespace {

double switchLeastUm(const SizingRule& sizing, double loadUa) {
  return sizing.switchResistance * loadUa * 1e-6 / (sizing.switchDroop * sizing.switchSupply);
}

double switchLoadUa(const SizingRule& sizing, double gateUm) {
  return gateUm * sizing.switchDroop * sizing.switchSupply / (sizing.switchResistance * 1e-6);
}

}  // namespace

Coord switchWidth(const SizingRule& sizing, double loadUa, Coord fingerLimit) {
  double leastUm = switchLeastUm(sizing, loadUa);
  Coord least = static_cast<Coord>(std::ceil(leastUm / kStepUm - 1e-9));
  Coord fingers = (least + fingerLimit - 1) / fingerLimit;
  return fingers * ((least + fingers - 1) / fingers);
}

void checkSwitch(const Schematic& schematic, const CellSpec& spec, const SizingRule& sizing, const Template& tmpl) {
  if (spec.switchRail.empty()) return;
  const std::string& rail = spec.switchRail;
  auto atSpec = [&](int line) { return spec.file + ":" + std::to_string(line); };
  auto atSchematic = [&](int line) { return schematic.file + ":" + std::to_string(line); };

  // rail function
  auto function = spec.functions.find(rail);
  if (function == spec.functions.end()) throw Error(atSpec(spec.switchLine) + ": the switch's rail " + rail + " needs a function in [function]");
  const std::string where = atSpec(spec.functionLines.at(rail));
  Expression expression = Expression::parse(function->second);
  auto pins = expression.pins();
  if (pins.size() != 1) throw Error(where + ": the function of " + rail + " must name one input, the sleep pin, and names " + std::to_string(pins.size()));
  const std::string& sleep = pins[0];
  auto valueAt = [&](bool high) {
    try {
      return expression.evaluate({{sleep, high}});
    } catch (const Error&) {
      return Expression::Value::Zero;
    }
  };
  if (expression.libertyThreeState().empty() || valueAt(true) != Expression::Value::Floating || valueAt(false) != Expression::Value::One)
    throw Error(where + ": the function of " + rail + " must be '" + sleep + " ? 1'bz : 1'b1', since a header drives its rail high while " + sleep +
                " is low and lets it float while " + sleep + " is high");

  // one PMOS from a power pin to the rail
  auto power = [&](const std::string& net) { return spec.pins.count(net) && spec.pins.at(net) == PinUse::Power; };
  if (schematic.devices.empty()) throw Error(atSchematic(schematic.line) + ": a sleep switch needs its PMOS");
  const Device& device = schematic.devices[0];
  if (schematic.devices.size() > 1)
    throw Error(atSchematic(schematic.devices[1].line) + ": a sleep switch is one device drawn as fingers, and " + schematic.devices[1].name +
                " is a second beside " + device.name);
  const std::string at = atSchematic(device.line);
  if (device.row != Row::P) throw Error(at + ": " + device.name + " is an NMOS, and a header's device is a PMOS from a power pin to " + rail);
  bool railToPower = (device.drain == rail && power(device.source)) || (device.source == rail && power(device.drain));
  if (!railToPower) throw Error(at + ": " + device.name + " must join " + rail + " to a power pin, and joins " + device.drain + " to " + device.source);
  if (device.gate != sleep) throw Error(at + ": " + device.name + "'s gate is " + device.gate + ", not the sleep pin " + sleep + " of the rail's function");
  if (!power(device.bulk)) throw Error(at + ": " + device.name + "'s body " + device.bulk + " is not a power pin");

  // load current
  const double leastUm = switchLeastUm(sizing, spec.switchLoadUa);
  const double fingers = std::ceil(leastUm / toUm(tmpl.pFingerMax) - 1e-9);
  const double mostFingers = std::floor(toUm(sizing.switchSpan) / toUm(tmpl.site));
  if (!(fingers <= mostFingers)) {
    const double mostUa = std::floor(10 * switchLoadUa(sizing, mostFingers * toUm(tmpl.pFingerMax))) / 10;
    std::ostringstream why;
    why << atSpec(spec.switchLoadLine) << ": load_current_ua = " << spec.switchLoadUa << " needs " << leastUm << " um of gate, " << fingers
        << " fingers of at most " << formatUm(tmpl.pFingerMax) << " um at a site each, and " << mostFingers << " fit the " << formatUm(sizing.switchSpan)
        << " um between the flow's taps, which holds " << mostUa << " uA; a larger load takes several switches";
    throw Error(why.str());
  }
}

const char* roleName(DeviceRole role) {
  switch (role) {
    case DeviceRole::Static: return "static";
    case DeviceRole::Pass: return "pass";
    case DeviceRole::Keeper: return "keeper";
    case DeviceRole::Inverter: return "inverter";
  }
  return "?";
}

std::map<std::string, DeviceRole> deviceRoles(const Schematic& schematic, const CellSpec& spec) {
  const Channels channels(schematic, spec);
  const auto& terminal = channels.terminal;
  std::set<std::string> inputs;
  std::map<std::string, PinUse> supplies;
  for (const auto& [pin, use] : spec.pins) {
    if (use == PinUse::Power || use == PinUse::Ground) supplies[pin] = use;
    if (use == PinUse::Input) inputs.insert(pin);
  }
  std::vector<bool> used(schematic.devices.size(), false);

  // Gates of every path of one row's devices from `node` to a rail of `use`,
  // through nodes that are no terminal. False where there is no such path.
  std::function<bool(const std::string&, Row, PinUse, std::set<std::string>*)> railPaths = [&](const std::string& node, Row row, PinUse use,
                                                                                              std::set<std::string>* gates) {
    auto rail = supplies.find(node);
    if (rail != supplies.end()) return rail->second == use;
    bool found = false;
    for (size_t j : channels.at(node)) {
      const Device& next = schematic.devices[j];
      if (used[j] || next.row != row) continue;
      const std::string& far = next.drain == node ? next.source : next.drain;
      if (!supplies.count(far) && terminal.count(far)) continue;
      used[j] = true;
      std::set<std::string> below;
      if (railPaths(far, row, use, &below)) {
        found = true;
        gates->insert(next.gate);
        gates->insert(below.begin(), below.end());
      }
      used[j] = false;
    }
    return found;
  };

  // A restored net has a pull-up of PMOS and a pull-down of NMOS on the same
  // gates, as a static gate's output has.
  std::set<std::string> restored;
  for (const auto& [net, devices] : channels.byNode) {
    if (supplies.count(net)) continue;
    std::set<std::string> up, down;
    if (railPaths(net, Row::P, PinUse::Power, &up) && railPaths(net, Row::N, PinUse::Ground, &down) && up == down) restored.insert(net);
  }

  // Ends of the paths through each device: terminals and restored nets.
  std::function<void(const std::string&, std::set<std::string>*)> ends = [&](const std::string& node, std::set<std::string>* found) {
    if (terminal.count(node) || restored.count(node)) {
      found->insert(node);
      return;
    }
    for (size_t j : channels.at(node)) {
      if (used[j]) continue;
      const Device& next = schematic.devices[j];
      used[j] = true;
      ends(next.drain == node ? next.source : next.drain, found);
      used[j] = false;
    }
  };
  std::set<std::string> pass, passEnds;
  std::map<std::string, std::set<std::string>> signalEnds;
  for (size_t i = 0; i < schematic.devices.size(); ++i) {
    const Device& device = schematic.devices[i];
    std::set<std::string> up, down;
    used[i] = true;
    ends(device.drain, &up);
    ends(device.source, &down);
    used[i] = false;
    for (const auto& a : up)
      for (const auto& b : down) {
        if (!supplies.count(a) && !supplies.count(b)) {
          pass.insert(device.name);
          passEnds.insert(a);
          passEnds.insert(b);
        }
        for (const auto& end : {a, b})
          if (!supplies.count(end)) signalEnds[device.name].insert(end);
      }
  }

  // A net that only pass devices drive.
  auto passDriven = [&](const std::string& net) { return passEnds.count(net) && !inputs.count(net) && !restored.count(net); };
  std::map<std::string, DeviceRole> roles;
  for (const auto& device : schematic.devices) {
    DeviceRole role = DeviceRole::Static;
    if (pass.count(device.name)) {
      role = DeviceRole::Pass;
    } else if (passDriven(device.gate)) {
      role = DeviceRole::Inverter;
      for (const auto& end : signalEnds[device.name])
        if (passDriven(end)) role = DeviceRole::Keeper;
    }
    roles[device.name] = role;
  }
  return roles;
}

std::vector<std::string> allowedModels(const Device& device, DeviceRole role, const Template& tmpl) {
  const bool n = device.row == Row::N;
  std::vector<std::string> allowed{n ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"};
  if (role == DeviceRole::Static) return allowed;
  if (foldsLegally(device.width, n ? tmpl.lvtFingerMax : tmpl.pfetFingerMax, tmpl.fingerMin)) allowed.push_back(n ? kLowVtModel : kStandardVtModel);
  return allowed;
}

std::vector<SizingFinding> checkSizing(const Schematic& schematic, const CellSpec& spec, const SizingRule& sizing, const Template& tmpl) {
  checkLengths(schematic, sizing);
  checkSwitch(schematic, spec, sizing, tmpl);
  std::vector<SizingFinding> findings;
  auto depth = seriesDepth(schematic, spec);
  auto roles = deviceRoles(schematic, spec);
  for (const auto& device : schematic.devices) {
    SizingFinding finding;
    finding.device = device.name;
    finding.depth = depth.at(device.name);
    finding.drawn = device.width;
    finding.expected = spec.switchRail.empty() || device.row == Row::N ? ruleWidth(sizing, device.row, finding.depth) : switchWidth(sizing, spec.switchLoadUa, tmpl.pFingerMax);
    finding.role = roles.at(device.name);
    finding.model = device.model;
    finding.allowed = allowedModels(device, finding.role, tmpl);
    finding.where = schematic.file + ":" + std::to_string(device.line);
    finding.widthOk = device.width == finding.expected;
    finding.modelOk = std::find(finding.allowed.begin(), finding.allowed.end(), device.model) != finding.allowed.end();
    finding.ok = finding.widthOk && finding.modelOk;
    findings.push_back(finding);
  }
  return findings;
}

}  // namespace sumplace

#include "characterise/verilog_writer.h"

#include <algorithm>
#include <cstdio>
#include <sstream>

namespace sumplace {

std::string writeVerilog(const Schematic& schematic, const CellSpec& spec, const Provenance& source, const std::vector<SpecifyPath>& specify,
                         const std::string& specifyNote) {
  std::ostringstream out;
  out << "// " << generatedBy(source) << "\n";
  out << "`timescale 1ns / 1ps\n\n";
  out << "module " << schematic.name << " (";
  std::vector<std::string> signals, supplies;
  for (const auto& port : schematic.ports) {
    PinUse use = spec.pins.at(port);
    (use == PinUse::Input || use == PinUse::Output ? signals : supplies).push_back(port);
  }
  for (size_t i = 0; i < signals.size(); ++i) out << (i ? ", " : "") << signals[i];
  out << "\n`ifdef USE_POWER_PINS\n";
  for (const auto& s : supplies) out << "  , " << s << "\n";
  out << "`endif\n);\n";
  for (const auto& port : signals) out << "  " << (spec.pins.at(port) == PinUse::Input ? "input " : "output ") << port << ";\n";
  out << "`ifdef USE_POWER_PINS\n";
  for (const auto& s : supplies) out << "  inout " << s << ";\n";
  out << "`endif\n\n";
  if (!spec.verilogBody.empty()) {
    out << spec.verilogBody << "\n";
  } else {
    for (const auto& [pin, expression] : spec.functions) out << "  assign " << pin << " = " << expression << ";\n";
  }
  if (!specify.empty()) {
    out << "\n  // " << specifyNote << "\n  specify\n";
    char buffer[160];
    for (const auto& p : specify) {
      if (p.turnOff < 0)
        std::snprintf(buffer, sizeof buffer, "    (%s => %s) = (%.4f, %.4f);\n", p.input.c_str(), p.output.c_str(), p.rise, p.fall);
      else
        std::snprintf(buffer, sizeof buffer, "    (%s => %s) = (%.4f, %.4f, %.4f);\n", p.input.c_str(), p.output.c_str(), p.rise, p.fall, p.turnOff);
      out << buffer;
    }
    out << "  endspecify\n";
  }
  out << "endmodule\n";
  return out.str();
}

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

}  // namespace sumplace

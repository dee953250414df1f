#include "characterise/liberty_writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include "common.h"

namespace sumplace {
namespace {

// Seven significant digits in fixed notation. Liberty readers differ on exponents, so none is written.
std::string number(double value) {
  if (!std::isfinite(value)) return std::isnan(value) ? "nan" : (value > 0 ? "inf" : "-inf");
  if (value == 0) return "0";
  int magnitude = static_cast<int>(std::floor(std::log10(std::fabs(value))));
  int decimals = std::max(0, std::min(30, 6 - magnitude));
  int length = std::snprintf(nullptr, 0, "%.*f", decimals, value);
  std::string text(static_cast<size_t>(length) + 1, '\0');
  std::snprintf(text.data(), text.size(), "%.*f", decimals, value);
  text.resize(static_cast<size_t>(length));
  if (text.find('.') != std::string::npos) {
    text.erase(text.find_last_not_of('0') + 1);
    if (text.back() == '.') text.pop_back();
  }
  if (text == "-0") return "0";
  return text;
}

std::string numberList(const std::vector<double>& values) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i]);
  return text;
}

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

const std::map<std::string, bool> kRailIsSupply = {{"VPWR", true}, {"VGND", false}, {"VPB", true}, {"VNB", false}};

// Checks

void checkFinite(const std::string& where, const std::string& item, double value) {
  if (!std::isfinite(value)) throw Error(where + ": " + item + " is " + number(value) + ", not a finite number");
}

void checkAxis(const std::string& library, const std::string& axis, const std::string& point, const std::vector<double>& values) {
  if (values.empty()) throw Error(library + ": the grid has no " + axis);
  for (size_t i = 0; i < values.size(); ++i) {
    std::string which = point + " " + std::to_string(i + 1) + " of " + std::to_string(values.size());
    if (!std::isfinite(values[i]) || values[i] <= 0)
      throw Error(library + ": " + which + " is " + number(values[i]) + ", not a positive number");
    if (i > 0 && values[i] <= values[i - 1])
      throw Error(library + ": the " + axis + " are not strictly increasing, " + which + " is " + number(values[i]) + " after " +
                  number(values[i - 1]));
  }
}

void checkTable(const std::string& where, const LibertyTable& table, size_t slews, size_t loads) {
  if (table.values.size() != slews)
    throw Error(where + ": " + std::to_string(table.values.size()) + " rows, the grid has " + std::to_string(slews) + " slews");
  for (size_t row = 0; row < slews; ++row) {
    const auto& values = table.values[row];
    if (values.size() != loads)
      throw Error(where + ": row " + std::to_string(row + 1) + " has " + std::to_string(values.size()) + " values, the grid has " +
                  std::to_string(loads) + " loads");
    for (size_t column = 0; column < loads; ++column)
      if (!std::isfinite(values[column]))
        throw Error(where + ": row " + std::to_string(row + 1) + ", column " + std::to_string(column + 1) + " is " + number(values[column]) +
                    ", not a finite number");
  }
}

void checkPin(const std::string& cellName, const LibertyPin& pin, const std::set<std::string>& inputs, size_t slews, size_t loads) {
  std::string where = cellName + ": pin " + pin.name;
  if (pin.direction != "input" && pin.direction != "output")
    throw Error(where + ": direction " + quoted(pin.direction) + " is neither input nor output");
  checkFinite(where, "capacitance", pin.capacitance);
  checkFinite(where, "rise_capacitance", pin.riseCapacitance);
  checkFinite(where, "fall_capacitance", pin.fallCapacitance);
  checkFinite(where, "max_capacitance", pin.maxCapacitance);
  if (pin.direction == "input" && (!pin.timings.empty() || !pin.powers.empty()))
    throw Error(where + ": an input carries timing or internal power, which only outputs may");
  if (pin.direction == "output" && pin.function.empty()) throw Error(where + ": the output has no function");

  for (const auto& timing : pin.timings) {
    std::string arc = where + ", arc from " + timing.relatedPin;
    if (!inputs.count(timing.relatedPin)) throw Error(arc + ": " + timing.relatedPin + " is not an input of the cell");
    if (!timing.hasRise && !timing.hasFall) throw Error(arc + ": the arc holds neither a rising nor a falling edge");
    if (timing.hasRise) {
      checkTable(arc + ", cell_rise", timing.cellRise, slews, loads);
      checkTable(arc + ", rise_transition", timing.riseTransition, slews, loads);
    }
    if (timing.hasFall) {
      checkTable(arc + ", cell_fall", timing.cellFall, slews, loads);
      checkTable(arc + ", fall_transition", timing.fallTransition, slews, loads);
    }
  }

  for (const auto& power : pin.powers) {
    std::string arc = where + ", internal power from " + power.relatedPin;
    if (!inputs.count(power.relatedPin)) throw Error(arc + ": " + power.relatedPin + " is not an input of the cell");
    checkTable(arc + ", rise_power", power.risePower, slews, loads);
    checkTable(arc + ", fall_power", power.fallPower, slews, loads);
  }
}

void checkLibrary(const LibertyLibrary& library) {
  checkFinite(library.name, "process", library.process);
  checkFinite(library.name, "voltage", library.voltage);
  checkFinite(library.name, "temperature", library.temperature);
  checkAxis(library.name, "slews", "slew", library.slews);
  checkAxis(library.name, "loads", "load", library.loads);

  for (const auto& cell : library.cells) {
    if (cell.pins.empty()) throw Error(cell.name + ": the cell has no pins");
    checkFinite(cell.name, "area", cell.area);
    for (const auto& leakage : cell.leakages) checkFinite(cell.name, "leakage when " + leakage.when, leakage.value);
    for (const auto& pg : cell.pgPins)
      if (!kRailIsSupply.count(pg.name)) throw Error(cell.name + ": pg pin " + pg.name + " is none of VPWR, VGND, VPB and VNB, which the voltage map holds");

    std::set<std::string> inputs;
    for (const auto& pin : cell.pins)
      if (pin.direction == "input") inputs.insert(pin.name);
    for (const auto& pin : cell.pins) checkPin(cell.name, pin, inputs, library.slews.size(), library.loads.size());
  }
}

// Text

class LibertyText {
 public:
  explicit LibertyText(const LibertyLibrary& library) : library_(library) {
    std::string grid = std::to_string(library.slews.size()) + "x" + std::to_string(library.loads.size());
    delayTemplate_ = "delay_" + grid;
    energyTemplate_ = "energy_" + grid;
  }

  std::string write(const std::string& generatedBy) {
    out_ << "/* " << generatedBy << " */\n";
    header();
    for (const auto& cell : library_.cells) this->cell(cell);
    out_ << "}\n";
    return out_.str();
  }

 private:
  void line(int depth, const std::string& text) { out_ << std::string(4 * depth, ' ') << text << "\n"; }
  void attribute(int depth, const std::string& name, const std::string& value) { line(depth, name + " : " + value + ";"); }

  void header() {
    out_ << "library (" << quoted(library_.name) << ") {\n";
    line(1, "technology (\"cmos\");");
    attribute(1, "delay_model", quoted("table_lookup"));

    // Units
    attribute(1, "time_unit", quoted("1ns"));
    attribute(1, "voltage_unit", quoted("1V"));
    attribute(1, "current_unit", quoted("1mA"));
    attribute(1, "leakage_power_unit", quoted("1nW"));
    attribute(1, "pulling_resistance_unit", quoted("1kohm"));
    line(1, "capacitive_load_unit (1, \"pf\");");

    // Thresholds
    for (const char* edge : {"rise", "fall"}) {
      attribute(1, std::string("input_threshold_pct_") + edge, "50");
      attribute(1, std::string("output_threshold_pct_") + edge, "50");
      attribute(1, std::string("slew_lower_threshold_pct_") + edge, "20");
      attribute(1, std::string("slew_upper_threshold_pct_") + edge, "80");
    }
    attribute(1, "slew_derate_from_library", "1.0");

    // Operating conditions
    attribute(1, "nom_process", number(library_.process));
    attribute(1, "nom_voltage", number(library_.voltage));
    attribute(1, "nom_temperature", number(library_.temperature));
    line(1, "operating_conditions (" + quoted(library_.corner) + ") {");
    attribute(2, "process", number(library_.process));
    attribute(2, "voltage", number(library_.voltage));
    attribute(2, "temperature", number(library_.temperature));
    line(1, "}");
    attribute(1, "default_operating_conditions", quoted(library_.corner));
    for (const char* rail : {"VPWR", "VGND", "VPB", "VNB"})
      line(1, std::string("voltage_map (\"") + rail + "\", " + number(kRailIsSupply.at(rail) ? library_.voltage : 0) + ");");

    // Templates
    line(1, "lu_table_template (" + quoted(delayTemplate_) + ") {");
    templateBody("input_net_transition");
    line(1, "}");
    // OpenSTA takes a power table's slew only under this name, and stops its power analysis on the other.
    line(1, "power_lut_template (" + quoted(energyTemplate_) + ") {");
    templateBody("input_transition_time");
    line(1, "}");
  }

  void templateBody(const std::string& slew) {
    attribute(2, "variable_1", slew);
    attribute(2, "variable_2", "total_output_net_capacitance");
    line(2, "index_1 (" + quoted(numberList(library_.slews)) + ");");
    line(2, "index_2 (" + quoted(numberList(library_.loads)) + ");");
  }

  void table(int depth, const std::string& name, const std::string& templateName, const LibertyTable& table) {
    line(depth, name + " (" + quoted(templateName) + ") {");
    line(depth + 1, "index_1 (" + quoted(numberList(library_.slews)) + ");");
    line(depth + 1, "index_2 (" + quoted(numberList(library_.loads)) + ");");
    std::string indent(4 * (depth + 2), ' ');
    for (size_t row = 0; row < table.values.size(); ++row) {
      bool last = row + 1 == table.values.size();
      out_ << (row ? indent : std::string(4 * (depth + 1), ' ') + "values (") << quoted(numberList(table.values[row]))
           << (last ? ");\n" : ", \\\n");
    }
    line(depth, "}");
  }

  void cell(const LibertyCell& cell) {
    out_ << "\n";
    line(1, "cell (" + quoted(cell.name) + ") {");
    attribute(2, "area", number(cell.area));
    if (!cell.leakages.empty()) {
      double sum = 0;
      for (const auto& leakage : cell.leakages) sum += leakage.value;
      attribute(2, "cell_leakage_power", number(sum / static_cast<double>(cell.leakages.size())));
    }
    for (const auto& leakage : cell.leakages) {
      line(2, "leakage_power () {");
      attribute(3, "when", quoted(leakage.when));
      attribute(3, "value", number(leakage.value));
      line(2, "}");
    }

    std::set<std::string> pgNames;
    for (const auto& pg : cell.pgPins) pgNames.insert(pg.name);
    for (const auto& pg : cell.pgPins) {
      line(2, "pg_pin (" + quoted(pg.name) + ") {");
      attribute(3, "pg_type", quoted(pg.type));
      attribute(3, "voltage_name", quoted(pg.name));
      if (pg.name == "VPWR" && pgNames.count("VPB")) attribute(3, "related_bias_pin", quoted("VPB"));
      if (pg.name == "VGND" && pgNames.count("VNB")) attribute(3, "related_bias_pin", quoted("VNB"));
      line(2, "}");
    }

    for (const auto& pin : cell.pins) this->pin(pin);
    line(1, "}");
  }

  void pin(const LibertyPin& pin) {
    line(2, "pin (" + quoted(pin.name) + ") {");
    attribute(3, "direction", quoted(pin.direction));
    attribute(3, "related_power_pin", quoted("VPWR"));
    attribute(3, "related_ground_pin", quoted("VGND"));
    if (pin.direction == "input") {
      attribute(3, "capacitance", number(pin.capacitance));
      attribute(3, "rise_capacitance", number(pin.riseCapacitance));
      attribute(3, "fall_capacitance", number(pin.fallCapacitance));
      line(2, "}");
      return;
    }

    attribute(3, "function", quoted(pin.function));
    if (!pin.threeState.empty()) {
      attribute(3, "three_state", quoted(pin.threeState));
      attribute(3, "capacitance", number(pin.capacitance));
    }
    attribute(3, "max_capacitance", number(pin.maxCapacitance));

    for (const auto& timing : pin.timings) {
      line(3, "timing () {");
      attribute(4, "related_pin", quoted(timing.relatedPin));
      attribute(4, "timing_sense", quoted(timing.sense));
      attribute(4, "timing_type", quoted(timing.type));
      if (timing.hasRise) table(4, "cell_rise", delayTemplate_, timing.cellRise);
      if (timing.hasFall) table(4, "cell_fall", delayTemplate_, timing.cellFall);
      if (timing.hasRise) table(4, "rise_transition", delayTemplate_, timing.riseTransition);
      if (timing.hasFall) table(4, "fall_transition", delayTemplate_, timing.fallTransition);
      line(3, "}");
    }

    for (const auto& power : pin.powers) {
      line(3, "internal_power () {");
      attribute(4, "related_pin", quoted(power.relatedPin));
      table(4, "rise_power", energyTemplate_, power.risePower);
      table(4, "fall_power", energyTemplate_, power.fallPower);
      line(3, "}");
    }
    line(2, "}");
  }

  const LibertyLibrary& library_;
  std::string delayTemplate_, energyTemplate_;
  std::ostringstream out_;
};

}  // namespace

std::string writeLiberty(const LibertyLibrary& library, const std::string& generatedBy) {
  if (generatedBy.find("*/") != std::string::npos) throw Error(library.name + ": the generator line holds */, which would end the comment early");
  checkLibrary(library);
  return LibertyText(library).write(generatedBy);
}

}  // namespace sumplace

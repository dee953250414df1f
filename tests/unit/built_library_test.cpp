#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

#include "cascade.h"
#include "characterise/characterise.h"
#include "common.h"
#include "ngspice_log.h"
#include "support.h"

namespace sumplace {
namespace {

using test::sourcePath;

// The text of the first group `head` at or after `from`, up to its closing brace.
std::string group(const std::string& text, const std::string& head, size_t from = 0) {
  size_t at = text.find(head, from);
  if (at == std::string::npos) throw Error("no " + head);
  size_t open = text.find('{', at);
  int depth = 0;
  for (size_t k = open; k < text.size(); ++k) {
    if (text[k] == '{') ++depth;
    if (text[k] == '}' && --depth == 0) return text.substr(at, k + 1 - at);
  }
  throw Error(head + " is not closed");
}

std::vector<std::vector<double>> values(const std::string& table) {
  std::vector<std::vector<double>> rows;
  size_t at = table.find("values");
  if (at == std::string::npos) throw Error("a table has no values");
  std::string body = table.substr(at, table.find(");", at) - at);
  size_t quote = body.find('"');
  while (quote != std::string::npos) {
    size_t end = body.find('"', quote + 1);
    std::vector<double> row;
    std::istringstream items(body.substr(quote + 1, end - quote - 1));
    std::string item;
    while (std::getline(items, item, ',')) row.push_back(std::stod(item));
    rows.push_back(row);
    quote = body.find('"', end + 1);
  }
  return rows;
}

// Liberty's own rule between grid points: straight lines in slew and in load.
double interpolate(const std::vector<std::vector<double>>& table, double slew, double load) {
  const auto& s = gridSlews();
  const auto& l = gridLoads();
  size_t i = std::upper_bound(s.begin(), s.end(), slew) - s.begin() - 1;
  size_t j = std::upper_bound(l.begin(), l.end(), load) - l.begin() - 1;
  double u = (slew - s[i]) / (s[i + 1] - s[i]), v = (load - l[j]) / (l[j + 1] - l[j]);
  return (1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j] + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1];
}

double attribute(const std::string& text, const std::string& name) {
  size_t at = text.find(name + " :");
  if (at == std::string::npos) throw Error("no " + name);
  return std::stod(text.substr(text.find(':', at) + 1));
}

// A second run's deck from tests/cases/characterise/NAME.sp on a cell's
// extracted netlist at a corner, as its ngspice log. A dropped line, an error
// or a failed measure throws.
std::string runSecondDeck(const std::string& name, const std::string& cell, const Corner& corner) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set");
  const std::string bench = sourcePath("tests/cases/characterise/" + name + ".sp");
  const std::string dir = test::temporaryDirectory(name);
  writeFile(dir + "/deck.sp", benchDeck(readFile(bench), bench, corner, std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice",
                                        {sourcePath("build/extracted/" + cell + ".spice")}));
  if (std::system(("cd " + dir + " && ngspice -b deck.sp > ngspice.log 2>&1").c_str()) != 0) throw Error(dir + "/ngspice.log: ngspice failed");
  const std::string log = readFile(dir + "/ngspice.log");
  checkNgspiceLog(log, dir + "/ngspice.log");
  return log;
}

// The lines 'PREFIX SIDE NAME VALUE' of a log, by name and side state.
std::map<std::string, std::map<int, double>> sideRuns(const std::string& log, const std::string& prefix) {
  std::map<std::string, std::map<int, double>> runs;
  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line)) {
    auto words = splitWords(line);
    if (words.size() == 4 && words[0] == prefix) runs[words[2]][std::stoi(words[1])] = std::stod(words[3]);
  }
  return runs;
}

// The built tt library against a second ngspice run of the 28T's A-to-COUT arc
// at 0.08 ns and 5 fF, which lie between the grid's points. The tolerances
// allow Liberty's straight-line interpolation and catch a factor of two or a
// rise taken for a fall, which differ here by more than a third.
TEST(SecondRun, TheTablesHoldBetweenTheGridPoints) {
  const Corner typical = readCorners(sourcePath("signoff/sumplace.limits.toml")).at(0);
  ASSERT_EQ(typical.process, "tt");
  const std::string lib = readFile(sourcePath("build/lib/sumplace__" + typical.name + ".lib"));
  const std::string cell = group(lib, "cell (\"sumplace__fa_ccmos28t_1\")");
  const std::string cout = group(cell, "pin (\"COUT\")");
  const std::string timing = group(cout, "timing ()", cout.find("related_pin : \"A\"") - 200);
  ASSERT_NE(timing.find("related_pin : \"A\""), std::string::npos);
  const double slew = 0.08, load = 0.005;
  std::map<std::string, double> table{{"rise_delay", interpolate(values(group(timing, "cell_rise")), slew, load)},
                                      {"fall_delay", interpolate(values(group(timing, "cell_fall")), slew, load)},
                                      {"rise_slew", interpolate(values(group(timing, "rise_transition")), slew, load)},
                                      {"fall_slew", interpolate(values(group(timing, "fall_transition")), slew, load)}};
  const double capacitance = attribute(group(cell, "pin (\"A\")"), "rise_capacitance");

  // The slower of the two side states sets each edge, as in the tables.
  auto runs = sideRuns(runSecondDeck("offgrid", "sumplace__fa_ccmos28t_1", typical), "offgrid");
  for (const char* name : {"rise_delay", "fall_delay", "rise_slew", "fall_slew", "rise_charge"})
    ASSERT_EQ(runs[name].size(), 2u) << name << " is missing from the offgrid log";
  for (const auto& [edge, slow] : std::map<std::string, std::string>{{"rise", "rise_delay"}, {"fall", "fall_delay"}}) {
    int side = runs[slow][1] >= runs[slow][2] ? 1 : 2;
    EXPECT_NEAR(runs[slow][side] * 1e9, table[slow], 0.10 * table[slow]) << slow;
    EXPECT_NEAR(runs[edge + "_slew"][side] * 1e9, table[edge + "_slew"], 0.10 * table[edge + "_slew"]) << edge << " slew";
  }
  double charged = -(runs["rise_charge"][1] + runs["rise_charge"][2]) / 2 / typical.vdd * 1e12;
  EXPECT_NEAR(charged, capacitance, 0.30 * capacitance);
}

TEST(SecondRun, ALogWithADroppedLineOrAFailedMeasureFails) {
  const std::string dir = test::temporaryDirectory("garbled_log");
  ASSERT_EQ(std::system(("cd " + dir + " && ngspice -b " + sourcePath("tests/cases/paper/garbled_line.sp") + " > ngspice.log 2>&1").c_str()), 0);
  const std::string error = test::errorOf([&] { checkNgspiceLog(readFile(dir + "/ngspice.log"), "ngspice.log"); });
  EXPECT_NE(error.find("is not a valid resistor instance line, ignored"), std::string::npos) << error;
  EXPECT_NE(test::errorOf([] { checkNgspiceLog("disable_delay = 1e-10\n meas tran disable_slew failed!\n", "ngspice.log"); }), "");
  EXPECT_EQ(test::errorOf([] { checkNgspiceLog("Note: No compatibility mode selected!\ndisable delay 1.00549E-10\n", "ngspice.log"); }), "");
}

// The built tt library's disable arc against a second ngspice run of the
// header, written apart from the characteriser's decks, at the grid point of
// 0.122 ns and 8.8 fF. The output falls into the stated 10 kOhm pull-down. The
// enable arc's rise there is 0.65 times the disable arc's fall and its slew
// 0.17 times, so 10% catches a factor of two or the enable edge taken for the
// disable edge.
TEST(SecondRun, TheHeadersDisableArcAtOneGridPoint) {
  const size_t slewIndex = 3, loadIndex = 3;
  ASSERT_DOUBLE_EQ(gridSlews()[slewIndex], 0.122);
  ASSERT_DOUBLE_EQ(gridLoads()[loadIndex], 0.0088);
  const std::string lib = readFile(sourcePath("build/lib/sumplace__tt_025C_1v80.lib"));
  const std::string cell = group(lib, "cell (\"sumplace__header_1\")");
  const std::string rail = group(cell, "pin (\"VVPWR\")");
  const std::string timing = group(rail, "timing ()", rail.find("timing_type : \"three_state_disable\"") - 200);
  ASSERT_NE(timing.find("three_state_disable"), std::string::npos);
  ASSERT_NE(timing.find("related_pin : \"SLEEP\""), std::string::npos);
  const double tableDelay = values(group(timing, "cell_fall")).at(slewIndex).at(loadIndex);
  const double tableSlew = values(group(timing, "fall_transition")).at(slewIndex).at(loadIndex);

  const Corner typical = readCorners(sourcePath("signoff/sumplace.limits.toml")).at(0);
  ASSERT_EQ(typical.name, "tt_025C_1v80");
  const std::string log = runSecondDeck("header_disable", "sumplace__header_1", typical);

  std::map<std::string, double> run;
  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line)) {
    auto words = splitWords(line);
    if (words.size() != 3 || words[0] != "disable") continue;
    ASSERT_EQ(run.count(words[1]), 0u) << words[1] << " is given twice";
    char* stop = nullptr;
    double value = std::strtod(words[2].c_str(), &stop);
    ASSERT_TRUE(stop != words[2].c_str() && *stop == '\0' && std::isfinite(value)) << line;
    run[words[1]] = value;
  }
  for (const char* name : {"start_v", "delay", "slew", "end_v"}) ASSERT_EQ(run.count(name), 1u) << name << " is missing from the header_disable log";

  // The switch drives VVPWR before SLEEP rises and lets it go afterwards.
  EXPECT_GT(run["start_v"], 0.9 * typical.vdd);
  EXPECT_LT(run["end_v"], 0.01 * typical.vdd);
  EXPECT_NEAR(run["delay"] * 1e9, tableDelay, 0.10 * tableDelay) << "cell_fall";
  EXPECT_NEAR(run["slew"] * 1e9, tableSlew, 0.10 * tableSlew) << "fall_transition";
}

// The built tt library against a second ngspice run of SS16T's CIN-to-COUT
// fall at 0.651 ns into 3.4 fF, started in each side state from its operating
// point with CIN high. The slower state sets both the delay and the slew. The
// run keeps the characteriser's solver settings, so the two agree within 1%;
// a fall that followed the rise in one transient was 1.9% early and its slew
// 2.7% long at this point.
TEST(SecondRun, TheCarryFallStartsFromItsOperatingPoint) {
  ASSERT_DOUBLE_EQ(gridSlews().at(5), 0.651);
  ASSERT_DOUBLE_EQ(gridLoads().at(2), 0.0034);
  const std::string lib = readFile(sourcePath("build/lib/sumplace__tt_025C_1v80.lib"));
  const std::string cell = group(lib, "cell (\"sumplace__fa_ss16t_1\")");
  const std::string cout = group(cell, "pin (\"COUT\")");
  const std::string timing = group(cout, "timing ()", cout.find("related_pin : \"CIN\"") - 200);
  ASSERT_NE(timing.find("related_pin : \"CIN\""), std::string::npos);
  const double delay = values(group(timing, "cell_fall")).at(5).at(2), slew = values(group(timing, "fall_transition")).at(5).at(2);

  const Corner typical = readCorners(sourcePath("signoff/sumplace.limits.toml")).at(0);
  ASSERT_EQ(typical.name, "tt_025C_1v80");
  auto runs = sideRuns(runSecondDeck("carryfall", "sumplace__fa_ss16t_1", typical), "carryfall");
  for (const char* name : {"fall_delay", "fall_slew"}) ASSERT_EQ(runs[name].size(), 2u) << name << " is missing from the carryfall log";
  int side = runs["fall_delay"][1] >= runs["fall_delay"][2] ? 1 : 2;
  EXPECT_NEAR(runs["fall_delay"][side] * 1e9, delay, 0.01 * delay) << "side state " << side;
  EXPECT_NEAR(runs["fall_slew"][side] * 1e9, slew, 0.01 * slew) << "side state " << side;
}

// A header that is on leaves VVPWR floating at VPWR, so nothing flows. This
// stands in for the arcs check at ss, where both figures are solver noise of
// opposite sign (signoff/pending).
TEST(Leakage, AnOnHeaderDrawsNothing) {
  for (const Corner& each : readCorners(sourcePath("signoff/sumplace.limits.toml"))) {
    const std::string& corner = each.name;
    const std::string lib = readFile(sourcePath("build/lib/sumplace__" + corner + ".lib"));
    const std::string cell = group(lib, "cell (\"sumplace__header_1\")");
    const std::string on = group(cell, "leakage_power ()", cell.find("when : \"!SLEEP\"") - 60);
    ASSERT_NE(on.find("when : \"!SLEEP\""), std::string::npos) << corner;
    EXPECT_LT(std::fabs(attribute(on, "value")), 1e-5) << corner << ": more than 0.01 pW";
    const std::string off = group(cell, "leakage_power ()", cell.find("when : \"SLEEP\"") - 60);
    EXPECT_GT(attribute(off, "value"), 1e-3) << corner << ": the off switch, with the supply across it, leaks under 1 pW";
  }
}

}  // namespace
}  // namespace sumplace

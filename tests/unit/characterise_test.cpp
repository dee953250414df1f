#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>

#include "characterise/characterise.h"
#include "characterise/tables.h"
#include "logic.h"
#include "support.h"

namespace sumplace {
namespace {

using test::sourcePath;
using V = Expression::Value;

std::string failure(const std::function<void()>& run) { return test::errorOf(run); }

TEST(Expression, FollowsVerilogPrecedence) {
  Expression e = Expression::parse("A | B & C");
  EXPECT_EQ(e.evaluate({{"A", false}, {"B", true}, {"C", false}}), V::Zero);
  EXPECT_EQ(e.evaluate({{"A", true}, {"B", false}, {"C", false}}), V::One);
  EXPECT_EQ(Expression::parse("A ^ B & C").evaluate({{"A", true}, {"B", true}, {"C", false}}), V::One);
}

TEST(Expression, ASelectOfAFloatingValueIsThreeState) {
  Expression e = Expression::parse("SLEEP ? 1'bz : 1'b1");
  EXPECT_EQ(e.evaluate({{"SLEEP", true}}), V::Floating);
  EXPECT_EQ(e.evaluate({{"SLEEP", false}}), V::One);
  EXPECT_EQ(e.libertyFunction(), "1");
  EXPECT_EQ(e.libertyThreeState(), "SLEEP");
  EXPECT_EQ(Expression::parse("A ^ B").libertyThreeState(), "");
}

TEST(Expression, AFloatingValueInsideLogicFails) {
  EXPECT_NE(failure([] { Expression::parse("A & 1'bz").evaluate({{"A", true}}); }).find("floating value"), std::string::npos);
  EXPECT_NE(failure([] { Expression::parse("A ? (B | 1'bz) : B").libertyFunction(); }).find("1'bz"), std::string::npos);
}

TEST(Expression, WhenTextListsEveryPin) {
  EXPECT_EQ(libertyWhen({"A", "B", "CIN"}, {{"A", false}, {"B", true}, {"CIN", true}}), "!A&B&CIN");
  auto states = everyState({"A", "B"});
  ASSERT_EQ(states.size(), 4u);
  EXPECT_TRUE(states[2].at("A"));
  EXPECT_FALSE(states[2].at("B"));
}

CellSpec spec(const std::string& cell) { return readCellSpec(sourcePath("cells/" + cell + "/cell.toml")); }

// The kit's nine arcs: SUM follows and opposes each input, COUT follows each.
TEST(Arcs, TheAdderHasTheKitsNineArcs) {
  auto arcs = planArcs(spec("sumplace__fa_ccmos28t_1"), {"A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"});
  ASSERT_EQ(arcs.size(), 9u);
  int sumPositive = 0, sumNegative = 0, carry = 0;
  for (const auto& arc : arcs) {
    EXPECT_EQ(arc.type, "combinational");
    EXPECT_EQ(arc.sideStates.size(), 2u) << arc.input << " " << arc.output;
    if (arc.output == "SUM") (arc.positive ? sumPositive : sumNegative)++;
    if (arc.output == "COUT") {
      EXPECT_TRUE(arc.positive);
      ++carry;
    }
  }
  EXPECT_EQ(sumPositive, 3);
  EXPECT_EQ(sumNegative, 3);
  EXPECT_EQ(carry, 3);
}

TEST(Arcs, TheHeaderIsEnabledBySleepFalling) {
  auto arcs = planArcs(spec("sumplace__header_1"), {"SLEEP", "VGND", "VNB", "VPB", "VPWR", "VVPWR"});
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].type, "three_state_enable");
  EXPECT_FALSE(arcs[0].positive);
  EXPECT_TRUE(arcs[0].drivenHigh);
  EXPECT_EQ(arcs[1].type, "three_state_disable");
  EXPECT_TRUE(arcs[1].positive);
}

// One transient's measures, in the order the deck echoes them.
std::string transientLines(int k) {
  std::string text;
  const std::vector<std::pair<std::string, double>> values{
      {"tin1", 1e-9},  {"tin2", 31e-9}, {"a50", 1.2e-9}, {"alo", 1.15e-9}, {"ahi", 1.25e-9}, {"b50", 31.3e-9}, {"blo", 31.4e-9}, {"bhi", 31.2e-9},
      {"qa", -2e-14},  {"qb", -1e-15},  {"ea", 3e-9},    {"eb", 4e-9},     {"sa", -1e-9},    {"sb", -2e-7},    {"la", 1e-15},    {"lb", 0},         {"ca", -3e-15},   {"cb", 3e-15}};
  char number[32];
  for (const auto& [name, value] : values) {
    std::snprintf(number, sizeof number, "%.6e", value);
    text += "sumplace " + std::to_string(k) + " " + name + " " + number + "\n";
  }
  return text;
}

TEST(DeckOutput, ReadsDelaysSlewsAndLeakage) {
  std::string text = "Circuit: probe\n" + transientLines(0) + "sumplace leak 0 1e-11\nsumplace leak 1 2e-11\n";
  DeckResults r = parseDeckOutput(text, "deck.log", 1, 2);
  ASSERT_EQ(r.transients.size(), 1u);
  EXPECT_NEAR(r.transients[0].riseDelay, 0.2e-9, 1e-15);
  EXPECT_NEAR(r.transients[0].fallDelay, 0.3e-9, 1e-15);
  EXPECT_NEAR(r.transients[0].riseSlew, 0.1e-9, 1e-15);
  EXPECT_NEAR(r.transients[0].fallSlew, 0.2e-9, 1e-15);
  EXPECT_DOUBLE_EQ(r.leakage[1], 2e-11);
  EXPECT_DOUBLE_EQ(r.transients[0].fallSettled, -2e-7);
}

TEST(DeckOutput, AMissingMeasureFails) {
  std::string text = transientLines(0);
  text.erase(text.find("sumplace 0 b50"), text.find('\n', text.find("sumplace 0 b50")) - text.find("sumplace 0 b50") + 1);
  EXPECT_EQ(failure([&] { parseDeckOutput(text, "deck.log", 1, 0); }), "deck.log: transient 0 has no value for b50");
}

TEST(DeckOutput, AFailedMeasureFails) {
  std::string text = transientLines(0) + " meas tran a50 when v(sum)=0.9 rise=1 failed!\n";
  const std::string line = std::to_string(std::count(text.begin(), text.end(), '\n'));
  EXPECT_NE(failure([&] { parseDeckOutput(text, "deck.log", 1, 0); }).find("deck.log:" + line + ": ngspice:"), std::string::npos);
}

// ngspice names the measure in its error line and again in the line that
// follows; the failure keeps the transient that the last marker opened.
TEST(DeckOutput, AFailedMeasureNamesItsTransientAndMeasure) {
  for (const char* line : {"Error: measure  b50  when(WHEN) : out of interval", " meas tran b50 when v(VVPWR)=0.9 fall=1 td=1e-09 failed!"}) {
    std::string text = "sumplace 0 begin\n" + transientLines(0) + "sumplace 1 begin\n" + line + "\n";
    try {
      parseDeckOutput(text, "deck.log", 2, 0);
      ADD_FAILURE() << line;
    } catch (const DeckFailure& e) {
      EXPECT_EQ(e.transient, 1) << line;
      EXPECT_EQ(e.measure, "b50") << line;
    }
  }
}

TEST(DeckOutput, AnErrorBeforeTheFirstTransientBelongsToNone) {
  try {
    parseDeckOutput("Error: unknown model\n" + transientLines(0), "deck.log", 1, 0);
    ADD_FAILURE();
  } catch (const DeckFailure& e) {
    EXPECT_EQ(e.transient, -1);
  }
}

TEST(DeckOutput, AMarkerOutOfRangeFails) {
  EXPECT_EQ(failure([&] { parseDeckOutput("sumplace 3 begin\n", "deck.log", 1, 0); }), "deck.log:1: transient 3 is out of range");
}

DeckStage oneTransient(int arc) {
  DeckStage stage;
  stage.transients = {{arc, {}, 0, 0}};
  stage.windowsNs.assign(gridLoads().size(), 10);
  return stage;
}

// A disable arc's output that stays on its level against the pull resistor
// fails as an output that holds; an enable arc's failed measure does not.
TEST(DeckLog, ADisabledOutputThatHoldsFailsByName) {
  auto arcs = planArcs(spec("sumplace__header_1"), {"SLEEP", "VGND", "VNB", "VPB", "VPWR", "VVPWR"});
  const std::string held = "sumplace 0 begin\nError: measure  b50  when(WHEN) : out of interval\n";
  std::string message = failure([&] { readDeckLog(held, "deck.log", "sumplace__header_1", arcs, oneTransient(1), 0, {}); });
  EXPECT_NE(message.find("sumplace__header_1: VVPWR holds after SLEEP rises"), std::string::npos) << message;
  EXPECT_NE(message.find("does not cross 50% of VDD into the 10 kOhm pull resistor"), std::string::npos) << message;
  EXPECT_NE(message.find("deck.log:2"), std::string::npos) << message;

  const std::string late = "sumplace 0 begin\nError: measure  a50  when(WHEN) : out of interval\n";
  message = failure([&] { readDeckLog(late, "deck.log", "sumplace__header_1", arcs, oneTransient(0), 0, {}); });
  EXPECT_EQ(message.find("holds"), std::string::npos) << message;
  EXPECT_NE(message.find("transient 0, the three_state_enable arc from SLEEP to VVPWR at 0.01 ns into 0.0005 pF"), std::string::npos) << message;
}

TEST(DeckOutput, AGarbledNumberFails) {
  std::string text = transientLines(0);
  text.replace(text.find("sumplace 0 a50 ") + 15, 3, "1.2x");
  EXPECT_NE(failure([&] { parseDeckOutput(text, "deck.log", 1, 0); }).find("is not a number"), std::string::npos);
  EXPECT_NE(failure([&] { parseDeckOutput(transientLines(0) + "sumplace 0 a50 $&a50\n", "deck.log", 1, 0); }).find("'$&a50' is not a number"),
            std::string::npos);
}

TEST(DeckOutput, AMissingLeakageStateFails) {
  EXPECT_EQ(failure([&] { parseDeckOutput(transientLines(0) + "sumplace leak 0 1e-11\n", "deck.log", 1, 2); }), "deck.log: leakage state 1 has no value");
}

// Two side states whose delays differ: at each point the slower sets the
// table, listed first or second, and each edge takes its own slower state.
TEST(Slowest, TheSlowerSideStateSetsEachPointInEitherOrder) {
  std::map<std::string, bool> fast{{"B", false}, {"CIN", false}}, slow{{"B", true}, {"CIN", true}};
  for (bool slowFirst : {true, false}) {
    std::vector<Transient> transients{{0, slowFirst ? slow : fast, 0, 0}, {0, slowFirst ? fast : slow, 0, 0}};
    std::vector<Measured> measured(2);
    for (int k = 0; k < 2; ++k) {
      bool isSlow = transients[k].side == slow;
      measured[k].riseDelay = isSlow ? 0.30e-9 : 0.20e-9;
      measured[k].fallDelay = isSlow ? 0.25e-9 : 0.31e-9;
    }
    auto rise = slowestAt(transients, measured, 0, true);
    auto fall = slowestAt(transients, measured, 0, false);
    EXPECT_EQ(transients[rise[0][0]].side, slow) << slowFirst;
    EXPECT_EQ(transients[fall[0][0]].side, fast) << slowFirst;
    EXPECT_EQ(rise[1][1], -1);
  }
}

// The screen's slowest edge sets the windows, larger loads getting longer ones.
TEST(Screen, TheWindowsFollowTheSlowestEdgeAtEachEndOfTheLoads) {
  std::vector<Transient> screen{{0, {}, 0, 0}, {0, {}, 6, 0}, {0, {}, 0, 6}, {0, {}, 6, 6}};
  std::vector<Measured> measured(4);
  measured[0].riseDelay = 1e-9;
  measured[1].fallDelay = 6e-9;
  measured[1].fallSlew = 1e-9;
  measured[2].riseDelay = 20e-9;
  measured[3].riseDelay = 15e-9;
  measured[3].riseSlew = 10e-9;
  auto windows = loadWindows(screen, measured);
  ASSERT_EQ(windows.size(), gridLoads().size());
  EXPECT_NEAR(windows.front(), 14.0, 1e-9);
  EXPECT_NEAR(windows.back(), 50.0, 1e-9);
  for (size_t j = 1; j < windows.size(); ++j) EXPECT_GE(windows[j], windows[j - 1]);
}

// The longest edge at each end of the loads, listed before the shorter one
// and after it, and each transient's longer edge, a fall at the smallest load
// and a rise at the largest.
TEST(Screen, TheLongestEdgeSetsEachEndInEitherOrder) {
  std::vector<Transient> screen{{0, {}, 0, 0}, {0, {}, 6, 0}, {0, {}, 0, 6}, {0, {}, 6, 6}};
  for (bool longestFirst : {true, false}) {
    std::vector<Measured> measured(4);
    Measured& smallLong = measured[longestFirst ? 0 : 1];
    Measured& smallShort = measured[longestFirst ? 1 : 0];
    Measured& largeLong = measured[longestFirst ? 2 : 3];
    Measured& largeShort = measured[longestFirst ? 3 : 2];
    smallLong.riseDelay = 2e-9;
    smallLong.fallDelay = 6e-9;
    smallLong.fallSlew = 1e-9;
    smallShort.riseDelay = 1e-9;
    largeLong.riseDelay = 15e-9;
    largeLong.riseSlew = 10e-9;
    largeLong.fallDelay = 20e-9;
    largeShort.riseDelay = 20e-9;
    largeShort.fallDelay = 3e-9;
    auto windows = loadWindows(screen, measured);
    EXPECT_NEAR(windows.front(), 14.0, 1e-9) << longestFirst;
    EXPECT_NEAR(windows.back(), 50.0, 1e-9) << longestFirst;
  }
}

TEST(Screen, ShortEdgesStillGetTenNanoseconds) {
  std::vector<Transient> screen{{0, {}, 0, 0}, {0, {}, 0, 6}};
  std::vector<Measured> measured(2);
  measured[0].riseDelay = 0.1e-9;
  measured[1].riseDelay = 0.3e-9;
  for (double w : loadWindows(screen, measured)) EXPECT_DOUBLE_EQ(w, 10.0);
  EXPECT_THROW(loadWindows(screen, {measured[0]}), Error);
}

TEST(Screen, EveryArcAndSideStateAtTheFourCorners) {
  ArcPlan arc;
  arc.sideStates = {{{"B", false}}, {{"B", true}}};
  auto screen = screenTransients({arc, arc});
  EXPECT_EQ(screen.size(), 16u);
  EXPECT_EQ(gridTransients({arc}).size(), 2u * 49u);
}

TEST(Corners, TheLimitsFileGivesTypicalAndSlow) {
  auto corners = readCorners(sourcePath("signoff/sumplace.limits.toml"));
  ASSERT_EQ(corners.size(), 2u);
  EXPECT_EQ(corners[0].name, "tt_025C_1v80");
  EXPECT_EQ(corners[1].process, "ss");
  EXPECT_DOUBLE_EQ(corners[1].vdd, 1.6);
  EXPECT_DOUBLE_EQ(corners[1].temperature, 100);
}

TEST(Corners, AFileWithoutCornersFails) {
  std::string dir = test::temporaryDirectory("corners");
  writeFile(dir + "/limits.toml", "kind = \"cells\"\n");
  EXPECT_EQ(failure([&] { readCorners(dir + "/limits.toml"); }), dir + "/limits.toml: no [[corner]]");
}

// An edge of a static gate settles to no current; one behind a weak level
// settles to the current of a half-on inverter, which the energy leaves out.
TEST(EdgeEnergy, TheSettledCurrentComesOffOverTheWholeWindow) {
  // 20 fC from 1.8 V over a 3 ns window, 1 fJ into the load
  EXPECT_NEAR(edgeEnergy(1.8, -20e-15, 0, 3e-9, 1e-15), 35e-15, 1e-21);
  // the same edge settling to 2 uA: 1.8 V x 2 uA x 3 ns = 10.8 fJ less
  EXPECT_NEAR(edgeEnergy(1.8, -20e-15, -2e-6, 3e-9, 1e-15), 24.2e-15, 1e-21);
  // a window twice as long on the settled current adds no energy
  EXPECT_NEAR(edgeEnergy(1.8, -20e-15 - 2e-6 * 3e-9, -2e-6, 6e-9, 1e-15), 24.2e-15, 1e-21);
}

TEST(DeckOutput, AMissingSettledCurrentFails) {
  std::string lines = transientLines(0);
  size_t at = lines.find("sumplace 0 sb ");
  lines.erase(at, lines.find('\n', at) - at + 1);
  EXPECT_EQ(failure([&] { parseDeckOutput(lines, "deck.log", 1, 0); }), "deck.log: transient 0 has no value for sb");
}

DeckCell headerDeck() {
  DeckCell cell;
  cell.name = "sumplace__header_1";
  cell.netlist = "header.spice";
  cell.ports = {"SLEEP", "VGND", "VNB", "VPB", "VPWR", "VVPWR"};
  cell.inputs = {"SLEEP"};
  cell.outputs = {"VVPWR"};
  cell.functions = {{"VVPWR", "SLEEP ? 1'bz : 1'b1"}};
  cell.threeState = {"VVPWR"};
  return cell;
}

// The text of transient k: from its marker up to the next one.
std::string transientText(const std::string& deck, int k) {
  size_t from = deck.find("echo \"sumplace " + std::to_string(k) + " begin\"");
  if (from == std::string::npos) return "";
  return deck.substr(from, deck.find("destroy all", from) - from);
}

TEST(DeckText, EachTransientOpensWithItsMarkerAndEchoesEveryMeasure) {
  auto arcs = planArcs(spec("sumplace__header_1"), headerDeck().ports);
  DeckStage stage = oneTransient(0);
  stage.transients.push_back({1, {}, 6, 6});
  const std::string deck = writeDeck(headerDeck(), readCorners(sourcePath("signoff/sumplace.limits.toml")).at(1), arcs, stage, "models.spice");
  for (int k : {0, 1}) {
    const std::string text = transientText(deck, k);
    ASSERT_FALSE(text.empty()) << k;
    EXPECT_LT(text.find("begin"), text.find("\ntran ")) << k;
    for (const auto& name : measureNames()) EXPECT_NE(text.find("echo \"sumplace " + std::to_string(k) + " " + name + " $&" + name + "\""), std::string::npos) << name;
  }
  EXPECT_EQ(transientText(deck, 2), "");
}

TEST(DeckText, OnlyTheMeasuredVectorsAreSaved) {
  auto arcs = planArcs(spec("sumplace__header_1"), headerDeck().ports);
  const std::string deck = writeDeck(headerDeck(), readCorners(sourcePath("signoff/sumplace.limits.toml")).at(0), arcs, oneTransient(0), "m");
  EXPECT_NE(deck.find("\nsave i(vpower) i(vnwell) v(SLEEP) i(v_SLEEP) v(VVPWR) i(vdrive_VVPWR)\n"), std::string::npos);
  EXPECT_LT(deck.find("\nsave "), deck.find("\ntran "));
}

// The pull resistor loads the disabled output alone, and the enable arc's
// output is held at ground until 0.1 ns before its edge.
TEST(DeckText, TheDisableArcPullsItsOutputThroughTheStatedResistor) {
  auto arcs = planArcs(spec("sumplace__header_1"), headerDeck().ports);
  DeckStage stage = oneTransient(0);
  stage.transients.push_back({1, {}, 0, 0});
  const std::string deck = writeDeck(headerDeck(), readCorners(sourcePath("signoff/sumplace.limits.toml")).at(0), arcs, stage, "m");
  EXPECT_NE(transientText(deck, 0).find("alter rpull_VVPWR = 1e18\n"), std::string::npos);
  EXPECT_NE(transientText(deck, 0).find("alter @vhold_VVPWR[pwl] = [ 0 1 8e-10 1 9e-10 0 ]"), std::string::npos);
  EXPECT_NE(transientText(deck, 1).find("alter rpull_VVPWR = 10000\n"), std::string::npos);
  EXPECT_NE(transientText(deck, 1).find("meas tran b50 when v(VVPWR)=0.9 fall=1"), std::string::npos);
}

// A negative arc of the adder: the output's rise follows CIN's fall and its
// fall CIN's rise, and each edge runs on its own from the operating point at
// CIN's starting level, with its own measures.
TEST(DeckText, EachEdgeOfAnAdderArcRunsFromItsOwnOperatingPoint) {
  const CellSpec adder = spec("sumplace__fa_ss16t_1");
  DeckCell cell;
  cell.name = "sumplace__fa_ss16t_1";
  cell.netlist = "adder.spice";
  cell.ports = {"A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"};
  cell.inputs = {"A", "B", "CIN"};
  cell.outputs = {"COUT", "SUM"};
  cell.functions = adder.functions;
  auto arcs = planArcs(adder, cell.ports);
  int arc = -1;
  for (size_t a = 0; a < arcs.size(); ++a)
    if (arcs[a].input == "CIN" && arcs[a].output == "SUM" && !arcs[a].positive) arc = static_cast<int>(a);
  ASSERT_GE(arc, 0);
  DeckStage stage = oneTransient(arc);
  stage.transients[0].side = {{"A", false}, {"B", true}};
  const std::string deck = writeDeck(cell, readCorners(sourcePath("signoff/sumplace.limits.toml")).at(0), arcs, stage, "m");
  const size_t begin = deck.find("echo \"sumplace 0 begin\"");
  ASSERT_NE(begin, std::string::npos);
  const std::string text = deck.substr(begin, deck.find("\nquit\n", begin) - begin);

  const size_t split = text.find("destroy all");
  ASSERT_NE(split, std::string::npos);
  const std::string rise = text.substr(0, split), fall = text.substr(split);
  ASSERT_NE(rise.find("\ntran "), std::string::npos);
  ASSERT_NE(fall.find("\ntran "), std::string::npos) << "one run holds both edges";
  EXPECT_EQ(fall.find("\ntran ", fall.find("\ntran ") + 1), std::string::npos);
  EXPECT_NE(rise.find("alter @v_CIN[pwl] = [ 0 1.8 1e-09 1.8 1.01667e-09 0 ]"), std::string::npos) << rise;
  EXPECT_NE(fall.find("alter @v_CIN[pwl] = [ 0 0 1e-09 0 1.01667e-09 1.8 ]"), std::string::npos) << fall;
  EXPECT_NE(rise.find("alter @v_B[pwl] = [ 0 1.8 1 1.8 ]"), std::string::npos);
  EXPECT_NE(fall.find("alter @v_B[pwl] = [ 0 1.8 1 1.8 ]"), std::string::npos);
  EXPECT_NE(rise.find("meas tran tin1 when v(CIN)=0.9 fall=1"), std::string::npos);
  EXPECT_NE(fall.find("meas tran tin2 when v(CIN)=0.9 rise=1"), std::string::npos);
  EXPECT_NE(rise.find("meas tran a50 when v(SUM)=0.9 rise=1 td=1e-09"), std::string::npos);
  EXPECT_NE(fall.find("meas tran b50 when v(SUM)=0.9 fall=1 td=1e-09"), std::string::npos);
  for (const auto& name : measureNames()) {
    const std::string echo = "echo \"sumplace 0 " + name + " $&" + name + "\"";
    const bool ofFall = name == "tin2" || name.find('b') != std::string::npos;
    EXPECT_NE((ofFall ? fall : rise).find(echo), std::string::npos) << name;
    EXPECT_EQ((ofFall ? rise : fall).find(echo), std::string::npos) << name;
  }
}

// The command as `make` runs it, on a header whose virtual rail a bus keeper
// holds up once the switch is off. The screen's first disable transient stops it.
TEST(CharacteriseCommand, AHeaderWhoseRailHoldsFailsByName) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  const std::string cell = "sumplace__testholder_1", cellDir = sourcePath("tests/cases/characterise/" + cell);
  const std::string out = test::temporaryDirectory("holder");
  writeFile(out + "/extracted/" + cell + ".spice", readFile(cellDir + "/" + cell + ".spice"));
  writeFile(out + "/lef/" + cell + ".lef", "MACRO " + cell + "\n  SIZE 5.52 BY 2.72 ;\nEND " + cell + "\n");
  const std::string command = "cd \"" + sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" characterise \"" + cellDir + "\" --out \"" + out +
                              "\" --kit-models " + root + "/sky130A/libs.tech/combined/sky130.lib.spice 2> \"" + out + "/errors\"";
  EXPECT_NE(std::system(command.c_str()), 0);
  const std::string errors = readFile(out + "/errors");
  EXPECT_NE(errors.find(cell + ": VVPWR holds after SLEEP rises, in transient 4, the three_state_disable arc from SLEEP to VVPWR at 0.01 ns"),
            std::string::npos)
      << errors;
  EXPECT_FALSE(std::filesystem::exists(out + "/lib/sumplace__tt_025C_1v80.lib"));
}

TEST(CharacteriseCommand, AMissingExtractedNetlistFails) {
  const std::string out = test::temporaryDirectory("unextracted");
  const std::string command = "cd \"" + sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" characterise cells/sumplace__header_1 --out \"" + out +
                              "\" --kit-models rules/sky130.toml 2> \"" + out + "/errors\"";
  EXPECT_NE(std::system(command.c_str()), 0);
  EXPECT_NE(readFile(out + "/errors").find(out + "/extracted/sumplace__header_1.spice"), std::string::npos) << readFile(out + "/errors");
}

}  // namespace
}  // namespace sumplace

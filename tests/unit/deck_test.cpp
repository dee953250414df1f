#include <gtest/gtest.h>

#include <cstdlib>
#include <sstream>

#include "deck.h"
#include "rules.h"
#include "support.h"

namespace sumplace {
namespace {

std::string python() { return std::string("\"") + SUMPLACE_PYTHON + "\""; }

// Runs tests/deck_cases.py on the deck of the table's values; the log follows a failure.
void runCases(const std::string& name, const std::string& option) {
  RuleTable rules = RuleTable::load(test::sourcePath("rules/sky130.toml"));
  std::string dir = test::temporaryDirectory(name);
  writeFile(dir + "/margins.lydrc", writeMarginDeck(rules, "rules/sky130.toml"));
  std::ostringstream values;
  for (const auto& rule : rules.rules())
    values << rule.key << " " << (rule.kind == RuleKind::Area ? rules.area(rule.key) : toUm(rules[rule.key])) << "\n";
  writeFile(dir + "/values.txt", values.str());
  std::string command = "cd " + test::sourcePath("") + " && " + python() + " tests/deck_cases.py " + dir + "/margins.lydrc " + dir + "/values.txt " + option +
                        " > " + dir + "/log.txt 2>&1";
  int status = std::system(command.c_str());
  EXPECT_EQ(status, 0) << readFile(dir + "/log.txt");
}

// Each rule of the deck: a case at the table's value passes, one a grid step past it fails.
TEST(MarginDeck, EachRuleAtAndPastItsValue) { runCases("deck", ""); }

// With rules=flavour the deck reports the hvtp and lvtn cases alone.
TEST(MarginDeck, TheFlavourRulesAloneAtAndPastTheirValues) { runCases("flavour", "--flavour"); }

// A contact of the right width but a grid step longer one way has the wrong size too.
TEST(MarginDeck, AContactLongerOneWayFails) { runCases("oblong", "--oblong"); }

// A folder with the deck of the table's values and the two layouts of tests/cases/margins.
std::string checkFolder(const std::string& name) {
  std::string dir = test::temporaryDirectory(name);
  writeFile(dir + "/margins.lydrc", writeMarginDeck(RuleTable::load(test::sourcePath("rules/sky130.toml")), "rules/sky130.toml"));
  std::string command = python() + " " + test::sourcePath("tests/cases/margins/write_gds.py") + " " + test::sourcePath("rules/sky130.toml") + " " + dir +
                        " > " + dir + "/gds.txt 2>&1";
  EXPECT_EQ(std::system(command.c_str()), 0) << readFile(dir + "/gds.txt");
  return dir;
}

struct Check {
  int status = 0;
  std::string output;
};

Check runCheck(const std::string& deck, const std::string& gds, const std::string& report, const std::string& option = "") {
  std::string log = report + ".txt";
  std::string command = "cd " + test::sourcePath("") + " && " + python() + " generator/check_margins.py " + deck + " " + gds + " " + report + " " + option +
                        " > " + log + " 2>&1";
  Check check;
  check.status = std::system(command.c_str());
  check.output = readFile(log);
  return check;
}

TEST(MarginCheck, ACleanLayoutPasses) {
  std::string dir = checkFolder("clean");
  Check check = runCheck(dir + "/margins.lydrc", dir + "/clean.gds", dir + "/r.lyrdb");
  EXPECT_EQ(check.status, 0) << check.output;
  EXPECT_NE(check.output.find("no violation"), std::string::npos) << check.output;
}

TEST(MarginCheck, OneViolationFails) {
  std::string dir = checkFolder("violation");
  Check check = runCheck(dir + "/margins.lydrc", dir + "/one_violation.gds", dir + "/r.lyrdb");
  EXPECT_NE(check.status, 0) << check.output;
  EXPECT_NE(check.output.find("li.3 li_space: 1 violation"), std::string::npos) << check.output;
}

TEST(MarginCheck, AMissingGdsFails) {
  std::string dir = checkFolder("missing");
  EXPECT_NE(runCheck(dir + "/margins.lydrc", dir + "/nothing.gds", dir + "/r.lyrdb").status, 0);
}

TEST(MarginCheck, AMissingDeckFails) {
  std::string dir = checkFolder("nodeck");
  Check check = runCheck(dir + "/nothing.lydrc", dir + "/clean.gds", dir + "/r.lyrdb");
  EXPECT_NE(check.status, 0) << check.output;
}

TEST(MarginCheck, AGarbledDeckFails) {
  std::string dir = checkFolder("garbled");
  writeFile(dir + "/margins.lydrc", "<klayout-macro><text>this is not a deck(</text></klayout-macro>");
  Check check = runCheck(dir + "/margins.lydrc", dir + "/clean.gds", dir + "/r.lyrdb");
  EXPECT_NE(check.status, 0) << check.output;
}

// A folder with the deck of the table's values and the cells of tests/cases/margins/flavour_cells.py.
std::string flavourFolder(const std::string& name) {
  std::string dir = test::temporaryDirectory(name);
  writeFile(dir + "/margins.lydrc", writeMarginDeck(RuleTable::load(test::sourcePath("rules/sky130.toml")), "rules/sky130.toml"));
  std::string command = python() + " " + test::sourcePath("tests/cases/margins/flavour_cells.py") + " " + test::sourcePath("rules/sky130.toml") + " " + dir +
                        " > " + dir + "/cells.txt 2>&1";
  EXPECT_EQ(std::system(command.c_str()), 0) << readFile(dir + "/cells.txt");
  return dir;
}

// generator/abutment_array.py on the given cell GDS files, with `environment` set before it.
Check buildArray(const std::string& dir, const std::string& cells, const std::string& environment = "") {
  std::string log = dir + "/array.txt";
  std::string command = "cd " + test::sourcePath("") + " && " + environment + " " + python() + " generator/abutment_array.py " + dir + "/array.gds " + cells +
                        " --lef " + dir + "/cells.lef > " + log + " 2>&1";
  Check check;
  check.status = std::system(command.c_str());
  check.output = readFile(log);
  return check;
}

// The cell alone, which must pass, and in the array, both with the flavour rules.
Check aloneAndInArray(const std::string& name, const std::string& cell) {
  std::string dir = flavourFolder(name);
  Check alone = runCheck(dir + "/margins.lydrc", dir + "/" + cell + ".gds", dir + "/alone.lyrdb", "--flavour");
  EXPECT_EQ(alone.status, 0) << alone.output;
  Check built = buildArray(dir, dir + "/" + cell + ".gds");
  EXPECT_EQ(built.status, 0) << built.output;
  return runCheck(dir + "/margins.lydrc", dir + "/array.gds", dir + "/array.lyrdb", "--flavour");
}

// A copy mirrored about VGND brings the island 0.38 um from it, under lvtn.2.
TEST(AbutmentArray, AnIslandAStepUnderHalfTheLvtnSpaceFromTheBottomFails) {
  Check array = aloneAndInArray("array_island_190", "island_190");
  EXPECT_NE(array.status, 0) << array.output;
  EXPECT_NE(array.output.find("lvtn.2 lvtn_space:"), std::string::npos) << array.output;
}

TEST(AbutmentArray, AnIslandHalfTheLvtnSpaceFromTheBottomPasses) {
  Check array = aloneAndInArray("array_island_195", "island_195");
  EXPECT_EQ(array.status, 0) << array.output;
}

// inv_1's hvtp reaches its side, so a pfet_01v8 gate next to the edge needs hvtp.4 from it.
TEST(AbutmentArray, AGateAStepInsideHvtp4OfTheSideFailsBesideInv1) {
  Check array = aloneAndInArray("array_hole_185", "hole_185");
  EXPECT_NE(array.status, 0) << array.output;
  EXPECT_NE(array.output.find("hvtp.4 hvtp_space_gate:"), std::string::npos) << array.output;
}

TEST(AbutmentArray, AGateHvtp4FromTheSidePasses) {
  Check array = aloneAndInArray("array_hole_190", "hole_190");
  EXPECT_EQ(array.status, 0) << array.output;
}

TEST(AbutmentArray, AMissingCellGdsFails) {
  std::string dir = flavourFolder("array_missing");
  Check built = buildArray(dir, dir + "/island_195.gds " + dir + "/nothing.gds");
  EXPECT_NE(built.status, 0) << built.output;
  EXPECT_NE(built.output.find(dir + "/nothing.gds: no such GDS"), std::string::npos) << built.output;
}

TEST(AbutmentArray, AMissingKitGdsFails) {
  std::string dir = flavourFolder("array_nokit");
  Check built = buildArray(dir, dir + "/island_195.gds", "PDK_ROOT=" + dir + "/nokit");
  EXPECT_NE(built.status, 0) << built.output;
  EXPECT_NE(built.output.find(dir + "/nokit/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds: no such GDS"), std::string::npos) << built.output;
}

TEST(AbutmentArray, AGarbledCellGdsFails) {
  std::string dir = flavourFolder("array_garbled");
  writeFile(dir + "/garbled.gds", "this is not a GDS file\n");
  Check built = buildArray(dir, dir + "/garbled.gds");
  EXPECT_NE(built.status, 0) << built.output;
  EXPECT_NE(built.output.find(dir + "/garbled.gds: not a readable GDS"), std::string::npos) << built.output;
}

TEST(AbutmentArray, ACellWithoutItsLefMacroFails) {
  std::string dir = flavourFolder("array_nolef");
  writeFile(dir + "/cells.lef", test::replaced(readFile(dir + "/cells.lef"), "MACRO island_195", "MACRO island_other"));
  Check built = buildArray(dir, dir + "/island_195.gds");
  EXPECT_NE(built.status, 0) << built.output;
  EXPECT_NE(built.output.find("island_195: no LEF macro gives its size"), std::string::npos) << built.output;
}

}  // namespace
}  // namespace sumplace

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

Check runCheck(const std::string& deck, const std::string& gds, const std::string& report) {
  std::string log = report + ".txt";
  std::string command = "cd " + test::sourcePath("") + " && " + python() + " generator/check_margins.py " + deck + " " + gds + " " + report + " > " + log + " 2>&1";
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

}  // namespace
}  // namespace sumplace

#include <gtest/gtest.h>

#include <cstdlib>
#include <sstream>

#include "deck.h"
#include "rules.h"
#include "support.h"

namespace sumplace {
namespace {

// Each rule of the deck: a case at the table's value passes, one a grid step past it fails.
TEST(MarginDeck, EachRuleAtAndPastItsValue) {
  RuleTable rules = RuleTable::load(test::sourcePath("rules/sky130.toml"));
  std::string dir = test::temporaryDirectory("deck");
  writeFile(dir + "/margins.lydrc", writeMarginDeck(rules, "rules/sky130.toml"));
  std::ostringstream values;
  for (const auto& rule : rules.rules())
    values << rule.key << " " << (rule.kind == RuleKind::Area ? rules.area(rule.key) : toUm(rules[rule.key])) << "\n";
  writeFile(dir + "/values.txt", values.str());
  std::string command = "cd " + test::sourcePath("") + " && python3 tests/deck_cases.py " + dir + "/margins.lydrc " + dir + "/values.txt > " + dir + "/log.txt 2>&1";
  int status = std::system(command.c_str());
  EXPECT_EQ(status, 0) << readFile(dir + "/log.txt");
}

int runCheck(const std::string& deck, const std::string& gds, const std::string& report) {
  std::string command = "cd " + test::sourcePath("") + " && python3 generator/check_margins.py " + deck + " " + gds + " " + report + " > /dev/null 2>&1";
  return std::system(command.c_str());
}

TEST(MarginCheck, AMissingGdsFails) {
  std::string dir = test::temporaryDirectory("missing");
  writeFile(dir + "/margins.lydrc", writeMarginDeck(RuleTable::load(test::sourcePath("rules/sky130.toml")), "rules/sky130.toml"));
  EXPECT_NE(runCheck(dir + "/margins.lydrc", dir + "/nothing.gds", dir + "/r.lyrdb"), 0);
}

TEST(MarginCheck, AMissingDeckFails) {
  std::string dir = test::temporaryDirectory("nodeck");
  EXPECT_NE(runCheck(dir + "/nothing.lydrc", dir + "/nothing.gds", dir + "/r.lyrdb"), 0);
}

TEST(MarginCheck, AGarbledDeckFails) {
  std::string dir = test::temporaryDirectory("garbled");
  writeFile(dir + "/margins.lydrc", "<klayout-macro><text>this is not a deck(</text></klayout-macro>");
  EXPECT_NE(runCheck(dir + "/margins.lydrc", dir + "/nothing.gds", dir + "/r.lyrdb"), 0);
}

}  // namespace
}  // namespace sumplace

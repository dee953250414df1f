#include <gtest/gtest.h>

#include "rules.h"
#include "support.h"

namespace sumplace {
namespace {

using test::lineOf;
using test::replaced;
using test::sourcePath;

const std::string kFile = "rules/sky130.toml";

std::string table() { return readFile(sourcePath(kFile)); }

// Message of the Error that parsing throws, or "" when it parses.
std::string failure(const std::string& text) {
  try {
    RuleTable::parse(text, kFile);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

TEST(RuleTable, SpacingAtMinimumPlusMarginPasses) {
  RuleTable rules = RuleTable::parse(table(), kFile);
  const Rule& poly = rules.rule("poly_space");
  EXPECT_EQ(poly.name, "poly.2");
  EXPECT_EQ(rules["poly_space"], toCoord(poly.minimumUm) + rules.margin());
  EXPECT_EQ(rules.atKitMinimum()["poly_space"], toCoord(0.210));
  EXPECT_EQ(rules["licon_size"], toCoord(0.170));
}

TEST(RuleTable, OneStepUnderTheKitMinimumFails) {
  std::string text = replaced(table(), "minimum = 0.210\nvalue = 0.220", "minimum = 0.210\nvalue = 0.205");
  std::string why = failure(text);
  EXPECT_NE(why.find(kFile + ":" + std::to_string(lineOf(text, "value = 0.205"))), std::string::npos) << why;
  EXPECT_NE(why.find("under the kit minimum"), std::string::npos) << why;
}

TEST(RuleTable, OneStepUnderTheMarginFails) {
  std::string text = replaced(table(), "minimum = 0.210\nvalue = 0.220", "minimum = 0.210\nvalue = 0.215");
  std::string why = failure(text);
  EXPECT_NE(why.find(kFile + ":" + std::to_string(lineOf(text, "value = 0.215"))), std::string::npos) << why;
}

TEST(RuleTable, WidthAboveTheKitValueFails) {
  std::string text = replaced(table(), "name = \"poly.1a\"\nkind = \"width\"\nminimum = 0.150\nvalue = 0.150",
                              "name = \"poly.1a\"\nkind = \"width\"\nminimum = 0.150\nvalue = 0.155");
  EXPECT_NE(failure(text).find("keeps the kit value"), std::string::npos);
}

TEST(RuleTable, GateWidthKeepsTheKitValue) {
  RuleTable rules = RuleTable::parse(table(), kFile);
  EXPECT_EQ(rules.rule("gate_width").name, "difftap.2");
  EXPECT_EQ(rules["gate_width"], toCoord(0.420));
  EXPECT_EQ(rules.atKitMinimum()["gate_width"], toCoord(0.420));
  std::string wider = replaced(table(), "name = \"difftap.2\"\nkind = \"width\"\nminimum = 0.420\nvalue = 0.420",
                               "name = \"difftap.2\"\nkind = \"width\"\nminimum = 0.420\nvalue = 0.425");
  std::string why = failure(wider);
  EXPECT_NE(why.find(kFile + ":" + std::to_string(lineOf(wider, "value = 0.425"))), std::string::npos) << why;
  EXPECT_NE(why.find("keeps the kit value"), std::string::npos) << why;
}

TEST(RuleTable, MissingGateWidthFails) {
  std::string text = replaced(table(), "[rule.gate_width]\nname = \"difftap.2\"\nkind = \"width\"\nminimum = 0.420\nvalue = 0.420\n", "");
  std::string why = failure(text);
  EXPECT_NE(why.find("rule 'gate_width' is missing"), std::string::npos) << why;
  EXPECT_NE(why.find(kFile + ":"), std::string::npos) << why;
}

TEST(RuleTable, MissingRuleFailsWithFileAndLine) {
  std::string text = replaced(table(), "[rule.li_space]\nname = \"li.3\"\nkind = \"spacing\"\nminimum = 0.170\nvalue = 0.180\n", "");
  std::string why = failure(text);
  EXPECT_NE(why.find("rule 'li_space' is missing"), std::string::npos) << why;
  EXPECT_NE(why.find(kFile + ":"), std::string::npos) << why;
}

TEST(RuleTable, UnknownKeyFailsWithFileAndLine) {
  std::string text = replaced(table(), "name = \"poly.2\"\n", "name = \"poly.2\"\nnote = \"tighter\"\n");
  std::string why = failure(text);
  EXPECT_NE(why.find(kFile + ":" + std::to_string(lineOf(text, "note = "))), std::string::npos) << why;
  EXPECT_NE(why.find("unknown key 'note'"), std::string::npos) << why;
}

TEST(RuleTable, UnknownRuleFailsWithFileAndLine) {
  std::string text = table() + "\n[rule.met2_space]\nname = \"m2.2\"\nkind = \"spacing\"\nminimum = 0.14\nvalue = 0.15\n";
  std::string why = failure(text);
  EXPECT_NE(why.find(kFile + ":" + std::to_string(lineOf(text, "[rule.met2_space]"))), std::string::npos) << why;
}

TEST(RuleTable, GarbledLineFailsWithFileAndLine) {
  std::string text = replaced(table(), "value = 0.280", "value 0.280");
  std::string why = failure(text);
  EXPECT_NE(why.find(kFile + ":" + std::to_string(lineOf(text, "value 0.280"))), std::string::npos) << why;
}

TEST(RuleTable, OffGridValueFails) {
  std::string text = replaced(table(), "minimum = 0.210\nvalue = 0.220", "minimum = 0.210\nvalue = 0.2225");
  EXPECT_NE(failure(text).find("off the 0.005 um grid"), std::string::npos);
}

}  // namespace
}  // namespace sumplace

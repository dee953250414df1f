#include <gtest/gtest.h>

#include <tuple>

#include "netlist.h"
#include "rules.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

using test::sourcePath;

std::string failure(const std::string& relative) {
  try {
    readSchematic(sourcePath(relative));
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

TEST(Schematic, GarbledLineFailsWithFileAndLine) {
  std::string why = failure("tests/cases/schematics/garbled.spice");
  EXPECT_NE(why.find("garbled.spice:3:"), std::string::npos) << why;
}

TEST(Schematic, UnknownModelFailsWithFileAndLine) {
  std::string why = failure("tests/cases/schematics/unknown_model.spice");
  EXPECT_NE(why.find("unknown_model.spice:3:"), std::string::npos) << why;
  EXPECT_NE(why.find("unknown device model"), std::string::npos) << why;
}

TEST(Schematic, MissingEndsFailsWithFileAndLine) {
  std::string why = failure("tests/cases/schematics/missing_ends.spice");
  EXPECT_NE(why.find("missing_ends.spice:2:"), std::string::npos) << why;
  EXPECT_NE(why.find("no .ends"), std::string::npos) << why;
}

TEST(Schematic, ReadsTheAdder) {
  Schematic s = readSchematic(sourcePath("cells/sumplace__fa_ccmos28t_1/sumplace__fa_ccmos28t_1.spice"));
  EXPECT_EQ(s.devices.size(), 28u);
  EXPECT_EQ(s.ports.front(), "A");
  EXPECT_EQ(s.ports.back(), "SUM");
}

struct Sizing : ::testing::Test {
  RuleTable rules = RuleTable::load(sourcePath("rules/sky130.toml"));
  CellSpec inverter = readCellSpec(sourcePath("tests/cases/sumplace__testinv_1/cell.toml"));
  std::vector<SizingFinding> check(const std::string& relative) {
    return checkSizing(readSchematic(sourcePath(relative)), inverter, rules.sizing(), Template::compute(rules));
  }
};

TEST_F(Sizing, TheAdderFollowsTheRule) {
  Schematic s = readSchematic(sourcePath("cells/sumplace__fa_ccmos28t_1/sumplace__fa_ccmos28t_1.spice"));
  CellSpec spec = readCellSpec(sourcePath("cells/sumplace__fa_ccmos28t_1/cell.toml"));
  auto depth = seriesDepth(s, spec);
  EXPECT_EQ(depth.at("XMN1"), 2);
  EXPECT_EQ(depth.at("XMN3"), 2);
  EXPECT_EQ(depth.at("XMN9"), 2);
  EXPECT_EQ(depth.at("XMN11"), 3);
  EXPECT_EQ(depth.at("XMP12"), 3);
  EXPECT_EQ(depth.at("XMN13"), 1);
  for (const auto& f : checkSizing(s, spec, rules.sizing(), Template::compute(rules))) EXPECT_TRUE(f.ok) << f.device;
}

TEST_F(Sizing, RuleWidths) {
  EXPECT_EQ(ruleWidth(rules.sizing(), Row::N, 1), toCoord(0.42));
  EXPECT_EQ(ruleWidth(rules.sizing(), Row::N, 2), toCoord(0.60));
  EXPECT_EQ(ruleWidth(rules.sizing(), Row::N, 3), toCoord(0.90));
  EXPECT_EQ(ruleWidth(rules.sizing(), Row::P, 1), toCoord(0.60));
  EXPECT_EQ(ruleWidth(rules.sizing(), Row::P, 3), toCoord(1.80));
}

TEST_F(Sizing, OneStepNarrowerFails) {
  auto findings = check("tests/cases/schematics/narrow.spice");
  ASSERT_EQ(findings.size(), 2u);
  EXPECT_FALSE(findings[0].ok);
  EXPECT_EQ(findings[0].expected, toCoord(0.42));
  EXPECT_TRUE(findings[1].ok);
}

TEST_F(Sizing, OneStepWiderFails) {
  auto findings = check("tests/cases/schematics/wide.spice");
  ASSERT_EQ(findings.size(), 2u);
  EXPECT_TRUE(findings[0].ok);
  EXPECT_FALSE(findings[1].ok);
  EXPECT_EQ(findings[1].expected, toCoord(0.60));
}

// Every library cell follows its rule, and a copy of each new cell with one
// device a grid step off fails on that device alone.
std::vector<SizingFinding> cellCheck(const RuleTable& rules, const std::string& cell, const std::string& schematic) {
  CellSpec spec = readCellSpec(sourcePath("cells/" + cell + "/cell.toml"));
  return checkSizing(readSchematic(sourcePath(schematic)), spec, rules.sizing(), Template::compute(rules));
}

TEST_F(Sizing, EveryLibraryCellFollowsTheRule) {
  for (const char* cell : {"sumplace__fa_ccmos28t_1", "sumplace__fa_hybrid26t_1", "sumplace__fa_ss16t_1", "sumplace__header_1"})
    for (const auto& f : cellCheck(rules, cell, std::string("cells/") + cell + "/" + cell + ".spice")) EXPECT_TRUE(f.ok) << cell << " " << f.device;
}

TEST_F(Sizing, ANewCellWithOneDeviceAStepOffFails) {
  const std::vector<std::tuple<std::string, std::string, std::string>> cases{
      {"sumplace__fa_hybrid26t_1", "tests/cases/schematics/hybrid26t_narrow.spice", "XMP3"},
      {"sumplace__fa_ss16t_1", "tests/cases/schematics/ss16t_wide.spice", "XMN_SUM_MUX"},
      {"sumplace__header_1", "tests/cases/schematics/header_narrow.spice", "XMP1"},
      {"sumplace__header_1", "tests/cases/schematics/header_wide.spice", "XMP1"}};
  for (const auto& [cell, schematic, device] : cases)
    for (const auto& f : cellCheck(rules, cell, schematic)) EXPECT_EQ(f.ok, f.device != device) << schematic << " " << f.device;
}

TEST_F(Sizing, TheTestInverterPasses) {
  auto findings = check("tests/cases/sumplace__testinv_1/sumplace__testinv_1.spice");
  ASSERT_EQ(findings.size(), 2u);
  for (const auto& f : findings) EXPECT_TRUE(f.ok) << f.device;
}

// From node m, one branch reaches VGND through one device and the other through
// two; the depth counts the longer, whichever the schematic lists first.
std::map<std::string, int> branchDepths(bool shortFirst) {
  std::string shortBranch = "XM2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.90 l=0.15\n";
  std::string longBranch =
      "XM3 m C k VNB sky130_fd_pr__nfet_01v8 w=0.90 l=0.15\n"
      "XM4 k D VGND VNB sky130_fd_pr__nfet_01v8 w=0.90 l=0.15\n";
  std::string text = ".subckt branches A B C D Y VGND VNB VPB VPWR\nXM1 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.90 l=0.15\n" +
                     (shortFirst ? shortBranch + longBranch : longBranch + shortBranch) + ".ends\n";
  CellSpec spec;
  for (const char* pin : {"A", "B", "C", "D"}) spec.pins[pin] = PinUse::Input;
  spec.pins["Y"] = PinUse::Output;
  spec.pins["VGND"] = spec.pins["VNB"] = PinUse::Ground;
  spec.pins["VPWR"] = spec.pins["VPB"] = PinUse::Power;
  return seriesDepth(parseSchematic(text, "branches.spice"), spec);
}

TEST(SeriesDepth, TakesTheLongerBranch) {
  auto depth = branchDepths(true);
  EXPECT_EQ(depth.at("XM1"), 3);
  EXPECT_EQ(depth.at("XM2"), 3);
  EXPECT_EQ(depth.at("XM4"), 3);
}

TEST(SeriesDepth, TakesTheLongerBranchInTheOtherOrder) {
  auto depth = branchDepths(false);
  EXPECT_EQ(depth.at("XM1"), 3);
  EXPECT_EQ(depth.at("XM2"), 3);
  EXPECT_EQ(depth.at("XM4"), 3);
}

}  // namespace
}  // namespace sumplace

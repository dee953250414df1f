#include <gtest/gtest.h>

#include "compact.h"
#include "place.h"
#include "rules.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

using test::sourcePath;

RuleTable table() { return RuleTable::load(sourcePath("rules/sky130.toml")); }

// Message of the Error that `run` throws, or "" when it returns.
template <typename Run>
std::string failure(Run run) {
  try {
    run();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

// Fingers per device

Schematic oneNmos(Coord width) {
  std::string text = ".subckt one A Y VGND VNB VPB VPWR\nXM Y A VGND VNB sky130_fd_pr__nfet_01v8 w=" + formatUm(width) + " l=0.15\n.ends\n";
  return parseSchematic(text, "one.spice");
}

TEST(FingerLimit, TheMostFingersAreAccepted) {
  Template t = Template::compute(table());
  auto fingers = foldDevices(oneNmos(kMaxFingers * t.nFingerMax), t);
  ASSERT_EQ(fingers.size(), static_cast<size_t>(kMaxFingers));
  EXPECT_EQ(fingers.back().width, t.nFingerMax);
}

TEST(FingerLimit, OneStepWiderFailsNamingCellAndStage) {
  Template t = Template::compute(table());
  std::string why = failure([&] { foldDevices(oneNmos(kMaxFingers * t.nFingerMax + 1), t); });
  EXPECT_NE(why.find("one: fold stage: one.spice:2: XM"), std::string::npos) << why;
  EXPECT_NE(why.find("needs 17 fingers"), std::string::npos) << why;
}

// Seventeen equal fingers divide the width exactly, so only the limit itself stops them.
TEST(FingerLimit, SeventeenEqualFingersFail) {
  Template t = Template::compute(table());
  std::string why = failure([&] { foldDevices(oneNmos((kMaxFingers + 1) * t.nFingerMax), t); });
  EXPECT_NE(why.find("one: fold stage:"), std::string::npos) << why;
}

// Stages per cell

// `count` inverters, each of which is one stage.
struct Inverters {
  Schematic schematic;
  CellSpec spec;
};

Inverters inverters(int count) {
  std::string ports, devices;
  Inverters cell;
  cell.spec.name = "invs";
  for (int i = 0; i < count; ++i) {
    std::string a = "A" + std::to_string(i), y = "Y" + std::to_string(i);
    ports += " " + a + " " + y;
    devices += "XN" + std::to_string(i) + " " + y + " " + a + " VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
    devices += "XP" + std::to_string(i) + " " + y + " " + a + " VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15\n";
    cell.spec.pins[a] = PinUse::Input;
    cell.spec.pins[y] = PinUse::Output;
  }
  cell.spec.pins["VGND"] = cell.spec.pins["VNB"] = PinUse::Ground;
  cell.spec.pins["VPWR"] = cell.spec.pins["VPB"] = PinUse::Power;
  cell.schematic = parseSchematic(".subckt invs" + ports + " VGND VNB VPB VPWR\n" + devices + ".ends\n", "invs.spice");
  return cell;
}

SolverSettings solverSettings() {
  SolverSettings settings = loadSolverSettings(sourcePath("generator/solver.toml"));
  settings.workDir = test::temporaryDirectory(std::string("limits_") + ::testing::UnitTest::GetInstance()->current_test_info()->name());
  return settings;
}

TEST(StageLimit, TheMostStagesArePlaced) {
  Inverters cell = inverters(kMaxStages);
  Template t = Template::compute(table());
  std::vector<SolveRecord> records;
  Placement placement = placeCell(cell.schematic, cell.spec, t, solverSettings(), &records);
  EXPECT_EQ(records.size(), static_cast<size_t>(kMaxStages));
  ASSERT_EQ(placement.slots.size(), static_cast<size_t>(kMaxStages));
  std::set<int> placed;
  for (const auto& slot : placement.slots)
    for (int row = 0; row < 2; ++row) placed.insert(slot.finger[row]);
  EXPECT_EQ(placed.size(), static_cast<size_t>(2 * kMaxStages));
  EXPECT_EQ(placed.count(-1), 0u);
}

TEST(StageLimit, OneStageMoreFailsNamingCellAndStage) {
  Inverters cell = inverters(kMaxStages + 1);
  Template t = Template::compute(table());
  std::vector<SolveRecord> records;
  std::string why = failure([&] { placeCell(cell.schematic, cell.spec, t, solverSettings(), &records); });
  EXPECT_NE(why.find("invs: place stage: 17 stages"), std::string::npos) << why;
  EXPECT_TRUE(records.empty()) << "the stage count is held before any solve";
}

// Sites per cell

TEST(SiteLimit, TheWidestCellIsAccepted) {
  const Coord site = Template().site;
  EXPECT_EQ(siteCount(kMaxSites * site, site, "wide"), kMaxSites);
  EXPECT_EQ(siteCount((kMaxSites - 1) * site + 1, site, "wide"), kMaxSites);
}

TEST(SiteLimit, OneStepWiderFailsNamingCellAndStage) {
  const Coord site = Template().site;
  std::string why = failure([&] { siteCount(kMaxSites * site + 1, site, "wide"); });
  EXPECT_NE(why.find("wide: draw stage:"), std::string::npos) << why;
  EXPECT_NE(why.find("97 sites"), std::string::npos) << why;
}

// Height of a diffusion that holds a contact. With the table's values a contact
// needs 0.050 um of diffusion beyond each side of its 0.170 um cut, so 0.270 um;
// clear of the other rail's li, the N contact centre sits at 0.440 um or higher
// over a diffusion from 0.250 um, so 0.325 um. The P row mirrors the N row.

struct ContactLimit : ::testing::Test {
  RuleTable rules = table();
  Template t = Template::compute(rules);
  std::pair<Coord, Coord> range(int row, double heightUm, bool ownRail) const {
    return t.contactRange(row, toCoord(heightUm), ownRail, rules, "testcell", "route");
  }
  std::string why(int row, double heightUm, bool ownRail) const {
    return failure([&] { range(row, heightUm, ownRail); });
  }
};

TEST_F(ContactLimit, NmosOnItsRailAtTheLimitHoldsOne) {
  auto [low, high] = range(0, 0.270, true);
  EXPECT_EQ(low, high);
  EXPECT_EQ(low, toCoord(0.385));
}

TEST_F(ContactLimit, NmosOnItsRailOneStepLowerFails) {
  std::string message = why(0, 0.265, true);
  EXPECT_NE(message.find("testcell: route stage: an N diffusion 0.265 um high holds no contact"), std::string::npos) << message;
}

TEST_F(ContactLimit, NmosClearOfTheRailAtTheLimitHoldsOne) {
  auto [low, high] = range(0, 0.325, false);
  EXPECT_EQ(low, high);
  EXPECT_EQ(low, toCoord(0.440));
}

TEST_F(ContactLimit, NmosClearOfTheRailOneStepLowerFails) {
  std::string message = why(0, 0.320, false);
  EXPECT_NE(message.find("testcell: route stage: an N diffusion"), std::string::npos) << message;
}

TEST_F(ContactLimit, PmosOnItsRailAtTheLimitHoldsOne) {
  auto [low, high] = range(1, 0.270, true);
  EXPECT_EQ(low, high);
  EXPECT_EQ(high, toCoord(2.335));
}

TEST_F(ContactLimit, PmosOnItsRailOneStepLowerFails) {
  std::string message = why(1, 0.265, true);
  EXPECT_NE(message.find("testcell: route stage: a P diffusion 0.265 um high holds no contact"), std::string::npos) << message;
}

TEST_F(ContactLimit, PmosClearOfTheRailAtTheLimitHoldsOne) {
  auto [low, high] = range(1, 0.325, false);
  EXPECT_EQ(low, high);
  EXPECT_EQ(high, toCoord(2.280));
}

TEST_F(ContactLimit, PmosClearOfTheRailOneStepLowerFails) {
  std::string message = why(1, 0.320, false);
  EXPECT_NE(message.find("testcell: route stage: a P diffusion"), std::string::npos) << message;
}

}  // namespace
}  // namespace sumplace

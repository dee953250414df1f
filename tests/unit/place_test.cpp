#include <gtest/gtest.h>

#include <set>

#include "place.h"
#include "rules.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

struct Drawn {
  Schematic schematic;
  Placement placement;
};

Drawn place(const std::string& folder, const std::string& cell) {
  Drawn drawn;
  std::string dir = test::sourcePath(folder + "/" + cell);
  drawn.schematic = readSchematic(dir + "/" + cell + ".spice");
  CellSpec spec = readCellSpec(dir + "/cell.toml");
  SolverSettings settings = loadSolverSettings(test::sourcePath("generator/solver.toml"));
  settings.workDir = test::temporaryDirectory("place_" + cell);
  Template t = Template::compute(RuleTable::load(test::sourcePath("rules/sky130.toml")));
  drawn.placement = placeCell(drawn.schematic, spec, t, settings, nullptr);
  return drawn;
}

// Slots with a finger in both rows, and every finger placed exactly once.
int sharedSlots(const Drawn& drawn) {
  int shared = 0;
  std::multiset<int> placed;
  for (const auto& slot : drawn.placement.slots) {
    if (slot.finger[0] >= 0 && slot.finger[1] >= 0) {
      ++shared;
      EXPECT_EQ(drawn.placement.fingers[slot.finger[0]].gate, drawn.placement.fingers[slot.finger[1]].gate);
    }
    for (int row = 0; row < 2; ++row)
      if (slot.finger[row] >= 0) placed.insert(slot.finger[row]);
  }
  EXPECT_EQ(placed.size(), drawn.placement.fingers.size());
  EXPECT_EQ(std::set<int>(placed.begin(), placed.end()).size(), placed.size());
  return shared;
}

TEST(ColumnSharing, EveryColumnOfTheNand2IsShared) {
  Drawn drawn = place("tests/cases/density", "density__nand2");
  EXPECT_EQ(drawn.placement.slots.size(), 2u);
  EXPECT_EQ(sharedSlots(drawn), 2);
}

TEST(ColumnSharing, EveryColumnOfTheA21oiIsShared) {
  Drawn drawn = place("tests/cases/density", "density__a21oi");
  EXPECT_EQ(drawn.placement.slots.size(), 3u);
  EXPECT_EQ(sharedSlots(drawn), 3);
}

// The full adder is placed in stages; columns still pair across its rows.
TEST(ColumnSharing, EveryColumnOfTheFullAdderIsShared) {
  Drawn drawn = place("tests/cases/density", "density__fa");
  EXPECT_EQ(drawn.placement.slots.size(), 14u);
  EXPECT_EQ(sharedSlots(drawn), 14);
}

TEST(ColumnSharing, AGateOfOneRowOnlyStandsAlone) {
  Drawn drawn = place("tests/cases", "sumplace__testunshared_1");
  EXPECT_EQ(drawn.placement.slots.size(), 2u);
  EXPECT_EQ(sharedSlots(drawn), 1);
  for (const auto& slot : drawn.placement.slots)
    if (slot.finger[1] < 0) {
      EXPECT_EQ(drawn.placement.fingers[slot.finger[0]].gate, "B");
    }
}

// Devices: N(A) P(A) N(B) N(B) P(B) P(B), the last with two fingers.
Schematic groupCase() {
  std::string text =
      ".subckt g A B Y VGND VNB VPB VPWR\n"
      "XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
      "XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
      "XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
      "XNB2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
      "XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
      "XPB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n"
      ".ends\n";
  return parseSchematic(text, "groups.spice");
}

const auto anyGroup = [](const std::vector<int>&) { return true; };

bool hasGroup(const std::vector<std::vector<int>>& groups, const std::vector<int>& group) {
  for (const auto& g : groups)
    if (g == group) return true;
  return false;
}

// N(B, B) joined with the two-finger P(B) shares two columns, with the other
// P(B) one. A bound of four fingers lets only one of the joins happen.
TEST(GroupBySharedColumns, TheLargerGainJoinsFirstInEitherOrder) {
  Schematic schematic = groupCase();
  std::vector<int> fingers{1, 1, 1, 1, 1, 2};
  auto fourFingers = [&](const std::vector<int>& devices) {
    int total = 0;
    for (int d : devices) total += fingers[d];
    return total <= 4;
  };
  auto forward = groupBySharedColumns(schematic, {{2, 3}, {4}, {5}}, fingers, fourFingers);
  auto backward = groupBySharedColumns(schematic, {{5}, {4}, {2, 3}}, fingers, fourFingers);
  EXPECT_TRUE(hasGroup(forward, {2, 3, 5}));
  EXPECT_TRUE(hasGroup(backward, {2, 3, 5}));
  EXPECT_TRUE(hasGroup(forward, {4}));
  EXPECT_TRUE(hasGroup(backward, {4}));
}

TEST(GroupBySharedColumns, GroupsThatShareNoGateStayApart) {
  Schematic schematic = groupCase();
  std::vector<int> ones(6, 1);
  auto groups = groupBySharedColumns(schematic, {{0}, {2, 3}}, ones, anyGroup);
  EXPECT_EQ(groups.size(), 2u);
}

TEST(GroupBySharedColumns, AGroupPastTheFingerBoundStaysApart) {
  Schematic schematic = groupCase();
  std::vector<int> wide(6, kWholeCellFingers / 2 + 1);
  auto groups = groupBySharedColumns(schematic, {{0}, {1}}, wide, anyGroup);
  EXPECT_EQ(groups.size(), 2u);
  std::vector<int> fits(6, kWholeCellFingers / 2);
  EXPECT_EQ(groupBySharedColumns(schematic, {{0}, {1}}, fits, anyGroup).size(), 1u);
}

}  // namespace
}  // namespace sumplace

#include <gtest/gtest.h>

#include <algorithm>
#include <limits>
#include <numeric>

#include "compact.h"
#include "draw.h"
#include "layout.h"
#include "place.h"
#include "route.h"
#include "routeshapes.h"
#include "rules.h"
#include "support.h"
#include "template.h"
#include "writers.h"

namespace sumplace {
namespace {

// Two stages; the boundary in one direction costs less than in the other.
std::vector<std::pair<int, bool>> orderWith(int forward, int backward) {
  return bestOrder(2, [&](int left, bool, int, bool) { return left == 0 ? forward : backward; });
}

TEST(BestOrder, PicksTheCheaperBoundary) {
  auto order = orderWith(5, 1);
  ASSERT_EQ(order.size(), 2u);
  EXPECT_EQ(order[0].first, 1);
  EXPECT_EQ(order[1].first, 0);
}

TEST(BestOrder, PicksTheCheaperBoundaryTheOtherWayRound) {
  auto order = orderWith(1, 5);
  EXPECT_EQ(order[0].first, 0);
  EXPECT_EQ(order[1].first, 1);
}

TEST(BestOrder, FlipsWhereAFlipIsCheaper) {
  auto order = bestOrder(2, [](int left, bool leftFlip, int, bool rightFlip) { return left == 0 && leftFlip && !rightFlip ? 0 : 7; });
  EXPECT_EQ(order[0].first, 0);
  EXPECT_TRUE(order[0].second);
  EXPECT_FALSE(order[1].second);
}

// Unequal costs for every pair of stages and flips, fixed by the indices.
int boundaryCost(int left, bool leftFlip, int right, bool rightFlip) {
  return (left * 37 + leftFlip * 11 + right * 23 + rightFlip * 5 + left * right * 7) % 19;
}

int orderCost(const std::vector<std::pair<int, bool>>& order) {
  int cost = 0;
  for (size_t i = 0; i + 1 < order.size(); ++i) cost += boundaryCost(order[i].first, order[i].second, order[i + 1].first, order[i + 1].second);
  return cost;
}

// The least cost over every order and every set of flips.
int bruteForceLeast(int count) {
  std::vector<int> stages(count);
  std::iota(stages.begin(), stages.end(), 0);
  int least = std::numeric_limits<int>::max();
  do {
    for (int flips = 0; flips < (1 << count); ++flips) {
      std::vector<std::pair<int, bool>> order;
      for (int i = 0; i < count; ++i) order.push_back({stages[i], ((flips >> i) & 1) != 0});
      least = std::min(least, orderCost(order));
    }
  } while (std::next_permutation(stages.begin(), stages.end()));
  return least;
}

TEST(BestOrder, VisitsEveryStageOnce) {
  const int count = 5;
  auto order = bestOrder(count, boundaryCost);
  ASSERT_EQ(order.size(), static_cast<size_t>(count));
  std::vector<int> visits(count, 0);
  for (const auto& [stage, flip] : order) {
    ASSERT_GE(stage, 0);
    ASSERT_LT(stage, count);
    ++visits[stage];
  }
  for (int stage = 0; stage < count; ++stage) EXPECT_EQ(visits[stage], 1) << "stage " << stage;
  EXPECT_EQ(orderCost(order), bruteForceLeast(count));
}

TEST(BestOrder, NoStagesGiveAnEmptyOrder) { EXPECT_TRUE(bestOrder(0, boundaryCost).empty()); }

CellLayout withPieces(const std::vector<Rect>& pieces) {
  CellLayout layout;
  layout.name = "pieces";
  for (const auto& r : pieces) layout.paints.push_back({Paint::Li, r, "A"});
  layout.paints.push_back({Paint::Li, {0, 0, 1000, 1000}, "B"});
  return layout;
}

TEST(PinLabel, SitsOnTheLargestPiece) {
  Rect label = pinLabelRect(withPieces({{0, 0, 38, 70}, {100, 0, 138, 300}}), "A");
  EXPECT_EQ(label.x0, 119 - 17);
  EXPECT_EQ(label.y0, 150 - 17);
}

TEST(PinLabel, SitsOnTheLargestPieceInTheOtherOrder) {
  Rect label = pinLabelRect(withPieces({{100, 0, 138, 300}, {0, 0, 38, 70}}), "A");
  EXPECT_EQ(label.x0, 119 - 17);
}

TEST(PinLabel, APinWithoutLiFails) { EXPECT_THROW(pinLabelRect(withPieces({}), "C"), Error); }

// The legal route that the draw stage keeps

TEST(NarrowestRound, NoRoundsGiveNone) { EXPECT_EQ(narrowest({}), -1); }

TEST(NarrowestRound, TheOnlyRoundIsKept) { EXPECT_EQ(narrowest({7}), 0); }

TEST(NarrowestRound, KeepsTheNarrower) { EXPECT_EQ(narrowest({5, 2}), 1); }

TEST(NarrowestRound, KeepsTheNarrowerInTheOtherOrder) { EXPECT_EQ(narrowest({2, 5}), 0); }

TEST(NarrowestRound, EqualRoundsKeepTheEarliest) { EXPECT_EQ(narrowest({4, 3, 3, 6}), 1); }

// li pieces of one column

TEST(MergeSpans, ALongerSpanKeepsItsEndOverAShorterOneInside) {
  auto merged = mergeSpans({{0, 100}, {10, 50}}, 36);
  ASSERT_EQ(merged.size(), 1u);
  EXPECT_EQ(merged[0].low, 0);
  EXPECT_EQ(merged[0].high, 100);
}

TEST(MergeSpans, ALongerSpanKeepsItsEndInTheOtherOrder) {
  auto merged = mergeSpans({{10, 50}, {0, 100}}, 36);
  ASSERT_EQ(merged.size(), 1u);
  EXPECT_EQ(merged[0].low, 0);
  EXPECT_EQ(merged[0].high, 100);
}

TEST(MergeSpans, AGapOneStepUnderTheSpacingIsFilled) {
  auto merged = mergeSpans({{0, 10}, {45, 60}}, 36);
  ASSERT_EQ(merged.size(), 1u);
  EXPECT_EQ(merged[0].high, 60);
}

TEST(MergeSpans, AGapAtTheSpacingStays) {
  auto merged = mergeSpans({{46, 60}, {0, 10}}, 36);
  ASSERT_EQ(merged.size(), 2u);
  EXPECT_EQ(merged[0].high, 10);
  EXPECT_EQ(merged[1].low, 46);
}

// Spacing between rectangles: the larger of the x and y gaps

TEST(GapBetween, TheLargerGapCountsInEitherOrder) {
  Rect a{0, 0, 10, 10}, wide{30, 15, 40, 25}, tall{15, 30, 25, 40};
  EXPECT_EQ(gapBetween(a, wide), 20);
  EXPECT_EQ(gapBetween(wide, a), 20);
  EXPECT_EQ(gapBetween(a, tall), 20);
  EXPECT_EQ(gapBetween(tall, a), 20);
  Rect xFar{40, 12, 50, 20};
  EXPECT_EQ(gapBetween(a, xFar), 30);
  EXPECT_EQ(gapBetween(xFar, a), 30);
}

TEST(GapBetween, OverlapsInEitherOrder) {
  Rect a{0, 0, 10, 10}, b{5, 5, 20, 20}, touching{10, 0, 20, 10};
  EXPECT_TRUE(overlaps(a, b));
  EXPECT_TRUE(overlaps(b, a));
  EXPECT_FALSE(overlaps(a, touching));
  EXPECT_FALSE(overlaps(touching, a));
  EXPECT_EQ(gapBetween(a, b), 0);
}

// The levels open to signal li and to met1 are the lowest and highest inside their bounds.
TEST(RoutingGrid, OpenLevelsAreTheOuterOnesInsideTheBounds) {
  Template t = Template::compute(RuleTable::load(test::sourcePath("rules/sky130.toml")));
  RoutingGrid grid = makeGrid(t);
  const int last = static_cast<int>(grid.level.size()) - 1;
  ASSERT_GT(grid.liLow, 0);
  ASSERT_LT(grid.liHigh, last);
  EXPECT_GE(grid.level[grid.liLow], t.liLowest);
  EXPECT_LT(grid.level[grid.liLow - 1], t.liLowest);
  EXPECT_LE(grid.level[grid.liHigh], t.liHighest);
  EXPECT_GT(grid.level[grid.liHigh + 1], t.liHighest);
  ASSERT_GT(grid.met1Low, 0);
  ASSERT_LT(grid.met1High, last);
  EXPECT_GE(grid.level[grid.met1Low], t.met1Lowest);
  EXPECT_LT(grid.level[grid.met1Low - 1], t.met1Lowest);
  EXPECT_LE(grid.level[grid.met1High], t.met1Highest);
  EXPECT_GT(grid.level[grid.met1High + 1], t.met1Highest);
}

// A stage has room for the fuller of its rows, whichever that is.

std::set<int> placedFingers(double nmosUm, double pmosUm) {
  std::string text = ".subckt inv A Y VGND VNB VPB VPWR\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=" + formatUm(toCoord(nmosUm)) +
                     " l=0.15\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=" + formatUm(toCoord(pmosUm)) + " l=0.15\n.ends\n";
  CellSpec spec;
  spec.pins = {{"A", PinUse::Input}, {"Y", PinUse::Output}, {"VGND", PinUse::Ground}, {"VNB", PinUse::Ground},
               {"VPB", PinUse::Power}, {"VPWR", PinUse::Power}};
  SolverSettings settings = loadSolverSettings(test::sourcePath("generator/solver.toml"));
  settings.workDir = test::temporaryDirectory(std::string("slots_") + ::testing::UnitTest::GetInstance()->current_test_info()->name());
  Template t = Template::compute(RuleTable::load(test::sourcePath("rules/sky130.toml")));
  Placement placement = placeCell(parseSchematic(text, "inv.spice"), spec, t, settings, nullptr);
  std::set<int> placed;
  for (const auto& slot : placement.slots)
    for (int row = 0; row < 2; ++row) {
      if (slot.finger[row] < 0) continue;
      EXPECT_TRUE(placed.insert(slot.finger[row]).second) << "finger " << slot.finger[row] << " twice";
    }
  EXPECT_EQ(placed.size(), placement.fingers.size());
  return placed;
}

TEST(StageSlots, FourPmosFingersOverOneNmos) { EXPECT_EQ(placedFingers(0.42, 4 * 0.975).size(), 5u); }

TEST(StageSlots, FourNmosFingersUnderOnePmos) { EXPECT_EQ(placedFingers(4 * 0.605, 0.60).size(), 5u); }

// A region between fingers of unequal widths spans the narrower and the wider.

Placement twoFingers(Coord left, Coord right) {
  Placement placement;
  Finger a, b;
  a.gate = "A";
  a.a = "VGND";
  a.b = "m";
  a.width = left;
  b.gate = "B";
  b.a = "m";
  b.b = "Y";
  b.width = right;
  placement.fingers = {a, b};
  placement.slots.resize(2);
  placement.slots[0].finger[0] = 0;
  placement.slots[1].finger[0] = 1;
  return placement;
}

const Region& regionOf(const ColumnPlan& plan, const std::string& node) {
  for (const auto& region : plan.regions)
    if (region.node == node) return region;
  throw Error("no region of " + node);
}

TEST(Columns, SharedRegionSpansBothWidths) {
  ColumnPlan plan = buildColumns(twoFingers(120, 84), {"VGND", "Y", "A", "B"});
  EXPECT_EQ(regionOf(plan, "m").heightMin, 84);
  EXPECT_EQ(regionOf(plan, "m").heightMax, 120);
}

TEST(Columns, SharedRegionSpansBothWidthsInTheOtherOrder) {
  ColumnPlan plan = buildColumns(twoFingers(84, 120), {"VGND", "Y", "A", "B"});
  EXPECT_EQ(regionOf(plan, "m").heightMin, 84);
  EXPECT_EQ(regionOf(plan, "m").heightMax, 120);
}

// li bridges between neighbouring columns, li.1 at 34 steps

Coord bridgeHeight(const ColumnShape& bridge) { return bridge.y1 - bridge.y0; }

// Spans of 1.185 to 1.445 and 1.355 to 1.525 um overlap by 0.09 um.
TEST(NeighbourBridges, AShortOverlapGrowsToTheLiWidth) {
  auto bridges = neighbourBridges({{3, {{237, 289}}}, {4, {{271, 305}}}}, 34, "A");
  ASSERT_EQ(bridges.size(), 1u);
  EXPECT_EQ(bridges[0].colLeft, 3);
  EXPECT_EQ(bridges[0].colRight, 4);
  EXPECT_EQ(bridges[0].y0, 263);
  EXPECT_EQ(bridges[0].y1, 297);
}

TEST(NeighbourBridges, AShortOverlapGrowsWithTheLowerSpanOnTheRight) {
  auto bridges = neighbourBridges({{3, {{271, 305}}}, {4, {{237, 289}}}}, 34, "A");
  ASSERT_EQ(bridges.size(), 1u);
  EXPECT_EQ(bridges[0].y0, 263);
  EXPECT_EQ(bridges[0].y1, 297);
}

TEST(NeighbourBridges, AnOverlapOfTheWidthIsKeptAndOneStepLessGrows) {
  auto at = neighbourBridges({{0, {{0, 60}}}, {1, {{26, 100}}}}, 34, "A");
  ASSERT_EQ(at.size(), 1u);
  EXPECT_EQ(at[0].y0, 26);
  EXPECT_EQ(at[0].y1, 60);
  auto under = neighbourBridges({{0, {{0, 60}}}, {1, {{27, 100}}}}, 34, "A");
  ASSERT_EQ(under.size(), 1u);
  EXPECT_EQ(bridgeHeight(under[0]), 34);
  EXPECT_LE(under[0].y0, 27);
  EXPECT_GE(under[0].y1, 60);
}

TEST(NeighbourBridges, AGrownBridgeStaysInsideBothSpans) {
  auto bridges = neighbourBridges({{0, {{0, 34}}}, {1, {{10, 20}}}}, 34, "A");
  ASSERT_EQ(bridges.size(), 1u);
  EXPECT_EQ(bridges[0].y0, 0);
  EXPECT_EQ(bridges[0].y1, 34);
}

TEST(NeighbourBridges, SpansThatOnlyTouchOrSitApartGetNone) {
  EXPECT_TRUE(neighbourBridges({{0, {{0, 34}}}, {1, {{34, 68}}}}, 34, "A").empty());
  EXPECT_TRUE(neighbourBridges({{0, {{0, 34}}}, {2, {{0, 34}}}}, 34, "A").empty());
}

// Lines of one net on nearby levels

RoutingGrid levelsEvery(Coord pitch, int count) {
  RoutingGrid grid;
  for (int k = 0; k < count; ++k) grid.level.push_back(k * pitch);
  return grid;
}

TEST(NearbyLines, LinesSharingColumnsCloserThanTheSpacingAreFilled) {
  auto fills = nearbyLineFills({{0, {2, 3, 4}}, {2, {3, 4, 5}}}, levelsEvery(20, 4), Layer::Li, 19, 36, true, "A");
  ASSERT_EQ(fills.size(), 1u);
  EXPECT_EQ(fills[0].colLeft, 3);
  EXPECT_EQ(fills[0].colRight, 5);
  EXPECT_EQ(fills[0].y0, -19);
  EXPECT_EQ(fills[0].y1, 40 + 19);
}

TEST(NearbyLines, LinesAtTheSpacingStayApart) {
  // 2 x 19 + 36 = 74 between level centres leaves a gap of exactly the spacing
  EXPECT_TRUE(nearbyLineFills({{0, {2, 3}}, {1, {2, 3}}}, levelsEvery(74, 2), Layer::Li, 19, 36, true, "A").empty());
  EXPECT_EQ(nearbyLineFills({{0, {2, 3}}, {1, {2, 3}}}, levelsEvery(73, 2), Layer::Li, 19, 36, true, "A").size(), 1u);
}

TEST(NearbyLines, LinesMeetingAtOneColumnAreFilledAcrossIt) {
  auto fills = nearbyLineFills({{0, {1, 2}}, {1, {3, 4}}}, levelsEvery(20, 2), Layer::Li, 19, 36, true, "A");
  ASSERT_EQ(fills.size(), 1u);
  EXPECT_EQ(fills[0].colLeft, 3);
  EXPECT_EQ(fills[0].colRight, 3);
  EXPECT_EQ(fills[0].offLeft, -19);
  EXPECT_EQ(fills[0].offRight, 19);
}

TEST(NearbyLines, Met1MeetingAtOneColumnIsLeftAsItIs) {
  EXPECT_TRUE(nearbyLineFills({{0, {1, 2}}, {1, {3, 4}}}, levelsEvery(20, 2), Layer::Met1, 14, 30, false, "A").empty());
}

TEST(NearbyLines, LinesWithNoColumnInCommonStayApart) {
  EXPECT_TRUE(nearbyLineFills({{0, {1}}, {1, {4}}}, levelsEvery(20, 2), Layer::Li, 19, 36, true, "A").empty());
}

}  // namespace
}  // namespace sumplace

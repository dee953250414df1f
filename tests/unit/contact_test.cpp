#include <gtest/gtest.h>

#include "contact.h"
#include "rules.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

const Coord kPitch = toCoord(0.35);
auto alwaysClear = [](Coord, Coord, Coord, Coord) { return true; };

CutSpace space(Coord yRoom, Coord xRoom) {
  CutSpace s;
  s.x = 500;
  s.y = 200;
  s.yLow = s.y;
  s.yHigh = s.y + yRoom;
  s.xLow = s.x;
  s.xHigh = s.x + xRoom;
  s.pitch = kPitch;
  s.what = "diffusion";
  return s;
}

TEST(SecondCut, RoomForTwoStackedGetsTwo) {
  CutPlan plan = planSecondCut(space(kPitch, 0), alwaysClear);
  EXPECT_TRUE(plan.two);
  EXPECT_EQ(plan.x1, plan.x2);
  EXPECT_EQ(plan.y2 - plan.y1, kPitch);
}

TEST(SecondCut, OneStepShortStackedGetsOneWithAReason) {
  CutPlan plan = planSecondCut(space(kPitch - 1, 0), alwaysClear);
  EXPECT_FALSE(plan.two);
  EXPECT_NE(plan.reason.find("offers 0.345 um"), std::string::npos) << plan.reason;
  EXPECT_NE(plan.reason.find("needs 0.350"), std::string::npos) << plan.reason;
}

TEST(SecondCut, RoomForTwoSideBySideGetsTwo) {
  CutPlan plan = planSecondCut(space(0, kPitch), alwaysClear);
  EXPECT_TRUE(plan.two);
  EXPECT_EQ(plan.y1, plan.y2);
  EXPECT_EQ(plan.x2 - plan.x1, kPitch);
}

TEST(SecondCut, OneStepShortSideBySideGetsOneWithAReason) {
  CutPlan plan = planSecondCut(space(0, kPitch - 1), alwaysClear);
  EXPECT_FALSE(plan.two);
  EXPECT_NE(plan.reason.find("along it 0.345 um"), std::string::npos) << plan.reason;
}

TEST(SecondCut, ThePairKeepsTheRoutedCutCovered) {
  CutSpace s = space(3 * kPitch, 0);
  s.y = s.yLow + 2 * kPitch;
  CutPlan plan = planSecondCut(s, alwaysClear);
  ASSERT_TRUE(plan.two);
  EXPECT_LE(plan.y1, s.y);
  EXPECT_GE(plan.y2, s.y);
}

// The pair starts no lower than the room and no higher than the routed cut, at either end of the room.
TEST(SecondCut, ARoutedCutAtTheBottomKeepsThePairInside) {
  CutSpace s = space(3 * kPitch, 0);
  CutPlan plan = planSecondCut(s, alwaysClear);
  ASSERT_TRUE(plan.two);
  EXPECT_EQ(plan.y1, s.yLow);
  EXPECT_EQ(plan.y2, s.yLow + kPitch);
}

TEST(SecondCut, ARoutedCutAtTheTopKeepsThePairInside) {
  CutSpace s = space(3 * kPitch, 0);
  s.y = s.yHigh;
  CutPlan plan = planSecondCut(s, alwaysClear);
  ASSERT_TRUE(plan.two);
  EXPECT_EQ(plan.y1, s.yHigh - kPitch);
  EXPECT_EQ(plan.y2, s.yHigh);
}

TEST(SecondCut, ARoutedCutAtTheRightEndKeepsThePairInside) {
  CutSpace s = space(0, 3 * kPitch);
  s.x = s.xHigh;
  CutPlan plan = planSecondCut(s, alwaysClear);
  ASSERT_TRUE(plan.two);
  EXPECT_EQ(plan.x1, s.xHigh - kPitch);
  EXPECT_EQ(plan.x2, s.xHigh);
}

TEST(SecondCut, ARoomWithNoLengthReportsNone) {
  CutSpace s = space(0, 0);
  s.xHigh = s.xLow - 10;
  CutPlan plan = planSecondCut(s, alwaysClear);
  EXPECT_FALSE(plan.two);
  EXPECT_NE(plan.reason.find("along it 0.000 um"), std::string::npos) << plan.reason;
}

TEST(SecondCut, CrowdedNeighboursLeaveOne) {
  CutPlan plan = planSecondCut(space(kPitch, kPitch), [](Coord, Coord, Coord, Coord) { return false; });
  EXPECT_FALSE(plan.two);
  EXPECT_NE(plan.reason.find("too close"), std::string::npos) << plan.reason;
}

// Fingers at the table's values: the room a P finger's diffusion gives a pair
// of cuts stacked across it, on a node that is not the rail's.
CutPlan onPmosFinger(Coord width) {
  RuleTable rules = RuleTable::load(test::sourcePath("rules/sky130.toml"));
  Template t = Template::compute(rules);
  auto [low, high] = t.contactRange(1, width, false, rules, "finger", "contact");
  CutSpace s;
  s.x = 500;
  s.y = low;
  s.yLow = low;
  s.yHigh = high;
  s.xLow = s.xHigh = s.x;
  s.pitch = rules["licon_size"] + rules["licon_space"];
  s.what = "diffusion";
  return planSecondCut(s, alwaysClear);
}

// The least P finger whose contact range spans one cut pitch.
Coord leastPairFinger() {
  Coord width = toCoord(0.42);
  while (!onPmosFinger(width).two) ++width;
  return width;
}

TEST(SecondCut, AFingerOf090GetsAStackedPair) {
  CutPlan plan = onPmosFinger(toCoord(0.90));
  EXPECT_TRUE(plan.two);
  EXPECT_EQ(plan.x1, plan.x2);
}

TEST(SecondCut, AFingerAStepUnderAPairGetsOneAndSaysWhy) {
  Coord width = leastPairFinger();
  EXPECT_LE(width, toCoord(0.90));
  CutPlan plan = onPmosFinger(width - 1);
  EXPECT_FALSE(plan.two);
  EXPECT_NE(plan.reason.find("a stacked pair needs 0.350"), std::string::npos) << plan.reason;
}

// A grown piece against the shapes around it

const Rect kGrown{0, 0, 100, 40};
const Rect kOwn{40, -20, 60, 60};

std::vector<PaintRect> oneLi(const std::string& net, Rect rect) { return {PaintRect{Paint::Li, rect, net}}; }

bool clearOf(const std::vector<PaintRect>& paints, std::vector<Rect>* fills = nullptr) {
  return pieceClear(kGrown, kOwn, paints, Paint::Li, "A", 36, 34, fills);
}

TEST(PieceClear, AnotherNetAtTheSpacingIsClear) { EXPECT_TRUE(clearOf(oneLi("B", {0, 76, 100, 100}))); }

TEST(PieceClear, AnotherNetAStepCloserIsNot) { EXPECT_FALSE(clearOf(oneLi("B", {0, 75, 100, 100}))); }

TEST(PieceClear, TheOwnNetTouchingIsClear) { EXPECT_TRUE(clearOf(oneLi("A", {0, 40, 100, 100}))); }

TEST(PieceClear, TheOwnNetOverlappingIsClear) { EXPECT_TRUE(clearOf(oneLi("A", {90, 10, 200, 100}))); }

// The routed piece fills the gap over its own width only.
TEST(PieceClear, ANotchThatTheOwnPieceFillsNeedsNoFill) {
  std::vector<Rect> fills;
  EXPECT_TRUE(clearOf(oneLi("A", {45, 42, 55, 100}), &fills));
  EXPECT_TRUE(fills.empty());
}

TEST(PieceClear, ANotchOfTheOwnNetIsFilledAcross) {
  std::vector<Rect> fills;
  EXPECT_TRUE(clearOf(oneLi("A", {20, 42, 100, 100}), &fills));
  ASSERT_EQ(fills.size(), 1u);
  EXPECT_EQ(fills[0].x0, 20);
  EXPECT_EQ(fills[0].y0, 40);
  EXPECT_EQ(fills[0].x1, 100);
  EXPECT_EQ(fills[0].y1, 42);
}

TEST(PieceClear, ANotchAtAWiresWidthIsFilledAndAStepNarrowerIsNot) {
  EXPECT_TRUE(clearOf(oneLi("A", {66, 42, 200, 100})));
  EXPECT_FALSE(clearOf(oneLi("A", {67, 42, 200, 100})));
}

// The fill runs from y 40 to 42; a shape of another net 34 above it is too close
// to the fill while 36 above the grown piece.
TEST(PieceClear, AFillTooCloseToAnotherNetIsNot) {
  std::vector<PaintRect> paints = oneLi("A", {20, 42, 60, 100});
  paints.push_back(PaintRect{Paint::Li, {70, 76, 90, 90}, "B"});
  EXPECT_FALSE(clearOf(paints));
  paints.back().rect = {70, 78, 90, 90};
  EXPECT_TRUE(clearOf(paints));
}

TEST(PieceClear, AnOwnShapeCornerToCornerIsNot) { EXPECT_FALSE(clearOf(oneLi("A", {110, 50, 200, 100}))); }

TEST(PieceClear, OtherLayersAreLeftOut) { EXPECT_TRUE(clearOf({PaintRect{Paint::Met1, {0, 42, 100, 100}, "B"}})); }

}  // namespace
}  // namespace sumplace

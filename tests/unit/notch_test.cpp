#include <gtest/gtest.h>

#include "paint.h"
#include "rules.h"
#include "support.h"

namespace sumplace {
namespace {

using test::sourcePath;

struct Notches : ::testing::Test {
  RuleTable rules = RuleTable::load(sourcePath("rules/sky130.toml"));
  Coord space = rules["m1_space"], width = rules["m1_width"];

  // Two met1 lines of net a, one above the other with `gap` between, x from 0 to 1 um.
  std::vector<PaintRect> twoLines(Coord gap) const {
    return {{Paint::Met1, {0, 0, toCoord(1.0), width}, "a"}, {Paint::Met1, {0, width + gap, toCoord(1.0), 2 * width + gap}, "a"}};
  }
};

TEST_F(Notches, AGapUnderTheSpacingIsFilledAndOneAtItIsNot) {
  auto under = twoLines(space - 1);
  fillNotches(rules, &under);
  ASSERT_EQ(under.size(), 3u);
  EXPECT_EQ(under[2].rect.y0, width);
  EXPECT_EQ(under[2].rect.y1, width + space - 1);
  EXPECT_EQ(under[2].net, "a");
  auto at = twoLines(space);
  fillNotches(rules, &at);
  EXPECT_EQ(at.size(), 2u);
}

TEST_F(Notches, ANarrowFacingStretchGrowsToTheWidth) {
  std::vector<PaintRect> paints = {{Paint::Met1, {0, 0, toCoord(0.5), width}, "a"},
                                   {Paint::Met1, {toCoord(0.5) - 2, width + 2, toCoord(1.0), 2 * width + 2}, "a"}};
  fillNotches(rules, &paints);
  ASSERT_EQ(paints.size(), 3u);
  EXPECT_EQ(paints[2].rect.x1 - paints[2].rect.x0, width);
}

TEST_F(Notches, AFillTooNearAnotherNetIsLeftOut) {
  auto paints = twoLines(space - 1);
  paints.push_back({Paint::Met1, {toCoord(1.0) + space - 1, 0, toCoord(1.5), width}, "b"});
  fillNotches(rules, &paints);
  EXPECT_EQ(paints.size(), 3u);
}

TEST_F(Notches, AGapThatAThirdPieceCoversIsLeftAlone) {
  auto paints = twoLines(space - 1);
  paints.push_back({Paint::Met1, {0, toCoord(0.05), toCoord(1.0), 2 * width + space - 1}, "a"});
  fillNotches(rules, &paints);
  EXPECT_EQ(paints.size(), 3u);
}

TEST_F(Notches, OnlyOneNetsPiecesAreJoined) {
  auto paints = twoLines(space - 1);
  paints[1].net = "b";
  fillNotches(rules, &paints);
  EXPECT_EQ(paints.size(), 2u);
}

// A join thinner than the width grows to it, unless its net covers it or another net is too near.
TEST_F(Notches, ASliverGrowsToTheWidth) {
  std::vector<PaintRect> paints = {{Paint::Met1, {0, 0, toCoord(0.5), toCoord(0.05)}, "a"}};
  fillNotches(rules, &paints);
  EXPECT_EQ(paints[0].rect.y1 - paints[0].rect.y0, width);
}

TEST_F(Notches, ACoveredSliverStays) {
  std::vector<PaintRect> paints = {{Paint::Met1, {0, 0, toCoord(0.5), toCoord(0.05)}, "a"}, {Paint::Met1, {0, 0, toCoord(0.5), width}, "a"}};
  fillNotches(rules, &paints);
  EXPECT_EQ(paints[0].rect.y1, toCoord(0.05));
}

TEST_F(Notches, ASliverHemmedInByAnotherNetStays) {
  std::vector<PaintRect> paints = {{Paint::Met1, {0, 0, toCoord(0.5), toCoord(0.05)}, "a"},
                                   {Paint::Met1, {0, toCoord(0.05) + space, toCoord(0.5), toCoord(0.5)}, "b"},
                                   {Paint::Met1, {0, -space - width, toCoord(0.5), -space}, "c"}};
  fillNotches(rules, &paints);
  EXPECT_EQ(paints[0].rect.y1 - paints[0].rect.y0, toCoord(0.05));
}

}  // namespace
}  // namespace sumplace

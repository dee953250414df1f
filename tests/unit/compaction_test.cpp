#include <gtest/gtest.h>

#include <optional>

#include "compact.h"

namespace sumplace {
namespace {

Variables threeColumns() {
  Variables v;
  v.columns = 3;
  v.regions = 0;
  return v;
}

// Column 2 has two lower bounds; it takes the greater, whichever comes first.
TEST(LeastSolution, TakesTheGreaterBound) {
  Variables v = threeColumns();
  std::vector<Difference> c = {{v.zero(), 0, 10, "edge"}, {0, 1, 45, "licon.11"}, {0, 2, 60, "a"}, {1, 2, 74, "b"}};
  auto x = leastSolution(c, v);
  EXPECT_EQ(x[2], 10 + 45 + 74);
}

TEST(LeastSolution, TakesTheGreaterBoundInTheOtherOrder) {
  Variables v = threeColumns();
  std::vector<Difference> c = {{v.zero(), 0, 10, "edge"}, {0, 1, 45, "licon.11"}, {0, 2, 200, "a"}, {1, 2, 74, "b"}};
  auto x = leastSolution(c, v);
  EXPECT_EQ(x[2], 210);
}

TEST(LeastSolution, AContradictionFails) {
  Variables v = threeColumns();
  std::vector<Difference> c = {{0, 1, 10, "a"}, {1, 0, 10, "b"}};
  EXPECT_THROW(leastSolution(c, v), Error);
}

// Rounds of route and compaction: widths[k] is round k's width, or nullopt
// for a round without a legal route.
RoundsOutcome rounds(int count, const std::vector<std::optional<Coord>>& widths, int* asked = nullptr) {
  return runRounds(count, [&](int index) {
    if (asked) *asked = index + 1;
    return widths.at(index);
  });
}

TEST(Rounds, StopWhenTheWidthStopsFalling) {
  int asked = 0;
  RoundsOutcome outcome = rounds(6, {500, 480, 480, 400, 300, 200}, &asked);
  EXPECT_EQ(outcome.kept, 1);
  EXPECT_EQ(outcome.run, 3);
  EXPECT_EQ(asked, 3);
  EXPECT_FALSE(outcome.countReached);
}

TEST(Rounds, AWiderRoundAlsoStops) {
  RoundsOutcome outcome = rounds(6, {480, 500, 300});
  EXPECT_EQ(outcome.kept, 0);
  EXPECT_EQ(outcome.run, 2);
  EXPECT_FALSE(outcome.countReached);
}

TEST(Rounds, TheCountIsReachedWhileTheWidthStillFalls) {
  int asked = 0;
  RoundsOutcome outcome = rounds(3, {500, 480, 460, 440}, &asked);
  EXPECT_EQ(outcome.kept, 2);
  EXPECT_EQ(outcome.run, 3);
  EXPECT_EQ(asked, 3);
  EXPECT_TRUE(outcome.countReached);
}

TEST(Rounds, ARoundWithoutALegalRouteKeepsTheNarrowestBefore) {
  RoundsOutcome outcome = rounds(6, {500, 480, std::nullopt, 100});
  EXPECT_EQ(outcome.kept, 1);
  EXPECT_EQ(outcome.run, 2);
  EXPECT_FALSE(outcome.countReached);
}

TEST(Rounds, NoLegalRoundFails) { EXPECT_THROW(rounds(6, {std::nullopt}), Error); }

TEST(Rounds, NoRoundAtAllFails) { EXPECT_THROW(rounds(0, {500}), Error); }

}  // namespace
}  // namespace sumplace

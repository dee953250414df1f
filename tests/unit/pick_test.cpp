#include <gtest/gtest.h>

#include "place.h"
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

TEST(BestOrder, VisitsEveryStageOnce) {
  auto order = bestOrder(5, [](int l, bool, int r, bool) { return (l * 7 + r * 3) % 5; });
  std::set<int> seen;
  for (const auto& [stage, flip] : order) seen.insert(stage);
  EXPECT_EQ(seen.size(), 5u);
}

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

}  // namespace
}  // namespace sumplace

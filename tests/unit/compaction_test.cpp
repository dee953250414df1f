#include <gtest/gtest.h>

#include "draw.h"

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

}  // namespace
}  // namespace sumplace

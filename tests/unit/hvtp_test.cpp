#include <gtest/gtest.h>

#include "compact.h"
#include "layout.h"
#include "paint.h"
#include "rules.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

using test::sourcePath;

struct Hvtp : ::testing::Test {
  RuleTable rules = RuleTable::load(sourcePath("rules/sky130.toml"));
  Template tmpl = Template::withStandardVt(rules);
  Coord width = 10 * tmpl.site;

  // A pfet_01v8 gate 0.15 um wide with its left edge at x.
  PaintRect gate(Coord x) const { return {Paint::PMos, {x, tmpl.pDiffTop - toCoord(0.6), x + toCoord(0.15), tmpl.pDiffTop}, "h"}; }
};

// The strip of hvtp.1 and hvtp.4's space come off the top of the PMOS row.
TEST_F(Hvtp, AStandardVtCellLowersThePmosRow) {
  EXPECT_EQ(tmpl.pDiffTop, toCoord(2.72 - 0.38 - 0.19));
  EXPECT_EQ(tmpl.pFingerMax, toCoord(0.655));
  EXPECT_EQ(Template::compute(rules).pFingerMax, toCoord(0.975));
}

TEST_F(Hvtp, ACellWithoutStandardVtKeepsTheWholeBand) {
  auto pieces = hvtpPieces(tmpl, rules, {}, width);
  ASSERT_EQ(pieces.size(), 1u);
  EXPECT_EQ(pieces[0].x0, 0);
  EXPECT_EQ(pieces[0].x1, width);
  EXPECT_EQ(pieces[0].y0, tmpl.hvtpBottom);
  EXPECT_EQ(pieces[0].y1, tmpl.hvtpTop);
}

// One gate: the band either side, and above the hole the strip of hvtp.1 along the top edge.
TEST_F(Hvtp, AGateLeavesAHoleUnderTheTopStrip) {
  auto pieces = hvtpPieces(tmpl, rules, {gate(toCoord(2.0))}, width);
  ASSERT_EQ(pieces.size(), 3u);
  EXPECT_EQ(pieces[0].x0, 0);
  EXPECT_EQ(pieces[0].x1, toCoord(2.0 - 0.19));
  EXPECT_EQ(pieces[0].y0, tmpl.hvtpBottom);
  EXPECT_EQ(pieces[1].y0, tmpl.pDiffTop + toCoord(0.19));
  EXPECT_EQ(pieces[1].y1 - pieces[1].y0, toCoord(0.38));
  EXPECT_EQ(pieces[2].x0, toCoord(2.15 + 0.19));
  EXPECT_EQ(pieces[2].x1, width);
  for (const auto& piece : pieces) EXPECT_EQ(piece.y1, tmpl.hvtpTop);
}

// Band between two holes: kept at hvtp.1, merged into one hole a step under it, in either order.
TEST_F(Hvtp, HolesCloserThanTheLeastWidthMerge) {
  const Coord gap = toCoord(0.38) + 2 * toCoord(0.19) + toCoord(0.15);
  auto kept = hvtpPieces(tmpl, rules, {gate(toCoord(1.0)), gate(toCoord(1.0) + gap)}, width);
  EXPECT_EQ(kept.size(), 5u);
  auto merged = hvtpPieces(tmpl, rules, {gate(toCoord(1.0) + gap - 1), gate(toCoord(1.0))}, width);
  EXPECT_EQ(merged.size(), 3u);
}

// Two PMOS gates side by side, the pfet_01v8 one first or second.
ColumnPlan twoGates(bool firstStandard) {
  ColumnPlan plan;
  for (int c = 0; c < 2; ++c) {
    Column column;
    column.kind = ColumnKind::Gate;
    column.slot = c;
    column.gate = c ? "b" : "a";
    column.pmos = true;
    column.standardVt = (c == 0) == firstStandard;
    plan.columns.push_back(column);
  }
  return plan;
}

// The draw stage keeps an hvt gate hvtp.3 and hvtp.4 from a pfet_01v8 gate, and
// a pfet_01v8 gate hvtp.4 from the side of the cell, where a neighbour's band may end.
TEST_F(Hvtp, DeviceRulesSpaceTheTwoKindsOfGateInEitherOrder) {
  const Coord halfGate = rules["poly_width"] / 2;
  const Coord fromSide = toCoord(0.19) + halfGate;
  for (bool first : {true, false}) {
    DeviceModel model = deviceConstraints(twoGates(first), tmpl, rules, {}, nullptr);
    auto x = leastSolution(model.constraints, model.vars);
    EXPECT_EQ(x[1] - x[0], 2 * halfGate + toCoord(0.19) + toCoord(0.19)) << first;
    if (first) EXPECT_EQ(x[0], fromSide);
    else EXPECT_EQ(x[model.vars.width()] - x[1], fromSide);
  }
}

}  // namespace
}  // namespace sumplace

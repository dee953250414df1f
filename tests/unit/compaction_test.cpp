#include <gtest/gtest.h>

#include <optional>

#include "compact.h"
#include "layout.h"
#include "rules.h"
#include "support.h"
#include "template.h"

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

// One NMOS finger of 0.60 um with a contact on its right diffusion end.
struct EndContact {
  RuleTable rules = RuleTable::load(test::sourcePath("rules/sky130.toml"));
  Template tmpl = Template::compute(rules);
  ColumnPlan plan;
  int region = -1;
  int column = -1;

  EndContact() {
    Placement placement;
    Finger finger;
    finger.gate = "A";
    finger.a = "VGND";
    finger.b = "Y";
    finger.width = toCoord(0.60);
    placement.fingers.push_back(finger);
    Slot slot;
    slot.finger[0] = 0;
    placement.slots.push_back(slot);
    plan = buildColumns(placement, {"A", "VGND", "Y"});
    for (size_t r = 0; r < plan.regions.size(); ++r)
      if (plan.regions[r].node == "Y") region = static_cast<int>(r);
    column = plan.regions[region].contactColumns.front();
  }

  // The least distance that the rules ask from the contact to the diffusion's end.
  Coord toEnd(const std::map<int, std::vector<Coord>>* heights) const {
    DeviceModel model = deviceConstraints(plan, tmpl, rules, {{region, {column}}}, heights);
    for (const auto& c : model.constraints)
      if (c.rule == "licon.5c" && c.i == column && c.j == model.vars.edge(region)) return c.d;
    return -1;
  }

  Coord bottom() const { return tmpl.nDiffBottom; }
  Coord top() const { return tmpl.nDiffBottom + toCoord(0.60); }
};

TEST(DiffusionEnd, AContactWithLicon5cAcrossTakesLicon5aAlong) {
  EndContact end;
  std::map<int, std::vector<Coord>> centred{{end.region, {(end.bottom() + end.top()) / 2}}};
  EXPECT_EQ(end.toEnd(&centred), end.rules["licon_size"] / 2 + end.rules["diff_enclose_licon"]);
}

TEST(DiffusionEnd, AContactLowInTheFingerKeepsLicon5cAlong) {
  EndContact end;
  Coord half = end.rules["licon_size"] / 2;
  std::map<int, std::vector<Coord>> low{{end.region, {end.bottom() + half + end.rules["diff_enclose_licon_one"] - 1}}};
  std::map<int, std::vector<Coord>> lowest{{end.region, {end.bottom() + half + end.rules["diff_enclose_licon_one"]}}};
  EXPECT_EQ(end.toEnd(&low), half + end.rules["diff_enclose_licon_one"]);
  EXPECT_EQ(end.toEnd(&lowest), half + end.rules["diff_enclose_licon"]);
}

TEST(DiffusionEnd, AContactHighInTheFingerKeepsLicon5cAlong) {
  EndContact end;
  Coord half = end.rules["licon_size"] / 2;
  std::map<int, std::vector<Coord>> high{{end.region, {end.top() - half - end.rules["diff_enclose_licon_one"] + 1}}};
  std::map<int, std::vector<Coord>> highest{{end.region, {end.top() - half - end.rules["diff_enclose_licon_one"]}}};
  EXPECT_EQ(end.toEnd(&high), half + end.rules["diff_enclose_licon_one"]);
  EXPECT_EQ(end.toEnd(&highest), half + end.rules["diff_enclose_licon"]);
}

TEST(DiffusionEnd, WithoutHeightsEveryContactKeepsLicon5cAlong) {
  EndContact end;
  EXPECT_EQ(end.toEnd(nullptr), end.rules["licon_size"] / 2 + end.rules["diff_enclose_licon_one"]);
}


// Two NMOS fingers of 0.42 and 0.60 um share diffusion m with no contact. The
// wide finger's diffusion steps down poly.4 short of the narrow gate, and the
// step stays poly.7 from the wide gate.
Coord gatesApart(Coord leftWidth, Coord rightWidth) {
  RuleTable rules = RuleTable::load(test::sourcePath("rules/sky130.toml"));
  Template tmpl = Template::compute(rules);
  Placement placement;
  for (const auto& [gate, a, b, width] : {std::make_tuple("A", "VGND", "m", leftWidth), std::make_tuple("B", "m", "Y", rightWidth)}) {
    Finger finger;
    finger.gate = gate;
    finger.a = a;
    finger.b = b;
    finger.width = width;
    placement.fingers.push_back(finger);
    Slot slot;
    slot.finger[0] = static_cast<int>(placement.fingers.size()) - 1;
    placement.slots.push_back(slot);
  }
  ColumnPlan plan = buildColumns(placement, {"A", "B", "VGND", "Y"});
  DeviceModel model = deviceConstraints(plan, tmpl, rules, {}, nullptr);
  std::vector<Coord> least = leastSolution(model.constraints, model.vars);
  std::vector<Coord> gates;
  for (size_t c = 0; c < plan.columns.size(); ++c)
    if (plan.columns[c].kind == ColumnKind::Gate) gates.push_back(least[c]);
  EXPECT_EQ(gates.size(), 2u);
  return gates.size() == 2 ? gates[1] - gates[0] : -1;
}

TEST(UnequalFingers, TheWideDiffusionKeepsPoly7BeforeItsStep) {
  RuleTable rules = RuleTable::load(test::sourcePath("rules/sky130.toml"));
  const Coord least = rules["poly_width"] + rules["diff_extend_gate"] + rules["poly_space_diff"];
  EXPECT_EQ(gatesApart(toCoord(0.42), toCoord(0.60)), least);
  EXPECT_EQ(gatesApart(toCoord(0.60), toCoord(0.42)), least);
}

}  // namespace
}  // namespace sumplace

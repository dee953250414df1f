#include <gtest/gtest.h>

#include <cmath>

#include "compact.h"
#include "draw.h"
#include "layout.h"
#include "netlist.h"
#include "paint.h"
#include "place.h"
#include "rules.h"
#include "smt.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

using test::sourcePath;

const std::string kTestCell = "tests/cases/sumplace__testflavours_1";

RuleTable table() { return RuleTable::load(sourcePath("rules/sky130.toml")); }

Schematic oneDevice(const std::string& model, Coord width) {
  std::string text = ".subckt one A Y VGND VNB VPB VPWR\nXM Y A VGND VNB " + model + " w=" + formatUm(width) + " l=0.15\n.ends\n";
  return parseSchematic(text, "one.spice");
}

// limits

TEST(FlavourLimits, LvtFingerFromTheTable) {
  RuleTable rules = table();
  Template t = Template::compute(rules);
  // island half of lvtn.2 above the edge, then lvtn.4b
  EXPECT_EQ(t.lvtGateBottom, toCoord(0.195 + 0.19));
  EXPECT_EQ(t.lvtFingerMax, toCoord(0.855 - 0.385));
  // under the full band: lvtn.9 and lvtn.4b below 1.25 um
  EXPECT_EQ(t.lvtFingerMaxUnderBand, toCoord(1.25 - 0.39 - 0.19 - 0.385));
  EXPECT_LT(t.lvtFingerMaxUnderBand, t.fingerMin);
  EXPECT_EQ(t.lvtCutTop(t.lvtGateBottom + t.lvtFingerMax, rules), toCoord(0.855 + 0.19 + 0.39));
  EXPECT_EQ(t.pfetEdge, toCoord(0.19 + 0.075));
  EXPECT_EQ(t.pfetFingerMax, toCoord(0.655));
  Template kit = Template::compute(rules.atKitMinimum());
  EXPECT_EQ(kit.lvtGateBottom, toCoord(0.19 + 0.18));
  EXPECT_EQ(kit.lvtFingerMax, toCoord(0.885 - 0.37));
}

TEST(FlavourLimits, TheWidestLvtFingerFoldsIntoOneAndAStepMoreFails) {
  Template t = Template::compute(table());
  EXPECT_EQ(foldDevices(oneDevice(kLowVtModel, t.lvtFingerMax), t).size(), 1u);
  EXPECT_NE(test::errorOf([&] { foldDevices(oneDevice(kLowVtModel, t.lvtFingerMax + 1), t); }), "");
}

TEST(FlavourLimits, LvtIsAllowedOnlyWhereItCanBeDrawn) {
  Template t = Template::compute(table());
  auto allowed = [&](Coord width) { return allowedModels(oneDevice(kLowVtModel, width).devices[0], DeviceRole::Pass, t); };
  EXPECT_EQ(allowed(t.lvtFingerMax).size(), 2u);
  EXPECT_EQ(allowed(t.lvtFingerMax + 1).size(), 1u);
  EXPECT_EQ(allowed(toCoord(0.60)).size(), 1u);
  // two fingers of 0.45 um
  EXPECT_EQ(allowed(toCoord(0.90)).size(), 2u);
  EXPECT_EQ(allowedModels(oneDevice(kLowVtModel, toCoord(0.42)).devices[0], DeviceRole::Static, t).size(), 1u);
}

// roles

std::map<std::string, DeviceRole> rolesOf(const std::string& folder, const std::string& schematic = "") {
  std::string cell = folder.substr(folder.rfind('/') + 1);
  return deviceRoles(readSchematic(sourcePath(schematic.empty() ? folder + "/" + cell + ".spice" : schematic)), readCellSpec(sourcePath(folder + "/cell.toml")));
}

TEST(Roles, TheHybridsXorXnorModuleAndSumStage) {
  auto roles = rolesOf("cells/sumplace__fa_hybrid26t_1");
  for (const char* device : {"XMP1", "XMP2", "XMN1", "XMN2", "XMN5", "XMP5", "XMN6", "XMP6"}) EXPECT_EQ(roles.at(device), DeviceRole::Pass) << device;
  EXPECT_EQ(roles.at("XMN3"), DeviceRole::Keeper);
  EXPECT_EQ(roles.at("XMP3"), DeviceRole::Keeper);
  EXPECT_EQ(roles.at("XMN13"), DeviceRole::Inverter);
  EXPECT_EQ(roles.at("XMP13"), DeviceRole::Inverter);
  // the carry stage, its inverter and the CIN inverter are static gates
  for (const char* device : {"XMN4", "XMP4", "XMN7", "XMP11", "XMN12", "XMP12"}) EXPECT_EQ(roles.at(device), DeviceRole::Static) << device;
}

TEST(Roles, SS16TMultiplexersAndTheirInverters) {
  auto roles = rolesOf("cells/sumplace__fa_ss16t_1");
  for (const char* device : {"XMN_XOR_PASS", "XMP_XOR_INV", "XMN_COUT_MUX", "XMP_SUM_MUX"}) EXPECT_EQ(roles.at(device), DeviceRole::Pass) << device;
  for (const char* device : {"XMN_COUT_INV", "XMP_SUM_INV"}) EXPECT_EQ(roles.at(device), DeviceRole::Inverter) << device;
  for (const char* device : {"XMN_CIN_INV", "XMP_A_INV"}) EXPECT_EQ(roles.at(device), DeviceRole::Static) << device;
}

TEST(Roles, TheMirrorAdderIsStaticThroughout) {
  for (const auto& [device, role] : rolesOf("cells/sumplace__fa_ccmos28t_1")) EXPECT_EQ(role, DeviceRole::Static) << device;
}

// check-sizing

std::vector<SizingFinding> sizing(const std::string& folder, const std::string& schematic) {
  RuleTable rules = table();
  return checkSizing(readSchematic(sourcePath(schematic)), readCellSpec(sourcePath(folder + "/cell.toml")), rules.sizing(), Template::compute(rules));
}

const SizingFinding& finding(const std::vector<SizingFinding>& findings, const std::string& device) {
  for (const auto& f : findings)
    if (f.device == device) return f;
  throw Error("no finding for " + device);
}

TEST(CheckSizing, BothFlavoursOnDevicesThatMayTakeThem) {
  for (const auto& f : sizing(kTestCell, kTestCell + "/sumplace__testflavours_1.spice")) EXPECT_TRUE(f.ok) << f.device;
}

TEST(CheckSizing, AStaticDeviceKeepsItsDefault) {
  for (const char* schematic : {"tests/cases/schematics/static_lvt.spice", "tests/cases/schematics/static_pfet.spice"}) {
    auto findings = sizing("tests/cases/sumplace__testinv_1", schematic);
    ASSERT_EQ(findings.size(), 2u);
    EXPECT_FALSE(findings[0].ok && findings[1].ok) << schematic;
    for (const auto& f : findings) EXPECT_TRUE(f.widthOk) << schematic;
  }
}

TEST(CheckSizing, APassDeviceWiderThanAnyLvtFingerFails) {
  auto findings = sizing("cells/sumplace__fa_ss16t_1", "tests/cases/schematics/ss16t_lvt_wide.spice");
  const SizingFinding& f = finding(findings, "XMN_COUT_MUX");
  EXPECT_EQ(f.role, DeviceRole::Pass);
  EXPECT_TRUE(f.widthOk);
  EXPECT_FALSE(f.modelOk);
}

// placement

Finger fingerOf(Row row, const std::string& gate, Coord width, bool lowVt = false, bool standardVt = false) {
  Finger f;
  f.row = row;
  f.gate = gate;
  f.width = width;
  f.lowVt = lowVt;
  f.standardVt = standardVt;
  return f;
}

TEST(Placement, AnHvtGateWideEnoughToMeetTheCutTakesAColumnOfItsOwn) {
  Template t = Template::compute(table());
  Finger lvt = fingerOf(Row::N, "h", toCoord(0.42), true);
  // the widest hvt finger whose gate stays hvtp.3 above the cut, and one a step wider
  Coord fits = t.pDiffTop - (t.lvtGateBottom + toCoord(0.42) + t.lvtHvtClear);
  EXPECT_TRUE(columnAllows(lvt, fingerOf(Row::P, "h", fits), t));
  EXPECT_FALSE(columnAllows(lvt, fingerOf(Row::P, "h", fits + 1), t));
  EXPECT_TRUE(columnAllows(lvt, fingerOf(Row::P, "h", fits + 1, false, true), t));
  EXPECT_TRUE(columnAllows(fingerOf(Row::N, "h", toCoord(0.42)), fingerOf(Row::P, "h", fits + 1), t));
  EXPECT_FALSE(columnAllows(lvt, fingerOf(Row::P, "g", fits), t));
}

// draw stage

// An N gate column a, and column b with an N gate of the other flavour, or with a PMOS finger `pWidth` wide.
ColumnPlan twoColumns(bool firstLow, bool secondNmos, Coord pWidth) {
  ColumnPlan plan;
  for (int c = 0; c < 2; ++c) {
    Column column;
    column.kind = ColumnKind::Gate;
    column.slot = c;
    column.gate = c ? "b" : "a";
    bool first = c == 0;
    if (first || secondNmos) {
      column.nmos = true;
      column.nWidth = toCoord(0.42);
      column.lowVt = first == firstLow;
    } else {
      column.pmos = true;
      column.pWidth = pWidth;
    }
    plan.columns.push_back(column);
  }
  return plan;
}

TEST(DrawRules, AnLvtGateKeepsLvtn3aFromTheOtherFlavourInEitherOrder) {
  RuleTable rules = table();
  Template t = Template::compute(rules);
  for (bool firstLow : {true, false}) {
    DeviceModel model = deviceConstraints(twoColumns(firstLow, true, 0), t, rules, {}, nullptr);
    auto x = leastSolution(model.constraints, model.vars);
    EXPECT_EQ(x[1] - x[0], toCoord(0.15 + 0.19 + 0.19)) << firstLow;
    if (firstLow) EXPECT_EQ(x[0], t.lvtEdge);
    else EXPECT_EQ(x[model.vars.width()] - x[1], t.lvtEdge);
  }
}

TEST(DrawRules, AnHvtGateClearsTheCutOnlyWhereItReachesIt) {
  RuleTable rules = table();
  Template t = Template::compute(rules);
  Coord fits = t.pDiffTop - (t.lvtGateBottom + toCoord(0.42) + t.lvtHvtClear);
  auto gap = [&](Coord pWidth) {
    DeviceModel model = deviceConstraints(twoColumns(true, false, pWidth), t, rules, {}, nullptr);
    auto x = leastSolution(model.constraints, model.vars);
    return x[1] - x[0];
  };
  EXPECT_EQ(gap(fits + 1), toCoord(0.15 + 0.19 + 0.39 + 0.19));
  EXPECT_EQ(gap(fits), t.gatePitch);
}

// paint stage

PaintRect lvtGate(Coord x, Coord top) { return {Paint::NMosLvt, {x, toCoord(0.385), x + toCoord(0.15), top}, "h"}; }

double distance(const Rect& a, const Rect& b) {
  double dx = static_cast<double>(std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1}));
  double dy = static_cast<double>(std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1}));
  return std::hypot(dx, dy);
}

TEST(Islands, NeighboursCloserThanLvtn2JoinInEitherOrder) {
  RuleTable rules = table();
  const Coord top = toCoord(0.805);
  // island edges lvtn.2 apart, then a grid step closer
  const Coord apart = toCoord(0.15 + 2 * 0.19) + rules["lvtn_space"];
  EXPECT_EQ(lvtnIslands(rules, {lvtGate(toCoord(1.0), top), lvtGate(toCoord(1.0) + apart, top)}).size(), 2u);
  EXPECT_EQ(lvtnIslands(rules, {lvtGate(toCoord(1.0) + apart - 1, top), lvtGate(toCoord(1.0), top)}).size(), 3u);
  auto one = lvtnIslands(rules, {lvtGate(toCoord(1.0), top)});
  ASSERT_EQ(one.size(), 1u);
  EXPECT_EQ(one[0].y0, toCoord(0.195));
  EXPECT_EQ(one[0].x1 - one[0].x0, toCoord(0.15 + 2 * 0.19));
}

TEST(Islands, TheBandIsCutBackLvtn9AroundAnIsland) {
  RuleTable rules = table();
  Template t = Template::compute(rules);
  const Coord width = 10 * t.site;
  PaintRect gate = lvtGate(toCoord(2.0), toCoord(0.855));
  auto pieces = hvtpPieces(t, rules, {gate}, width);
  auto islands = lvtnIslands(rules, {gate});
  ASSERT_EQ(pieces.size(), 3u);
  EXPECT_EQ(pieces[1].y0, toCoord(0.855 + 0.19 + 0.39));
  for (const auto& piece : pieces) EXPECT_GE(distance(piece, islands[0]), static_cast<double>(rules["lvtn_space_hvtp"]));
  EXPECT_EQ(pieces[0].x1 + rules["lvtn_space_hvtp"], islands[0].x0);
}

TEST(Islands, APfetHoleNearTheSideReachesTheEdge) {
  RuleTable rules = table();
  Template t = Template::withStandardVt(rules);
  const Coord width = 10 * t.site;
  PaintRect gate{Paint::PMos, {t.pfetEdge - rules["poly_width"] / 2, t.pDiffTop - toCoord(0.6), t.pfetEdge + rules["poly_width"] / 2, t.pDiffTop}, "h"};
  auto pieces = hvtpPieces(t, rules, {gate}, width);
  ASSERT_EQ(pieces.size(), 2u);
  EXPECT_EQ(pieces[0].x0, 0);
  EXPECT_EQ(pieces[0].y0, t.pDiffTop + rules["hvtp_space_gate"]);
  EXPECT_EQ(pieces[1].y0, t.hvtpBottom);
}

// The drawn test cell: the island keeps its edge distances and the band lvtn.9 from it.
TEST(Islands, TheTestCellDrawsItsIslandClear) {
  RuleTable rules = table();
  Schematic schematic = readSchematic(sourcePath(kTestCell + "/sumplace__testflavours_1.spice"));
  CellSpec spec = readCellSpec(sourcePath(kTestCell + "/cell.toml"));
  CellLayout layout = generateCell(schematic, spec, rules, loadSolverSettings(sourcePath("generator/solver.toml")), DrawOptions{});
  ASSERT_EQ(layout.lvtnIslands.size(), 1u);
  const Rect& island = layout.lvtnIslands[0];
  EXPECT_GE(island.y0, toCoord(0.195));
  EXPECT_GE(island.x0, rules["lvtn_space_hvtp"]);
  EXPECT_GE(layout.width - island.x1, rules["lvtn_space_hvtp"]);
  for (const auto& piece : layout.hvtpPieces) EXPECT_GE(distance(piece, island), static_cast<double>(rules["lvtn_space_hvtp"]));
  int lvtGates = 0;
  for (const auto& p : layout.paints) lvtGates += p.paint == Paint::NMosLvt;
  EXPECT_EQ(lvtGates, 1);
}

}  // namespace
}  // namespace sumplace

#include <gtest/gtest.h>

#include "place.h"
#include "rules.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

using test::replaced;
using test::sourcePath;

RuleTable table() { return RuleTable::load(sourcePath("rules/sky130.toml")); }

Schematic oneDevice(const std::string& model, double width) {
  std::string text = ".subckt one A Y VGND VNB VPB VPWR\nXM Y A VGND VNB " + model + " w=" + std::to_string(width) + " l=0.15\n.ends\n";
  return parseSchematic(text, "one.spice");
}

TEST(Template, FoldLimitsComeFromTheTable) {
  RuleTable rules = table();
  Template t = Template::compute(rules);
  // NMOS: the NPC band, 0.10 um above the gates (npc.4), binds before the poly contacts' licon.14
  EXPECT_EQ(t.nFingerMax, toCoord(0.605));
  // PMOS: the nwell enclosure above 1.305 um binds
  EXPECT_EQ(t.pFingerMax, toCoord(0.975));
  EXPECT_EQ(t.nDiffBottom, toCoord(0.25));
  EXPECT_EQ(t.pDiffTop, toCoord(2.47));
  EXPECT_EQ(t.contactedPitch, toCoord(0.45));
  Template kit = Template::compute(rules.atKitMinimum());
  EXPECT_EQ(kit.nFingerMax, toCoord(0.65));
  EXPECT_EQ(kit.pFingerMax, toCoord(1.00));
}

// The least of the three limits on the NMOS finger wins whichever of them is smaller.
TEST(Template, NmosLimitTakesTheLeastInEitherOrder) {
  std::string text = readFile(sourcePath("rules/sky130.toml"));
  std::string nsdm = replaced(text, "minimum = 0.125\nvalue = 0.135", "minimum = 0.125\nvalue = 0.160");
  Template byNsdm = Template::compute(RuleTable::parse(nsdm, "nsdm.toml"));
  EXPECT_EQ(byNsdm.nDiffTopMax, toCoord(1.015 - 0.160));
  std::string licon = replaced(text, "minimum = 0.190\nvalue = 0.200", "minimum = 0.190\nvalue = 0.230");
  Template byLicon = Template::compute(RuleTable::parse(licon, "licon.toml"));
  EXPECT_EQ(byLicon.nDiffTopMax, toCoord(1.065 - 0.230));
}

// The table with one rule's minimum and value replaced.
RuleTable withRule(const std::string& key, const std::string& minimum, const std::string& value) {
  std::string text = readFile(sourcePath("rules/sky130.toml"));
  size_t at = text.find("[rule." + key + "]\n");
  EXPECT_NE(at, std::string::npos) << key;
  size_t from = text.find("minimum = ", at);
  size_t to = text.find('\n', text.find("value = ", at));
  text = text.substr(0, from) + "minimum = " + minimum + "\nvalue = " + value + text.substr(to);
  return RuleTable::parse(text, key + ".toml");
}

TEST(Template, NmosLimitTakesTheNwellWhenItIsLeast) {
  Template t = Template::compute(withRule("nwell_space_ndiff", "0.340", "0.500"));
  EXPECT_EQ(t.nDiffTopMax, toCoord(1.305 - 0.500));
}

// The P diffusion starts at the greatest of its three bounds, whichever that is.
TEST(Template, PmosLimitTakesTheGreatestInEitherOrder) {
  EXPECT_EQ(Template::compute(table()).pDiffBottomMin, toCoord(1.305 + 0.190));
  EXPECT_EQ(Template::compute(withRule("psdm_enclose_diff", "0.125", "0.160")).pDiffBottomMin, toCoord(1.355 + 0.160));
  EXPECT_EQ(Template::compute(withRule("poly_licon_space_diff", "0.190", "0.300")).pDiffBottomMin, toCoord(1.235 + 0.300));
}

// The NPC band covers the kit's band and the poly contacts' enclosure, whichever reaches further.
TEST(Template, NpcBandTakesTheWiderInEitherOrder) {
  Template computed = Template::compute(withRule("npc_enclose_poly_licon", "0.100", "0.150"));
  EXPECT_EQ(computed.npcBottom, toCoord(1.065 - 0.150));
  EXPECT_EQ(computed.npcTop, toCoord(1.235 + 0.150));
  Template kit = Template::compute(withRule("npc_enclose_poly_licon", "0.050", "0.060"));
  EXPECT_EQ(kit.npcBottom, kit.kitNpcBottom);
  EXPECT_EQ(kit.npcTop, kit.kitNpcTop);
}

// An li wire is as wide as the li over a contact or the li width, whichever is greater.
TEST(Template, LiHalfTakesTheGreaterInEitherOrder) {
  EXPECT_EQ(Template::compute(table()).liHalf, toCoord(0.085 + 0.010));
  EXPECT_EQ(Template::compute(withRule("li_width", "0.200", "0.200")).liHalf, toCoord(0.100));
}

// Routing levels are spaced for li or for met1, whichever needs more.
TEST(Template, LevelPitchTakesTheGreaterInEitherOrder) {
  EXPECT_EQ(Template::compute(table()).levelPitch, toCoord(0.100));
  EXPECT_EQ(Template::compute(withRule("li_space", "0.170", "0.250")).levelPitch, toCoord(0.110));
}

// Each bound of the contact centre range wins in one case and loses in the other.
struct ContactRangePicks : ::testing::Test {
  RuleTable rules = table();
  RuleTable longEndcap = withRule("poly_extend_gate", "0.130", "0.250");
  std::pair<Coord, Coord> range(const RuleTable& r, int row, double heightUm, bool ownRail) const {
    return Template::compute(r).contactRange(row, toCoord(heightUm), ownRail, r, "testcell", "route");
  }
};

TEST_F(ContactRangePicks, NmosTopFollowsTheDiffusionOrTheNpcBand) {
  EXPECT_EQ(range(rules, 0, 0.42, true).second, toCoord(0.535));
  EXPECT_EQ(range(rules, 0, 1.00, true).second, toCoord(0.770));
}

TEST_F(ContactRangePicks, NmosBottomFollowsTheRailOrTheDiffusion) {
  EXPECT_EQ(range(rules, 0, 0.42, false).first, toCoord(0.440));
  EXPECT_EQ(range(longEndcap, 0, 0.42, false).first, toCoord(0.495));
}

TEST_F(ContactRangePicks, PmosBottomFollowsTheDiffusionOrTheNpcBand) {
  EXPECT_EQ(range(rules, 1, 0.42, true).first, toCoord(2.185));
  EXPECT_EQ(range(rules, 1, 1.10, true).first, toCoord(1.530));
}

TEST_F(ContactRangePicks, PmosTopFollowsTheRailOrTheDiffusion) {
  EXPECT_EQ(range(rules, 1, 0.42, true).second, toCoord(2.335));
  EXPECT_EQ(range(rules, 1, 0.42, false).second, toCoord(2.280));
  EXPECT_EQ(range(longEndcap, 1, 0.42, false).second, toCoord(2.225));
}

TEST(Fold, NmosAtTheLimitStaysOneFinger) {
  Template t = Template::compute(table());
  auto fingers = foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", toUm(t.nFingerMax)), t);
  ASSERT_EQ(fingers.size(), 1u);
  EXPECT_EQ(fingers[0].width, t.nFingerMax);
}

// Past 0.605 um an NMOS splits into fingers under difftap.2's 0.42 um until it
// reaches twice that.
TEST(Fold, NmosOneStepPastTheLimitIsRefused) {
  Template t = Template::compute(table());
  std::string why;
  try {
    foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", toUm(t.nFingerMax + 1)), t);
  } catch (const Error& e) {
    why = e.what();
  }
  EXPECT_NE(why.find("difftap.2"), std::string::npos) << why;
}

TEST(Fold, AnNmosOfTheKitsWidthIsRefusedByName) {
  Template t = Template::compute(table());
  std::string why;
  try {
    foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", 0.65), t);
  } catch (const Error& e) {
    why = e.what();
  }
  EXPECT_NE(why.find(": XM "), std::string::npos) << why;
  EXPECT_NE(why.find("0.325 um, under difftap.2's 0.420 um"), std::string::npos) << why;
}

TEST(Fold, AnNmosOfTwiceTheLeastFingerFoldsInTwo) {
  Template t = Template::compute(table());
  auto fingers = foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", toUm(2 * t.fingerMin)), t);
  ASSERT_EQ(fingers.size(), 2u);
  EXPECT_EQ(fingers[0].width, t.fingerMin);
}

TEST(Fold, ADeviceUnderTheLeastFingerIsRefused) {
  Template t = Template::compute(table());
  EXPECT_THROW(foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", toUm(t.fingerMin - 1)), t), Error);
  EXPECT_EQ(foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", toUm(t.fingerMin)), t).size(), 1u);
}

TEST(Fold, PmosAtTheLimitStaysOneFinger) {
  Template t = Template::compute(table());
  EXPECT_EQ(foldDevices(oneDevice("sky130_fd_pr__pfet_01v8_hvt", toUm(t.pFingerMax)), t).size(), 1u);
}

TEST(Fold, PmosOneStepPastTheLimitFoldsInTwo) {
  Template t = Template::compute(table());
  auto fingers = foldDevices(oneDevice("sky130_fd_pr__pfet_01v8_hvt", toUm(t.pFingerMax + 1)), t);
  ASSERT_EQ(fingers.size(), 2u);
  EXPECT_EQ(fingers[0].width, toCoord(0.49));
}

TEST(Fold, TheAdderFoldsAsPlanned) {
  Template t = Template::compute(table());
  auto fingers = foldDevices(readSchematic(sourcePath("cells/sumplace__fa_ccmos28t_1/sumplace__fa_ccmos28t_1.spice")), t);
  int n = 0, p = 0;
  for (const auto& f : fingers) (f.row == Row::N ? n : p)++;
  EXPECT_EQ(n, 17);
  EXPECT_EQ(p, 26);
}

}  // namespace
}  // namespace sumplace

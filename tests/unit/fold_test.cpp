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
  // NMOS: the poly contact row, 0.20 um above the diffusion (licon.14), binds before the nsdm band
  EXPECT_EQ(t.nFingerMax, toCoord(0.615));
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

TEST(Fold, NmosAtTheLimitStaysOneFinger) {
  Template t = Template::compute(table());
  auto fingers = foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", toUm(t.nFingerMax)), t);
  ASSERT_EQ(fingers.size(), 1u);
  EXPECT_EQ(fingers[0].width, t.nFingerMax);
}

TEST(Fold, NmosOneStepPastTheLimitFoldsInTwo) {
  Template t = Template::compute(table());
  auto fingers = foldDevices(oneDevice("sky130_fd_pr__nfet_01v8", toUm(t.nFingerMax + 1)), t);
  ASSERT_EQ(fingers.size(), 2u);
  EXPECT_EQ(fingers[0].width + fingers[1].width, t.nFingerMax + 1);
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

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "netlist.h"
#include "paint.h"
#include "place.h"
#include "rules.h"
#include "support.h"
#include "template.h"

namespace sumplace {
namespace {

using test::lineOf;
using test::replaced;
using test::sourcePath;

const std::string kHeader = "cells/sumplace__header_1";

struct SwitchSizing : ::testing::Test {
  RuleTable rules = RuleTable::load(sourcePath("rules/sky130.toml"));
  Template tmpl = Template::compute(rules);
  CellSpec header = readCellSpec(sourcePath(kHeader + "/cell.toml"));
  bool sized(const std::string& schematic) {
    bool ok = true;
    for (const auto& f : checkSizing(readSchematic(sourcePath(schematic)), header, rules.sizing(), tmpl)) ok = ok && f.ok;
    return ok;
  }
};

TEST_F(SwitchSizing, TheHeaderTakesElevenFingersAtTheLoadCurrent) {
  EXPECT_EQ(header.switchRail, "VVPWR");
  EXPECT_DOUBLE_EQ(header.switchLoadUa, 100);
  // 6000 ohm um at 100 uA and 56 mV for the device is 10.714 um, in eleven fingers of 0.975 um
  EXPECT_EQ(switchWidth(rules.sizing(), 100, tmpl.pFingerMax), toCoord(10.725));
  auto fingers = foldDevices(readSchematic(sourcePath(kHeader + "/sumplace__header_1.spice")), tmpl);
  ASSERT_EQ(fingers.size(), 11u);
  EXPECT_EQ(fingers[0].width, toCoord(0.975));
  EXPECT_TRUE(sized(kHeader + "/sumplace__header_1.spice"));
}

// 72.8 uA needs 7.80 um, eight fingers at the fold limit of 0.975 um; a little more needs nine.
TEST_F(SwitchSizing, ALoadJustPastEightFingersAtTheFoldLimitTakesNine) {
  ASSERT_EQ(tmpl.pFingerMax, toCoord(0.975));
  EXPECT_EQ(switchWidth(rules.sizing(), 72.8, tmpl.pFingerMax), toCoord(7.80));
  EXPECT_EQ(switchWidth(rules.sizing(), 72.81, tmpl.pFingerMax), toCoord(7.83));
  auto at = [&](double width) {
    std::string text = ".subckt s S VGND VNB VPB VPWR V\nXM V S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=" + std::to_string(width) + " l=0.15\n.ends\n";
    return foldDevices(parseSchematic(text, "switch.spice"), tmpl);
  };
  EXPECT_EQ(at(7.80).size(), 8u);
  EXPECT_EQ(at(7.83).size(), 9u);
}

TEST(SwitchRule, ADroopOfTheWholeSupplyFails) {
  std::string text = replaced(readFile(sourcePath("rules/sky130.toml")), "switch_droop = 0.035", "switch_droop = 1");
  std::string why;
  try {
    RuleTable::parse(text, "droop.toml");
  } catch (const Error& e) {
    why = e.what();
  }
  EXPECT_NE(why.find("droop.toml:"), std::string::npos) << why;
  EXPECT_NE(why.find("'switch_droop' is a share of the supply"), std::string::npos) << why;
}

TEST(SwitchRule, AMissingSupplyFails) {
  std::string text = replaced(readFile(sourcePath("rules/sky130.toml")), "switch_supply = 1.60\n", "");
  EXPECT_THROW(RuleTable::parse(text, "supply.toml"), Error);
}

// A copy of the header with its schematic or cell.toml changed, checked by
// `sumplace check-sizing` and `sumplace build` as a user runs them.
struct SwitchForm : ::testing::Test {
  std::string spice = readFile(sourcePath(kHeader + "/sumplace__header_1.spice"));
  std::string toml = readFile(sourcePath(kHeader + "/cell.toml"));
  std::string dir, log;

  int run(const std::string& command) {
    std::string name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    std::string root = test::temporaryDirectory("switch_" + name + "_" + command);
    dir = root + "/sumplace__header_1";
    log = root + "/log.txt";
    std::filesystem::create_directories(dir);
    writeFile(dir + "/sumplace__header_1.spice", spice);
    writeFile(dir + "/cell.toml", toml);
    std::string extra = command == "build" ? " --any-sizing --only-table --out \"" + root + "/out\"" : "";
    std::string line = "cd \"" + sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" " + command + " \"" + dir + "\"" + extra + " > \"" + log + "\" 2>&1";
    return std::system(line.c_str());
  }
  // Both commands fail, each naming the file and line.
  void expectRejected(const std::string& file, const std::string& needle, const std::string& why) {
    const std::string& text = file == "cell.toml" ? toml : spice;
    for (const std::string command : {"check-sizing", "build"}) {
      EXPECT_NE(run(command), 0) << command;
      std::string output = readFile(log);
      std::string where = "sumplace__header_1/" + (file == "cell.toml" ? file : "sumplace__header_1.spice") + ":" + std::to_string(lineOf(text, needle)) + ": ";
      EXPECT_NE(output.find(where), std::string::npos) << command << ": " << output;
      EXPECT_NE(output.find(why), std::string::npos) << command << ": " << output;
    }
  }
};

TEST_F(SwitchForm, TheHeaderPasses) {
  EXPECT_EQ(run("check-sizing"), 0) << readFile(log);
}

TEST_F(SwitchForm, ASecondPmosAtTheFullWidthFails) {
  spice = replaced(spice, ".ends", "XMP2 VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=10.725 l=0.15\n.ends");
  expectRejected("spice", "XMP2", "a sleep switch is one device drawn as fingers, and XMP2 is a second beside XMP1");
}

TEST_F(SwitchForm, AnNmosFromTheRailToGroundFails) {
  spice = replaced(spice, ".ends", "XMN1 VVPWR SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends");
  expectRejected("spice", "XMN1", "XMN1 is a second beside XMP1");
}

TEST_F(SwitchForm, AnNmosInPlaceOfThePmosFails) {
  spice = replaced(spice, "XMP1 VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "XMP1 VVPWR SLEEP VGND VNB sky130_fd_pr__nfet_01v8");
  expectRejected("spice", "XMP1", "XMP1 is an NMOS, and a header's device is a PMOS from a power pin to VVPWR");
}

TEST_F(SwitchForm, APmosFromTheRailToGroundFails) {
  spice = replaced(spice, "XMP1 VVPWR SLEEP VPWR VPB", "XMP1 VVPWR SLEEP VGND VPB");
  expectRejected("spice", "XMP1", "XMP1 must join VVPWR to a power pin, and joins VVPWR to VGND");
}

TEST_F(SwitchForm, TheInvertedSenseFails) {
  toml = replaced(toml, "VVPWR = \"SLEEP ? 1'bz : 1'b1\"", "VVPWR = \"SLEEP ? 1'b1 : 1'bz\"");
  expectRejected("cell.toml", "SLEEP ? 1'b1", "the function of VVPWR must be 'SLEEP ? 1'bz : 1'b1'");
}

TEST_F(SwitchForm, ARailThatIsNeverThreeStateFails) {
  toml = replaced(toml, "VVPWR = \"SLEEP ? 1'bz : 1'b1\"", "VVPWR = \"!SLEEP\"");
  expectRejected("cell.toml", "!SLEEP", "the function of VVPWR must be 'SLEEP ? 1'bz : 1'b1'");
}

// 59 sites of 0.46 um fit the 27.5 um between taps, and 59 fingers of 0.975 um
// hold 57.525 um of gate, which is 536.9 uA at 6000 ohm um and 56 mV.
TEST_F(SwitchForm, TheLargestLoadBetweenTapsPasses) {
  RuleTable rules = RuleTable::load(sourcePath("rules/sky130.toml"));
  ASSERT_EQ(switchWidth(rules.sizing(), 536.9, Template::compute(rules).pFingerMax), toCoord(57.525));
  spice = replaced(spice, "w=10.725", "w=57.525");
  toml = replaced(toml, "load_current_ua = 100", "load_current_ua = 536.9");
  EXPECT_EQ(run("check-sizing"), 0) << readFile(log);
}

TEST_F(SwitchForm, ALoadJustPastTheTapsFails) {
  toml = replaced(toml, "load_current_ua = 100", "load_current_ua = 537");
  expectRejected("cell.toml", "load_current_ua", "load_current_ua = 537 needs 57.5357 um of gate, 60 fingers");
  EXPECT_NE(readFile(log).find("59 fit the 27.500 um between the flow's taps, which holds 536.9 uA"), std::string::npos) << readFile(log);
}

TEST_F(SwitchForm, AnImpossibleLoadFails) {
  toml = replaced(toml, "load_current_ua = 100", "load_current_ua = 1e30");
  expectRejected("cell.toml", "load_current_ua", "load_current_ua = 1e+30 needs");
}

// The rail stage on a header-like strip of met1, ten sites wide.
struct RailStage : ::testing::Test {
  RuleTable rules = RuleTable::load(sourcePath("rules/sky130.toml"));
  Template tmpl = Template::compute(rules);
  Coord width = 10 * tmpl.site;
  std::vector<PaintRect> paints{{Paint::Met1, {55, 336, 775, 364}, "VVPWR"}};

  Rect only(Paint paint, const std::string& net) const {
    std::vector<Rect> found;
    for (const auto& p : paints)
      if (p.paint == paint && p.net == net) found.push_back(p.rect);
    EXPECT_EQ(found.size(), 1u);
    return found.empty() ? Rect{} : found[0];
  }
  std::string failure() {
    try {
      paintVirtualRail(tmpl, rules, "cell", "VVPWR", width, &paints);
    } catch (const Error& e) {
      return e.what();
    }
    return "";
  }
};

TEST_F(RailStage, TheViaSitsOnTheTrackNearestTheMiddle) {
  paintVirtualRail(tmpl, rules, "cell", "VVPWR", width, &paints);
  Rect via = only(Paint::Via1, "VVPWR");
  Coord x = (via.x0 + via.x1) / 2;
  EXPECT_EQ((x - tmpl.liTrackOffset) % tmpl.liTrackPitch, 0);
  EXPECT_EQ(x, toCoord(2.07));
  EXPECT_EQ(via.x1 - via.x0, toCoord(0.26));
  // Magic's via1 is the 0.15 um cut with a 0.055 um border.
  Rect cut{via.x0 + toCoord(0.055), via.y0 + toCoord(0.055), via.x1 - toCoord(0.055), via.y1 - toCoord(0.055)};
  int lines = 0, pads = 0;
  for (const auto& p : paints) {
    if (p.paint != Paint::Met2) continue;
    if (p.rect.y1 - p.rect.y0 > tmpl.height / 2) {
      ++lines;
      EXPECT_EQ(p.rect.x1 - p.rect.x0, rules["m2_width"]);
      EXPECT_EQ(p.rect.y0, tmpl.railMet1Half + rules["m2_space"]);
      EXPECT_EQ(p.rect.y1, tmpl.height - tmpl.railMet1Half - rules["m2_space"]);
      continue;
    }
    ++pads;
    EXPECT_EQ(cut.x0 - p.rect.x0, rules["m2_enclose_via"]);
    EXPECT_EQ(p.rect.y1 - cut.y1, rules["m2_enclose_via_one"]);
  }
  EXPECT_EQ(lines, 1);
  EXPECT_EQ(pads, 1);
}

TEST_F(RailStage, AnotherNetsMetalMovesTheViaToTheNextTrack) {
  paints.push_back({Paint::Met1, {400, 400, 430, 430}, "OTHER"});
  paintVirtualRail(tmpl, rules, "cell", "VVPWR", width, &paints);
  Rect via = only(Paint::Via1, "VVPWR");
  EXPECT_EQ((via.x0 + via.x1) / 2, toCoord(2.53));
}

TEST_F(RailStage, ARailWithNoMet1Fails) {
  paints = {{Paint::Li, {55, 336, 775, 370}, "VVPWR"}};
  EXPECT_NE(failure().find("cell: rail stage: the virtual rail VVPWR has no met1"), std::string::npos) << failure();
}

TEST_F(RailStage, ARailWithEveryTrackBlockedFails) {
  paints.push_back({Paint::Met1, {0, 390, width, 420}, "OTHER"});
  EXPECT_NE(failure().find("cell: rail stage: no met2 track meets the met1 of VVPWR"), std::string::npos) << failure();
}

}  // namespace
}  // namespace sumplace

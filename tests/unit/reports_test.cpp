#include <gtest/gtest.h>

#include "reports.h"
#include "support.h"

namespace sumplace {
namespace {

CellFigures sample() {
  CellFigures f;
  f.cell = "sumplace__x_1";
  f.source = "cells/x.spice";
  f.table = {30, 2760, 40, 6};
  f.minima = {28, 2576, 42, 9};
  ContactLanding one;
  one.net = "A";
  one.where = "poly";
  one.x = 100;
  one.y = 230;
  one.reason = "a reason";
  f.singles.push_back(one);
  return f;
}

TEST(Figures, RoundTrip) {
  CellFigures back = readFigures(writeFigures(sample()), "x.txt");
  EXPECT_EQ(back.cell, "sumplace__x_1");
  EXPECT_EQ(back.table.sites, 30);
  EXPECT_EQ(back.minima.doubled, 9);
  ASSERT_EQ(back.singles.size(), 1u);
  EXPECT_EQ(back.singles[0].reason, "a reason");
}

TEST(Figures, AGarbledLineFailsWithFileAndLine) {
  std::string text = writeFigures(sample());
  text = test::replaced(text, "table 30 2760 40 6", "table 30 wide 40 6");
  try {
    readFigures(text, "x.txt");
    FAIL() << "accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("x.txt:3:"), std::string::npos) << e.what();
  }
}

TEST(Figures, AMissingSolveFails) {
  std::string text = test::replaced(writeFigures(sample()), "minima 28 2576 42 9\n", "");
  EXPECT_THROW(readFigures(text, "x.txt"), Error);
}

TEST(Figures, TheKitAdderIsReadFromItsLef) {
  const char* pdk = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
  std::string lef = std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
  KitReference kit = readKitCell(lef, "sky130_fd_sc_hd__fa_1");
  EXPECT_EQ(kit.width, toCoord(7.36));
  EXPECT_THROW(readKitCell(lef, "sky130_fd_sc_hd__nokit_1"), Error);
}

TEST(Figures, MarginsReportNamesBothSolves) {
  std::string report = marginsReport({sample()}, {"sky130_fd_sc_hd__fa_1", toCoord(7.36)});
  // 30 sites are 13.80 um by 2.72 um; 28 sites are 12.88 um by 2.72 um
  EXPECT_NE(report.find("| sumplace__x_1 | 30 | 37.54 | 6 of 40 | 28 | 35.03 | 9 of 42 | 2 |"), std::string::npos) << report;
  EXPECT_NE(report.find("16 sites and 20.02 um2"), std::string::npos) << report;
}

}  // namespace
}  // namespace sumplace

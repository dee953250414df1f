#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <vector>

#include "common.h"
#include "support.h"
#include "writers.h"

namespace sumplace {
namespace {

namespace fs = std::filesystem;
using test::sourcePath;

struct LefRect {
  long x0, y0, x1, y1;   // nm
};

bool holds(const LefRect& outer, const LefRect& inner) {
  return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

long nanometres(const std::string& text) { return std::lround(std::stod(text) * 1000); }

// Rectangles of each macro's pin layers and obstruction layers, keyed
// "MACRO PIN LAYER" or "MACRO OBS LAYER". A RECT outside a layer, or one that
// does not read as four numbers, throws.
std::map<std::string, std::vector<LefRect>> layerRects(const std::string& text, const std::string& where) {
  std::map<std::string, std::vector<LefRect>> groups;
  std::string macro, owner, layer;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream words(line);
    std::string word;
    if (!(words >> word)) continue;
    if (word == "MACRO") {
      words >> macro;
      owner.clear();
      layer.clear();
    } else if (word == "PIN") {
      words >> owner;
      layer.clear();
    } else if (word == "OBS") {
      owner = "OBS";
      layer.clear();
    } else if (word == "LAYER") {
      words >> layer;
    } else if (word == "RECT") {
      std::string x0, y0, x1, y1, end;
      if (!(words >> x0 >> y0 >> x1 >> y1 >> end) || end != ";" || macro.empty() || owner.empty() || layer.empty())
        throw Error(where + ":" + std::to_string(number) + ": a RECT that does not read: " + line);
      groups[macro + " " + owner + " " + layer].push_back({nanometres(x0), nanometres(y0), nanometres(x1), nanometres(y1)});
    }
  }
  return groups;
}

// One line for each rectangle that equals or lies inside another of its group.
std::vector<std::string> coveredRects(const std::string& text, const std::string& where) {
  std::vector<std::string> found;
  for (const auto& [group, rects] : layerRects(text, where))
    for (size_t i = 0; i < rects.size(); ++i)
      for (size_t j = 0; j < rects.size(); ++j)
        if (i != j && holds(rects[j], rects[i]) && (!holds(rects[i], rects[j]) || i > j)) {
          const LefRect& r = rects[i];
          found.push_back(where + ": " + group + " RECT " + std::to_string(r.x0) + " " + std::to_string(r.y0) + " " + std::to_string(r.x1) + " " +
                          std::to_string(r.y1) + " nm");
          break;
        }
  return found;
}

TEST(LefRects, RepeatedAndContainedShapesAreWrittenOnce) {
  CellLayout layout;
  layout.name = "sumplace__testrects_1";
  layout.width = 2000;
  layout.ports = {"A"};
  layout.pins = {{"A", PinUse::Input}};
  const Rect outer{100, 200, 300, 600};
  const Rect inner{150, 250, 300, 500};
  for (const Rect& r : {outer, inner, outer}) {
    layout.paints.push_back({Paint::Li, r, "A"});
    layout.paints.push_back({Paint::Met1, r, "A"});
    layout.paints.push_back({Paint::Li, r, "n1"});
  }
  layout.paints.push_back({Paint::Li, {400, 200, 500, 600}, "A"});
  std::string lef = writeLef(layout, {"cells/sumplace__testrects_1/sumplace__testrects_1.spice", "cells/sumplace__testrects_1/cell.toml"});

  EXPECT_TRUE(coveredRects(lef, "written").empty()) << lef;
  auto groups = layerRects(lef, "written");
  EXPECT_EQ(groups["sumplace__testrects_1 A li1"].size(), 2u) << lef;
  EXPECT_EQ(groups["sumplace__testrects_1 A met1"].size(), 1u) << lef;
  EXPECT_EQ(groups["sumplace__testrects_1 OBS li1"].size(), 1u) << lef;
}

TEST(LefRects, TheReaderFindsARepeatedAndAContainedShape) {
  const std::string lef =
      "MACRO x\n  PIN B\n    PORT\n      LAYER li1 ;\n        RECT 5.645 0.355 5.870 0.625 ;\n        RECT 5.645 0.355 5.870 0.625 ;\n"
      "      LAYER met1 ;\n        RECT 5.645 0.355 5.870 0.625 ;\n    END\n  END B\n"
      "  OBS\n      LAYER li1 ;\n        RECT 1.000 1.000 2.000 2.000 ;\n        RECT 1.000 1.500 2.000 2.000 ;\n  END\nEND x\n";
  auto found = coveredRects(lef, "case");
  ASSERT_EQ(found.size(), 2u);
  EXPECT_EQ(found[0], "case: x B li1 RECT 5645 355 5870 625 nm");
  EXPECT_EQ(found[1], "case: x OBS li1 RECT 1000 1500 2000 2000 nm");
  EXPECT_NE(test::errorOf([] { layerRects("MACRO x\n  OBS\n      LAYER li1 ;\n        RECT 1.0 2.0 3.0 ;\n", "garbled"); }).find("garbled:4: a RECT that does not read"),
            std::string::npos);
}

// Every LEF that the build writes, and the committed copies.
TEST(LefRects, NoBuiltLefKeepsAnEqualOrContainedShape) {
  std::vector<std::string> files;
  for (const auto& folder : {"build/lef", "build/density/lef", "build/density/minima/lef", "lef"}) {
    if (!fs::is_directory(sourcePath(folder))) continue;
    for (const auto& entry : fs::directory_iterator(sourcePath(folder)))
      if (entry.path().extension() == ".lef") files.push_back(entry.path().string());
  }
  for (const auto& cell : {"build/lef/sumplace__fa_ss16t_1.lef", "build/lef/sumplace.lef", "build/density/lef/density__fa.lef", "build/density/minima/lef/density__fa.lef", "lef/sumplace.lef"})
    ASSERT_TRUE(fs::exists(sourcePath(cell))) << cell << " is missing; run make";
  for (const auto& file : files)
    for (const auto& line : coveredRects(readFile(file), file)) ADD_FAILURE() << line;
}

}  // namespace
}  // namespace sumplace

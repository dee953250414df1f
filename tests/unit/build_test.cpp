#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "common.h"
#include "smt.h"
#include "support.h"

namespace sumplace {
namespace {

namespace fs = std::filesystem;

const std::string kCell = "sumplace__testinv_1";
const std::string kCellDir = "tests/cases/" + kCell;

std::string testName() { return ::testing::UnitTest::GetInstance()->current_test_info()->name(); }

// Every file and folder under `dir` whose name starts with a dot.
std::vector<std::string> hiddenEntries(const std::string& dir) {
  std::vector<std::string> found;
  for (const auto& entry : fs::recursive_directory_iterator(dir))
    if (entry.path().filename().string().rfind('.', 0) == 0) found.push_back(entry.path().string());
  return found;
}

std::string writeFailure(const std::string& path, const std::string& text) {
  try {
    writeFile(path, text);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

// Runs a build of the test cell from the project root; returns the exit status.
int buildCell(const std::string& cellDir, const std::string& out, const std::string& log) {
  std::string command = "cd \"" + test::sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" build \"" + cellDir + "\" --only-table --out \"" + out +
                        "\" > \"" + log + "\" 2>&1";
  return std::system(command.c_str());
}

std::string firstLine(const std::string& path) {
  std::string text = readFile(path);
  return text.substr(0, text.find('\n'));
}

class ProjectPath : public ::testing::Test {
 protected:
  void SetUp() override {
    saved_ = fs::current_path();
    fs::current_path(SUMPLACE_SOURCE_DIR);
  }
  void TearDown() override { fs::current_path(saved_); }

 private:
  fs::path saved_;
};

TEST(WriteFile, ReplacesTheWholeFile) {
  std::string dir = test::temporaryDirectory("write_" + testName());
  writeFile(dir + "/views/cell.lef", "old abstract, longer than the new one\n");
  writeFile(dir + "/views/cell.lef", "new\n");
  EXPECT_EQ(readFile(dir + "/views/cell.lef"), "new\n");
  EXPECT_TRUE(hiddenEntries(dir).empty());
}

TEST(WriteFile, FolderInPlaceOfTheTargetFailsWithoutAPartialFile) {
  std::string dir = test::temporaryDirectory("write_" + testName());
  fs::create_directories(dir + "/cell.lef");
  std::string why = writeFailure(dir + "/cell.lef", "abstract\n");
  EXPECT_EQ(why.rfind(dir + "/cell.lef: cannot be replaced", 0), 0u) << why;
  EXPECT_TRUE(fs::is_directory(dir + "/cell.lef"));
  EXPECT_TRUE(hiddenEntries(dir).empty());
}

TEST(WriteFile, FileInPlaceOfTheFolderFailsWithThePath) {
  std::string dir = test::temporaryDirectory("write_" + testName());
  writeFile(dir + "/lef", "not a folder\n");
  std::string why = writeFailure(dir + "/lef/cell.lef", "abstract\n");
  EXPECT_EQ(why.rfind(dir + "/lef/cell.lef: cannot make its folder", 0), 0u) << why;
  EXPECT_EQ(readFile(dir + "/lef"), "not a folder\n");
}

// As root a read-only folder still takes writes, so a folder where the LEF
// belongs is what makes the write fail here.
TEST(Build, FailedLefWriteLeavesTheOldMagAndNoPartialFile) {
  std::string out = test::temporaryDirectory("build_" + testName());
  std::string log = out + "/build.log";
  writeFile(out + "/mag/" + kCell + ".mag", "old layout\n");
  fs::create_directories(out + "/lef/" + kCell + ".lef");

  EXPECT_NE(buildCell(kCellDir, out, log), 0);
  std::string printed = readFile(log);
  EXPECT_NE(printed.find(out + "/lef/" + kCell + ".lef: cannot be replaced"), std::string::npos) << printed;
  EXPECT_EQ(readFile(out + "/mag/" + kCell + ".mag"), "old layout\n");
  EXPECT_FALSE(fs::exists(out + "/verilog/" + kCell + ".v"));
  EXPECT_FALSE(fs::exists(out + "/figures/" + kCell + ".txt"));
  EXPECT_TRUE(hiddenEntries(out).empty());

  fs::remove_all(out + "/lef");
  ASSERT_EQ(buildCell(kCellDir, out, log), 0) << readFile(log);
  EXPECT_NE(readFile(out + "/mag/" + kCell + ".mag"), "old layout\n");
  for (const auto& view : {"cdl/" + kCell + ".cdl", "lef/" + kCell + ".lef", "verilog/" + kCell + ".v", "figures/" + kCell + ".txt"})
    EXPECT_TRUE(fs::is_regular_file(out + "/" + view)) << view;
  EXPECT_TRUE(hiddenEntries(out).empty());
}

// A planted fault's build remakes the layout alone, the same as a full build's.
TEST(Build, OnlyLayoutWritesTheMagAlone) {
  std::string root = test::temporaryDirectory("build_" + testName());
  ASSERT_EQ(buildCell(kCellDir, root + "/full", root + "/full.log"), 0) << readFile(root + "/full.log");
  std::string command = "cd \"" + test::sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" build \"" + kCellDir + "\" --only-layout --out \"" + root +
                        "/layout\" > \"" + root + "/layout.log\" 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << readFile(root + "/layout.log");
  EXPECT_EQ(readFile(root + "/layout/mag/" + kCell + ".mag"), readFile(root + "/full/mag/" + kCell + ".mag"));
  for (const auto& view : {"cdl", "lef", "verilog", "figures"}) EXPECT_FALSE(fs::exists(root + "/layout/" + view)) << view;
}

TEST(Build, FirstLineIsTheSameHoweverThePathIsSpelled) {
  std::string expected = "generated by sumplace from " + kCellDir + "/" + kCell + ".spice and " + kCellDir + "/cell.toml";
  std::string root = test::temporaryDirectory("build_" + testName());
  const std::vector<std::string> spellings = {kCellDir, "./" + kCellDir, kCellDir + "/", "tests/../" + kCellDir + "/.", test::sourcePath(kCellDir)};
  for (size_t i = 0; i < spellings.size(); ++i) {
    std::string out = root + "/" + std::to_string(i);
    ASSERT_EQ(buildCell(spellings[i], out, out + ".log"), 0) << spellings[i] << "\n" << readFile(out + ".log");
    EXPECT_EQ(firstLine(out + "/mag/" + kCell + ".mag"), "# " + expected) << spellings[i];
    EXPECT_EQ(firstLine(out + "/cdl/" + kCell + ".cdl"), "* " + expected) << spellings[i];
    EXPECT_EQ(firstLine(out + "/lef/" + kCell + ".lef"), "# " + expected) << spellings[i];
    EXPECT_EQ(firstLine(out + "/verilog/" + kCell + ".v"), "// " + expected) << spellings[i];
    EXPECT_EQ(readFile(out + "/mag/" + kCell + ".mag"), readFile(root + "/0/mag/" + kCell + ".mag")) << spellings[i];
  }
}

// The half adder's devices listed in reverse, and each channel's nets swapped,
// draw the same layout as the listing in tests/cases. Both copies sit at the
// same path under their own root, so even the .mag's first line is equal. The
// placement still breaks its ties by the listing, so this case is a listed
// miss that `make misses` runs.
TEST(Miss, TheNetlistsDeviceOrderDoesNotChangeTheLayout) {
  const std::string cell = "sumplace__testhalfadder_1";
  const std::string cellDir = "tests/cases/" + cell;
  const std::string listed = readFile(test::sourcePath(cellDir + "/" + cell + ".spice"));
  std::vector<std::string> devices;
  std::string reversed, swapped;
  std::istringstream lines(listed);
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind("XM", 0) != 0) continue;
    devices.push_back(line);
    auto words = splitWords(line);
    std::swap(words[1], words[3]);
    std::string joined;
    for (const auto& word : words) joined += (joined.empty() ? "" : " ") + word;
    swapped += joined + "\n";
  }
  ASSERT_EQ(devices.size(), 14u);
  for (auto line = devices.rbegin(); line != devices.rend(); ++line) reversed += *line + "\n";
  const std::string head = ".subckt sumplace__testhalfadder_1 A B COUT SUM VGND VNB VPB VPWR\n";
  ASSERT_NE(listed.find(head), std::string::npos);

  std::string root = test::temporaryDirectory("build_" + testName());
  const std::vector<std::pair<std::string, std::string>> netlists{{"listed", listed}, {"reversed", head + reversed + ".ends\n"}, {"swapped", head + swapped + ".ends\n"}};
  for (const auto& [name, text] : netlists) {
    std::string project = root + "/" + name;
    fs::create_directories(project + "/" + cellDir);
    writeFile(project + "/" + cellDir + "/" + cell + ".spice", text);
    fs::copy_file(test::sourcePath(cellDir + "/cell.toml"), project + "/" + cellDir + "/cell.toml");
    std::string command = "cd \"" + project + "\" && \"" + SUMPLACE_BINARY + "\" build " + cellDir + " --only-layout --out out --rules \"" +
                          test::sourcePath("rules/sky130.toml") + "\" --solver-config \"" + test::sourcePath("generator/solver.toml") +
                          "\" --any-sizing > build.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << readFile(project + "/build.log");
  }
  const std::string expected = readFile(root + "/listed/out/mag/" + cell + ".mag");
  EXPECT_TRUE(readFile(root + "/reversed/out/mag/" + cell + ".mag") == expected) << "reversed";
  EXPECT_TRUE(readFile(root + "/swapped/out/mag/" + cell + ".mag") == expected) << "swapped";
}

// The half adder's whole-cell placement, 14 fingers in one model, is the
// largest solve that the project draws. It keeps a factor of two under the
// count limit of generator/solver.toml.
TEST(Build, TheLargestWholeCellPlacementUsesAtMostHalfTheCountLimit) {
  const std::string cell = "sumplace__testhalfadder_1";
  std::string root = test::temporaryDirectory("build_" + testName());
  std::string command = "cd \"" + test::sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" build tests/cases/" + cell + " --only-layout --any-sizing --out \"" +
                        root + "\" > \"" + root + "/build.log\" 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << readFile(root + "/build.log");
  const std::string log = readFile(root + "/build.log");
  const std::string label = cell + " table place0: rlimit ";
  size_t at = log.find(label);
  ASSERT_NE(at, std::string::npos) << log;
  const uint64_t used = std::stoull(log.substr(at + label.size()));
  const uint64_t limit = loadSolverSettings(test::sourcePath("generator/solver.toml")).rlimit;
  EXPECT_GT(used, 0u);
  EXPECT_LE(2 * used, limit) << "place0 used " << used << " of " << limit;
}

TEST_F(ProjectPath, IsRelativeAndNormal) {
  const std::vector<std::string> spellings = {"cells/x", "./cells/x", "cells/x/", "cells//x", "cells/./x/.", "rules/../cells/x",
                                               std::string(SUMPLACE_SOURCE_DIR) + "/cells/x"};
  for (const auto& spelling : spellings)
    EXPECT_EQ(projectPath(spelling), "cells/x") << spelling;
  EXPECT_EQ(projectPath("."), ".");
}

TEST_F(ProjectPath, OutsideTheProjectStaysAbsolute) {
  fs::path outside = fs::weakly_canonical(fs::path(SUMPLACE_SOURCE_DIR) / "..");
  EXPECT_EQ(projectPath("../elsewhere/x/"), (outside / "elsewhere/x").generic_string());
  EXPECT_EQ(projectPath((outside / "elsewhere/./x").string()), (outside / "elsewhere/x").generic_string());
}

}  // namespace
}  // namespace sumplace

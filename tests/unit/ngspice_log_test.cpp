#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "cascade.h"
#include "ngspice_log.h"
#include "support.h"

namespace sumplace {
namespace {

using test::sourcePath;

std::string failure(const std::function<void()>& run) { return test::errorOf(run); }

// Runs ngspice on a deck in a folder of the test's own; the log.
std::string ngspiceLog(const std::string& deck) {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  const std::string dir = test::temporaryDirectory(std::string("ngspice_") + info->name());
  const std::string command = "cd \"" + dir + "\" && OMP_NUM_THREADS=1 ngspice -b \"" + deck + "\" > ngspice.log 2>&1";
  EXPECT_EQ(std::system(command.c_str()), 0) << "ngspice exits 0 on " << deck;
  return readFile(dir + "/ngspice.log");
}

TEST(NgspiceLog, EachMessageIsJudgedAsListed) {
  const std::map<std::string, LogVerdict> verdicts{{"clean", LogVerdict::Clean}, {"dropped", LogVerdict::Dropped}, {"failed", LogVerdict::Failed}};
  std::istringstream lines(readFile(sourcePath("tests/cases/ngspice/messages.txt")));
  std::string line;
  int judged = 0;
  while (std::getline(lines, line)) {
    if (line.empty() || line[0] == '#') continue;
    size_t tab = line.find('\t');
    ASSERT_NE(tab, std::string::npos) << line;
    EXPECT_EQ(judgeLogLine(line.substr(tab + 1)), verdicts.at(line.substr(0, tab))) << line;
    ++judged;
  }
  EXPECT_GE(judged, 20);
}

TEST(NgspiceLog, TheFirstLineThatIsNotCleanFailsByNumber) {
  const std::string clean = "Note: No compatibility mode selected!\nWarning: Eta0 = -0.0286127 is negative.\n";
  EXPECT_EQ(failure([&] { checkNgspiceLog(clean, "run.log"); }), "");
  EXPECT_EQ(failure([&] { checkNgspiceLog(clean + "Warning: 'c1 b' is not a valid capacitor instance line, ignored!\nError: x\n", "run.log"); }),
            "run.log:3: ngspice dropped a line or parameter: Warning: 'c1 b' is not a valid capacitor instance line, ignored!");
  EXPECT_EQ(failure([&] { checkNgspiceLog(clean + " meas tran a50 when v(sum)=0.9 rise=1 failed!\n", "run.log"); }),
            "run.log:3: ngspice: meas tran a50 when v(sum)=0.9 rise=1 failed!");
}

// ngspice 45 drops the divider's garbled resistor, exits 0 and prints a level.
TEST(NgspiceLog, AGarbledNetlistLineFailsAlthoughNgspiceExits0) {
  const std::string log = ngspiceLog(sourcePath("tests/cases/paper/garbled_line.sp"));
  EXPECT_NE(log.find("middle_v = 0.899"), std::string::npos) << log;
  EXPECT_NE(failure([&] { checkNgspiceLog(log, "ngspice.log"); }).find("'r.xdivider.rw2 middle 0 ' is not a valid resistor instance line"),
            std::string::npos);
}

// The second setting's measure fails, ngspice exits 0, and the first
// setting's figure stands alone.
TEST(NgspiceLog, ABenchWhoseSecondMeasureFailsGivesNoFigure) {
  const std::string log = ngspiceLog(sourcePath("tests/cases/ngspice/failed_second_setting.sp"));
  EXPECT_NE(failure([&] { readBenchFigures(log, "ngspice.log"); }).find(": ngspice: Error: measure  rc_rise  trig(TARG) : out of interval"),
            std::string::npos);
}

// The command as `make` runs it, on the header with a wire resistor whose
// value is lost. The screen's log names the dropped line.
TEST(CharacteriseCommand, ADroppedNetlistLineFailsByName) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  const std::string cell = "sumplace__header_1";
  const std::string out = test::temporaryDirectory("garbled_header");
  writeFile(out + "/extracted/" + cell + ".spice", readFile(sourcePath("tests/cases/characterise/garbled_header.spice")));
  writeFile(out + "/lef/" + cell + ".lef", "MACRO " + cell + "\n  SIZE 5.52 BY 2.72 ;\nEND " + cell + "\n");
  const std::string command = "cd \"" + sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" characterise cells/" + cell + " --jobs 2 --out \"" + out +
                              "\" --kit-models " + root + "/sky130A/libs.tech/combined/sky130.lib.spice 2> \"" + out + "/errors\"";
  EXPECT_NE(std::system(command.c_str()), 0);
  const std::string errors = readFile(out + "/errors");
  EXPECT_NE(errors.find("/ngspice.log:2: ngspice dropped a line or parameter: Warning: 'r.xdut.rw0 xdut.vvpwr__t1 vvpwr ' is not a valid "
                        "resistor instance line, ignored!"),
            std::string::npos)
      << errors;
  EXPECT_FALSE(std::filesystem::exists(out + "/lib/sumplace__tt_025C_1v80.lib"));
  EXPECT_FALSE(std::filesystem::exists(out + "/lib/sumplace__ss_100C_1v60.lib"));
}

}  // namespace
}  // namespace sumplace

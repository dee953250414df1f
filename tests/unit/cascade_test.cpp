#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <sstream>

#include "cascade.h"
#include "support.h"

namespace sumplace {
namespace {

std::string failure(const std::function<void()>& run) { return test::errorOf(run); }

const std::vector<std::string> kCorners{"tt_025C_1v80", "ss_100C_1v60"};

CascadeRow compared(double bench, double sta, const std::vector<std::string>& listed = {}) {
  auto rows = compareCascade({{"ss16t_cout_rise_ns", bench}}, {{"ss16t_cout_rise_ns", sta}}, "tt_025C_1v80", listed, kCorners);
  EXPECT_EQ(rows.size(), 1u);
  return rows.at(0);
}

// A pair just inside the tolerance and one just outside, with OpenSTA above
// the bench and below it.
TEST(Cascade, TheToleranceHoldsInBothDirections) {
  const double in = 1 + kCascadeTolerance - 1e-6, out = 1 + kCascadeTolerance + 1e-6;
  EXPECT_TRUE(compared(1.0, in).within);
  EXPECT_FALSE(compared(1.0, out).within);
  EXPECT_TRUE(compared(1.0, 2 - in).within);
  EXPECT_FALSE(compared(1.0, 2 - out).within);
  EXPECT_NEAR(compared(2.0, 2.5).share, 0.25, 1e-12);
}

TEST(Cascade, AListedMissIsKnownAndAListedPassIsStale) {
  const std::vector<std::string> listed{"cascade:tt_025C_1v80/ss16t_cout_rise_ns"};
  CascadeRow miss = compared(1.0, 2.0, listed);
  EXPECT_FALSE(miss.within);
  EXPECT_TRUE(miss.listed);
  CascadeRow stale = compared(1.0, 1.01, listed);
  EXPECT_TRUE(stale.within);
  EXPECT_TRUE(stale.listed);
  EXPECT_FALSE(compared(1.0, 2.0, {"cascade:ss_100C_1v60/ss16t_cout_rise_ns"}).listed);
}

TEST(Cascade, AFigureThatOneSideLacksFails) {
  EXPECT_EQ(failure([] { compareCascade({{"a_ns", 1}}, {}, "tt", {}, {"tt"}); }), "tt: OpenSTA gives no a_ns");
  EXPECT_EQ(failure([] { compareCascade({}, {{"a_ns", 1}}, "tt", {}, {"tt"}); }), "tt: the bench gives no a_ns");
}

TEST(Cascade, FiguresAreReadFromTheirLinesOnly) {
  auto figures = readFigureLines("ngspice-45 done\nccmos28t_cout_rise = 1.8e-09 targ= 2e-09\nccmos28t_cout_rise_ns = 1.8839\n", "bench.txt");
  ASSERT_EQ(figures.size(), 1u);
  EXPECT_DOUBLE_EQ(figures.at("ccmos28t_cout_rise_ns"), 1.8839);
}

TEST(Cascade, AGarbledOrMissingReportFails) {
  EXPECT_EQ(failure([] { readFigureLines("a_ns = 1.2x\n", "sta.txt"); }), "sta.txt:1: '1.2x' is not a number");
  EXPECT_EQ(failure([] { readFigureLines("a_ns = 1\na_ns = 2\n", "sta.txt"); }), "sta.txt:2: a_ns is given twice");
  EXPECT_EQ(failure([] { readFigureLines("Error: no such pin\n", "sta.txt"); }), "sta.txt: no figure");
}

// A row for a figure that the bench does not print, or for a corner that the
// limits file does not hold, would never be judged.
TEST(Cascade, APendingRowThatNamesNoFigureFails) {
  EXPECT_EQ(failure([] { compared(1.0, 2.0, {"cascade:tt_025C_1v80/ss16t_cout_rice_ns"}); }),
            "tt_025C_1v80: the pending row cascade:tt_025C_1v80/ss16t_cout_rice_ns names no figure of the bench");
  EXPECT_EQ(failure([] { compared(1.0, 2.0, {"cascade:ff_100C_1v60/ss16t_cout_rise_ns"}); }),
            "tt_025C_1v80: the pending row cascade:ff_100C_1v60/ss16t_cout_rise_ns names no corner of the limits file");
  EXPECT_EQ(failure([] { compared(1.0, 2.0, {"cascade:tt_025C_1v80"}); }),
            "tt_025C_1v80: the pending row cascade:tt_025C_1v80 names no corner of the limits file");
  EXPECT_EQ(failure([] { compared(1.0, 2.0, {"cascade:tt_025C_1v80/ss16t_cout_rise_ns", "cascade:ss_100C_1v60/ss16t_cout_rise_ns"}); }), "");
}

// Each setting prints every figure once, straight from its measure.
std::string benchLog(const std::string& first, const std::string& second) {
  return "Note: No compatibility mode selected!\nccmos28t_cout_rise = 1.8e-09 targ= 2e-09 trig= 1e-09\nccmos28t_cout_rise_ns = " + first +
         "\nccmos28t_sum_fall_ns = 1.0\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\nccmos28t_cout_rise_ns = " + second +
         "\nccmos28t_sum_fall_ns = 1.0\n";
}

TEST(Cascade, EachBenchFigureIsTheSlowerSetting) {
  EXPECT_DOUBLE_EQ(readBenchFigures(benchLog("1.8", "2.1"), "bench.txt").at("ccmos28t_cout_rise_ns"), 2.1);
  EXPECT_DOUBLE_EQ(readBenchFigures(benchLog("2.1", "1.8"), "bench.txt").at("ccmos28t_cout_rise_ns"), 2.1);
}

TEST(Cascade, ABenchFigureOfOneSettingAloneFails) {
  std::string log = benchLog("1.8", "2.1");
  log.erase(log.rfind("ccmos28t_sum_fall_ns"));
  EXPECT_EQ(failure([&] { readBenchFigures(log, "bench.txt"); }),
            "bench.txt: ccmos28t_sum_fall_ns is given 1 time(s), not once for each of the 2 settings of A and B");
  EXPECT_NE(failure([&] { readBenchFigures(log + "ccmos28t_sum_fall_ns = 1\nccmos28t_sum_fall_ns = 1\n", "bench.txt"); }).find("given 3 time(s)"),
            std::string::npos);
}

// When a measure fails, ngspice prints the error and carries on, and the
// figure's print finds no vector.
TEST(Cascade, AFailedMeasureOrDroppedLineInTheBenchFails) {
  const std::string log = benchLog("1.8", "2.1");
  const std::string failed = "Error: measure  ss16t_cout_rise  trig(TARG) : out of interval\n";
  EXPECT_EQ(failure([&] { readBenchFigures(log + failed, "bench.txt"); }),
            "bench.txt:8: ngspice: Error: measure  ss16t_cout_rise  trig(TARG) : out of interval");
  const std::string dropped = "Warning: 'r.x16t0.rw5 x16t0.a__t1 x16t0.a ' is not a valid resistor instance line, ignored!\n";
  EXPECT_EQ(failure([&] { readBenchFigures(dropped + log, "bench.txt"); }),
            "bench.txt:1: ngspice dropped a line or parameter: " + trim(dropped));
}

TEST(Cascade, ABenchGetsTheCornerAfterItsTitle) {
  Corner ss{"ss_100C_1v60", "ss", 1.6, 100};
  std::string deck = benchDeck("* title\nx1 a b cell\n.end\n", "bench.sp", ss, "/kit/models.spice", {"n1.spice"});
  EXPECT_EQ(deck, "* title\n.lib \"/kit/models.spice\" ss\n.temp 100\n.param vdd=1.6\n.include \"n1.spice\"\nx1 a b cell\n.end\n");
  EXPECT_NE(failure([&] { benchDeck("x1 a b cell\n", "bench.sp", ss, "m", {}); }).find("bench.sp:1:"), std::string::npos);
}

struct CommandRun {
  bool failed = false;
  std::string output;
};

// compare-cascade as make runs it, on a bench log, OpenSTA's figures and a
// pending list written here.
CommandRun compareCascadeCommand(const std::string& name, const std::string& bench, const std::string& sta, const std::string& pending) {
  const std::string dir = test::temporaryDirectory("compare_cascade_" + name);
  writeFile(dir + "/bench.txt", bench);
  writeFile(dir + "/sta.txt", sta);
  writeFile(dir + "/pending", pending);
  const std::string command = "cd \"" + test::sourcePath("") + "\" && \"" + SUMPLACE_BINARY + "\" compare-cascade \"" + dir + "/bench.txt\" \"" + dir +
                              "/sta.txt\" --corner tt_025C_1v80 --pending \"" + dir + "/pending\" > \"" + dir + "/output\" 2>&1";
  CommandRun run;
  run.failed = std::system(command.c_str()) != 0;
  run.output = readFile(dir + "/output");
  return run;
}

// A bench log that gives each figure once for each setting of A and B, the
// given value and a faster one, so the given value is the one compared.
std::string bothSettings(const std::string& figures) {
  std::string bench;
  std::istringstream lines(figures);
  std::string line;
  while (std::getline(lines, line)) {
    const auto words = splitWords(line);
    bench += line + "\n" + words.at(0) + " = " + std::to_string(0.9 * std::stod(words.at(2))) + "\n";
  }
  return bench;
}

// The rows of a pending list that name one of the given figures, at any corner.
std::string rowsFor(const std::string& pending, const std::vector<std::string>& figures) {
  std::string kept;
  std::istringstream lines(pending);
  std::string line;
  while (std::getline(lines, line))
    for (const auto& figure : figures)
      if (line.find("/" + figure + " ") != std::string::npos) kept += line + "\n";
  return kept;
}

// The verdict at the end of a figure's row.
std::string verdictOf(const std::string& output, const std::string& figure) {
  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line))
    if (line.rfind("  " + figure + " ", 0) == 0) return line.substr(line.rfind("  ") + 2);
  return "no row for " + figure;
}

// Misses with OpenSTA above the bench and below it, listed and unlisted, and
// a listed figure back within the tolerance.
TEST(CascadeCommand, EachRowGetsItsVerdictAndOnlyListedMissesPass) {
  const std::string bench = "a_ns = 1.0\nb_ns = 1.0\nc_ns = 1.3\nd_ns = 1.0\ne_ns = 2.0\nf_ns = 1.0\n";
  const std::string sta = "a_ns = 1.05\nb_ns = 1.3\nc_ns = 1.0\nd_ns = 1.02\ne_ns = 1.0\nf_ns = 2.0\n";
  const std::string pending = "cascade:tt_025C_1v80/d_ns  measured miss\ncascade:tt_025C_1v80/e_ns  measured miss\n"
                              "cascade:tt_025C_1v80/f_ns  measured miss\ncascade:ss_100C_1v60/b_ns  measured miss\n";
  CommandRun all = compareCascadeCommand("all", bothSettings(bench), sta, pending);
  EXPECT_TRUE(all.failed) << all.output;
  const std::map<std::string, std::string> verdicts{{"a_ns", "ok"},         {"b_ns", "FAIL"},        {"c_ns", "FAIL"},
                                                    {"d_ns", "STALE ROW"},  {"e_ns", "listed miss"}, {"f_ns", "listed miss"}};
  for (const auto& [figure, verdict] : verdicts) EXPECT_EQ(verdictOf(all.output, figure), verdict) << all.output;
  EXPECT_NE(all.output.find("3 figure(s) fail"), std::string::npos) << all.output;

  CommandRun known = compareCascadeCommand("known", bothSettings("a_ns = 1.0\ne_ns = 2.0\nf_ns = 1.0\n"), "a_ns = 0.9\ne_ns = 1.0\nf_ns = 2.0\n",
                                           rowsFor(pending, {"e_ns", "f_ns"}));
  EXPECT_FALSE(known.failed) << known.output;
  EXPECT_EQ(known.output.find("fail"), std::string::npos) << known.output;

  struct Alone {
    std::string bench, sta, verdict;
  };
  for (const auto& [figure, alone] : std::map<std::string, Alone>{{"b_ns", {"1.0", "1.3", "FAIL"}}, {"c_ns", {"1.3", "1.0", "FAIL"}},
                                                                  {"d_ns", {"1.0", "1.02", "STALE ROW"}}}) {
    CommandRun run = compareCascadeCommand(figure, bothSettings(figure + " = " + alone.bench + "\n"), figure + " = " + alone.sta + "\n", rowsFor(pending, {figure}));
    EXPECT_TRUE(run.failed) << run.output;
    EXPECT_EQ(verdictOf(run.output, figure), alone.verdict) << run.output;
    EXPECT_NE(run.output.find("1 figure(s) fail"), std::string::npos) << run.output;
  }
}

const std::string kBench = "ss16t_cout_rise_ns = 4.5200\nss16t_cout_rise_ns = 4.3100\n";
const std::string kSta = "ss16t_cout_rise_ns = 4.6000\n";

TEST(CompareCascadeCommand, TheSlowerSettingIsComparedWithOpenSTA) {
  CommandRun run = compareCascadeCommand("slower", kBench, kSta, "");
  EXPECT_FALSE(run.failed) << run.output;
  EXPECT_NE(run.output.find("ss16t_cout_rise_ns         bench   4.5200 ns  OpenSTA   4.6000 ns    +1.8%  ok"), std::string::npos) << run.output;
}

TEST(CompareCascadeCommand, AFailedMeasureInTheBenchLogFails) {
  CommandRun run = compareCascadeCommand("failed", kBench + "Error: measure  ss16t_cout_rise  trig(TARG) : out of interval\n", kSta, "");
  EXPECT_TRUE(run.failed);
  EXPECT_NE(run.output.find("bench.txt:3: ngspice: Error: measure  ss16t_cout_rise"), std::string::npos) << run.output;
}

TEST(CompareCascadeCommand, APendingRowThatNamesNoFigureFails) {
  CommandRun run = compareCascadeCommand("misspelt", kBench, kSta, "cascade:tt_025C_1v80/ss16t_cout_rice_ns  measured miss: a misspelt figure\n");
  EXPECT_TRUE(run.failed);
  EXPECT_NE(run.output.find("the pending row cascade:tt_025C_1v80/ss16t_cout_rice_ns names no figure of the bench"), std::string::npos)
      << run.output;
}

}  // namespace
}  // namespace sumplace

#include <gtest/gtest.h>

#include <cstdlib>

#include "smt.h"
#include "support.h"

namespace sumplace {
namespace {

const char* kModel =
    "(declare-const x Int)\n(declare-const y Int)\n(declare-const b Bool)\n"
    "(assert (>= x 3))\n(assert (>= y (+ x 2)))\n(assert (= b (> y 4)))\n(minimize (+ x y))\n";

SolverSettings settings(SolverPath path, uint64_t rlimit) {
  SolverSettings s = loadSolverSettings(test::sourcePath("generator/solver.toml"));
  s.path = path;
  s.rlimit = rlimit;
  s.workDir = test::temporaryDirectory(std::string("smt_") + ::testing::UnitTest::GetInstance()->current_test_info()->name());
  return s;
}

std::string failure(const std::string& text, const SolverSettings& s) {
  try {
    solveModel(text, "testcell", "place", s);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

TEST(Smt, ApiSolvesAndReadsEveryConstant) {
  if (!apiAvailable()) GTEST_SKIP() << "this build has no z3 API";
  SolveResult r = solveModel(kModel, "testcell", "place", settings(SolverPath::Api, 100000));
  EXPECT_EQ(r.values.at("x"), 3);
  EXPECT_EQ(r.values.at("y"), 5);
  EXPECT_EQ(r.values.at("b"), 1);
  EXPECT_GT(r.rlimitUsed, 0u);
}

TEST(Smt, ShimSolvesTheSameText) {
  SolveResult r = solveModel(kModel, "testcell", "place", settings(SolverPath::Shim, 100000));
  EXPECT_EQ(r.values.at("x"), 3);
  EXPECT_EQ(r.values.at("y"), 5);
  EXPECT_EQ(r.values.at("b"), 1);
}

TEST(Smt, TinyRlimitIsUnknownAndFails) {
  if (!apiAvailable()) GTEST_SKIP() << "this build has no z3 API";
  std::string why = failure(kModel, settings(SolverPath::Api, 1));
  EXPECT_NE(why.find("testcell: place stage: unknown"), std::string::npos) << why;
}

TEST(Smt, TinyRlimitFailsThroughTheShimToo) {
  std::string why = failure(kModel, settings(SolverPath::Shim, 1));
  EXPECT_NE(why.find("testcell: place stage: unknown"), std::string::npos) << why;
}

// Ten pigeons in nine holes: unsat after about 2 s of search, far longer than a
// 1 ms backstop. Nine in eight, at about 0.5 s, reached its verdict through the
// shim once on a loaded machine.
std::string pigeonholes() {
  const int holes = 9;
  std::string text;
  for (int p = 0; p <= holes; ++p)
    for (int h = 0; h < holes; ++h) text += "(declare-const p" + std::to_string(p) + "_" + std::to_string(h) + " Bool)\n";
  for (int p = 0; p <= holes; ++p) {
    text += "(assert (or";
    for (int h = 0; h < holes; ++h) text += " p" + std::to_string(p) + "_" + std::to_string(h);
    text += "))\n";
  }
  for (int h = 0; h < holes; ++h)
    for (int a = 0; a <= holes; ++a)
      for (int b = a + 1; b <= holes; ++b)
        text += "(assert (not (and p" + std::to_string(a) + "_" + std::to_string(h) + " p" + std::to_string(b) + "_" + std::to_string(h) + ")))\n";
  return text;
}

// A backstop far shorter than the solve, under an rlimit that the solve never reaches.
SolverSettings tinyBackstop(SolverPath path) {
  SolverSettings s = settings(path, 4000000000u);
  s.backstopSeconds = 0.001;
  return s;
}

TEST(Smt, TheBackstopEndsASolveAsAFailure) {
  if (!apiAvailable()) GTEST_SKIP() << "this build has no z3 API";
  std::string why = failure(pigeonholes(), tinyBackstop(SolverPath::Api));
  EXPECT_NE(why.find("testcell: place stage: unknown"), std::string::npos) << why;
  EXPECT_NE(why.find("backstop"), std::string::npos) << why;
}

TEST(Smt, TheBackstopEndsASolveThroughTheShimToo) {
  std::string why = failure(pigeonholes(), tinyBackstop(SolverPath::Shim));
  EXPECT_NE(why.find("testcell: place stage: unknown"), std::string::npos) << why;
}

// The shim reports the time it took, so its failure can name the backstop as the API path's does.
TEST(Smt, TheShimNamesTheBackstop) {
  std::string why = failure(pigeonholes(), tinyBackstop(SolverPath::Shim));
  EXPECT_NE(why.find("backstop"), std::string::npos) << why;
}

// Without the backstop the same model runs to its verdict, so the failures above are the backstop's.
TEST(Smt, TheSameModelIsUnsatWithoutTheBackstop) {
  SolverSettings s = settings(SolverPath::Shim, 4000000000u);
  s.backstopSeconds = 60;
  std::string why = failure(pigeonholes(), s);
  EXPECT_NE(why.find("testcell: place stage: unsat"), std::string::npos) << why;
}

TEST(Smt, UnsatFailsAndSaysSo) {
  std::string why = failure("(declare-const x Int)\n(assert (> x 1))\n(assert (< x 0))\n", settings(SolverPath::Shim, 100000));
  EXPECT_NE(why.find("unsat"), std::string::npos) << why;
}

TEST(Smt, NoLimitIsRefused) {
  std::string why = failure(kModel, settings(SolverPath::Shim, 0));
  EXPECT_NE(why.find("no rlimit"), std::string::npos) << why;
}

TEST(Smt, TheShimRefusesAnotherZ3) {
  std::string dir = test::temporaryDirectory("pin");
  writeFile(dir + "/m.smt2", kModel);
  std::string command = std::string(SUMPLACE_PYTHON) + " " + SUMPLACE_SHIM + " --pin 0.0.0 --rlimit 1000 --timeout-ms 1000 " + dir + "/m.smt2 > " + dir + "/out";
  EXPECT_NE(std::system(command.c_str()), 0);
  EXPECT_NE(readFile(dir + "/out").find("not the pinned 0.0.0"), std::string::npos);
}

// Both paths solve the same text, so the layout of a small cell is byte-equal.
TEST(Smt, ApiAndShimDrawTheSameCell) {
  if (!apiAvailable()) GTEST_SKIP() << "this build has no z3 API";
  std::string api = test::temporaryDirectory("api"), shim = test::temporaryDirectory("shim");
  std::string cell = test::sourcePath("tests/cases/sumplace__testinv_1");
  std::string base = std::string(SUMPLACE_BINARY) + " build " + cell + " --only-table --rules " + test::sourcePath("rules/sky130.toml") +
                     " --solver-config " + test::sourcePath("generator/solver.toml");
  ASSERT_EQ(std::system((base + " --solver api --out " + api + " > /dev/null").c_str()), 0);
  ASSERT_EQ(std::system((base + " --solver shim --out " + shim + " > /dev/null").c_str()), 0);
  std::string a = readFile(api + "/mag/sumplace__testinv_1.mag"), b = readFile(shim + "/mag/sumplace__testinv_1.mag");
  EXPECT_FALSE(a.empty());
  EXPECT_EQ(a, b);
}

}  // namespace
}  // namespace sumplace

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

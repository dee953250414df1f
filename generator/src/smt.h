#pragma once
#include <cstdint>
#include <map>
#include <string>

#include "common.h"

namespace sumplace {

// How an SMT-LIB2 model is solved: through the z3 API, or by the Python shim
// with the same pinned z3. Both read the same text.
enum class SolverPath { Api, Shim };

struct SolverSettings {
  SolverPath path = SolverPath::Api;
  uint64_t rlimit = 0;          // resource limit per solve, counted by z3
  double backstopSeconds = 0;   // wall clock that only ever ends a solve as a failure
  std::string workDir = "build/smt";
  bool keepText = false;        // leave each model's text in workDir
};

struct SolveResult {
  std::map<std::string, int64_t> values;  // Int constants; Bool ones as 0 or 1
  uint64_t rlimitUsed = 0;
  double seconds = 0;
};

// Runs one model; an unsat, unknown or exhausted solve throws an Error that
// names the cell and the stage.
SolveResult solveModel(const std::string& text, const std::string& cell, const std::string& stage, const SolverSettings& settings);

bool apiAvailable();

// z3 counts rlimit in an unsigned 32-bit word, so 1 to 4294967295 is the valid range.
constexpr uint64_t kLargestRlimit = 4294967295u;

// z3 reads a timeout of 0 ms or 4294967295 ms as none. The backstop, ten times
// longest_solve_seconds, stays well inside with seconds from 0.0001 to 400000.
constexpr double kShortestSolveSeconds = 0.0001;
constexpr double kLongestSolveSeconds = 400000;

// Reads rlimit and the backstop from generator/solver.toml.
SolverSettings loadSolverSettings(const std::string& path);

// What the shim writes: a status line, the rlimit used, the seconds and every value.
struct ShimAnswer {
  std::string verdict;  // sat, unsat or unknown
  std::string reason;   // why it is unknown
  SolveResult result;
};
ShimAnswer readShimAnswer(const std::string& text, const std::string& file);

// Small helpers for SMT-LIB2 text.
std::string smtInt(int64_t value);
std::string smtSum(const std::vector<std::string>& terms);

}  // namespace sumplace

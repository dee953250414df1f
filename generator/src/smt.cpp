#include "smt.h"

#include <algorithm>
#include <charconv>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <vector>

#include "toml.h"

#ifdef SUMPLACE_Z3_API
#include <z3++.h>
#endif

namespace sumplace {

std::string smtInt(int64_t value) { return value < 0 ? "(- " + std::to_string(-value) + ")" : std::to_string(value); }

std::string smtSum(const std::vector<std::string>& terms) {
  if (terms.empty()) return "0";
  if (terms.size() == 1) return terms[0];
  std::string text = "(+";
  for (const auto& term : terms) text += " " + term;
  return text + ")";
}

bool apiAvailable() {
#ifdef SUMPLACE_Z3_API
  return true;
#else
  return false;
#endif
}

SolverSettings loadSolverSettings(const std::string& path) {
  TomlDocument doc = TomlDocument::load(path);
  for (const auto& table : doc.tables()) {
    if (table.empty()) {
      if (!doc.table("").empty()) throw Error(doc.where(doc.table("").begin()->second.line) + ": keys must sit in [solver]");
      continue;
    }
    if (table != "solver") throw Error(doc.where(doc.tableLine(table)) + ": unknown table [" + table + "]");
  }
  tomlOnlyKeys(doc, "solver", {"rlimit", "longest_solve_seconds"});
  const auto& solver = doc.table("solver");

  SolverSettings settings;
  int64_t rlimit = tomlInteger(doc, "solver", "rlimit");
  if (rlimit < 1 || static_cast<uint64_t>(rlimit) > kLargestRlimit)
    throw Error(doc.where(solver.at("rlimit").line) + ": rlimit " + std::to_string(rlimit) + " is outside 1 to " + std::to_string(kLargestRlimit));
  double longest = tomlNumber(doc, "solver", "longest_solve_seconds");
  if (!(longest >= kShortestSolveSeconds && longest <= kLongestSolveSeconds)) {
    std::ostringstream range;
    range << kShortestSolveSeconds << " to " << kLongestSolveSeconds;
    throw Error(doc.where(solver.at("longest_solve_seconds").line) + ": longest_solve_seconds is outside " + range.str());
  }
  settings.rlimit = static_cast<uint64_t>(rlimit);
  settings.backstopSeconds = 10 * longest;
  settings.path = apiAvailable() ? SolverPath::Api : SolverPath::Shim;
  return settings;
}

namespace {

template <typename Number>
bool readNumber(const std::string& text, Number* value) {
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, *value);
  return error == std::errc() && stop == end;
}

}  // namespace

ShimAnswer readShimAnswer(const std::string& text, const std::string& file) {
  ShimAnswer answer;
  std::istringstream stream(text);
  std::string line;
  int number = 0, statusLine = 0;
  bool haveRlimit = false, haveSeconds = false;
  while (std::getline(stream, line)) {
    ++number;
    std::string where = file + ":" + std::to_string(number);
    auto words = splitWords(line);
    if (words.empty()) continue;
    const std::string& key = words[0];
    if (key == "status") {
      if (!answer.verdict.empty()) throw Error(where + ": a second status line");
      if (words.size() < 2) throw Error(where + ": the status line has no verdict");
      answer.verdict = words[1];
      statusLine = number;
      if (answer.verdict != "sat" && answer.verdict != "unsat" && answer.verdict != "unknown")
        throw Error(where + ": '" + answer.verdict + "' is not sat, unsat or unknown");
      if (answer.verdict != "unknown" && words.size() > 2) throw Error(where + ": the status line has extra words");
      for (size_t i = 2; i < words.size(); ++i) answer.reason += (i > 2 ? " " : "") + words[i];
      continue;
    }
    int64_t value = 0;
    if (key == "rlimit") {
      if (haveRlimit) throw Error(where + ": a second rlimit line");
      if (words.size() != 2 || !readNumber(words[1], &value) || value < 0) throw Error(where + ": the rlimit used is not a whole number");
      answer.result.rlimitUsed = static_cast<uint64_t>(value);
      haveRlimit = true;
    } else if (key == "seconds") {
      if (haveSeconds) throw Error(where + ": a second seconds line");
      double seconds = 0;
      if (words.size() != 2 || !readNumber(words[1], &seconds) || !std::isfinite(seconds) || seconds < 0)
        throw Error(where + ": the seconds are not a time");
      answer.result.seconds = seconds;
      haveSeconds = true;
    } else if (key == "value") {
      if (words.size() != 3 || !readNumber(words[2], &value)) throw Error(where + ": a value line needs a name and a whole number");
      if (!answer.result.values.emplace(words[1], value).second) throw Error(where + ": " + words[1] + " has a second value");
    } else {
      throw Error(where + ": '" + key + "' is not a line of the shim's answer");
    }
  }
  if (answer.verdict.empty() || !haveRlimit || !haveSeconds)
    throw Error(file + ":" + std::to_string(std::max(number, 1)) + ": the answer lacks its status, rlimit or seconds line");
  if (answer.verdict != "sat" && !answer.result.values.empty()) throw Error(file + ":" + std::to_string(statusLine) + ": an answer that is not sat carries values");
  return answer;
}

namespace {

std::string failure(const std::string& cell, const std::string& stage, const std::string& why) {
  return cell + ": " + stage + " stage: " + why;
}

#ifdef SUMPLACE_Z3_API
SolveResult solveApi(const std::string& text, const std::string& cell, const std::string& stage, const SolverSettings& settings) {
  z3::set_param("smt.random_seed", 1);
  z3::set_param("sat.random_seed", 1);
  z3::context context;
  z3::optimize optimizer(context);
  z3::params params(context);
  params.set("rlimit", static_cast<unsigned>(settings.rlimit));
  params.set("timeout", static_cast<unsigned>(settings.backstopSeconds * 1000));
  params.set("maxsat_engine", "wmax");
  optimizer.set(params);
  try {
    optimizer.from_string(text.c_str());
  } catch (const z3::exception& e) {
    throw Error(failure(cell, stage, std::string("the model text is not accepted: ") + e.msg()));
  }
  auto start = std::chrono::steady_clock::now();
  z3::check_result status = optimizer.check();
  SolveResult result;
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  z3::stats stats = optimizer.statistics();
  for (unsigned i = 0; i < stats.size(); ++i)
    if (stats.key(i) == "rlimit count") result.rlimitUsed = static_cast<uint64_t>(stats.is_uint(i) ? stats.uint_value(i) : stats.double_value(i));
  if (status == z3::unsat) throw Error(failure(cell, stage, "unsat: no layout meets every constraint within the widest allowed cell"));
  if (status == z3::unknown) {
    std::string reason = Z3_optimize_get_reason_unknown(context, optimizer);
    if (result.seconds >= settings.backstopSeconds * 0.99) reason = "the wall-clock backstop of " + std::to_string(settings.backstopSeconds) + " s ended it";
    throw Error(failure(cell, stage, "unknown after " + std::to_string(result.rlimitUsed) + " of rlimit " + std::to_string(settings.rlimit) + " (" + reason + ")"));
  }
  z3::model model = optimizer.get_model();
  for (unsigned i = 0; i < model.num_consts(); ++i) {
    z3::func_decl decl = model.get_const_decl(i);
    z3::expr value = model.get_const_interp(decl);
    std::string name = decl.name().str();
    if (value.is_bool()) result.values[name] = value.is_true() ? 1 : 0;
    else if (value.is_int()) {
      int64_t number = 0;
      if (!value.is_numeral_i64(number)) throw Error(failure(cell, stage, "value of " + name + " is out of range"));
      result.values[name] = number;
    }
  }
  return result;
}
#endif

SolveResult solveShim(const std::string& text, const std::string& cell, const std::string& stage, const SolverSettings& settings) {
  std::filesystem::create_directories(settings.workDir);
  std::string base = settings.workDir + "/" + cell + "." + stage;
  std::string modelFile = base + ".smt2";
  std::string answerFile = base + ".answer";
  writeFile(modelFile, text);
  std::string command = std::string("\"") + SUMPLACE_PYTHON + "\" \"" + SUMPLACE_SHIM + "\" --pin " + SUMPLACE_Z3_PIN +
                        " --rlimit " + std::to_string(settings.rlimit) + " --timeout-ms " +
                        std::to_string(static_cast<uint64_t>(settings.backstopSeconds * 1000)) + " \"" + modelFile + "\" > \"" +
                        answerFile + "\"";
  int status = std::system(command.c_str());
  std::string answer;
  try {
    answer = readFile(answerFile);
  } catch (const Error&) {
    throw Error(failure(cell, stage, "the shim wrote no answer"));
  }
  if (status != 0) throw Error(failure(cell, stage, "the shim failed: " + trim(answer)));
  ShimAnswer read = readShimAnswer(answer, answerFile);
  if (!settings.keepText) {
    std::filesystem::remove(modelFile);
    std::filesystem::remove(answerFile);
  }
  if (read.verdict == "unsat") throw Error(failure(cell, stage, "unsat: no layout meets every constraint within the widest allowed cell"));
  if (read.verdict != "sat") {
    std::string reason = read.reason;
    if (read.result.seconds >= settings.backstopSeconds * 0.99) reason = "the wall-clock backstop of " + std::to_string(settings.backstopSeconds) + " s ended it";
    throw Error(failure(cell, stage, "unknown after " + std::to_string(read.result.rlimitUsed) + " of rlimit " + std::to_string(settings.rlimit) + " (" + reason + ")"));
  }
  return read.result;
}

}  // namespace

SolveResult solveModelInner(const std::string& text, const std::string& cell, const std::string& stage, const SolverSettings& settings);

SolveResult solveModel(const std::string& text, const std::string& cell, const std::string& stage, const SolverSettings& settings) {
  SolveResult result = solveModelInner(text, cell, stage, settings);
  if (std::getenv("SUMPLACE_DEBUG")) std::cerr << cell << " " << stage << ": rlimit " << result.rlimitUsed << ", " << result.seconds << " s" << std::endl;
  return result;
}

SolveResult solveModelInner(const std::string& text, const std::string& cell, const std::string& stage, const SolverSettings& settings) {
  if (settings.rlimit == 0 || settings.backstopSeconds <= 0) throw Error(failure(cell, stage, "no rlimit or backstop is set"));
  if (settings.keepText && settings.path == SolverPath::Api) {
    std::filesystem::create_directories(settings.workDir);
    writeFile(settings.workDir + "/" + cell + "." + stage + ".smt2", text);
  }
  if (settings.path == SolverPath::Shim) return solveShim(text, cell, stage, settings);
#ifdef SUMPLACE_Z3_API
  return solveApi(text, cell, stage, settings);
#else
  throw Error(failure(cell, stage, "this build has no z3 API; use the shim"));
#endif
}

}  // namespace sumplace

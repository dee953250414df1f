#include "smt.h"

#include <chrono>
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

std::string pinnedZ3Version() { return SUMPLACE_Z3_PIN; }

SolverSettings loadSolverSettings(const std::string& path) {
  TomlDocument doc = TomlDocument::load(path);
  for (const auto& table : doc.tables())
    if (!table.empty() && table != "solver") throw Error(doc.where(doc.tableLine(table)) + ": unknown table [" + table + "]");
  tomlOnlyKeys(doc, "solver", {"rlimit", "longest_solve_seconds"});
  SolverSettings settings;
  double rlimit = tomlNumber(doc, "solver", "rlimit");
  double longest = tomlNumber(doc, "solver", "longest_solve_seconds");
  if (rlimit < 1) throw Error(doc.where(doc.table("solver").at("rlimit").line) + ": rlimit must be positive");
  if (longest <= 0) throw Error(doc.where(doc.table("solver").at("longest_solve_seconds").line) + ": the longest solve must be positive");
  settings.rlimit = static_cast<uint64_t>(rlimit);
  settings.backstopSeconds = 10 * longest;
  settings.path = apiAvailable() ? SolverPath::Api : SolverPath::Shim;
  return settings;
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
  SolveResult result;
  std::istringstream stream(answer);
  std::string line, verdict, reason;
  while (std::getline(stream, line)) {
    auto words = splitWords(line);
    if (words.empty()) continue;
    if (words[0] == "status" && words.size() >= 2) {
      verdict = words[1];
      for (size_t i = 2; i < words.size(); ++i) reason += (i > 2 ? " " : "") + words[i];
    } else if (words[0] == "rlimit" && words.size() == 2) result.rlimitUsed = std::stoull(words[1]);
    else if (words[0] == "seconds" && words.size() == 2) result.seconds = std::stod(words[1]);
    else if (words[0] == "value" && words.size() == 3) result.values[words[1]] = std::stoll(words[2]);
    else throw Error(failure(cell, stage, "the shim's answer has an unread line: " + line));
  }
  if (!settings.keepText) {
    std::filesystem::remove(modelFile);
    std::filesystem::remove(answerFile);
  }
  if (verdict == "unsat") throw Error(failure(cell, stage, "unsat: no layout meets every constraint within the widest allowed cell"));
  if (verdict != "sat")
    throw Error(failure(cell, stage, "unknown after " + std::to_string(result.rlimitUsed) + " of rlimit " + std::to_string(settings.rlimit) + " (" + reason + ")"));
  return result;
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

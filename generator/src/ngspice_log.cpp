#include "ngspice_log.h"

#include <sstream>
#include <vector>

#include "common.h"

namespace sumplace {
namespace {

// Each as ngspice 45 words it, in lower case. benches/ngspice_log.py holds the
// same lists, and tests/cases/ngspice/messages.txt holds both to them.
const std::vector<std::string> kDropped{"ignored",        "not a valid",           "can't find model", "could not find",
                                        "could not set",  "non-existent",          "unrecognized parameter",
                                        "unknown subckt", "unknown model",         "unknown parameter",
                                        "no such command", "unimplemented"};
const std::vector<std::string> kFailed{"error",        "failed",        "abort",           "too small",     "singular",
                                       "no such variable", "no such vector", "not available", "interrupted"};

bool holdsAny(const std::string& text, const std::vector<std::string>& words) {
  for (const auto& word : words)
    if (text.find(word) != std::string::npos) return true;
  return false;
}

}  // namespace

LogVerdict judgeLogLine(const std::string& line) {
  const std::string lowered = lower(line);
  if (holdsAny(lowered, kDropped)) return LogVerdict::Dropped;
  if (holdsAny(lowered, kFailed)) return LogVerdict::Failed;
  return LogVerdict::Clean;
}

std::string verdictWords(LogVerdict verdict) {
  return verdict == LogVerdict::Dropped ? "ngspice dropped a line or parameter" : "ngspice";
}

void checkNgspiceLog(const std::string& text, const std::string& log) {
  std::istringstream lines(text);
  std::string line;
  for (int number = 1; std::getline(lines, line); ++number) {
    LogVerdict verdict = judgeLogLine(line);
    if (verdict != LogVerdict::Clean) throw Error(log + ":" + std::to_string(number) + ": " + verdictWords(verdict) + ": " + trim(line));
  }
}

}  // namespace sumplace

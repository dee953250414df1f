#include "characterise/output_parser.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "ngspice_log.h"

namespace sumplace {
namespace {

double numberIn(const std::string& word, const std::string& where) {
  char* end = nullptr;
  double v = std::strtod(word.c_str(), &end);
  if (end == word.c_str() || *end != '\0' || !std::isfinite(v)) throw Error(where + ": '" + word + "' is not a number");
  return v;
}

// The measure that a failure line names: `Error: measure  a50  when(WHEN) ...`
// or ` meas tran a50 when ... failed!`.
std::string failedMeasure(const std::string& line) {
  auto words = splitWords(line);
  for (size_t k = 0; k + 1 < words.size(); ++k) {
    if (lower(words[k]) == "measure") return words[k + 1];
    if (words[k] == "meas" && k + 2 < words.size()) return words[k + 2];
  }
  return "";
}

Measured measuredFrom(const std::map<std::string, double>& v) {
  Measured m;
  // edge a follows the input's first edge and edge b its second
  m.riseDelay = v.at("a50") - v.at("tin1");
  m.riseSlew = std::fabs(v.at("ahi") - v.at("alo"));
  m.fallDelay = v.at("b50") - v.at("tin2");
  m.fallSlew = std::fabs(v.at("bhi") - v.at("blo"));
  m.riseSupply = v.at("qa");
  m.fallSupply = v.at("qb");
  m.riseWindow = v.at("ea");
  m.fallWindow = v.at("eb");
  m.riseSettled = v.at("sa");
  m.fallSettled = v.at("sb");
  m.riseLoad = v.at("la");
  m.fallLoad = v.at("lb");
  m.riseInputCharge = v.at("ca");
  m.fallInputCharge = v.at("cb");
  return m;
}

// What the lines of a log hold, before they are checked for completeness.
struct Collected {
  std::vector<std::map<std::string, double>> values;
  std::map<int, double> leak;
  std::map<std::string, std::map<std::string, double>> charge;
};

}  // namespace

const std::vector<std::string>& measureNames() {
  static const std::vector<std::string> names{"tin1", "tin2", "a50", "alo", "ahi", "b50", "blo", "bhi", "qa",
                                              "qb",   "ea",   "eb",  "sa",  "sb",  "la",  "lb",  "ca",  "cb"};
  return names;
}

DeckResults parseDeckOutput(const std::string& text, const std::string& log, int transients, int leakageStates,
                            const std::vector<std::string>& chargedOutputs) {
  const auto& names = measureNames();
  Collected found;
  found.values.resize(transients);
  std::istringstream lines(text);
  std::string line;
  int number = 0, current = -1;
  while (std::getline(lines, line)) {
    ++number;
    std::string where = log + ":" + std::to_string(number);
    LogVerdict verdict = judgeLogLine(line);
    if (verdict != LogVerdict::Clean) throw DeckFailure(where + ": " + verdictWords(verdict) + ": " + trim(line), current, failedMeasure(line));
    auto words = splitWords(line);
    if (words.empty() || words[0] != "sumplace") continue;
    if (words.size() == 5 && words[1] == "cap") {
      if (std::find(chargedOutputs.begin(), chargedOutputs.end(), words[2]) == chargedOutputs.end() || (words[3] != "rise" && words[3] != "fall"))
        throw Error(where + ": '" + trim(line) + "' is no charge this deck measures");
      found.charge[words[2]][words[3]] = numberIn(words[4], where);
      continue;
    }
    if (words.size() == 4 && words[1] == "leak") {
      int state = static_cast<int>(numberIn(words[2], where));
      if (state < 0 || state >= leakageStates) throw Error(where + ": leakage state " + words[2] + " is out of range");
      found.leak[state] = numberIn(words[3], where);
      continue;
    }
    if (words.size() == 3 && words[2] == "begin") {
      current = static_cast<int>(numberIn(words[1], where));
      if (current < 0 || current >= transients) throw Error(where + ": transient " + words[1] + " is out of range");
      continue;
    }
    if (words.size() != 4) throw Error(where + ": '" + trim(line) + "' is not 'sumplace K NAME VALUE'");
    int k = static_cast<int>(numberIn(words[1], where));
    if (k < 0 || k >= transients) throw Error(where + ": transient " + words[1] + " is out of range");
    if (std::find(names.begin(), names.end(), words[2]) == names.end()) throw Error(where + ": unknown measure " + words[2]);
    found.values[k][words[2]] = numberIn(words[3], where);
  }

  DeckResults results;
  for (int k = 0; k < transients; ++k) {
    for (const auto& name : names)
      if (!found.values[k].count(name)) throw Error(log + ": transient " + std::to_string(k) + " has no value for " + name);
    results.transients.push_back(measuredFrom(found.values[k]));
  }
  for (int s = 0; s < leakageStates; ++s) {
    if (!found.leak.count(s)) throw Error(log + ": leakage state " + std::to_string(s) + " has no value");
    results.leakage.push_back(found.leak.at(s));
  }
  for (const auto& output : chargedOutputs) {
    auto& charge = found.charge[output];
    if (!charge.count("rise") || !charge.count("fall")) throw Error(log + ": output " + output + " has no charge for both edges");
    results.outputCharge[output] = {charge.at("rise"), charge.at("fall")};
  }
  return results;
}

}  // namespace sumplace

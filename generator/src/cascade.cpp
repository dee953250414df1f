#include "cascade.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "common.h"
#include "ngspice_log.h"

namespace sumplace {

std::string benchDeck(const std::string& bench, const std::string& benchPath, const Corner& corner, const std::string& kitModels,
                      const std::vector<std::string>& netlists) {
  size_t end = bench.find('\n');
  if (bench.empty() || bench[0] != '*' || end == std::string::npos) throw Error(benchPath + ":1: a bench starts with its title line");
  std::ostringstream deck;
  char vdd[32];
  std::snprintf(vdd, sizeof vdd, "%g", corner.vdd);
  deck << bench.substr(0, end + 1);
  deck << ".lib \"" << kitModels << "\" " << corner.process << "\n";
  deck << ".temp " << corner.temperature << "\n";
  deck << ".param vdd=" << vdd << "\n";
  for (const auto& netlist : netlists) deck << ".include \"" << netlist << "\"\n";
  deck << bench.substr(end + 1);
  return deck.str();
}

namespace {

struct FigureLine {
  std::string name, where;
  double value = 0;
};

std::vector<FigureLine> figureLines(const std::string& text, const std::string& log) {
  std::vector<FigureLine> found;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    auto words = splitWords(line);
    if (words.size() != 3 || words[1] != "=" || words[0].size() < 4 || words[0].compare(words[0].size() - 3, 3, "_ns") != 0) continue;
    std::string where = log + ":" + std::to_string(number);
    char* stop = nullptr;
    double value = std::strtod(words[2].c_str(), &stop);
    if (stop == words[2].c_str() || *stop != '\0' || !std::isfinite(value)) throw Error(where + ": '" + words[2] + "' is not a number");
    found.push_back({words[0], where, value});
  }
  if (found.empty()) throw Error(log + ": no figure");
  return found;
}

}  // namespace

std::map<std::string, double> readFigureLines(const std::string& text, const std::string& log) {
  std::map<std::string, double> figures;
  for (const auto& figure : figureLines(text, log)) {
    if (figures.count(figure.name)) throw Error(figure.where + ": " + figure.name + " is given twice");
    figures[figure.name] = figure.value;
  }
  return figures;
}

std::map<std::string, double> readBenchFigures(const std::string& text, const std::string& log) {
  checkNgspiceLog(text, log);
  std::map<std::string, std::vector<double>> settings;
  for (const auto& figure : figureLines(text, log)) settings[figure.name].push_back(figure.value);
  std::map<std::string, double> slower;
  for (const auto& [name, values] : settings) {
    if (values.size() != kCascadeSettings)
      throw Error(log + ": " + name + " is given " + std::to_string(values.size()) + " time(s), not once for each of the " +
                  std::to_string(kCascadeSettings) + " settings of A and B");
    slower[name] = *std::max_element(values.begin(), values.end());
  }
  return slower;
}

std::vector<CascadeRow> compareCascade(const std::map<std::string, double>& bench, const std::map<std::string, double>& sta,
                                       const std::string& corner, const std::vector<std::string>& listed, const std::vector<std::string>& corners) {
  const std::string prefix = "cascade:";
  for (const auto& key : listed) {
    size_t slash = key.rfind(prefix, 0) == 0 ? key.find('/') : std::string::npos;
    std::string rowCorner = slash == std::string::npos ? "" : key.substr(prefix.size(), slash - prefix.size());
    if (std::find(corners.begin(), corners.end(), rowCorner) == corners.end())
      throw Error(corner + ": the pending row " + key + " names no corner of the limits file");
    if (rowCorner == corner && !bench.count(key.substr(slash + 1)))
      throw Error(corner + ": the pending row " + key + " names no figure of the bench");
  }
  for (const auto& [figure, value] : bench)
    if (!sta.count(figure)) throw Error(corner + ": OpenSTA gives no " + figure);
  for (const auto& [figure, value] : sta)
    if (!bench.count(figure)) throw Error(corner + ": the bench gives no " + figure);
  std::vector<CascadeRow> rows;
  for (const auto& [figure, value] : bench) {
    if (!(value > 0)) throw Error(corner + ": the bench's " + figure + " is not a positive delay");
    CascadeRow row;
    row.figure = figure;
    row.bench = value;
    row.sta = sta.at(figure);
    row.share = (row.sta - row.bench) / row.bench;
    row.within = std::fabs(row.share) <= kCascadeTolerance;
    row.listed = std::find(listed.begin(), listed.end(), "cascade:" + corner + "/" + figure) != listed.end();
    rows.push_back(row);
  }
  return rows;
}

std::vector<std::string> pendingKeys(const std::string& pendingPath, const std::string& prefix) {
  std::vector<std::string> keys;
  std::istringstream lines(readFile(pendingPath));
  std::string line;
  while (std::getline(lines, line)) {
    auto words = splitWords(line);
    if (!words.empty() && words[0].rfind(prefix, 0) == 0) keys.push_back(words[0]);
  }
  return keys;
}

}  // namespace sumplace

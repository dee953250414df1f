#include "reports.h"

#include <algorithm>
#include <charconv>
#include <cstdio>
#include <limits>
#include <sstream>

namespace sumplace {
namespace {

constexpr Coord kSite = 92;
constexpr Coord kHeight = 544;
constexpr int64_t kMostCount = std::numeric_limits<int>::max();

std::string areaText(Coord width) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f", toUm(width) * toUm(kHeight));
  return buffer;
}

int64_t wholeField(const std::string& text, const std::string& where, const std::string& what, int64_t least, int64_t most) {
  int64_t value = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, value);
  if (error != std::errc() || stop != end) throw Error(where + ": " + what + " '" + text + "' is not a whole number");
  if (value < least || value > most)
    throw Error(where + ": " + what + " " + text + " is outside " + std::to_string(least) + " to " + std::to_string(most));
  return value;
}

}  // namespace

SolveFigures figuresOf(const CellLayout& layout) {
  SolveFigures f;
  f.sites = layout.sites;
  f.width = layout.width;
  for (const auto& landing : layout.landings) {
    ++f.landings;
    if (landing.cuts >= 2) ++f.doubled;
  }
  return f;
}

std::string writeFigures(const CellFigures& figures) {
  std::ostringstream out;
  out << "cell " << figures.cell << "\n";
  out << "source " << figures.source << "\n";
  for (const auto& [name, f] : {std::make_pair("table", figures.table), std::make_pair("minima", figures.minima)})
    out << name << " " << f.sites << " " << f.width << " " << f.landings << " " << f.doubled << "\n";
  for (const auto& s : figures.singles)
    out << "single " << s.net << "\t" << s.where << "\t" << s.x << "\t" << s.y << "\t" << s.reason << "\n";
  return out.str();
}

CellFigures readFigures(const std::string& text, const std::string& file) {
  CellFigures figures;
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  bool table = false, minima = false;
  std::vector<int> singleLines;
  while (std::getline(stream, line)) {
    ++number;
    std::string where = file + ":" + std::to_string(number);
    if (line.empty()) continue;
    size_t space = line.find(' ');
    std::string key = line.substr(0, space);
    std::string rest = space == std::string::npos ? "" : line.substr(space + 1);

    if (key == "cell" || key == "source") {
      std::string& target = key == "cell" ? figures.cell : figures.source;
      if (!target.empty()) throw Error(where + ": a second " + key + " line");
      target = trim(rest);
      if (target.empty()) throw Error(where + ": the " + key + " line names nothing");
      if (key == "cell" && splitWords(target).size() != 1) throw Error(where + ": a cell name is one word");
    } else if (key == "table" || key == "minima") {
      bool& seen = key == "table" ? table : minima;
      if (seen) throw Error(where + ": a second " + key + " line");
      auto words = splitWords(rest);
      if (words.size() != 4) throw Error(where + ": the " + key + " figures are not four numbers");
      SolveFigures& f = key == "table" ? figures.table : figures.minima;
      f.sites = static_cast<int>(wholeField(words[0], where, "sites", 1, kMostCount));
      f.width = wholeField(words[1], where, "width", 0, kMostCount * kSite);
      if (f.width != f.sites * kSite) throw Error(where + ": width " + words[1] + " is not " + words[0] + " sites of " + std::to_string(kSite));
      f.landings = static_cast<int>(wholeField(words[2], where, "landings", 0, kMostCount));
      f.doubled = static_cast<int>(wholeField(words[3], where, "doubled landings", 0, f.landings));
      seen = true;
    } else if (key == "single") {
      std::vector<std::string> parts;
      size_t start = 0;
      for (size_t tab = rest.find('\t'); tab != std::string::npos; tab = rest.find('\t', start)) {
        parts.push_back(rest.substr(start, tab - start));
        start = tab + 1;
      }
      parts.push_back(rest.substr(start));
      if (parts.size() != 5) throw Error(where + ": a single-contact row needs net, place, x, y and reason");
      for (const auto& part : parts)
        if (trim(part).empty()) throw Error(where + ": a single-contact row has an empty field");
      ContactLanding landing;
      landing.net = parts[0];
      landing.where = parts[1];
      landing.x = wholeField(parts[2], where, "x", 0, kMostCount * kSite);
      landing.y = wholeField(parts[3], where, "y", 0, kHeight);
      landing.reason = parts[4];
      figures.singles.push_back(landing);
      singleLines.push_back(number);
    } else {
      throw Error(where + ": '" + key + "' is not a line of the figures");
    }
  }
  if (figures.cell.empty() || !table || !minima)
    throw Error(file + ":" + std::to_string(std::max(number, 1)) + ": the cell line or one of its solves is missing");
  for (size_t i = 0; i < figures.singles.size(); ++i)
    if (figures.singles[i].x > figures.table.width)
      throw Error(file + ":" + std::to_string(singleLines[i]) + ": x " + std::to_string(figures.singles[i].x) + " lies beyond the cell's width of " +
                  std::to_string(figures.table.width));
  return figures;
}

KitReference readKitCell(const std::string& lefPath, const std::string& cell) {
  std::string text = readFile(lefPath);
  size_t macro = text.find("MACRO " + cell + "\n");
  if (macro == std::string::npos) throw Error(lefPath + ": no MACRO " + cell);
  size_t size = text.find("SIZE ", macro);
  if (size == std::string::npos) throw Error(lefPath + ": MACRO " + cell + " has no SIZE");
  std::istringstream words(text.substr(size + 5, 40));
  double width = 0;
  if (!(words >> width)) throw Error(lefPath + ": the SIZE of " + cell + " is not read");
  return {cell, toCoord(width)};
}

std::string marginsReport(const std::vector<CellFigures>& cells, const KitReference& kit) {
  std::ostringstream out;
  out << "<!-- generated by sumplace from rules/sky130.toml and the cells' schematics; do not edit -->\n";
  out << "# What the margins cost\n\n";
  out << "Every cell is solved twice: once at the rule table's values (0.010 um above the kit minimum on spacing, "
         "enclosure and extension rules) and once at the plain kit minima. The first solve is the layout; the second "
         "is drawn, measured and thrown away. A landing is a diffusion or poly contact; doubled ones carry two cuts.\n\n";
  out << "| cell | sites (table) | area um2 (table) | doubled landings (table) | sites (minima) | area um2 (minima) | doubled landings (minima) | sites the margins cost |\n";
  out << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& c : cells) {
    out << "| " << c.cell << " | " << c.table.sites << " | " << areaText(c.table.width) << " | " << c.table.doubled << " of " << c.table.landings
        << " | " << c.minima.sites << " | " << areaText(c.minima.width) << " | " << c.minima.doubled << " of " << c.minima.landings << " | "
        << (c.table.sites - c.minima.sites) << " |\n";
  }
  out << "\nFor comparison, the kit's " << kit.cell << " is " << formatUm(kit.width, 2) << " um wide, " << kit.width / kSite << " sites and "
      << areaText(kit.width) << " um2. Its devices are sized by its own designers, not by our sizing rule, so the widths do not "
         "compare device for device.\n";
  return out.str();
}

std::string contactsReport(const std::vector<CellFigures>& cells) {
  std::ostringstream out;
  out << "<!-- generated by sumplace from rules/sky130.toml and the cells' schematics; do not edit -->\n";
  out << "# Landings left with one contact\n\n";
  out << "Each row is a diffusion or poly landing of the table solve that carries a single cut, with the reason a second "
         "one did not fit without moving anything. Positions are the cut's centre in um.\n";
  for (const auto& c : cells) {
    out << "\n## " << c.cell << "\n\n";
    if (c.singles.empty()) {
      out << "Every landing carries two cuts.\n";
      continue;
    }
    out << "| net | landing | x | y | reason |\n|---|---|---|---|---|\n";
    for (const auto& s : c.singles)
      out << "| " << s.net << " | " << s.where << " | " << formatUm(s.x) << " | " << formatUm(s.y) << " | " << s.reason << " |\n";
  }
  return out.str();
}

}  // namespace sumplace

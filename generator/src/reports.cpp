#include "reports.h"

#include <algorithm>
#include <charconv>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>

#include "netlist.h"
#include "template.h"

namespace sumplace {
namespace {

// The row template's site and height need no rule table, so a default template carries them.
const Template kRow;
constexpr int64_t kMostCount = std::numeric_limits<int>::max();

std::string areaText(Coord width) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f", toUm(width) * toUm(kRow.height));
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

std::string twoDecimals(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f", value);
  return buffer;
}

// 1-based number of the first line that starts with `key`, or 1 when none does.
int lineStarting(const std::string& text, const std::string& key) {
  std::istringstream stream(text);
  std::string line;
  for (int number = 1; std::getline(stream, line); ++number)
    if (line.rfind(key, 0) == 0) return number;
  return 1;
}

KitReference kitCellIn(const std::string& text, const std::string& lefPath, const std::string& cell) {
  size_t macro = text.find("MACRO " + cell + "\n");
  if (macro == std::string::npos) throw Error(lefPath + ": no MACRO " + cell);
  size_t end = text.find("END " + cell + "\n", macro);
  if (end == std::string::npos) throw Error(lefPath + ": MACRO " + cell + " has no END");
  size_t size = text.find("SIZE ", macro);
  if (size == std::string::npos || size > end) throw Error(lefPath + ": MACRO " + cell + " has no SIZE");
  std::istringstream words(text.substr(size + 5, 40));
  double width = 0;
  if (!(words >> width)) throw Error(lefPath + ": the SIZE of " + cell + " is not read");
  return {cell, toCoord(width)};
}

// One figures file with the device count of the schematic it names.
struct Drawn {
  CellFigures figures;
  std::string file;
  int cellLine = 1;
  int devices = 0;
};

Drawn readDrawn(const std::string& path) {
  std::string text = readFile(path);
  Drawn drawn;
  drawn.file = path;
  drawn.figures = readFigures(text, path);
  drawn.cellLine = lineStarting(text, "cell ");
  Schematic schematic = readSchematic(drawn.figures.source);
  if (schematic.name != drawn.figures.cell)
    throw Error(path + ":" + std::to_string(lineStarting(text, "source ")) + ": " + drawn.figures.source + " holds .subckt " + schematic.name +
                ", not " + drawn.figures.cell);
  drawn.devices = static_cast<int>(schematic.devices.size());
  return drawn;
}

std::vector<Drawn> readAllDrawn(const std::vector<std::string>& paths) {
  std::vector<Drawn> all;
  std::map<std::string, std::string> fileOf;
  for (const auto& path : paths) {
    Drawn drawn = readDrawn(path);
    auto [at, fresh] = fileOf.emplace(drawn.figures.cell, path);
    if (!fresh)
      throw Error(path + ":" + std::to_string(drawn.cellLine) + ": " + drawn.figures.cell + " has figures in " + at->second + " already");
    all.push_back(drawn);
  }
  return all;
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
      f.width = wholeField(words[1], where, "width", 0, kMostCount * kRow.site);
      if (f.width != f.sites * kRow.site) throw Error(where + ": width " + words[1] + " is not " + words[0] + " sites of " + std::to_string(kRow.site));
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
      landing.x = wholeField(parts[2], where, "x", 0, kMostCount * kRow.site);
      landing.y = wholeField(parts[3], where, "y", 0, kRow.height);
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

KitReference readKitCell(const std::string& lefPath, const std::string& cell) { return kitCellIn(readFile(lefPath), lefPath, cell); }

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
  out << "\nFor comparison, the kit's " << kit.cell << " is " << formatUm(kit.width, 2) << " um wide, " << kit.width / kRow.site << " sites and "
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

std::string kitCellOf(const std::string& netlist) {
  const std::string prefix = "density__";
  if (netlist.rfind(prefix, 0) != 0 || netlist.size() == prefix.size())
    throw Error(netlist + " is not a benchmark netlist, whose names are density__NAME");
  return "sky130_fd_sc_hd__" + netlist.substr(prefix.size()) + "_1";
}

std::string densityReport(const std::vector<std::string>& benchmarkFigures, const std::vector<std::string>& libraryFigures,
                          const std::string& kitLef) {
  if (benchmarkFigures.empty()) throw Error("the density report needs the figures of at least one benchmark netlist");
  if (libraryFigures.empty()) throw Error("the density report needs the figures of at least one library cell (--library)");
  std::vector<Drawn> netlists = readAllDrawn(benchmarkFigures);
  std::vector<Drawn> cells = readAllDrawn(libraryFigures);
  std::string lef = readFile(kitLef);

  // Rows in a fixed order, whatever the order of the arguments
  std::sort(netlists.begin(), netlists.end(), [](const Drawn& a, const Drawn& b) {
    return std::make_pair(a.devices, a.figures.cell) < std::make_pair(b.devices, b.figures.cell);
  });
  std::sort(cells.begin(), cells.end(), [](const Drawn& a, const Drawn& b) { return a.figures.cell < b.figures.cell; });

  std::ostringstream out;
  out << "<!-- generated by sumplace from the figures of the density benchmark and the library, and the kit's LEF; do not edit -->\n";
  out << "# Density against the kit\n\n";
  out << "The density benchmark is a set of netlists in tests/cases/density/, each with the function and topology of one kit cell "
         "and no device wider than the kit's. They are drawn like the library's cells, at the rule table's values and at the plain "
         "kit minima, but their widths are not held to the sizing rule. The kit cell of density__NAME is sky130_fd_sc_hd__NAME_1, "
         "and its width comes from the kit's LEF in sites of "
      << formatUm(kRow.site, 2) << " um. The ratio is the drawing's sites at the kit minima over the kit cell's sites, so a ratio of "
         "1.00 is as narrow as the kit.\n\n";
  out << "| netlist | devices | kit cell | kit sites | sites (table) | sites (minima) | ratio (minima) |\n";
  out << "|---|---|---|---|---|---|---|\n";
  double total = 0;
  for (const auto& n : netlists) {
    const std::string& netlist = n.figures.cell;
    std::string kitCell;
    try {
      kitCell = kitCellOf(netlist);
    } catch (const Error& e) {
      throw Error(n.file + ":" + std::to_string(n.cellLine) + ": " + e.what());
    }
    KitReference kit;
    try {
      kit = kitCellIn(lef, kitLef, kitCell);
    } catch (const Error& e) {
      throw Error(std::string(e.what()) + " (the kit cell of " + netlist + ", " + n.file + ":" + std::to_string(n.cellLine) + ")");
    }
    if (kit.width <= 0 || kit.width % kRow.site != 0)
      throw Error(kitLef + ": " + kitCell + " is " + formatUm(kit.width) + " um wide, not a whole number of " + formatUm(kRow.site, 2) + " um sites");
    int64_t kitSites = kit.width / kRow.site;
    double ratio = static_cast<double>(n.figures.minima.sites) / static_cast<double>(kitSites);
    total += ratio;
    out << "| " << netlist << " | " << n.devices << " | " << kitCell << " | " << kitSites << " | " << n.figures.table.sites << " | "
        << n.figures.minima.sites << " | " << twoDecimals(ratio) << " |\n";
  }
  out << "\nmean ratio (minima) = " << twoDecimals(total / static_cast<double>(netlists.size())) << "\n";

  out << "\n## Library cells\n\n";
  out << "The library's own cells, sized by the rule, under the same two solves.\n\n";
  out << "| cell | devices | sites (table) | sites (minima) |\n";
  out << "|---|---|---|---|\n";
  for (const auto& c : cells)
    out << "| " << c.figures.cell << " | " << c.devices << " | " << c.figures.table.sites << " | " << c.figures.minima.sites << " |\n";
  return out.str();
}

}  // namespace sumplace

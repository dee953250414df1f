#include <charconv>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cascade.h"
#include "characterise/characterise.h"
#include "characterise/verilog_writer.h"
#include "deck.h"
#include "draw.h"
#include "netlist.h"
#include "reports.h"
#include "rules.h"
#include "smt.h"
#include "template.h"
#include "writers.h"

using namespace sumplace;

namespace {

const char* kUsage =
    "usage: sumplace COMMAND [options]\n"
    "  build CELLDIR...        draw each cell at the table's values and at the kit minima\n"
    "  check-sizing CELLDIR... recompute n for every device and hold its width to the sizing rule\n"
    "  template                print the fold limits, channel and edge distances\n"
    "  deck OUT                write the KLayout deck of the table's values\n"
    "  reports FIGURES...      write reports/margins.md and reports/contacts.md from the build's figures\n"
    "  density-report FIGURES... --library FIGURES...\n"
    "                          write reports/density.md from the benchmark's and the library's figures\n"
    "  merge-lef OUT LEF...    write one LEF of all cells\n"
    "  characterise CELLDIR... simulate each cell's extracted netlist at every corner and write OUT/lib/sumplace__CORNER.lib\n"
    "  bench-deck BENCH NETLIST... --corner NAME --deck FILE\n"
    "                          write a bench with the kit's models, the corner and the netlists, for ngspice\n"
    "  compare-cascade BENCH_LOG STA_LOG --corner NAME\n"
    "                          hold the cascade bench's delays to OpenSTA's on the routed block\n"
    "options:\n"
    "  --rules FILE            rule table (rules/sky130.toml)\n"
    "  --solver-config FILE    rlimit and backstop (generator/solver.toml)\n"
    "  --out DIR               build folder (build)\n"
    "  --solver api|shim       how SMT models are solved\n"
    "  --rlimit N              override the resource limit\n"
    "  --keep-smt              leave every model's SMT-LIB2 text in OUT/smt\n"
    "  --kit-lef FILE          the kit's LEF, for the reports\n"
    "  --only-table            skip the solve at the kit minima\n"
    "  --only-layout           write the .mag alone, as a planted fault's build does\n"
    "  --any-sizing            build without the sizing rule, for the density benchmark; gate lengths still hold\n"
    "  --library FIGURES       a library cell's figures, for density-report (repeatable)\n"
    "  --minima-out DIR        also write the layout and LEF of the solve at the kit minima\n"
    "  --limits FILE           the corners, for characterise (signoff/sumplace.limits.toml)\n"
    "  --kit-models FILE       the kit's combined SPICE library, for characterise\n"
    "  --jobs N                ngspice runs at once, for characterise (the cores this process may use)\n"
    "  --corner NAME           a corner of the limits file, for bench-deck and compare-cascade\n"
    "  --deck FILE             where bench-deck writes\n"
    "  --pending FILE          the list of open items, for compare-cascade (signoff/pending)\n";

struct Options {
  std::string command;
  std::vector<std::string> args;
  std::string rules = "rules/sky130.toml";
  std::string solverConfig = "generator/solver.toml";
  std::string out = "build";
  std::string solver;
  std::string kitLef;
  uint64_t rlimit = 0;
  bool keepSmt = false;
  bool onlyTable = false;
  bool onlyLayout = false;
  bool anySizing = false;
  std::string minimaOut;
  std::vector<std::string> library;
  std::string limits = "signoff/sumplace.limits.toml";
  std::string kitModels;
  int jobs = 0;
  std::string corner;
  std::string deck;
  std::string pending = "signoff/pending";
};

uint64_t rlimitOption(const std::string& text) {
  uint64_t rlimit = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, rlimit);
  if (error != std::errc() || stop != end || rlimit < 1 || rlimit > kLargestRlimit)
    throw Error("--rlimit '" + text + "' is not a whole number from 1 to " + std::to_string(kLargestRlimit));
  return rlimit;
}

int jobsOption(const std::string& text) {
  int jobs = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, jobs);
  if (error != std::errc() || stop != end || jobs < 1 || jobs > 256) throw Error("--jobs '" + text + "' is not a whole number from 1 to 256");
  return jobs;
}

std::string solverOption(const std::string& text) {
  if (text != "api" && text != "shim") throw Error("--solver '" + text + "' is not api or shim");
  return text;
}

Options parse(int argc, char** argv) {
  Options o;
  if (argc < 2) throw Error(kUsage);
  o.command = argv[1];
  for (int i = 2; i < argc; ++i) {
    std::string a = argv[i];
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) throw Error(a + " needs a value");
      return argv[++i];
    };
    if (a == "--rules") o.rules = value();
    else if (a == "--solver-config") o.solverConfig = value();
    else if (a == "--out") o.out = value();
    else if (a == "--solver") o.solver = solverOption(value());
    else if (a == "--kit-lef") o.kitLef = value();
    else if (a == "--rlimit") o.rlimit = rlimitOption(value());
    else if (a == "--keep-smt") o.keepSmt = true;
    else if (a == "--only-table") o.onlyTable = true;
    else if (a == "--only-layout") o.onlyLayout = true;
    else if (a == "--any-sizing") o.anySizing = true;
    else if (a == "--library") o.library.push_back(value());
    else if (a == "--minima-out") o.minimaOut = value();
    else if (a == "--limits") o.limits = value();
    else if (a == "--kit-models") o.kitModels = value();
    else if (a == "--jobs") o.jobs = jobsOption(value());
    else if (a == "--corner") o.corner = value();
    else if (a == "--deck") o.deck = value();
    else if (a == "--pending") o.pending = value();
    else if (!a.empty() && a[0] == '-') throw Error("unknown option " + a + "\n" + kUsage);
    else o.args.push_back(a);
  }
  return o;
}

std::string cellName(const std::string& dir) { return std::filesystem::path(dir).filename().string(); }

SolverSettings settingsFor(const Options& o) {
  SolverSettings settings = loadSolverSettings(o.solverConfig);
  if (o.solver == "shim") settings.path = SolverPath::Shim;
  else if (o.solver == "api") settings.path = SolverPath::Api;
  else if (!o.solver.empty()) throw Error("--solver takes api or shim");
  if (o.rlimit) settings.rlimit = o.rlimit;
  settings.workDir = o.out + "/smt";
  settings.keepText = o.keepSmt;
  return settings;
}

void reportRoundCount(const std::string& solve, const CellLayout& layout) {
  if (layout.roundCountReached)
    std::cout << solve << ": route and compaction stopped at the count of " << layout.routeRounds
              << " rounds while the width still fell; the narrowest round is kept\n";
}

int build(const Options& o) {
  RuleTable rules = RuleTable::load(o.rules);
  SolverSettings settings = settingsFor(o);
  for (const auto& dir : o.args) {
    std::string folder = projectPath(dir);
    std::string cell = cellName(folder);
    std::string schematicPath = folder + "/" + cell + ".spice";
    std::string specPath = folder + "/cell.toml";
    Schematic schematic = readSchematic(schematicPath);
    CellSpec spec = readCellSpec(specPath);
    if (schematic.name != cell || spec.name != cell) throw Error(dir + ": the schematic, cell.toml and folder must share the cell name");
    checkPorts(schematic, spec);
    checkSwitch(schematic, spec, rules.sizing(), Template::compute(rules));
    if (o.anySizing)
      checkLengths(schematic, rules.sizing());
    else
      for (const auto& f : checkSizing(schematic, spec, rules.sizing(), Template::compute(rules)))
        if (!f.ok) throw Error(f.where + ": " + f.device + " breaks the sizing rule (run sumplace check-sizing)");

    Provenance source{schematicPath, specPath};
    CellLayout layout = generateCell(schematic, spec, rules, settings, DrawOptions{});
    CellFigures figures;
    figures.cell = cell;
    figures.source = source.schematic;
    figures.table = figuresOf(layout);
    for (const auto& l : layout.landings)
      if (l.cuts < 2) figures.singles.push_back(l);
    for (const auto& s : layout.solves)
      std::cout << cell << " table " << s.stage << ": rlimit " << s.rlimitUsed << ", " << s.seconds << " s\n";
    std::cout << cell << " table: " << layout.sites << " sites, route in " << layout.routeIterations << " rounds\n";
    reportRoundCount(cell + " table", layout);
    if (o.onlyLayout) {
      writeFile(o.out + "/mag/" + cell + ".mag", writeMag(layout, source));
      continue;
    }
    if (!o.onlyTable) {
      CellLayout minima = generateCell(schematic, spec, rules.atKitMinimum(), settings, DrawOptions{});
      figures.minima = figuresOf(minima);
      if (!o.minimaOut.empty()) {
        std::string mag = writeMag(minima, source);
        writeFile(o.minimaOut + "/lef/" + cell + ".lef", writeLef(minima, source));
        writeFile(o.minimaOut + "/mag/" + cell + ".mag", mag);
      }
      for (const auto& s : minima.solves)
        std::cout << cell << " minima " << s.stage << ": rlimit " << s.rlimitUsed << ", " << s.seconds << " s\n";
      std::cout << cell << " minima: " << minima.sites << " sites\n";
      reportRoundCount(cell + " minima", minima);
    } else {
      figures.minima = figures.table;
    }

    // The .mag goes last: make remakes a cell whose .mag is older than its sources,
    // so a build that stops part way is redone in full.
    std::string mag = writeMag(layout, source);
    writeFile(o.out + "/cdl/" + cell + ".cdl", writeCdl(schematic, spec, source));
    writeFile(o.out + "/lef/" + cell + ".lef", writeLef(layout, source));
    writeFile(o.out + "/verilog/" + cell + ".v", writeVerilog(schematic, spec, source));
    writeFile(o.out + "/figures/" + cell + ".txt", writeFigures(figures));
    writeFile(o.out + "/mag/" + cell + ".mag", mag);
  }
  return 0;
}

int checkSizingCommand(const Options& o) {
  RuleTable rules = RuleTable::load(o.rules);
  int failures = 0;
  for (const auto& dir : o.args) {
    std::string cell = cellName(dir);
    Schematic schematic = readSchematic(dir + "/" + cell + ".spice");
    CellSpec spec = readCellSpec(dir + "/cell.toml");
    for (const auto& f : checkSizing(schematic, spec, rules.sizing(), Template::compute(rules))) {
      std::string allowed;
      for (const auto& model : f.allowed) allowed += (allowed.empty() ? "" : ",") + flavourName(model);
      std::cout << cell << " " << f.device << " n=" << f.depth << " w=" << formatUm(f.drawn) << " rule=" << formatUm(f.expected) << " role=" << roleName(f.role)
                << " flavour=" << flavourName(f.model) << " allowed=" << allowed << (f.ok ? " ok" : " FAIL") << std::endl;
      if (!f.widthOk)
        std::cerr << f.where << ": " << f.device << " is " << formatUm(f.drawn) << " um wide, the rule gives " << formatUm(f.expected) << " um for n="
                  << f.depth << "\n";
      if (!f.modelOk)
        std::cerr << f.where << ": " << f.device << " is " << flavourName(f.model) << ", and a " << roleName(f.role) << " device of "
                  << formatUm(f.drawn) << " um may only be " << allowed << "\n";
      if (!f.ok) ++failures;
    }
  }
  return failures ? 1 : 0;
}

Corner cornerNamed(const Options& o) {
  for (const auto& corner : readCorners(o.limits))
    if (corner.name == o.corner) return corner;
  throw Error("--corner '" + o.corner + "' is not a corner of " + o.limits);
}

int benchDeckCommand(const Options& o) {
  if (o.args.empty() || o.deck.empty()) throw Error(kUsage);
  if (o.kitModels.empty()) throw Error("bench-deck needs --kit-models");
  std::vector<std::string> netlists(o.args.begin() + 1, o.args.end());
  for (const auto& netlist : netlists) readFile(netlist);
  writeFile(o.deck, benchDeck(readFile(o.args[0]), o.args[0], cornerNamed(o), o.kitModels, netlists));
  return 0;
}

int compareCascadeCommand(const Options& o) {
  if (o.args.size() != 2) throw Error(kUsage);
  const Corner corner = cornerNamed(o);
  std::vector<std::string> corners;
  for (const auto& each : readCorners(o.limits)) corners.push_back(each.name);
  auto rows = compareCascade(readBenchFigures(readFile(o.args[0]), o.args[0]), readFigureLines(readFile(o.args[1]), o.args[1]), corner.name,
                             pendingKeys(o.pending, "cascade:"), corners);
  int failures = 0;
  std::printf("%s: the cascade bench against OpenSTA on the routed block, within %.0f%%\n", corner.name.c_str(), kCascadeTolerance * 100);
  for (const auto& row : rows) {
    const char* verdict = row.within ? (row.listed ? "STALE ROW" : "ok") : (row.listed ? "listed miss" : "FAIL");
    if (row.within == row.listed) ++failures;
    std::printf("  %-26s bench %8.4f ns  OpenSTA %8.4f ns  %+6.1f%%  %s\n", row.figure.c_str(), row.bench, row.sta, row.share * 100, verdict);
  }
  if (failures) std::printf("%d figure(s) fail: a miss outside %.0f%% needs its row cascade:%s/FIGURE in %s, and a row whose figure is within it must go\n",
                            failures, kCascadeTolerance * 100, corner.name.c_str(), o.pending.c_str());
  return failures ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Options o = parse(argc, argv);
    if (o.command == "build") return build(o);
    if (o.command == "check-sizing") return checkSizingCommand(o);
    if (o.command == "bench-deck") return benchDeckCommand(o);
    if (o.command == "compare-cascade") return compareCascadeCommand(o);
    if (o.command == "characterise") {
      if (o.args.empty()) throw Error(kUsage);
      CharacteriseOptions options;
      options.limits = o.limits;
      options.out = o.out;
      options.kitModels = o.kitModels;
      options.jobs = o.jobs;
      characterise(o.args, options);
      return 0;
    }
    if (o.command == "template") {
      RuleTable rules = RuleTable::load(o.rules);
      for (const auto& table : {rules, rules.atKitMinimum()})
        for (const auto& line : Template::compute(table).describe(table)) std::cout << line << "\n";
      return 0;
    }
    if (o.command == "deck") {
      if (o.args.size() != 1) throw Error(kUsage);
      writeFile(o.args[0], writeMarginDeck(RuleTable::load(o.rules), o.rules));
      return 0;
    }
    if (o.command == "reports") {
      std::vector<CellFigures> cells;
      for (const auto& path : o.args) cells.push_back(readFigures(readFile(path), path));
      if (cells.empty()) throw Error("reports needs the figures of at least one cell");
      if (o.kitLef.empty()) throw Error("reports needs --kit-lef");
      KitReference kit = readKitCell(o.kitLef, "sky130_fd_sc_hd__fa_1");
      writeFile(o.out + "/reports/margins.md", marginsReport(cells, kit));
      writeFile(o.out + "/reports/contacts.md", contactsReport(cells));
      return 0;
    }
    if (o.command == "density-report") {
      if (o.kitLef.empty()) throw Error("density-report needs --kit-lef");
      writeFile(o.out + "/reports/density.md", densityReport(o.args, o.library, o.kitLef));
      return 0;
    }
    if (o.command == "merge-lef") {
      if (o.args.size() < 2) throw Error(kUsage);
      std::vector<std::string> lefs, sources;
      for (size_t i = 1; i < o.args.size(); ++i) {
        lefs.push_back(readFile(o.args[i]));
        sources.push_back(o.args[i]);
      }
      writeFile(o.args[0], mergeLef(lefs, sources));
      return 0;
    }
    throw Error(kUsage);
  } catch (const std::exception& e) {
    std::cerr << "sumplace: " << e.what() << "\n";
    return 1;
  }
}

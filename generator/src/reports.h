#pragma once
#include <string>
#include <vector>

#include "draw.h"

namespace sumplace {

// Figures of one cell under both solves, kept between the build and the reports.
struct SolveFigures {
  int sites = 0;
  Coord width = 0;
  int landings = 0;
  int doubled = 0;
};

struct CellFigures {
  std::string cell;
  std::string source;
  SolveFigures table, minima;
  std::vector<ContactLanding> singles;   // table solve
};

std::string writeFigures(const CellFigures& figures);
CellFigures readFigures(const std::string& text, const std::string& file);
SolveFigures figuresOf(const CellLayout& layout);

struct KitReference {
  std::string cell;
  Coord width = 0;
};
KitReference readKitCell(const std::string& lefPath, const std::string& cell);

std::string marginsReport(const std::vector<CellFigures>& cells, const KitReference& kit);
std::string contactsReport(const std::vector<CellFigures>& cells);

// The kit cell that a benchmark netlist stands for: density__NAME is sky130_fd_sc_hd__NAME_1.
std::string kitCellOf(const std::string& netlist);

// reports/density.md from the figures files of the benchmark netlists and of the
// library's cells. Device counts come from the schematic each figures file names.
std::string densityReport(const std::vector<std::string>& benchmarkFigures, const std::vector<std::string>& libraryFigures,
                          const std::string& kitLef);

}  // namespace sumplace

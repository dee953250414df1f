#pragma once
#include <functional>
#include <string>
#include <vector>

#include "layout.h"
#include "netlist.h"
#include "smt.h"
#include "template.h"

namespace sumplace {

struct SolveRecord {
  std::string stage;
  uint64_t rlimitUsed = 0;
  double seconds = 0;
};

// Stages that the exact order search takes; its table grows as 2 to the stage count.
constexpr int kMaxStages = 16;

// Cells of at most this many fingers are placed in one model, both rows
// together; larger ones are placed in stages of at most this many.
constexpr int kWholeCellFingers = 14;

// Splits every device wider than its row allows into equal fingers. A device
// that needs more than kMaxFingers fails, naming the cell and the fold stage.
std::vector<Finger> foldDevices(const Schematic& schematic, const Template& tmpl);

// Whether an N and a P finger may share a gate column: the same gate, and no
// hvt gate where the hvtp band is cut back over an nfet_01v8_lvt.
bool columnAllows(const Finger& n, const Finger& p, const Template& tmpl);

// The order and flips of `count` stages with the least sum of boundary costs,
// boundary(left, leftFlipped, right, rightFlipped); ties go to the first found.
std::vector<std::pair<int, bool>> bestOrder(int count, const std::function<int(int, bool, int, bool)>& boundary);

// Joins groups of devices, two at a time, where the join gives the most new
// columns that an N and a P finger of one gate may share, while the group
// stays within kWholeCellFingers fingers and `allowed` takes it. fingersOf
// gives each device's finger count.
std::vector<std::vector<int>> groupBySharedColumns(const Schematic& schematic, std::vector<std::vector<int>> groups, const std::vector<int>& fingersOf,
                                                   const std::function<bool(const std::vector<int>&)>& allowed);

// SMT: order and flip of the fingers, shared diffusion and shared poly columns.
// A cell of more than kMaxStages stages fails before any solve.
Placement placeCell(const Schematic& schematic, const CellSpec& spec, const Template& tmpl, const SolverSettings& settings,
                    std::vector<SolveRecord>* records);

}  // namespace sumplace

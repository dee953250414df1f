#pragma once
#include <map>
#include <string>
#include <vector>

#include "common.h"
#include "netlist.h"

namespace sumplace {

inline int rowIndex(Row row) { return row == Row::N ? 0 : 1; }

// One finger of a folded device. `a` and `b` are its two diffusion nodes.
struct Finger {
  int device = -1;
  Row row = Row::N;
  std::string gate, a, b;
  Coord width = 0;
  int index = 0, count = 1;
  bool lowVt = false;        // an nfet_01v8_lvt, under an lvtn island
  bool standardVt = false;   // a pfet_01v8, in a hole of the hvtp band
};

// One gate column of the placement: at most one finger in each row.
struct Slot {
  int finger[2] = {-1, -1};
  bool flip[2] = {false, false};  // flipped: a on the right
};

struct Placement {
  std::vector<Finger> fingers;
  std::vector<Slot> slots;
  std::string left(int slot, int row) const;
  std::string right(int slot, int row) const;
};

// Columns alternate between diffusion gaps and gates; a diffusion break adds a second gap column.
enum class ColumnKind { Gap, Gate };

struct Column {
  ColumnKind kind = ColumnKind::Gap;
  int slot = -1;                 // gate columns
  std::string gate;              // gate columns
  bool nmos = false, pmos = false;   // gate columns with an NMOS or a PMOS finger
  Coord nWidth = 0, pWidth = 0;      // their widths
  bool standardVt = false;       // that PMOS finger is a pfet_01v8, outside the hvtp band
  bool lowVt = false;            // that NMOS finger is an nfet_01v8_lvt, under an lvtn island
  int region[2] = {-1, -1};      // diffusion region under a gap column, per row
};

// A continuous piece of diffusion of one node between gates (or a strip end).
struct Region {
  int row = 0;
  std::string node;
  int first = 0, last = 0;       // column span of its diffusion
  int leftGate = -1, rightGate = -1;   // bounding gate columns in its row, -1 at strip ends
  Coord heightMin = 0, heightMax = 0;  // narrower and wider finger beside it
  bool lowVt = false;                  // beside nfet_01v8_lvt gates, whose diffusion starts higher
  bool contacted = false;
  std::vector<int> contactColumns;     // gap columns where a contact may sit
};

struct ColumnPlan {
  std::vector<Column> columns;
  std::vector<Region> regions;
};

// Terminal nets (supplies, pins, gate nets) always take a contact; other nodes take one
// where they lie in more than one region.
ColumnPlan buildColumns(const Placement& placement, const std::set<std::string>& terminalNets);

}  // namespace sumplace

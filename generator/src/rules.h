#pragma once
#include <map>
#include <string>
#include <vector>

#include "common.h"

namespace sumplace {

enum class RuleKind { Width, Spacing, Enclosure, Extension, Size, Area };

struct Rule {
  std::string key;
  std::string name;  // the periphery rule, such as "poly.2"
  RuleKind kind = RuleKind::Spacing;
  double minimumUm = 0;
  double valueUm = 0;
  int line = 0;
};

struct SizingRule {
  Coord length = 0;
  Coord nmosUnit = 0;
  Coord pmosUnit = 0;
  Coord minWidth = 0;
  double switchResistance = 0;   // ohm um of gate, at the slow corner
  double switchDroop = 0;        // share of the supply
  double switchSupply = 0;       // V, at the slow corner
  Coord switchSpan = 0;          // room for one switch between the flow's taps
};

// Which column of the table the geometry is drawn to.
enum class RuleMode { Table, KitMinimum };

class RuleTable {
 public:
  static RuleTable load(const std::string& path);
  static RuleTable parse(const std::string& text, const std::string& file);
  static const std::vector<std::string>& requiredKeys();

  // A rule's drawn value in grid steps (areas in um2).
  Coord operator[](const std::string& key) const;
  double area(const std::string& key) const;
  const Rule& rule(const std::string& key) const;
  const std::vector<Rule>& rules() const { return ordered_; }
  const SizingRule& sizing() const { return sizing_; }
  Coord margin() const { return margin_; }
  RuleMode mode() const { return mode_; }
  RuleTable atKitMinimum() const;
  std::string file() const { return file_; }

 private:
  std::string file_;
  std::vector<Rule> ordered_;
  std::map<std::string, size_t> index_;
  SizingRule sizing_;
  Coord margin_ = 0;
  RuleMode mode_ = RuleMode::Table;
};

const char* ruleKindName(RuleKind kind);

}  // namespace sumplace

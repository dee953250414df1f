#pragma once
#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "layout.h"
#include "rules.h"
#include "template.h"

namespace sumplace {

enum class Layer { Diff, Poly, Licon, Li, Mcon, Met1 };
const char* layerName(Layer layer);

// Resources the router hands out. L: li at a grid point; LH and MH: li and met1
// between a column and the next; V: mcon with its met1 landing; C: a diffusion
// contact; P: a poly contact; PB: poly between a column and the next; G: a gate line.
enum class ResourceKind { L, LH, MH, V, C, P, PB, G };

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};

// Spacing between two rectangles as the rule decks measure it at corners too
// (the larger of the x and y gaps), and whether they share area.
inline Coord gapBetween(const Rect& a, const Rect& b) {
  Coord gx = std::max<Coord>(0, std::max(a.x0, b.x0) - std::min(a.x1, b.x1));
  Coord gy = std::max<Coord>(0, std::max(a.y0, b.y0) - std::min(a.y1, b.y1));
  return std::max(gx, gy);
}
inline bool overlaps(const Rect& a, const Rect& b) {
  return std::max(a.x0, b.x0) < std::min(a.x1, b.x1) && std::max(a.y0, b.y0) < std::min(a.y1, b.y1);
}

// A shape whose sides follow two columns: x0 = x[colLeft] + offLeft, x1 = x[colRight] + offRight.
struct ColumnShape {
  Layer layer = Layer::Li;
  int colLeft = 0, colRight = 0;
  Coord offLeft = 0, offRight = 0;
  Coord y0 = 0, y1 = 0;
  std::string net;
  Rect at(const std::vector<Coord>& x) const { return {x[colLeft] + offLeft, y0, x[colRight] + offRight, y1}; }
};

struct RoutingGrid {
  std::vector<Coord> level;   // y of each level
  int padLevel = 0;
  int railLow = 0, railHigh = 0;   // levels that merge with the li rails
  int liLow = 0, liHigh = 0;       // levels open to signal li
  int met1Low = 0, met1High = 0;   // levels open to met1 landings
};

RoutingGrid makeGrid(const Template& tmpl);

struct Terminal {
  enum class Kind { Region, Gate, Pin } kind = Kind::Region;
  int index = 0;                   // region index or gate column
  std::vector<std::pair<int, int>> options;   // (column, level) where its contact may sit
};

struct RoutedNet {
  std::string name;
  std::vector<int> resources;
};

struct RouteResult {
  std::vector<std::vector<RoutedNet>> legal;   // every distinct legal round, in the order found
  int iterations = 0;
};

// The order in which the signal nets are first routed; supplies come last in both.
enum class NetOrder { MostTerminalsFirst, FewestTerminalsFirst };

class Router {
 public:
  Router(const ColumnPlan& plan, const Placement& placement, const Template& tmpl, const RuleTable& rules, const RoutingGrid& grid,
         const std::vector<Coord>& x, const std::map<std::string, PinUse>& pins);
  RouteResult run(const std::string& cell, int maxIterations, NetOrder netOrder);

  // Shapes of one resource, from which the route stage builds each net.
  std::vector<ColumnShape> shapesOf(int resource, const std::string& net) const;
  ResourceKind kindOf(int resource) const { return resources_[resource].kind; }
  int columnOf(int resource) const { return resources_[resource].column; }
  int levelOf(int resource) const { return resources_[resource].level; }
  int resourceId(ResourceKind kind, int column, int level) const;
  const std::map<int, std::string>& fixedOwners() const { return fixed_; }

 private:
  struct Resource {
    ResourceKind kind;
    int column = 0, level = 0;
    int colLo = 0, colHi = 0;
    std::vector<ColumnShape> shapes;
  };
  struct Node {
    int layer = 0;   // 0 li, 1 met1, 2 poly
    int column = 0, level = 0;
  };

  void buildResources();
  void buildConflicts();
  std::vector<Terminal> regionTerminal(int region) const;
  double cost(int resource, int net) const;
  bool routeNet(int net, std::vector<int>* used);
  int nodeId(int layer, int column, int level) const;
  Node node(int id) const;
  bool liAllowed(int net, int level) const;

  const ColumnPlan& plan_;
  const Placement& placement_;
  const Template& tmpl_;
  const RuleTable& rules_;
  RoutingGrid grid_;
  std::vector<Coord> x_;
  std::map<std::string, PinUse> pins_;
  int columns_ = 0, levels_ = 0;

  std::vector<Resource> resources_;
  std::vector<std::vector<int>> hard_, soft_, anyNet_;
  std::map<int, std::string> fixed_;   // gate lines
  static constexpr int kFree = -1, kNoNet = -2;
  std::vector<int> owner_;             // per resource: the net index of its gate line, or kFree

  std::vector<std::string> netNames_;
  std::vector<int> netKind_;           // 0 signal, 1 ground rail, 2 power rail
  std::vector<std::vector<Terminal>> terminals_;
  std::vector<std::vector<int>> users_;   // per resource: nets using it
  std::vector<double> history_;
  double present_ = 0.3;
  double softWeight_ = 3;
  int settleRounds_ = 20;
  // base costs of a step: li along a row, li up or down a level, an mcon, met1 along a row
  double costLiH_ = 5, costLiV_ = 1, costVia_ = 4, costMetH_ = 2;
};

}  // namespace sumplace

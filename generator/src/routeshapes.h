#pragma once
#include <map>
#include <string>
#include <vector>

#include "draw.h"
#include "route.h"

namespace sumplace {

// A piece of one layer along a line, from low to high.
struct Span {
  Coord low = 0, high = 0;
};

// The pieces merged where they overlap or leave a gap narrower than `space`,
// in order along the line.
std::vector<Span> mergeSpans(std::vector<Span> spans, Coord space);

// li of one net between neighbouring columns, wherever the spans of the two
// columns overlap in height. A bridge is never less than `width` tall: where
// the overlap is shorter, the bridge grows about it, inside the height that
// the two spans cover together, so that no sliver opens between the columns.
std::vector<ColumnShape> neighbourBridges(const std::map<int, std::vector<Span>>& spans, Coord width, const std::string& net);

// Lines of one net, as runs of columns per level, that lie on levels closer
// than `space` merge into one piece: each pair gets a fill over the columns
// they share, so that no notch opens however far the columns spread. With
// atColumns, lines that only meet at one column are filled across it too.
std::vector<ColumnShape> nearbyLineFills(const std::map<int, std::vector<int>>& runs, const RoutingGrid& grid, Layer layer, Coord half, Coord space,
                                         bool atColumns, const std::string& net);

// What the route stage hands on for one legal route: its shapes, which follow
// the columns, the contacts of each region and the landings of every contact.
struct RoutedShapes {
  int routeIterations = 0;
  std::vector<ColumnShape> shapes;
  std::map<int, std::vector<int>> contactsAt;       // region -> columns of its contacts
  std::map<int, std::vector<Coord>> contactHeights; // region -> y of the same contacts
  std::vector<ContactLanding> landings;
};

// One start of the router on the columns at `x`, with the nets first taken in
// `order`, and every distinct legal route that it settles on as shapes. A start
// without a legal route fails with the router's reason.
std::vector<RoutedShapes> routeColumns(const PlacedCell& cell, const RoutingGrid& grid, const std::vector<Coord>& x, NetOrder order,
                                       int maxIterations);

}  // namespace sumplace

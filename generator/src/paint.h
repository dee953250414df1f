#pragma once
#include <string>
#include <vector>

#include "compact.h"
#include "draw.h"

namespace sumplace {

const char* paintName(Paint paint);

// A rectangle of the paint, left out where it has no area.
void addPaint(std::vector<PaintRect>* paints, Paint paint, const Rect& rect, const std::string& net);

// The routed shapes at the drawn x, the diffusion of every region, the gates
// and the gate lines around them. Cuts come later, with the contact stage.
void paintDevices(const PlacedCell& cell, const std::vector<ColumnShape>& shapes, const ColumnDraw& drawn, std::vector<PaintRect>* paints);

// The kit's rails with their mcons, and the wells, across a cell `width` wide.
void paintRails(const Template& tmpl, const RuleTable& rules, Coord width, std::vector<PaintRect>* paints);

}  // namespace sumplace

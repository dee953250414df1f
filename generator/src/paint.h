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

// The hvtp band across the cell, less a hole around every pfet_01v8 gate and a
// cut over every nfet_01v8_lvt gate's island, each open at the band's bottom
// and leaving the full-width strip at its top. Holes closer than hvtp.1 merge.
std::vector<Rect> hvtpPieces(const Template& tmpl, const RuleTable& rules, const std::vector<PaintRect>& paints, Coord width);

// The lvtn island over every nfet_01v8_lvt gate, at lvtn.4b around it, with
// the gaps under lvtn.2 between neighbouring islands filled.
std::vector<Rect> lvtnIslands(const RuleTable& rules, const std::vector<PaintRect>& paints);

// The rule decks see a gap under the spacing between two pieces of one net as
// a notch. Each such gap on li and met1 whose pieces face each other is filled
// across the stretch where they face, at least the layer's width wide, where
// the fill clears every other net by the spacing; a gap that no fill clears stays.
void fillNotches(const RuleTable& rules, std::vector<PaintRect>* paints);

// The kit's rails with their mcons, and the wells, across a cell `width` wide.
void paintRails(const Template& tmpl, const RuleTable& rules, Coord width, std::vector<PaintRect>* paints);

// A sleep switch's virtual rail: one via1 from its met1 up to a met2 line on
// the track grid, running the cell's height between the rails' bands. Fails
// where no track meets the rail's met1 with room for the via.
void paintVirtualRail(const Template& tmpl, const RuleTable& rules, const std::string& cell, const std::string& rail, Coord width,
                      std::vector<PaintRect>* paints);

}  // namespace sumplace

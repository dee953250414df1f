#pragma once
#include <string>
#include <utility>
#include <vector>

#include "common.h"
#include "rules.h"

namespace sumplace {

// Fingers that one device may fold into.
constexpr int kMaxFingers = 16;

// The fewest fingers of at most `limit` that `width` splits into equally on
// the grid, searching up to kMaxFingers; the fold stage reports a count that fails.
int foldCount(Coord width, Coord limit);
// Whether that split works and leaves fingers of at least `fingerMin`.
bool foldsLegally(Coord width, Coord limit, Coord fingerMin);

// The row template that every cell shares. The bands are the kit's, read off
// its GDS; everything else is computed from the rule table.
struct Template {
  // kit bands, in grid steps
  Coord height = 544;
  Coord site = 92;
  Coord railMet1Half = 48;
  Coord railLiHalf = 17;
  Coord nwellBottom = 261, nwellTop = 582, nwellOverhang = 38;
  Coord nsdmBottom = -38, nsdmTop = 203;
  Coord psdmBottom = 271, psdmTop = 582;
  Coord hvtpBottom = 250, hvtpTop = 544;
  Coord kitNpcBottom = 195, kitNpcTop = 269;
  Coord liTrackOffset = 46, liTrackPitch = 92;
  Coord met1TrackOffset = 34, met1TrackPitch = 68;
  Coord labelHalf = 17;        // half the side of a pin label

  // computed
  Coord edgeDiff = 0, edgePoly = 0, edgeLi = 0, edgeMet1 = 0;
  Coord nDiffBottom = 0, pDiffTop = 0;
  Coord nDiffTopMax = 0, pDiffBottomMin = 0;
  Coord nFingerMax = 0, pFingerMax = 0;
  Coord fingerMin = 0;         // difftap.2
  // An nfet_01v8_lvt gate starts higher, so that its lvtn island keeps half of
  // lvtn.2 from the cell's bottom edge, and a mirrored copy's island lvtn.2 away.
  Coord lvtGateBottom = 0;
  Coord lvtFingerMax = 0;          // with the hvtp band cut back over the island
  Coord lvtFingerMaxUnderBand = 0; // under the full band; no wider finger keeps lvtn.9
  Coord lvtEdge = 0;               // gate centre to a side edge: lvtn.9 to a neighbour's hvtp band
  Coord lvtToGate = 0;             // gate centre to the centre of a gate outside the island
  Coord lvtToHvtGate = 0;          // gate centre to an hvt gate beside the band's cut
  Coord lvtHvtClear = 0;           // lvt gate top to an hvt gate bottom that may sit above the cut
  Coord pfetEdge = 0;              // a pfet_01v8 gate centre to a side edge: hvtp.4 to a neighbour's band
  Coord pfetFingerMax = 0;         // the PMOS finger limit of a cell with pfet_01v8 devices
  Coord nLiconTopMax = 0, pLiconBottomMin = 0;
  Coord padLiconBottom = 0, padLiconTop = 0, padCentre = 0;
  Coord padHalfX = 0, padHalfY = 0;
  Coord npcBottom = 0, npcTop = 0;
  Coord gatePitch = 0;         // poly line to poly line
  Coord contactToGate = 0;     // centre of a diffusion contact to the centre of a gate
  Coord contactedPitch = 0;    // gate to gate with a contact between
  Coord levelPitch = 0;        // routing grid in y
  Coord liHalf = 0;            // half width of an li wire
  Coord contactLiHalfY = 0;    // li over a diffusion or poly contact, along its long side
  Coord landingHalfX = 0, landingHalfY = 0, met1LineHalf = 0;
  Coord liLowest = 0, liHighest = 0;        // centre limits of signal li
  Coord met1Lowest = 0, met1Highest = 0;    // centre limits of met1 landings

  static Template compute(const RuleTable& rules);
  // The template of a cell with pfet_01v8 devices. Their gates sit in holes of
  // the hvtp band, which keeps a full-width strip of hvtp.1 along the top edge
  // for the row above, so the PMOS row's top comes down by that strip and hvtp.4.
  static Template withStandardVt(const RuleTable& rules);
  // Where the centre of a diffusion contact may sit across a region of the
  // given height: inside the diffusion, clear of the NPC band, and clear of the
  // li rail unless the region's node is that rail's. A region too low for any
  // contact fails, naming the cell and the stage that asked.
  std::pair<Coord, Coord> contactRange(int row, Coord height, bool ownRail, const RuleTable& rules, const std::string& cell,
                                       const std::string& stage, bool lowVt = false) const;
  // Bottom of an N finger's diffusion.
  Coord nBottom(bool lowVt) const { return lowVt ? lvtGateBottom : nDiffBottom; }
  // Top of the hvtp band's cut over an island whose gates reach up to `gateTop`.
  Coord lvtCutTop(Coord gateTop, const RuleTable& rules) const;
  // Whether an hvt PMOS finger `pWidth` wide above an lvt finger `nWidth` wide
  // breaks hvtp.3 against the band's cut, which keeps them in separate columns.
  bool lvtUnderHvt(Coord nWidth, Coord pWidth) const;
  std::vector<std::string> describe(const RuleTable& rules) const;
};

}  // namespace sumplace

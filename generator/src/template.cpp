#include "template.h"

#include <algorithm>

namespace sumplace {
namespace {

Coord half(Coord value) { return (value + 1) / 2; }
Coord ceilDiv(Coord value, Coord by) { return (value + by - 1) / by; }

}  // namespace

Template Template::compute(const RuleTable& rules) {
  Template t;
  Coord licon = rules["licon_size"];

  // Every shape keeps half of its layer's spacing from the cell edge, so a
  // mirrored copy of the same cell can abut.
  t.edgeDiff = half(rules["diff_space"]);
  t.edgePoly = half(rules["poly_space"]);
  t.edgeLi = half(rules["li_space"]);
  t.edgeMet1 = half(rules["m1_space"]);

  t.nDiffBottom = t.edgePoly + rules["poly_extend_gate"];
  t.pDiffTop = t.height - t.nDiffBottom;

  // The poly contact row sits as high as the psdm band allows.
  t.padLiconTop = t.psdmBottom - rules["psdm_space_poly_licon"];
  t.padLiconBottom = t.padLiconTop - licon;
  t.padCentre = (t.padLiconTop + t.padLiconBottom) / 2;
  t.padHalfX = licon / 2 + rules["poly_enclose_licon"];
  t.padHalfY = licon / 2 + rules["poly_enclose_licon_one"];
  t.npcBottom = std::min(t.kitNpcBottom, t.padLiconBottom - rules["npc_enclose_poly_licon"]);
  t.npcTop = std::max(t.kitNpcTop, t.padLiconTop + rules["npc_enclose_poly_licon"]);

  // Gates keep npc.4 from the NPC band as well as licon.14 from the contacts in it.
  t.nDiffTopMax = std::min({t.nsdmTop - rules["nsdm_enclose_diff"], t.padLiconBottom - rules["poly_licon_space_diff"],
                            t.nwellBottom - rules["nwell_space_ndiff"], t.npcBottom - rules["npc_space_gate"]});
  t.pDiffBottomMin = std::max({t.nwellBottom + rules["nwell_enclose_pdiff"], t.psdmBottom + rules["psdm_enclose_diff"],
                               t.padLiconTop + rules["poly_licon_space_diff"], t.npcTop + rules["npc_space_gate"]});
  t.fingerMin = rules["gate_width"];
  t.nFingerMax = t.nDiffTopMax - t.nDiffBottom;
  t.pFingerMax = t.pDiffTop - t.pDiffBottomMin;
  t.nLiconTopMax = t.npcBottom - rules["diff_licon_space_npc"];
  t.pLiconBottomMin = t.npcTop + rules["diff_licon_space_npc"];

  // nfet_01v8_lvt and pfet_01v8
  const Coord halfGate = rules["poly_width"] / 2;
  t.lvtGateBottom = half(rules["lvtn_space"]) + rules["lvtn_enclose_gate"];
  t.lvtFingerMax = t.nDiffTopMax - t.lvtGateBottom;
  t.lvtFingerMaxUnderBand = std::max<Coord>(0, t.hvtpBottom - rules["lvtn_space_hvtp"] - rules["lvtn_enclose_gate"] - t.lvtGateBottom);
  t.lvtEdge = std::max(half(rules["lvtn_space"]), rules["lvtn_space_hvtp"]) + rules["lvtn_enclose_gate"] + halfGate;
  t.lvtToGate = 2 * halfGate + rules["lvtn_enclose_gate"] + rules["lvtn_space_gate"];
  t.lvtHvtClear = rules["lvtn_enclose_gate"] + rules["lvtn_space_hvtp"] + rules["hvtp_enclose_gate"];
  t.lvtToHvtGate = 2 * halfGate + t.lvtHvtClear;
  t.pfetEdge = rules["hvtp_space_gate"] + halfGate;
  t.pfetFingerMax = t.hvtpTop - rules["hvtp_width"] - rules["hvtp_space_gate"] - t.pDiffBottomMin;

  t.gatePitch = rules["poly_width"] + rules["poly_space"];
  t.contactToGate = licon / 2 + rules["licon_space_gate"] + rules["poly_width"] / 2;
  t.contactedPitch = 2 * t.contactToGate;

  t.liHalf = licon / 2 + rules["li_enclose_licon"];
  t.liHalf = std::max(t.liHalf, half(rules["li_width"]));
  t.contactLiHalfY = licon / 2 + rules["li_enclose_licon_one"];
  Coord mcon = rules["mcon_size"];
  t.landingHalfX = mcon / 2 + rules["m1_enclose_mcon_one"];
  t.landingHalfY = mcon / 2 + rules["m1_enclose_mcon"];
  t.met1LineHalf = half(rules["m1_width"]);

  // Four li levels hold two wires at li spacing, three levels hold two met1 lines.
  t.levelPitch = std::max(ceilDiv(2 * t.liHalf + rules["li_space"], 4), ceilDiv(2 * t.met1LineHalf + rules["m1_space"], 3));

  t.liLowest = t.railLiHalf + rules["li_space"] + t.liHalf;
  t.liHighest = t.height - t.liLowest;
  t.met1Lowest = t.railMet1Half + rules["m1_space"] + t.landingHalfY;
  t.met1Highest = t.height - t.met1Lowest;
  return t;
}

Template Template::withStandardVt(const RuleTable& rules) {
  Template t = compute(rules);
  t.pDiffTop = t.pDiffBottomMin + t.pfetFingerMax;
  t.pFingerMax = t.pfetFingerMax;
  return t;
}

int foldCount(Coord width, Coord limit) {
  int count = static_cast<int>((width + limit - 1) / limit);
  while (width % count != 0 && count < kMaxFingers) ++count;
  return count;
}

bool foldsLegally(Coord width, Coord limit, Coord fingerMin) {
  int count = foldCount(width, limit);
  return count <= kMaxFingers && width % count == 0 && width / count <= limit && width / count >= fingerMin;
}

Coord Template::lvtCutTop(Coord gateTop, const RuleTable& rules) const {
  return gateTop + rules["lvtn_enclose_gate"] + rules["lvtn_space_hvtp"];
}

bool Template::lvtUnderHvt(Coord nWidth, Coord pWidth) const { return pDiffTop - pWidth < lvtGateBottom + nWidth + lvtHvtClear; }

std::pair<Coord, Coord> Template::contactRange(int row, Coord height, bool ownRail, const RuleTable& rules, const std::string& cell,
                                               const std::string& stage, bool lowVt) const {
  const Coord inset = rules["diff_enclose_licon"] + rules["licon_size"] / 2;
  const Coord railClear = railLiHalf + rules["li_space"] + contactLiHalfY;
  Coord low = 0, high = 0;
  if (row == 0) {
    low = nBottom(lowVt) + inset;
    high = std::min(nBottom(lowVt) + height - inset, nLiconTopMax - rules["licon_size"] / 2);
    if (!ownRail) low = std::max(low, railClear);
  } else {
    low = std::max(pDiffTop - height + inset, pLiconBottomMin + rules["licon_size"] / 2);
    high = pDiffTop - inset;
    if (!ownRail) high = std::min(high, this->height - railClear);
  }
  if (low > high)
    throw Error(cell + ": " + stage + " stage: " + (row == 0 ? "an N" : "a P") + " diffusion " + formatUm(height) +
                " um high holds no contact; its centre would lie between " + formatUm(low) + " and " + formatUm(high) + " um");
  return {low, high};
}

std::vector<std::string> Template::describe(const RuleTable& rules) const {
  auto um = [](Coord c) { return formatUm(c); };
  std::vector<std::string> lines;
  lines.push_back(std::string("rules drawn at ") + (rules.mode() == RuleMode::Table ? "the table's values" : "the kit minima"));
  lines.push_back("NMOS finger at most " + um(nFingerMax) + " um (diffusion " + um(nDiffBottom) + " to " + um(nDiffTopMax) + " um)");
  lines.push_back("every finger at least " + um(fingerMin) + " um (difftap.2)");
  lines.push_back("PMOS finger at most " + um(pFingerMax) + " um (diffusion " + um(pDiffBottomMin) + " to " + um(pDiffTop) + " um)");
  lines.push_back("pfet_01v8 finger at most " + um(pfetFingerMax) + " um (diffusion " + um(pDiffBottomMin) + " to " + um(pDiffBottomMin + pfetFingerMax) +
                  " um), in a hole of the hvtp band, its gate at least " + um(pfetEdge - rules["poly_width"] / 2) + " um from each side edge");
  std::string underBand = lvtFingerMaxUnderBand < fingerMin ? ", narrower than difftap.2 allows" : "";
  lines.push_back("nfet_01v8_lvt finger at most " + um(lvtFingerMax) + " um (gate " + um(lvtGateBottom) + " to " + um(lvtGateBottom + lvtFingerMax) +
                  " um), with the hvtp band cut back to " + um(lvtCutTop(lvtGateBottom + lvtFingerMax, rules)) + " um over it; under the full band at most " +
                  um(lvtFingerMaxUnderBand) + " um" + underBand);
  lines.push_back("poly contact row " + um(padLiconBottom) + " to " + um(padLiconTop) + " um, NPC band " + um(npcBottom) + " to " + um(npcTop) + " um");
  lines.push_back("gate pitch " + um(gatePitch) + " um, with a contact between " + um(contactedPitch) + " um");
  lines.push_back("edge distances: diffusion " + um(edgeDiff) + ", poly " + um(edgePoly) + ", li " + um(edgeLi) + ", met1 " + um(edgeMet1) + " um");
  lines.push_back("routing levels every " + um(levelPitch) + " um");
  return lines;
}

}  // namespace sumplace

#include "deck.h"

#include <cstdio>
#include <sstream>

#include "template.h"

namespace sumplace {
namespace {

std::string um(const RuleTable& rules, const std::string& key) {
  if (rules.rule(key).kind == RuleKind::Area) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4f", rules.area(key));
    return buffer;
  }
  return formatUm(rules[key], 3);
}

}  // namespace

std::string writeMarginDeck(const RuleTable& rules, const std::string& source) {
  std::ostringstream deck;
  auto check = [&](const std::string& key, const std::string& expression) {
    const Rule& rule = rules.rule(key);
    const char* unit = rule.kind == RuleKind::Area ? " um2" : " um";
    deck << "(" << expression << ").output(\"" << rule.name << " " << key << "\", \"" << rule.name << ": " << key << " " << um(rules, key) << unit << "\")\n";
  };
  deck << "source($input)\nreport(\"sumplace margins\", $report)\ndeep\n\n";
  // A cell runs every rule. An array of cells beside the kit's, or a routed block,
  // runs with -rd rules=flavour, since the kit's cells and the router's wires are
  // drawn at the kit minima and would fail every other rule that they meet.
  deck << "rules = $rules || \"all\"\n"
          "[\"all\", \"flavour\"].include?(rules) || raise(\"rules=#{rules}: the deck runs all rules or the flavour rules\")\n\n";
  deck << "diff = input(65, 20)\npoly = input(66, 20)\nlicon = input(66, 44)\nli = input(67, 20)\nmcon = input(67, 44)\n"
          "met1 = input(68, 20)\nvia = input(68, 44)\nmet2 = input(69, 20)\nnwell = input(64, 20)\nnsdm = input(93, 44)\npsdm = input(94, 20)\nnpc = input(95, 20)\n"
          "hvtp = input(78, 44)\nlvtn = input(125, 44)\n\n";
  deck << "gate = diff & poly\npgate = gate & psdm\npfet_source_drain = (diff & nwell) - poly\n\n";
  deck << "if rules == \"all\"\n\n";
  // The rails and their mcons are the kit's template and keep the kit's numbers;
  // the table's li enclosure of mcon holds for every other mcon.
  const Template row;
  auto railBand = [&](Coord y) {
    return "rail_band.insert(box(-1000.0, " + formatUm(y - row.railLiHalf, 3) + ", 1000.0, " + formatUm(y + row.railLiHalf, 3) + "))\n";
  };
  deck << "rail_band = polygon_layer\n" << railBand(0) << railBand(row.height) << "cell_mcon = mcon.not_inside(rail_band)\n";
  deck << "ndiff = diff & nsdm\npdiff = diff & psdm\nfield_poly = poly - diff\n"
          "diff_licon = licon & diff\npoly_licon = licon - diff\n\n";
  // A contact edge of any other length, shorter or longer, is flagged.
  deck << "# widths and sizes keep the kit values\n";
  check("diff_width", "diff.width(" + um(rules, "diff_width") + ")");
  check("poly_width", "poly.width(" + um(rules, "poly_width") + ")");
  // a gate's width is its side along the source and drain, where diffusion leaves the poly
  check("gate_width", "((diff - poly).edges & gate.edges).with_length(nil, " + um(rules, "gate_width") + ")");
  check("licon_size", "licon.edges.without_length(" + um(rules, "licon_size") + ")");
  check("li_width", "li.width(" + um(rules, "li_width") + ")");
  check("mcon_size", "mcon.edges.without_length(" + um(rules, "mcon_size") + ")");
  check("m1_width", "met1.width(" + um(rules, "m1_width") + ")");
  check("via_size", "via.edges.without_length(" + um(rules, "via_size") + ")");
  check("m2_width", "met2.width(" + um(rules, "m2_width") + ")");
  check("npc_width", "npc.width(" + um(rules, "npc_width") + ")");
  check("li_area", "li.with_area(nil, " + um(rules, "li_area") + ")");
  check("m1_area", "met1.with_area(nil, " + um(rules, "m1_area") + ")");
  check("m2_area", "met2.with_area(nil, " + um(rules, "m2_area") + ")");
  deck << "\n# spacings at the table's values\n";
  check("diff_space", "diff.space(" + um(rules, "diff_space") + ")");
  check("poly_space", "poly.space(" + um(rules, "poly_space") + ")");
  check("licon_space", "licon.space(" + um(rules, "licon_space") + ")");
  check("li_space", "li.space(" + um(rules, "li_space") + ")");
  check("mcon_space", "mcon.space(" + um(rules, "mcon_space") + ")");
  check("m1_space", "met1.space(" + um(rules, "m1_space") + ")");
  check("via_space", "via.space(" + um(rules, "via_space") + ")");
  check("m2_space", "met2.space(" + um(rules, "m2_space") + ")");
  // poly that leaves a gate touches its diffusion; only real gaps count
  check("poly_space_diff", "field_poly.separation(diff, " + um(rules, "poly_space_diff") + ").with_distance(0.001, nil)");
  check("licon_space_gate", "diff_licon.separation(gate, " + um(rules, "licon_space_gate") + ")");
  check("poly_licon_space_diff", "poly_licon.separation(diff, " + um(rules, "poly_licon_space_diff") + ")");
  check("psdm_space_poly_licon", "poly_licon.separation(psdm, " + um(rules, "psdm_space_poly_licon") + ")");
  check("diff_licon_space_npc", "diff_licon.separation(npc, " + um(rules, "diff_licon_space_npc") + ")");
  check("npc_space", "npc.space(" + um(rules, "npc_space") + ")");
  check("npc_space_gate", "npc.separation(gate, " + um(rules, "npc_space_gate") + ")");
  check("nwell_space_ndiff", "ndiff.separation(nwell, " + um(rules, "nwell_space_ndiff") + ")");
  deck << "\n# enclosures and extensions at the table's values\n";
  check("diff_enclose_licon", "diff.enclosing(diff_licon, " + um(rules, "diff_enclose_licon") + ")");
  check("poly_enclose_licon", "poly.enclosing(poly_licon, " + um(rules, "poly_enclose_licon") + ")");
  check("npc_enclose_poly_licon", "npc.enclosing(poly_licon, " + um(rules, "npc_enclose_poly_licon") + ")");
  check("li_enclose_licon", "li.enclosing(licon, " + um(rules, "li_enclose_licon") + ")");
  check("li_enclose_mcon", "li.enclosing(cell_mcon, " + um(rules, "li_enclose_mcon") + ")");
  check("m1_enclose_mcon", "met1.enclosing(mcon, " + um(rules, "m1_enclose_mcon") + ")");
  check("m1_enclose_via", "met1.enclosing(via, " + um(rules, "m1_enclose_via") + ")");
  check("m2_enclose_via", "met2.enclosing(via, " + um(rules, "m2_enclose_via") + ")");
  check("nwell_enclose_pdiff", "nwell.enclosing(pdiff, " + um(rules, "nwell_enclose_pdiff") + ")");
  check("nsdm_enclose_diff", "nsdm.enclosing(ndiff, " + um(rules, "nsdm_enclose_diff") + ")");
  check("psdm_enclose_diff", "psdm.enclosing(pdiff, " + um(rules, "psdm_enclose_diff") + ")");
  check("diff_extend_gate", "diff.edges.enclosing(gate.edges & poly.edges, " + um(rules, "diff_extend_gate") + ", projection)");
  check("poly_extend_gate", "poly.edges.enclosing(gate.edges & diff.edges, " + um(rules, "poly_extend_gate") + ", projection)");
  deck << "\n# one-direction enclosures: a cut fails where a horizontal and a vertical side both fall short\n";
  auto oneDirection = [&](const std::string& key, const std::string& outer, const std::string& cut) {
    std::string weak = outer + ".enclosing(" + cut + ", " + um(rules, key) + ", projection).second_edges";
    check(key, cut + ".interacting(" + weak + ".with_angle(0)).interacting(" + weak + ".with_angle(90))");
  };
  oneDirection("diff_enclose_licon_one", "diff", "diff_licon");
  oneDirection("poly_enclose_licon_one", "poly", "poly_licon");
  oneDirection("li_enclose_licon_one", "li", "licon");
  oneDirection("m1_enclose_mcon_one", "met1", "mcon");
  oneDirection("m1_enclose_via_one", "met1", "via");
  oneDirection("m2_enclose_via_one", "met2", "via");
  deck << "\nend\n";

  deck << "\n# threshold-voltage implants: hvtp over hvt pfets, lvtn islands over lvt gates\n";
  check("hvtp_width", "hvtp.width(" + um(rules, "hvtp_width") + ")");
  check("hvtp_space", "hvtp.space(" + um(rules, "hvtp_space") + ")");
  check("hvtp_enclose_gate", "hvtp.enclosing(pgate, " + um(rules, "hvtp_enclose_gate") + ")");
  // A gate across an implant's edge is part of each flavour. Its outer part
  // touches the implant and fails the spacing, as Magic's touching_illegal does.
  check("hvtp_space_gate", "hvtp.separation(pgate - hvtp, " + um(rules, "hvtp_space_gate") + ")");
  check("hvtp_area", "hvtp.with_area(nil, " + um(rules, "hvtp_area") + ")");
  check("lvtn_width", "lvtn.width(" + um(rules, "lvtn_width") + ")");
  check("lvtn_space", "lvtn.space(" + um(rules, "lvtn_space") + ")");
  check("lvtn_space_gate", "lvtn.separation(gate - lvtn, " + um(rules, "lvtn_space_gate") + ")");
  check("lvtn_space_pdiff", "lvtn.separation(pfet_source_drain, " + um(rules, "lvtn_space_pdiff") + ", projection)");
  check("lvtn_enclose_gate", "lvtn.enclosing(gate.inside(lvtn), " + um(rules, "lvtn_enclose_gate") + ")");
  // a separation ignores shapes that overlap, so an island over hvtp is flagged on its own
  check("lvtn_space_hvtp", "lvtn.separation(hvtp, " + um(rules, "lvtn_space_hvtp") + ")");
  check("lvtn_space_hvtp", "lvtn & hvtp");
  check("lvtn_area", "lvtn.with_area(nil, " + um(rules, "lvtn_area") + ")");
  // KLayout's macro format wraps the script in XML.
  std::string script = deck.str(), escaped;
  for (char c : script) {
    if (c == '&') escaped += "&amp;";
    else if (c == '<') escaped += "&lt;";
    else if (c == '>') escaped += "&gt;";
    else escaped += c;
  }
  std::ostringstream xml;
  xml << "<!-- generated by sumplace from " << source << " -->\n";
  xml << "<klayout-macro>\n <description>sumplace margins: every rule at the table's value</description>\n"
         " <category>drc</category>\n <autorun>false</autorun>\n <interpreter>dsl</interpreter>\n"
         " <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>\n <text>";
  xml << escaped << "</text>\n</klayout-macro>\n";
  return xml.str();
}

}  // namespace sumplace

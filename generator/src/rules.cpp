#include "rules.h"

#include <algorithm>
#include <cmath>

#include "toml.h"

namespace sumplace {
namespace {

bool onGrid(double um) { return std::fabs(um / kStepUm - std::round(um / kStepUm)) < 1e-6; }

RuleKind parseKind(const std::string& text, const std::string& where) {
  if (text == "width") return RuleKind::Width;
  if (text == "spacing") return RuleKind::Spacing;
  if (text == "enclosure") return RuleKind::Enclosure;
  if (text == "extension") return RuleKind::Extension;
  if (text == "size") return RuleKind::Size;
  if (text == "area") return RuleKind::Area;
  throw Error(where + ": '" + text + "' is not a rule kind");
}

}  // namespace

const char* ruleKindName(RuleKind kind) {
  switch (kind) {
    case RuleKind::Width: return "width";
    case RuleKind::Spacing: return "spacing";
    case RuleKind::Enclosure: return "enclosure";
    case RuleKind::Extension: return "extension";
    case RuleKind::Size: return "size";
    case RuleKind::Area: return "area";
  }
  return "?";
}

const std::vector<std::string>& RuleTable::requiredKeys() {
  static const std::vector<std::string> keys = {
      "diff_width", "gate_width", "diff_space", "nwell_enclose_pdiff", "nwell_space_ndiff",
      "nsdm_enclose_diff", "psdm_enclose_diff", "poly_width", "poly_space", "poly_space_diff",
      "diff_extend_gate", "poly_extend_gate", "licon_size", "licon_space", "diff_enclose_licon", "diff_enclose_licon_one",
      "poly_enclose_licon", "poly_enclose_licon_one", "psdm_space_poly_licon", "licon_space_gate",
      "diff_licon_space_npc", "poly_licon_space_diff", "npc_enclose_poly_licon", "npc_width", "npc_space", "npc_space_gate", "hvtp_width", "hvtp_space", "hvtp_enclose_gate", "hvtp_space_gate", "hvtp_area",
      "lvtn_width", "lvtn_space", "lvtn_space_gate", "lvtn_space_pdiff", "lvtn_enclose_gate", "lvtn_space_hvtp", "lvtn_area", "li_width", "li_space",
      "li_enclose_licon", "li_enclose_licon_one", "li_area", "mcon_size", "mcon_space", "li_enclose_mcon",
      "m1_width", "m1_space", "m1_enclose_mcon", "m1_enclose_mcon_one", "m1_area",
      "via_size", "via_space", "m1_enclose_via", "m1_enclose_via_one", "m2_width", "m2_space", "m2_enclose_via", "m2_enclose_via_one", "m2_area"};
  return keys;
}

RuleTable RuleTable::load(const std::string& path) { return parse(readFile(path), path); }

RuleTable RuleTable::parse(const std::string& text, const std::string& file) {
  TomlDocument doc = TomlDocument::parse(text, file);
  RuleTable table;
  table.file_ = file;

  for (const auto& name : doc.tables()) {
    if (name.empty()) {
      if (!doc.table("").empty()) throw Error(doc.where(doc.table("").begin()->second.line) + ": keys must sit in a table");
      continue;
    }
    if (name == "grid" || name == "sizing") continue;
    if (name.rfind("rule.", 0) != 0) throw Error(doc.where(doc.tableLine(name)) + ": unknown table [" + name + "]");
  }

  tomlOnlyKeys(doc, "grid", {"step", "margin"});
  double step = tomlNumber(doc, "grid", "step");
  if (std::fabs(step - kStepUm) > 1e-9) throw Error(doc.where(doc.table("grid").at("step").line) + ": the generator draws on a 0.005 um grid");
  double margin = tomlNumber(doc, "grid", "margin");
  if (!onGrid(margin) || margin < 0) throw Error(doc.where(doc.table("grid").at("margin").line) + ": margin must be a whole number of grid steps");
  table.margin_ = toCoord(margin);

  const auto& known = requiredKeys();
  for (const auto& name : doc.tables()) {
    if (name.rfind("rule.", 0) != 0) continue;
    std::string key = name.substr(5);
    int line = doc.tableLine(name);
    if (std::find(known.begin(), known.end(), key) == known.end())
      throw Error(doc.where(line) + ": unknown rule '" + key + "'");
    tomlOnlyKeys(doc, name, {"name", "kind", "minimum", "value"});
    Rule rule;
    rule.key = key;
    rule.line = line;
    rule.name = tomlString(doc, name, "name");
    rule.kind = parseKind(tomlString(doc, name, "kind"), doc.where(doc.table(name).at("kind").line));
    rule.minimumUm = tomlNumber(doc, name, "minimum");
    rule.valueUm = tomlNumber(doc, name, "value");
    int valueLine = doc.table(name).at("value").line;
    if (rule.kind != RuleKind::Area) {
      if (!onGrid(rule.minimumUm) || !onGrid(rule.valueUm))
        throw Error(doc.where(valueLine) + ": rule '" + key + "' is off the 0.005 um grid");
    }
    if (rule.valueUm < rule.minimumUm - 1e-9)
      throw Error(doc.where(valueLine) + ": rule '" + key + "' (" + rule.name + ") is drawn under the kit minimum");
    bool spaced = rule.kind == RuleKind::Spacing || rule.kind == RuleKind::Enclosure || rule.kind == RuleKind::Extension;
    if (spaced && rule.valueUm < rule.minimumUm + margin - 1e-9)
      throw Error(doc.where(valueLine) + ": rule '" + key + "' (" + rule.name + ") is less than the margin above the kit minimum");
    if (!spaced && std::fabs(rule.valueUm - rule.minimumUm) > 1e-9)
      throw Error(doc.where(valueLine) + ": rule '" + key + "' (" + rule.name + ") is a " + ruleKindName(rule.kind) + " and keeps the kit value");
    table.index_[key] = table.ordered_.size();
    table.ordered_.push_back(rule);
  }
  const int lastLine = static_cast<int>(std::count(text.begin(), text.end(), '\n'));
  for (const auto& key : known)
    if (!table.index_.count(key)) throw Error(doc.where(lastLine) + ": rule '" + key + "' is missing");

  tomlOnlyKeys(doc, "sizing", {"length", "nmos_unit", "pmos_unit", "min_width", "switch_resistance", "switch_droop", "switch_supply", "switch_span"});
  auto sizing = [&](const std::string& key) {
    double um = tomlNumber(doc, "sizing", key);
    if (!onGrid(um) || um <= 0) throw Error(doc.where(doc.table("sizing").at(key).line) + ": '" + key + "' must be a positive whole number of grid steps");
    return toCoord(um);
  };
  table.sizing_.length = sizing("length");
  table.sizing_.nmosUnit = sizing("nmos_unit");
  table.sizing_.pmosUnit = sizing("pmos_unit");
  table.sizing_.minWidth = sizing("min_width");

  // switch rule
  auto positive = [&](const std::string& key) {
    double value = tomlNumber(doc, "sizing", key);
    if (!(value > 0)) throw Error(doc.where(doc.table("sizing").at(key).line) + ": '" + key + "' must be positive");
    return value;
  };
  table.sizing_.switchResistance = positive("switch_resistance");
  table.sizing_.switchDroop = positive("switch_droop");
  table.sizing_.switchSupply = positive("switch_supply");
  if (table.sizing_.switchDroop >= 1)
    throw Error(doc.where(doc.table("sizing").at("switch_droop").line) + ": 'switch_droop' is a share of the supply, under 1");
  table.sizing_.switchSpan = sizing("switch_span");
  return table;
}

const Rule& RuleTable::rule(const std::string& key) const {
  auto found = index_.find(key);
  if (found == index_.end()) throw Error("rule '" + key + "' is not in " + file_);
  return ordered_[found->second];
}

Coord RuleTable::operator[](const std::string& key) const {
  const Rule& r = rule(key);
  if (r.kind == RuleKind::Area) throw Error("rule '" + key + "' is an area");
  return toCoord(mode_ == RuleMode::Table ? r.valueUm : r.minimumUm);
}

double RuleTable::area(const std::string& key) const {
  const Rule& r = rule(key);
  if (r.kind != RuleKind::Area) throw Error("rule '" + key + "' is not an area");
  return mode_ == RuleMode::Table ? r.valueUm : r.minimumUm;
}

RuleTable RuleTable::atKitMinimum() const {
  RuleTable copy = *this;
  copy.mode_ = RuleMode::KitMinimum;
  return copy;
}

}  // namespace sumplace

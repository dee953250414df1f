#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include "rules.h"
#include "support.h"

namespace sumplace {
namespace {

using test::sourcePath;

// Kit values: the KLayout deck, whose checks carry the table's names and end with the value, then Magic's tech file for what the deck leaves out.
const char* kKitDeck = "sky130A/libs.tech/klayout/drc/sky130A.lydrc";
const char* kKitTech = "sky130A/libs.tech/magic/sky130A.tech";

// What one source states under a rule name: every number, and whether the
// name appears at all (a check without a number is still found). The deck's
// messages are kept with their numbers, since some say where a value holds.
struct KitRule {
  std::set<double> values;
  std::vector<std::pair<std::string, double>> messages;
  std::vector<std::string> checks;
  bool named = false;
};

struct KitSource {
  std::string file;
  std::map<std::string, KitRule> rules;
};

std::string kitPath(const char* relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set, so the kit's rule values cannot be read");
  return std::string(root) + "/" + relative;
}

// Each check of the deck ends in .output("NAME", "NAME : what it holds : 0.27um").
KitSource readKitDeck(const std::string& path) {
  KitSource source{path, {}};
  std::istringstream lines(readFile(path));
  static const std::regex output(R"re(\.output\("([^"]+)",\s*"([^"]*)"\))re");
  static const std::regex value(R"re(:\s*([0-9]*\.?[0-9]+)\s*um(²)?\s*$)re");
  std::string line;
  while (std::getline(lines, line)) {
    std::string text = trim(line);
    if (text.empty() || text[0] == '#') continue;
    for (std::sregex_iterator at(text.begin(), text.end(), output), end; at != end; ++at) {
      KitRule& rule = source.rules[(*at)[1]];
      rule.named = true;
      rule.checks.push_back(text.substr(0, at->position()));
      std::smatch number;
      std::string message = (*at)[2];
      if (!std::regex_search(message, number, value)) continue;
      rule.values.insert(std::stod(number[1]));
      rule.messages.emplace_back(message, std::stod(number[1]));
    }
  }
  return source;
}

// Magic's rules: `width LAYERS N "message (rule)"`, `spacing A B N ...`, `area LAYERS AREA WIDTH ...`
// and so on, in nm and nm2 (the drc section's scalefactor of 10 on a 10 nm unit).
KitSource readKitTech(const std::string& path) {
  KitSource source{path, {}};
  std::istringstream lines(readFile(path));
  std::string line, statement;
  bool inDrc = false;
  int number = 0;
  static const std::regex label(R"re(\(([^()]+)\)"\s*$)re");
  static const std::regex wholeNumber("[0-9]+");
  while (std::getline(lines, line)) {
    ++number;
    std::string text = trim(line.substr(0, line.find('#')));
    if (!inDrc) {
      inDrc = text == "drc";
      continue;
    }
    if (text == "end") break;
    if (!text.empty() && text.back() == '\\') {
      statement += text.substr(0, text.size() - 1) + " ";
      continue;
    }
    statement += text;
    std::string whole = trim(statement);
    statement.clear();
    auto words = splitWords(whole);
    if (words.empty()) continue;
    if (words[0] == "scalefactor" && (words.size() != 2 || words[1] != "10"))
      throw Error(path + ":" + std::to_string(number) + ": the drc section's scalefactor is not 10, so its numbers are not in nm");
    std::smatch match;
    if (!std::regex_search(whole, match, label)) continue;
    size_t position = 0;
    if (words[0] == "width" || words[0] == "area") position = 2;
    else if (words[0] == "spacing" || words[0] == "surround" || words[0] == "overhang" || words[0] == "extend" || words[0] == "edge4way") position = 3;
    else continue;
    const double perUm = words[0] == "area" ? 1e6 : 1e3;
    KitRule& rule = source.rules[match[1]];
    rule.named = true;
    if (position < words.size() && std::regex_match(words[position], wholeNumber)) rule.values.insert(std::stod(words[position]) / perUm);
  }
  if (!inDrc) throw Error(path + ": no drc section");
  return source;
}

// The first grow of a layer in the cifoutput style gdsii, which Magic adds
// around each device of the layer's types when it writes GDS.
double magicGrowth(const std::string& path, const std::string& layer) {
  std::istringstream lines(readFile(path));
  std::string line, section, style;
  bool inLayer = false;
  while (std::getline(lines, line)) {
    auto words = splitWords(trim(line.substr(0, line.find('#'))));
    if (words.empty()) continue;
    if (words.size() == 1 && (words[0] == "cifoutput" || words[0] == "cifinput" || words[0] == "drc")) section = words[0];
    if (section != "cifoutput") continue;
    if (words[0] == "style" && words.size() > 1) style = words[1];
    if (words[0] == "layer" || words[0] == "templayer" || words[0] == "style" || words[0] == "end")
      inLayer = style == "gdsii" && words[0] == "layer" && words.size() > 1 && words[1] == layer;
    else if (inLayer && words[0] == "grow" && words.size() == 2) return std::stod(words[1]) / 1e3;
  }
  throw Error(path + ": the cifoutput style gdsii grows no layer " + layer);
}

// Magic spells some rule names its own way.
std::string magicName(const std::string& name) {
  for (const auto& [table, magic] : std::vector<std::pair<std::string, std::string>>{{"difftap.", "diff/tap."}, {"m1.", "met1."}, {"ct.", "mcon."}})
    if (name.rfind(table, 0) == 0) return magic + name.substr(table.size());
  return name;
}

struct Kit {
  KitSource deck = readKitDeck(kitPath(kKitDeck));
  KitSource tech = readKitTech(kitPath(kKitTech));
};

// Four minimums that the kit states in words, only as a sum, or once for each
// region. The test still reads each from the kit: the words must be there, the
// sum's parts, and the one value of the deck whose message names the region.
struct WordedRule {
  std::string key;
  std::string words;       // in the KLayout deck; empty for a sum
  std::string sumOf;       // the Magic rule name of the sum, less the table's `less`
  std::string less;
  std::string region;      // the words of the deck message whose value the table takes
};

// The cells draw no areaid.sc, so a gate is held to the value outside it.
const std::vector<WordedRule>& wordedRules() {
  static const std::vector<WordedRule> rules{
      {"li_enclose_licon", "li.5 : min. li enclosure of licon of 2 opposite edges", "", "", ""},
      {"li_enclose_mcon", "ct.4 : mcon should covered by li", "", "", ""},
      {"psdm_space_poly_licon", "", "licon.9 + psdm.5a", "psdm_enclose_diff", ""},
      {"gate_width", "", "", "", "exempt areaid.sc"},
  };
  return rules;
}

// A cover stated in words is an enclosure of zero (li.5 gives its 0.08 um on two
// opposite edges only, so the other two are held at zero).
std::optional<double> wordedValue(const WordedRule& worded, const Rule& rule, const RuleTable& rules, const Kit& kit, std::string* why) {
  if (!worded.region.empty()) {
    auto stated = kit.deck.rules.find(rule.name);
    std::set<double> values;
    if (stated != kit.deck.rules.end())
      for (const auto& [message, value] : stated->second.messages)
        if (message.find(worded.region) != std::string::npos) values.insert(value);
    if (values.size() != 1) {
      *why = "the kit deck states " + std::to_string(values.size()) + " values for " + rule.name + " '" + worded.region + "'";
      return std::nullopt;
    }
    return *values.begin();
  }
  if (!worded.words.empty()) {
    if (readFile(kit.deck.file).find(worded.words) == std::string::npos) {
      *why = "the kit deck no longer says '" + worded.words + "'";
      return std::nullopt;
    }
    return 0.0;
  }
  auto sum = kit.tech.rules.find(worded.sumOf);
  if (sum == kit.tech.rules.end() || sum->second.values.size() != 1) {
    *why = "Magic's tech file states no single value for '" + worded.sumOf + "'";
    return std::nullopt;
  }
  for (const auto& other : rules.rules())
    if (other.key == worded.less) return *sum->second.values.begin() - other.minimumUm;
  *why = "the table has no rule " + worded.less;
  return std::nullopt;
}

// lvtn rules that the kit states under another name, with a number that the
// message does not carry, or as Magic's distance between two devices. Each is
// held to the number of the deck's check and its message, and where Magic
// states it, to Magic as well.
struct SpelledRule {
  std::string key;
  std::string deckName;
  bool fromCheck = false;                // the check's number alone, since the message states another
  std::vector<std::string> grownLayers;  // Magic's value holds the growth of these layers
};

const std::vector<SpelledRule>& spelledRules() {
  static const std::vector<SpelledRule> rules{
      // sky130A.lydrc names it lvtn.1, sky130A_mr.drc lvtn.1a
      {"lvtn_width", "lvtn.1", false, {}},
      // Magic: spacing of an lvt FET to other FETs, 360, with LVTN grown 180 around the first
      {"lvtn_space_gate", "lvtn.3a", false, {"LVTN"}},
      // the deck's check separates at 0.235 while its message says 0.18um;
      // Magic: edge4way from a FET across its source and drain, 415, with LVTN grown 180
      {"lvtn_space_pdiff", "lvtn.3b", true, {"LVTN"}},
      // Magic: spacing of an lvt FET to an hvt FET, 740, with LVTN and HVTP grown 180 each
      {"lvtn_space_hvtp", "lvtn.9", false, {"LVTN", "HVTP"}},
  };
  return rules;
}

std::string mismatch(const std::string& what, double minimum, double kitValue, const std::string& from) {
  std::ostringstream line;
  line << std::fixed << std::setprecision(3) << what << ": the table's minimum " << minimum << " is not the kit's " << kitValue << " (" << from << ")";
  return line.str();
}

void spelledFindings(const SpelledRule& spelled, const Rule& rule, const Kit& kit, std::vector<std::string>* findings) {
  std::string what = rule.key + " (" + rule.name + ")";
  auto inDeck = kit.deck.rules.find(spelled.deckName);
  std::set<double> values;
  if (inDeck != kit.deck.rules.end()) {
    static const std::regex number(R"re([(,]\s*([0-9]*\.[0-9]+)\s*[,)])re");
    for (const auto& check : inDeck->second.checks)
      for (std::sregex_iterator at(check.begin(), check.end(), number), end; at != end; ++at) values.insert(std::stod((*at)[1]));
    if (!spelled.fromCheck) values.insert(inDeck->second.values.begin(), inDeck->second.values.end());
  }
  if (values.size() != 1)
    findings->push_back(what + ": " + kit.deck.file + " states " + std::to_string(values.size()) + " values for " + spelled.deckName);
  else if (std::fabs(*values.begin() - rule.minimumUm) > 1e-9)
    findings->push_back(mismatch(what, rule.minimumUm, *values.begin(), kit.deck.file));
  if (spelled.grownLayers.empty()) return;
  auto inTech = kit.tech.rules.find(rule.name);
  if (inTech == kit.tech.rules.end() || inTech->second.values.size() != 1) {
    findings->push_back(what + ": " + kit.tech.file + " states no single value for " + rule.name);
    return;
  }
  double value = *inTech->second.values.begin();
  for (const auto& layer : spelled.grownLayers) value -= magicGrowth(kit.tech.file, layer);
  if (std::fabs(value - rule.minimumUm) > 1e-9) findings->push_back(mismatch(what, rule.minimumUm, value, kit.tech.file));
}

// One line for every minimum of the table that the kit does not state the same.
std::vector<std::string> kitMismatches(const RuleTable& rules, const Kit& kit) {
  std::vector<std::string> findings;
  for (const auto& rule : rules.rules()) {
    std::string what = rule.key + " (" + rule.name + ")";
    auto spelled = std::find_if(spelledRules().begin(), spelledRules().end(), [&](const SpelledRule& r) { return r.key == rule.key; });
    if (spelled != spelledRules().end()) {
      spelledFindings(*spelled, rule, kit, &findings);
      continue;
    }
    auto worded = std::find_if(wordedRules().begin(), wordedRules().end(), [&](const WordedRule& w) { return w.key == rule.key; });
    if (worded != wordedRules().end()) {
      std::string why;
      std::optional<double> value = wordedValue(*worded, rule, rules, kit, &why);
      if (!value) findings.push_back(what + ": " + why);
      else if (std::fabs(*value - rule.minimumUm) > 1e-9) {
        std::ostringstream line;
        line << std::fixed << std::setprecision(3) << what << ": the table's minimum " << rule.minimumUm << " is not the kit's " << *value;
        findings.push_back(line.str());
      }
      continue;
    }
    const KitRule* found = nullptr;
    std::string from;
    auto inDeck = kit.deck.rules.find(rule.name);
    auto inTech = kit.tech.rules.find(magicName(rule.name));
    if (inDeck != kit.deck.rules.end() && !inDeck->second.values.empty()) {
      found = &inDeck->second;
      from = kit.deck.file;
    } else if (inTech != kit.tech.rules.end() && !inTech->second.values.empty()) {
      found = &inTech->second;
      from = kit.tech.file;
    }
    if (!found) {
      bool named = inDeck != kit.deck.rules.end() || inTech != kit.tech.rules.end();
      findings.push_back(what + ": " + (named ? "the kit states no number for it" : "the kit has no such rule") + " in " + kit.deck.file + " or " +
                         kit.tech.file);
      continue;
    }
    if (found->values.size() > 1) {
      std::string values;
      for (double v : found->values) values += " " + std::to_string(v);
      findings.push_back(what + ": " + from + " states several values:" + values);
      continue;
    }
    double kitValue = *found->values.begin();
    if (std::fabs(kitValue - rule.minimumUm) > 1e-9) {
      std::ostringstream line;
      line << std::fixed << std::setprecision(rule.kind == RuleKind::Area ? 4 : 3);
      line << what << ": the table's minimum " << rule.minimumUm << " is not the kit's " << kitValue << " (" << from << ")";
      findings.push_back(line.str());
    }
  }
  return findings;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

// A copy of the rule table in a temporary file with lines of one rule replaced,
// each given as the whole line before and after.
RuleTable tableWithLines(const std::string& key, const std::vector<std::pair<std::string, std::string>>& lines) {
  std::string text = readFile(sourcePath("rules/sky130.toml"));
  size_t block = text.find("[rule." + key + "]\n");
  EXPECT_NE(block, std::string::npos) << key;
  for (const auto& [from, to] : lines) {
    size_t line = text.find(from + "\n", block);
    EXPECT_NE(line, std::string::npos) << key << ": " << from;
    EXPECT_LT(line, text.find("[", block + 1)) << "'" << from << "' of " << key << " lies in its own table";
    text.replace(line, from.size(), to);
  }
  std::string file = test::temporaryDirectory("kit_" + key) + "/sky130.toml";
  writeFile(file, text);
  return RuleTable::load(file);
}

RuleTable tableWithMinimum(const std::string& key, const std::string& from, const std::string& to) {
  return tableWithLines(key, {{"minimum = " + from, "minimum = " + to}});
}

// A width keeps the kit value, so its minimum and value move together.
RuleTable tableWithWidth(const std::string& key, const std::string& from, const std::string& to) {
  return tableWithLines(key, {{"minimum = " + from, "minimum = " + to}, {"value = " + from, "value = " + to}});
}

// The kit deck copied to a temporary file with one piece of its text replaced, and read again.
KitSource editedDeck(const Kit& kit, const std::string& name, const std::string& from, const std::string& to) {
  std::string text = readFile(kit.deck.file);
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  std::string file = test::temporaryDirectory(name) + "/sky130A.lydrc";
  writeFile(file, text);
  return readKitDeck(file);
}

// The whole line of the kit deck that holds `words`.
std::string deckLine(const Kit& kit, const std::string& words) {
  std::string text = readFile(kit.deck.file);
  size_t at = text.find(words);
  EXPECT_NE(at, std::string::npos) << words;
  if (at == std::string::npos) return "";
  size_t start = text.rfind('\n', at) + 1;
  return text.substr(start, text.find('\n', at) - start);
}

bool names(const std::vector<std::string>& findings, const std::string& start) {
  for (const auto& line : findings)
    if (line.rfind(start, 0) == 0) return true;
  return false;
}

TEST(KitRules, EveryMinimumIsTheKitValue) {
  Kit kit;
  EXPECT_EQ(joined(kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit)), "");
}

TEST(KitRules, AMinimumOneStepUnderTheKitDeckFails) {
  Kit kit;
  auto base = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  auto edited = kitMismatches(tableWithMinimum("poly_space", "0.210", "0.205"), kit);
  EXPECT_FALSE(names(base, "poly_space (poly.2)")) << joined(base);
  EXPECT_TRUE(names(edited, "poly_space (poly.2): the table's minimum 0.205 is not the kit's 0.210")) << joined(edited);
  EXPECT_EQ(edited.size(), base.size() + 1) << joined(edited);
}

TEST(KitRules, AGateWidthOneStepUnderFails) {
  Kit kit;
  auto base = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  auto edited = kitMismatches(tableWithWidth("gate_width", "0.420", "0.415"), kit);
  EXPECT_FALSE(names(base, "gate_width (difftap.2)")) << joined(base);
  EXPECT_TRUE(names(edited, "gate_width (difftap.2): the table's minimum 0.415 is not the kit's 0.420")) << joined(edited);
  EXPECT_EQ(edited.size(), base.size() + 1) << joined(edited);
}

// The kit's other difftap.2 value holds only inside areaid.sc.
TEST(KitRules, TheGateWidthInsideAreaidScIsNotTheTables) {
  Kit kit;
  auto edited = kitMismatches(tableWithWidth("gate_width", "0.420", "0.360"), kit);
  EXPECT_TRUE(names(edited, "gate_width (difftap.2): the table's minimum 0.360 is not the kit's 0.420")) << joined(edited);
}

// The deck's two difftap.2 lines as the kit has them and swapped: either way the
// table is held to the value outside areaid.sc.
TEST(KitRules, TheGateWidthIsFoundInEitherOrder) {
  Kit kit;
  std::string outside = deckLine(kit, "difftap.2: min. gate (exempt areaid.sc) width");
  std::string inside = deckLine(kit, "difftap.2: min. gate inside areaid.sc width");
  ASSERT_FALSE(outside.empty());
  ASSERT_FALSE(inside.empty());
  KitSource swapped = editedDeck(kit, "kit_gate_order", outside + "\n" + inside, inside + "\n" + outside);
  EXPECT_EQ(kit.deck.rules.at("difftap.2").messages.front().second, 0.42);
  EXPECT_EQ(swapped.rules.at("difftap.2").messages.front().second, 0.36);
  for (const KitSource& deck : {kit.deck, swapped}) {
    Kit ordered = kit;
    ordered.deck = deck;
    auto base = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), ordered);
    auto under = kitMismatches(tableWithWidth("gate_width", "0.420", "0.360"), ordered);
    EXPECT_FALSE(names(base, "gate_width (difftap.2)")) << deck.file << "\n" << joined(base);
    EXPECT_TRUE(names(under, "gate_width (difftap.2): the table's minimum 0.360 is not the kit's 0.420")) << deck.file << "\n" << joined(under);
  }
}

TEST(KitRules, AGateWidthWhoseRegionIsGoneFails) {
  Kit kit;
  kit.deck = editedDeck(kit, "kit_gate_region", "(exempt areaid.sc)", "(outside)");
  auto findings = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  EXPECT_TRUE(names(findings, "gate_width (difftap.2): the kit deck states 0 values for difftap.2 'exempt areaid.sc'")) << joined(findings);
}

TEST(KitRules, AGateWidthStatedTwiceOutsideAreaidScFails) {
  Kit kit;
  std::string outside = deckLine(kit, "difftap.2: min. gate (exempt areaid.sc) width");
  std::string other = outside;
  other.replace(other.rfind("0.42um"), 6, "0.40um");
  kit.deck = editedDeck(kit, "kit_gate_twice", outside, outside + "\n" + other);
  auto findings = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  EXPECT_TRUE(names(findings, "gate_width (difftap.2): the kit deck states 2 values for difftap.2 'exempt areaid.sc'")) << joined(findings);
}

TEST(KitRules, AMinimumOneStepUnderTheMagicTechFails) {
  Kit kit;
  auto base = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  auto edited = kitMismatches(tableWithMinimum("diff_enclose_licon_one", "0.060", "0.055"), kit);
  EXPECT_FALSE(names(base, "diff_enclose_licon_one (licon.5c)")) << joined(base);
  EXPECT_TRUE(names(edited, "diff_enclose_licon_one (licon.5c): the table's minimum 0.055 is not the kit's 0.060")) << joined(edited);
  EXPECT_EQ(edited.size(), base.size() + 1) << joined(edited);
}

// Both readers find the rules they are relied on for.
TEST(KitRules, TheReadersFindTheirRules) {
  Kit kit;
  EXPECT_EQ(kit.deck.rules.at("li.3").values, std::set<double>{0.17});
  EXPECT_EQ(kit.deck.rules.at("m1.6").values, std::set<double>{0.083});
  EXPECT_EQ(kit.deck.rules.at("difftap.2").values, (std::set<double>{0.36, 0.42}));
  EXPECT_EQ(kit.tech.rules.at("licon.5a").values, std::set<double>{0.04});
  EXPECT_EQ(kit.tech.rules.at("met1.6").values, std::set<double>{0.083});
}

TEST(KitRules, ASumMinimumOneStepUnderFails) {
  Kit kit;
  auto base = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  auto sum = kitMismatches(tableWithMinimum("psdm_space_poly_licon", "0.110", "0.105"), kit);
  EXPECT_TRUE(names(sum, "psdm_space_poly_licon (licon.9): the table's minimum 0.105 is not the kit's 0.110")) << joined(sum);
  EXPECT_EQ(sum.size(), base.size() + 1) << joined(sum);
}

TEST(KitRules, ACoverWhoseWordsAreGoneFails) {
  Kit kit;
  std::string text = readFile(kit.deck.file);
  size_t at = text.find("ct.4 : mcon should covered by li");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 4, "ct.x");
  kit.deck.file = test::temporaryDirectory("kit_words") + "/sky130A.lydrc";
  writeFile(kit.deck.file, text);
  auto findings = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  EXPECT_TRUE(names(findings, "li_enclose_mcon (ct.4): the kit deck no longer says")) << joined(findings);
}

// Magic's tech file copied to a temporary file with one piece of its text replaced.
Kit withEditedTech(const Kit& kit, const std::string& name, const std::string& from, const std::string& to) {
  std::string text = readFile(kit.tech.file);
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  std::string file = test::temporaryDirectory(name) + "/sky130A.tech";
  writeFile(file, text);
  Kit edited = kit;
  edited.tech = readKitTech(file);
  return edited;
}

TEST(KitRules, TheLvtnRulesAreReadFromBothSources) {
  Kit kit;
  EXPECT_EQ(kit.deck.rules.at("lvtn.1").values, std::set<double>{0.38});
  EXPECT_EQ(kit.deck.rules.at("lvtn.3b").values, std::set<double>{0.18});
  EXPECT_EQ(kit.tech.rules.at("lvtn.3a").values, std::set<double>{0.36});
  EXPECT_EQ(kit.tech.rules.at("lvtn.3b").values, std::set<double>{0.415});
  EXPECT_EQ(kit.tech.rules.at("lvtn.9").values, std::set<double>{0.74});
  EXPECT_EQ(magicGrowth(kit.tech.file, "LVTN"), 0.18);
  EXPECT_EQ(magicGrowth(kit.tech.file, "HVTP"), 0.18);
  EXPECT_THROW(magicGrowth(kit.tech.file, "NOLAYER"), Error);
}

// lvtn.3b one step under fails against the deck's check and against Magic.
TEST(KitRules, AnLvtnMinimumOneStepUnderFailsOnBothSources) {
  Kit kit;
  auto base = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  auto edited = kitMismatches(tableWithMinimum("lvtn_space_pdiff", "0.235", "0.230"), kit);
  EXPECT_FALSE(names(base, "lvtn_space_pdiff (lvtn.3b)")) << joined(base);
  EXPECT_TRUE(names(edited, "lvtn_space_pdiff (lvtn.3b): the table's minimum 0.230 is not the kit's 0.235 (" + kit.deck.file + ")")) << joined(edited);
  EXPECT_TRUE(names(edited, "lvtn_space_pdiff (lvtn.3b): the table's minimum 0.230 is not the kit's 0.235 (" + kit.tech.file + ")")) << joined(edited);
  EXPECT_EQ(edited.size(), base.size() + 2) << joined(edited);
}

// The deck's lvtn.3b check moves while its message keeps 0.18um.
TEST(KitRules, TheLvtn3bCheckMovingFails) {
  Kit kit;
  kit.deck = editedDeck(kit, "kit_lvtn3b", "0.235, projection", "0.24, projection");
  auto findings = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  EXPECT_TRUE(names(findings, "lvtn_space_pdiff (lvtn.3b): the table's minimum 0.235 is not the kit's 0.240 (" + kit.deck.file + ")")) << joined(findings);
}

// lvtn.9's check moves while its message keeps 0.38um.
TEST(KitRules, TheLvtn9CheckMovingFails) {
  Kit kit;
  kit.deck = editedDeck(kit, "kit_lvtn9_check", "lvtn.separation(hvtp, 0.38,", "lvtn.separation(hvtp, 0.385,");
  auto findings = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  EXPECT_TRUE(names(findings, "lvtn_space_hvtp (lvtn.9): " + kit.deck.file + " states 2 values for lvtn.9")) << joined(findings);
}

TEST(KitRules, TheLvtnWidthUnderAnotherNameFails) {
  Kit kit;
  kit.deck = editedDeck(kit, "kit_lvtn1", ".output(\"lvtn.1\",", ".output(\"lvtn.0\",");
  auto findings = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), kit);
  EXPECT_TRUE(names(findings, "lvtn_width (lvtn.1a): " + kit.deck.file + " states 0 values for lvtn.1")) << joined(findings);
}

// Magic's distances between devices, and the growth that they hold, each moved a step.
TEST(KitRules, AMagicLvtnDistanceOrGrowthMovingFails) {
  Kit kit;
  auto spacing = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), withEditedTech(kit, "kit_lvtn9", "740 touching_illegal", "745 touching_illegal"));
  EXPECT_TRUE(names(spacing, "lvtn_space_hvtp (lvtn.9): the table's minimum 0.380 is not the kit's 0.385")) << joined(spacing);
  Kit grown = withEditedTech(kit, "kit_lvtn_grow", "layer LVTN  pfetlvt,nfetlvt,mvvar,mvnnfet,nnfet,nsonos,*pdiodelvt,*ndiodelvt,*nndiode\n        grow 180",
                             "layer LVTN  pfetlvt,nfetlvt,mvvar,mvnnfet,nnfet,nsonos,*pdiodelvt,*ndiodelvt,*nndiode\n        grow 185");
  auto growth = kitMismatches(RuleTable::load(sourcePath("rules/sky130.toml")), grown);
  EXPECT_TRUE(names(growth, "lvtn_space_gate (lvtn.3a): the table's minimum 0.180 is not the kit's 0.175")) << joined(growth);
  EXPECT_TRUE(names(growth, "lvtn_space_pdiff (lvtn.3b): the table's minimum 0.235 is not the kit's 0.230")) << joined(growth);
  EXPECT_TRUE(names(growth, "lvtn_space_hvtp (lvtn.9): the table's minimum 0.380 is not the kit's 0.375")) << joined(growth);
}

TEST(KitRules, AMissingKitFileFails) {
  EXPECT_THROW(readKitDeck(test::temporaryDirectory("nokit") + "/sky130A.lydrc"), Error);
  EXPECT_THROW(readKitTech(test::temporaryDirectory("nokit") + "/sky130A.tech"), Error);
}

}  // namespace
}  // namespace sumplace

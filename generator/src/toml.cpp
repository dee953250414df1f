#include "toml.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <sstream>

namespace sumplace {
namespace {

bool validKey(const std::string& key) {
  if (key.empty()) return false;
  for (char c : key)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-' || c == '.')) return false;
  return true;
}

// Removes a trailing comment that is outside any string.
std::string stripComment(const std::string& line) {
  bool inString = false;
  for (size_t i = 0; i < line.size(); ++i) {
    if (line[i] == '"') inString = !inString;
    if (line[i] == '#' && !inString) return line.substr(0, i);
  }
  return line;
}

class ValueParser {
 public:
  ValueParser(const std::string& text, const std::string& where) : text_(text), where_(where) {}

  TomlValue parseAll() {
    TomlValue value = parseValue();
    skipSpace();
    if (pos_ != text_.size()) fail("unexpected text after the value");
    return value;
  }

 private:
  [[noreturn]] void fail(const std::string& why) { throw Error(where_ + ": " + why); }
  void skipSpace() {
    while (pos_ < text_.size() && (text_[pos_] == ' ' || text_[pos_] == '\t')) ++pos_;
  }

  TomlValue parseValue() {
    skipSpace();
    if (pos_ >= text_.size()) fail("a value is missing");
    TomlValue value;
    char c = text_[pos_];
    if (c == '"') {
      value.kind = TomlValue::Kind::String;
      size_t end = text_.find('"', pos_ + 1);
      if (end == std::string::npos) fail("a string is not closed");
      value.text = text_.substr(pos_ + 1, end - pos_ - 1);
      if (value.text.find('\\') != std::string::npos) fail("escapes are not used in these files");
      pos_ = end + 1;
      return value;
    }
    if (c == '[') {
      value.kind = TomlValue::Kind::Array;
      ++pos_;
      skipSpace();
      if (pos_ < text_.size() && text_[pos_] == ']') {
        ++pos_;
        return value;
      }
      while (true) {
        value.items.push_back(parseValue());
        skipSpace();
        if (pos_ >= text_.size()) fail("an array is not closed");
        if (text_[pos_] == ',') {
          ++pos_;
          skipSpace();
          if (pos_ < text_.size() && text_[pos_] == ']') {
            ++pos_;
            return value;
          }
          continue;
        }
        if (text_[pos_] == ']') {
          ++pos_;
          return value;
        }
        fail("an array item is not followed by ',' or ']'");
      }
    }
    size_t end = pos_;
    while (end < text_.size() && text_[end] != ',' && text_[end] != ']' && text_[end] != ' ' && text_[end] != '\t') ++end;
    std::string word = text_.substr(pos_, end - pos_);
    pos_ = end;
    if (word == "true" || word == "false") {
      value.kind = TomlValue::Kind::Boolean;
      value.boolean = word == "true";
      value.text = word;
      return value;
    }
    char* stop = nullptr;
    double number = std::strtod(word.c_str(), &stop);
    if (word.empty() || stop == nullptr || *stop != '\0') fail("'" + word + "' is not a value");
    value.kind = TomlValue::Kind::Number;
    value.number = number;
    value.text = word;
    return value;
  }

  const std::string& text_;
  std::string where_;
  size_t pos_ = 0;
};

}  // namespace

TomlDocument TomlDocument::parse(const std::string& text, const std::string& file) {
  TomlDocument doc;
  doc.file_ = file;
  doc.order_.push_back("");
  doc.tables_[""];
  doc.tableLines_[""] = 0;
  std::string current;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    std::string where = file + ":" + std::to_string(number);
    std::string line = trim(stripComment(raw));
    if (line.empty()) continue;
    if (line.front() == '[') {
      if (line.size() < 3 || line.back() != ']' || line[1] == '[') throw Error(where + ": a table header is not understood");
      std::string name = trim(line.substr(1, line.size() - 2));
      if (!validKey(name)) throw Error(where + ": '" + name + "' is not a table name");
      if (doc.tables_.count(name)) throw Error(where + ": table [" + name + "] appears twice");
      doc.tables_[name];
      doc.order_.push_back(name);
      doc.tableLines_[name] = number;
      current = name;
      continue;
    }
    size_t equals = line.find('=');
    if (equals == std::string::npos) throw Error(where + ": the line is neither a table nor a key");
    std::string key = trim(line.substr(0, equals));
    if (!validKey(key)) throw Error(where + ": '" + key + "' is not a key");
    TomlValue value = ValueParser(line.substr(equals + 1), where).parseAll();
    value.line = number;
    auto& table = doc.tables_[current];
    if (table.count(key)) throw Error(where + ": key '" + key + "' appears twice");
    table[key] = value;
  }
  return doc;
}

TomlDocument TomlDocument::load(const std::string& file) { return parse(readFile(file), file); }

const std::map<std::string, TomlValue>& TomlDocument::table(const std::string& table) const {
  auto found = tables_.find(table);
  if (found == tables_.end()) throw Error(file_ + ": table [" + table + "] is missing");
  return found->second;
}

int TomlDocument::tableLine(const std::string& table) const {
  auto found = tableLines_.find(table);
  return found == tableLines_.end() ? 0 : found->second;
}

std::string tomlString(const TomlDocument& doc, const std::string& table, const std::string& key) {
  const auto& entries = doc.table(table);
  auto found = entries.find(key);
  if (found == entries.end()) throw Error(doc.where(doc.tableLine(table)) + ": [" + table + "] has no '" + key + "'");
  if (found->second.kind != TomlValue::Kind::String) throw Error(doc.where(found->second.line) + ": '" + key + "' must be a string");
  return found->second.text;
}

double tomlNumber(const TomlDocument& doc, const std::string& table, const std::string& key) {
  const auto& entries = doc.table(table);
  auto found = entries.find(key);
  if (found == entries.end()) throw Error(doc.where(doc.tableLine(table)) + ": [" + table + "] has no '" + key + "'");
  if (found->second.kind != TomlValue::Kind::Number) throw Error(doc.where(found->second.line) + ": '" + key + "' must be a number");
  return found->second.number;
}

void tomlOnlyKeys(const TomlDocument& doc, const std::string& table, const std::vector<std::string>& known) {
  for (const auto& [key, value] : doc.table(table))
    if (std::find(known.begin(), known.end(), key) == known.end())
      throw Error(doc.where(value.line) + ": unknown key '" + key + "' in [" + table + "]");
}

}  // namespace sumplace

#include "characterise/corner.h"

#include "common.h"
#include "toml.h"

namespace sumplace {

std::vector<Corner> readCorners(const std::string& limitsPath) {
  TomlDocument doc = TomlDocument::load(limitsPath);
  std::vector<Corner> corners;
  for (int k = 1; doc.hasTable("corner." + std::to_string(k)); ++k) {
    std::string table = "corner." + std::to_string(k);
    Corner c;
    c.name = tomlString(doc, table, "name");
    c.process = tomlString(doc, table, "process");
    c.vdd = tomlNumber(doc, table, "vdd");
    c.temperature = tomlNumber(doc, table, "temp");
    if (!(c.vdd > 0)) throw Error(doc.where(doc.table(table).at("vdd").line) + ": vdd must be positive");
    corners.push_back(c);
  }
  if (corners.empty()) throw Error(limitsPath + ": no [[corner]]");
  return corners;
}

}  // namespace sumplace

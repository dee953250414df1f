#pragma once
#include <cstdint>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace sumplace {

// Layout coordinates are integers in manufacturing-grid steps of 0.005 um.
using Coord = int64_t;
constexpr double kStepUm = 0.005;

inline Coord toCoord(double um) {
  double steps = um / kStepUm;
  Coord rounded = static_cast<Coord>(steps < 0 ? steps - 0.5 : steps + 0.5);
  return rounded;
}
inline double toUm(Coord c) { return static_cast<double>(c) * kStepUm; }
std::string formatUm(Coord c, int decimals = 3);

// A failure that names where it happened: file and line, or cell and stage.
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& what) : std::runtime_error(what) {}
};

std::string trim(const std::string& text);
std::vector<std::string> splitWords(const std::string& text);
std::string lower(std::string text);
std::string readFile(const std::string& path);
// Writes beside the target and renames, so the file is either the old one or the whole new one.
void writeFile(const std::string& path, const std::string& text);
// The path relative to the working folder, which is the project root for every
// command, in normal form; a path outside the project stays absolute.
std::string projectPath(const std::string& path);

}  // namespace sumplace

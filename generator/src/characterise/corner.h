#pragma once
#include <string>
#include <vector>

namespace sumplace {

// A corner of signoff/sumplace.limits.toml.
struct Corner {
  std::string name;      // tt_025C_1v80
  std::string process;   // tt
  double vdd = 0;
  double temperature = 0;
};
std::vector<Corner> readCorners(const std::string& limitsPath);

}  // namespace sumplace

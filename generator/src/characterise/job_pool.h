#pragma once
#include <string>
#include <vector>

namespace sumplace {

// The cores that this process may run on.
int usableCores();

// Runs `ngspice -b deck.sp` in each folder with one thread, `jobs` at once,
// and returns each run's log. Fails naming the first folder whose log cannot
// be read or whose run exited with an error.
std::vector<std::string> runDecks(const std::vector<std::string>& folders, int jobs);

}  // namespace sumplace

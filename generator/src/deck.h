#pragma once
#include <string>

#include "rules.h"

namespace sumplace {

// A KLayout DRC deck that holds every cell to the rule table's own values.
// Run with -rd rules=flavour, it checks only the hvtp and lvtn rules.
std::string writeMarginDeck(const RuleTable& rules, const std::string& source);

}  // namespace sumplace

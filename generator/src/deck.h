#pragma once
#include <string>

#include "rules.h"

namespace sumplace {

// A KLayout DRC deck that holds every cell to the rule table's own values.
std::string writeMarginDeck(const RuleTable& rules, const std::string& source);

}  // namespace sumplace

#pragma once
#include <string>

namespace sumplace {

// What one line of an ngspice 45 log says of the run. Dropped: ngspice went on
// without a netlist line or parameter. Failed: an error, a failed measure, a
// vector that is not there, or an analysis that stopped.
enum class LogVerdict { Clean, Dropped, Failed };

LogVerdict judgeLogLine(const std::string& line);

// The words that go before a line of that verdict in a failure message.
std::string verdictWords(LogVerdict verdict);

// Throws Error at the first line that is not clean, as LOG:N: WORDS: LINE.
void checkNgspiceLog(const std::string& text, const std::string& log);

}  // namespace sumplace

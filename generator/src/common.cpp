#include "common.h"

#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

namespace sumplace {

std::string formatUm(Coord c, int decimals) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", decimals, toUm(c));
  return buffer;
}

std::string trim(const std::string& text) {
  size_t begin = text.find_first_not_of(" \t\r\n");
  if (begin == std::string::npos) return "";
  size_t end = text.find_last_not_of(" \t\r\n");
  return text.substr(begin, end - begin + 1);
}

std::vector<std::string> splitWords(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string readFile(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path + ": cannot be read");
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void writeFile(const std::string& path, const std::string& text) {
  namespace fs = std::filesystem;
  fs::path target(path);
  std::error_code error;
  if (target.has_parent_path()) fs::create_directories(target.parent_path(), error);
  if (error) throw Error(path + ": cannot make its folder (" + error.message() + ")");

  // A hidden name with the process id, so that no glob of the views picks it up and two builds never share one.
  fs::path partial = target.parent_path() / ("." + target.filename().string() + ".partial." + std::to_string(getpid()));
  std::ofstream out(partial, std::ios::binary | std::ios::trunc);
  if (!out) throw Error(path + ": cannot be written");
  out << text;
  out.close();
  std::error_code ignored;
  if (!out) {
    fs::remove(partial, ignored);
    throw Error(path + ": write failed");
  }

  fs::rename(partial, target, error);
  if (error) {
    fs::remove(partial, ignored);
    throw Error(path + ": cannot be replaced (" + error.message() + ")");
  }
}

std::string projectPath(const std::string& path) {
  namespace fs = std::filesystem;
  std::error_code error;
  fs::path root = fs::weakly_canonical(fs::current_path(error), error);
  if (error) throw Error("the working folder cannot be resolved (" + error.message() + ")");
  fs::path full = fs::weakly_canonical(fs::absolute(path), error).lexically_normal();
  if (error) throw Error(path + ": cannot be resolved (" + error.message() + ")");
  if (!full.has_filename() && full.has_relative_path()) full = full.parent_path();
  fs::path relative = full.lexically_relative(root);
  if (relative.empty() || *relative.begin() == "..") return full.generic_string();
  return relative.generic_string();
}

}  // namespace sumplace

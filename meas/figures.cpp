#include "figures.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace {

// ngspice's own measure lines pad the name with spaces and may carry more
// fields after the value (from= to=), so only a line with at most one field
// after the sign counts, and a field that is not a number is kept to fail on use.
const std::regex figure_line(R"(^[ \t]*([a-z][a-z0-9_]*)[ \t]+=([ \t]+([^ \t\r]+))?[ \t]*\r?$)");
const std::regex number_text(R"([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)");

bool to_number(const std::string& text, double& value) {
  if (!std::regex_match(text, number_text)) return false;
  value = std::strtod(text.c_str(), nullptr);
  return std::isfinite(value);
}

}  // namespace

double parse_number(const std::string& text) {
  double value;
  if (!to_number(text, value)) throw std::invalid_argument("'" + text + "' is not a finite number");
  return value;
}

Figures::Figures(const std::string& text, const std::string& source) : source_(source) {
  std::istringstream lines(text);
  std::string line;
  std::smatch match;
  while (std::getline(lines, line))
    if (std::regex_match(line, match, figure_line)) values_[match[1]] = match[3];
}

bool Figures::has(const std::string& name) const { return values_.count(name) > 0; }

double Figures::at(const std::string& name) const {
  auto found = values_.find(name);
  if (found == values_.end()) throw std::runtime_error(source_ + " has no " + name);
  double value;
  if (!to_number(found->second, value))
    throw std::runtime_error(source_ + " gives " + name + " = '" + found->second + "', not a finite number");
  return value;
}

Figures read_figures(const std::string& path) {
  std::ifstream file(path);
  if (!std::filesystem::is_regular_file(path) || !file) throw std::runtime_error("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  if (file.bad()) throw std::runtime_error("cannot read " + path);
  return Figures(text.str(), path);
}

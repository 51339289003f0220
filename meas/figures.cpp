#include "figures.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace {

bool is_name(const std::string& text) {
  if (text.empty() || !std::islower(static_cast<unsigned char>(text[0]))) return false;
  for (char c : text)
    if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
      return false;
  return true;
}

size_t digits(const std::string& text, size_t at) {
  size_t count = 0;
  while (at + count < text.size() && std::isdigit(static_cast<unsigned char>(text[at + count]))) ++count;
  return count;
}

// A decimal mantissa with an optional exponent, so strtod's inf, nan and hex forms are refused.
bool to_number(const std::string& text, double& value) {
  size_t at = 0;
  if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
  size_t whole = digits(text, at);
  at += whole;
  size_t fraction = 0;
  if (at < text.size() && text[at] == '.') fraction = digits(text, ++at), at += fraction;
  if (whole + fraction == 0) return false;
  if (at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
    ++at;
    if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
    size_t exponent = digits(text, at);
    if (exponent == 0) return false;
    at += exponent;
  }
  if (at != text.size()) return false;
  value = std::strtod(text.c_str(), nullptr);
  return std::isfinite(value);
}

}  // namespace

double parse_number(const std::string& text) {
  double value;
  if (!to_number(text, value)) throw std::invalid_argument("'" + text + "' is not a finite number");
  return value;
}

// ngspice's own measure lines pad the name with spaces and may carry more
// fields after the value (from= to=), so only a line of a name, the sign and at
// most one field counts. A field that is not a number is kept, to fail on use.
Figures::Figures(const std::string& text, const std::string& source) : source_(source) {
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::istringstream words(line);
    std::vector<std::string> fields;
    std::string field;
    while (fields.size() < 4 && words >> field) fields.push_back(field);
    if (fields.size() < 2 || fields.size() > 3 || fields[1] != "=" || !is_name(fields[0])) continue;
    values_[fields[0]] = fields.size() == 3 ? fields[2] : "";
  }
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

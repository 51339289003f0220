#include "params.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <stdexcept>

namespace {

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

bool valid_name(const std::string& name) {
  size_t dot = name.find('.');
  if (dot == std::string::npos || dot == 0 || dot + 1 == name.size()) return false;
  for (char c : name)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.')) return false;
  return true;
}

}  // namespace

std::optional<double> number(const std::string& text) {
  if (text.empty() || std::isspace(static_cast<unsigned char>(text[0]))) return std::nullopt;
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    return std::nullopt;
  }
  if (used != text.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

void Parameters::read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open parameter file " + path);

  std::string line;
  int line_number = 0;
  while (std::getline(file, line)) {
    ++line_number;
    std::string where = path + ":" + std::to_string(line_number) + ": ";
    line = trim(line);
    if (line.empty() || line[0] == '#') continue;

    size_t equals = line.find('=');
    if (equals == std::string::npos) throw std::runtime_error(where + "no '=' in \"" + line + "\"");
    std::string name = trim(line.substr(0, equals));
    std::string text = trim(line.substr(equals + 1));
    if (!valid_name(name)) throw std::runtime_error(where + "bad name \"" + name + "\"");

    auto value = number(text);
    if (!value) throw std::runtime_error(where + "bad value \"" + text + "\" for " + name);
    if (values_.count(name)) throw std::runtime_error(where + name + " given twice");
    values_[name] = *value;
  }
  if (file.bad()) throw std::runtime_error("error reading " + path);
}

double Parameters::get(const std::string& name) const {
  auto found = values_.find(name);
  if (found == values_.end()) throw std::runtime_error("parameter " + name + " missing");
  return found->second;
}

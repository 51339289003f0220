#pragma once

#include <map>
#include <string>

// Figures printed as "name = value" lines, the last of a repeated name kept.
class Figures {
 public:
  Figures(const std::string& text, const std::string& source);

  bool has(const std::string& name) const;
  double at(const std::string& name) const;  // throws unless present and a finite number
  const std::string& source() const { return source_; }

 private:
  std::string source_;
  std::map<std::string, std::string> values_;
};

Figures read_figures(const std::string& path);

// A decimal number with an optional exponent, finite; throws otherwise.
double parse_number(const std::string& text);

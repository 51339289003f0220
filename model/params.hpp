#pragma once

#include <map>
#include <optional>
#include <string>

// The whole of text as one finite number, with no space around it.
std::optional<double> number(const std::string& text);

// Block bench figures as "bench.name = value", one a line.
class Parameters {
 public:
  void read(const std::string& path);
  double get(const std::string& name) const;
  bool has(const std::string& name) const { return values_.count(name) != 0; }
  void set(const std::string& name, double value) { values_[name] = value; }

 private:
  std::map<std::string, double> values_;
};

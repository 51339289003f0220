// Reader for ngspice's binary raw files (real transient data).
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct RawFile {
  std::vector<std::string> names;                  // lower case, as ngspice wrote them
  std::map<std::string, std::vector<double>> data;

  const std::vector<double>& at(const std::string& name) const;
};

RawFile read_raw(const std::string& path);

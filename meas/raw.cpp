#include "raw.hpp"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <fstream>
#include <sstream>

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string value_after(const std::string& line, const std::string& key) {
  return line.substr(key.size());
}

}  // namespace

const std::vector<double>& RawFile::at(const std::string& name) const {
  auto found = data.find(lower(name));
  if (found == data.end()) throw std::runtime_error("raw file has no vector " + name);
  return found->second;
}

RawFile read_raw(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw std::runtime_error("cannot open " + path);

  RawFile raw;
  long variables = -1, points = -1;
  bool real = false, binary = false;
  std::string line;

  // HEADER
  while (std::getline(file, line)) {
    if (line.rfind("Flags:", 0) == 0) {
      real = lower(line).find("real") != std::string::npos;
    } else if (line.rfind("No. Variables:", 0) == 0) {
      variables = std::stol(value_after(line, "No. Variables:"));
    } else if (line.rfind("No. Points:", 0) == 0) {
      points = std::stol(value_after(line, "No. Points:"));
    } else if (line.rfind("Variables:", 0) == 0) {
      if (variables <= 0) throw std::runtime_error(path + ": variables listed before their count");
      for (long index = 0; index < variables; ++index) {
        if (!std::getline(file, line)) throw std::runtime_error(path + ": variable list cut short");
        std::istringstream fields(line);
        long number;
        std::string name;
        if (!(fields >> number >> name) || number != index)
          throw std::runtime_error(path + ": unreadable variable line: " + line);
        raw.names.push_back(lower(name));
      }
    } else if (line.rfind("Binary:", 0) == 0) {
      binary = true;
      break;
    } else if (line.rfind("Values:", 0) == 0) {
      throw std::runtime_error(path + ": ASCII raw files are not read; write with filetype=binary");
    }
  }
  if (!binary) throw std::runtime_error(path + ": no binary section");
  if (!real) throw std::runtime_error(path + ": not real data");
  if (variables <= 0 || points <= 0 || raw.names.size() != static_cast<size_t>(variables))
    throw std::runtime_error(path + ": header incomplete");

  // DATA
  std::vector<double> values(static_cast<size_t>(variables) * points);
  file.read(reinterpret_cast<char*>(values.data()), values.size() * sizeof(double));
  if (file.gcount() != static_cast<std::streamsize>(values.size() * sizeof(double)))
    throw std::runtime_error(path + ": data cut short");

  for (long index = 0; index < variables; ++index) {
    auto& column = raw.data[raw.names[index]];
    column.resize(points);
    for (long point = 0; point < points; ++point) column[point] = values[point * variables + index];
  }
  return raw;
}

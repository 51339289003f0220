#include "options.hpp"

#include <cctype>
#include <cmath>
#include <stdexcept>

namespace {

int whole(const std::string& text, int low, int high, const std::string& name) {
  if (text.empty() || text.size() > 3) throw std::runtime_error(name + " \"" + text + "\" is not a number");
  for (char c : text)
    if (!std::isdigit(static_cast<unsigned char>(c))) throw std::runtime_error(name + " \"" + text + "\" is not a number");
  int value = std::stoi(text);
  if (value < low || value > high)
    throw std::runtime_error(name + " " + text + " outside " + std::to_string(low) + " to " + std::to_string(high));
  return value;
}

double real(const std::string& text, const std::string& name) {
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size() || !std::isfinite(value) || std::isspace(static_cast<unsigned char>(text[0])))
    throw std::runtime_error(name + " \"" + text + "\" is not a number");
  return value;
}

}  // namespace

WarmStart warm_start(const std::string& band, const std::string& code, const std::string& error_ps) {
  return {whole(band, 0, 7, "BAND"), whole(code, 0, 255, "CODE"), real(error_ps, "ERROR_PS")};
}

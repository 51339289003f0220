#include "options.hpp"

#include "params.hpp"

#include <cctype>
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
  auto value = number(text);
  if (!value) throw std::runtime_error(name + " \"" + text + "\" is not a number");
  return *value;
}

}  // namespace

WarmStart warm_start(const std::string& band, const std::string& code, const std::string& error_ps) {
  return {whole(band, 0, 7, "BAND"), whole(code, 0, 255, "CODE"), real(error_ps, "ERROR_PS")};
}

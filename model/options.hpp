#pragma once

#include <string>

// Start of the warm settling run: band 7 fastest, the ring's first pre-injection
// error positive when the ring is late.
struct WarmStart {
  int band;
  int code;
  double error_ps;
};

// Throws on a missing, garbled or out-of-range argument.
WarmStart warm_start(const std::string& band, const std::string& code, const std::string& error_ps);

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

double crossing_time(double t0, double phase0, double t1, double phase1, double level) {
  if (!(t1 > t0) || !(phase1 > phase0)) throw std::runtime_error("crossing needs rising phase and time");
  if (level < phase0 || level > phase1) throw std::runtime_error("level outside the step");
  return t0 + (level - phase0) / (phase1 - phase0) * (t1 - t0);
}

double wrap(double value, double period) {
  return value - period * std::floor(value / period + 0.5);
}

std::vector<double> interval_errors(const std::vector<double>& reference, const std::vector<double>& output, int n) {
  if (n < 1) throw std::runtime_error("divide ratio below 1");
  std::vector<double> errors;
  size_t k = 0;
  for (double edge : output) {
    while (k + 1 < reference.size() && reference[k + 1] <= edge) ++k;
    if (k + 1 >= reference.size() || edge < reference[k]) continue;
    double slot = (reference[k + 1] - reference[k]) / n;
    errors.push_back(wrap(edge - reference[k], slot));
  }
  return errors;
}

double midrange(const std::vector<double>& values, size_t first, size_t last) {
  if (first >= last || last > values.size()) throw std::runtime_error("empty range");
  auto range = std::minmax_element(values.begin() + first, values.begin() + last);
  return (*range.first + *range.second) / 2;
}

size_t settle_index(const std::vector<double>& values, double settled, double limit) {
  if (values.empty()) throw std::runtime_error("no samples");
  size_t index = values.size();
  while (index > 0 && std::fabs(values[index - 1] - settled) <= limit) --index;
  if (index == values.size()) throw std::runtime_error("never settled");
  return index;
}

size_t toggle_period(const std::vector<int>& codes, size_t span) {
  if (span < 2 || span > codes.size()) throw std::runtime_error("toggle span outside the samples");
  for (size_t period = 1; period <= span / 2; ++period) {
    size_t k = codes.size() - span + period;
    while (k < codes.size() && codes[k] == codes[k - period]) ++k;
    if (k == codes.size()) return period;
  }
  throw std::runtime_error("no settled toggle");
}

size_t recover_cycles(const std::vector<double>& values, size_t step, size_t window, double limit, size_t hold) {
  if (window == 0 || step + 1 < window || step >= values.size()) throw std::runtime_error("no full window at the step");
  auto means = running_mean(values, window);
  size_t first = step + 1 - window;
  double settled = means.back();

  size_t index = means.size();
  while (index > first && std::fabs(means[index - 1] - settled) <= limit) --index;
  if (means.size() - index < hold) throw std::runtime_error("never recovered");
  return index - first;
}

std::vector<double> running_mean(const std::vector<double>& values, size_t window) {
  if (window == 0 || values.size() < window) throw std::runtime_error("fewer samples than the window");
  std::vector<double> means;
  double sum = 0;
  for (size_t k = 0; k < values.size(); ++k) {
    sum += values[k];
    if (k >= window) sum -= values[k - window];
    if (k + 1 >= window) means.push_back(sum / window);
  }
  return means;
}

size_t largest(const std::vector<double>& values) {
  if (values.empty()) throw std::runtime_error("no values to pick from");
  return std::max_element(values.begin(), values.end()) - values.begin();
}

double peak_to_peak(const std::vector<double>& values, size_t first, size_t last) {
  if (first >= last || last > values.size()) throw std::runtime_error("empty range");
  auto range = std::minmax_element(values.begin() + first, values.begin() + last);
  return *range.second - *range.first;
}

std::optional<double> lock_time_ps(const std::vector<CycleTie>& cycles, int n, double limit_ps, size_t window) {
  if (cycles.size() <= window) throw std::runtime_error("run too short for the settling window");
  std::vector<double> errors;
  for (size_t k = cycles.size() - window; k < cycles.size(); ++k) {
    if (cycles[k].edges != n) return std::nullopt;
    errors.push_back(cycles[k].low_ps);
    errors.push_back(cycles[k].high_ps);
  }
  double settled = midrange(errors, 0, errors.size());

  std::vector<double> deviation;
  for (const auto& cycle : cycles) {
    double worst = std::max(std::fabs(cycle.low_ps - settled), std::fabs(cycle.high_ps - settled));
    deviation.push_back(cycle.edges == n ? worst : 1e9);
  }
  if (deviation.back() > limit_ps) return std::nullopt;
  return cycles[settle_index(deviation, 0, limit_ps)].time_ps;
}

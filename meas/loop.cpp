#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold) {
  if (time.size() != value.size() || time.size() < 2)
    throw std::runtime_error("waveform too short or of unequal length");
  std::vector<double> edges;
  for (size_t i = 1; i < time.size(); ++i) {
    if (value[i - 1] < threshold && value[i] >= threshold) {
      double share = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
      edges.push_back(time[i - 1] + share * (time[i] - time[i - 1]));
    }
  }
  return edges;
}

double wrap(double value, double period) {
  return value - period * std::floor(value / period + 0.5);
}

namespace {

double mean_power_mw(const LoopWaves& waves, double start, double stop) {
  double energy = 0;
  for (size_t i = 1; i < waves.time.size(); ++i) {
    double t0 = std::max(waves.time[i - 1], start), t1 = std::min(waves.time[i], stop);
    if (t1 <= t0) continue;
    double p0 = 0, p1 = 0;
    for (const auto& supply : waves.supplies) {
      p0 -= supply.volts * supply.current[i - 1];
      p1 -= supply.volts * supply.current[i];
    }
    energy += 0.5 * (p0 + p1) * (waves.time[i] - waves.time[i - 1]) * (t1 - t0) /
              (waves.time[i] - waves.time[i - 1]);
  }
  return energy / (stop - start) * 1e3;
}

size_t first_at_or_after(const std::vector<double>& edges, double time) {
  return std::lower_bound(edges.begin(), edges.end(), time) - edges.begin();
}

// Time from target to the output edge nearest it, wrapped into one slot.
double nearest_error(const std::vector<double>& output, double target, double slot) {
  size_t j = first_at_or_after(output, target);
  double nearest = 1e9;
  for (size_t candidate : {j - 1, j})
    if (candidate < output.size() && std::fabs(output[candidate] - target) < std::fabs(nearest))
      nearest = output[candidate] - target;
  return wrap(nearest, slot);
}

}  // namespace

LoopFigures loop_figures(const LoopWaves& waves, const LoopSettings& settings) {
  const double half = settings.vdd / 2;
  for (const auto* wave : {&waves.reference, &waves.output, &waves.lock, &waves.injection})
    if (wave->size() != waves.time.size()) throw std::runtime_error("waveforms of unequal length");
  for (const auto& supply : waves.supplies)
    if (supply.current.size() != waves.time.size()) throw std::runtime_error("supply current of unequal length");

  auto reference = rising_edges(waves.time, waves.reference, half);
  auto output = rising_edges(waves.time, waves.output, half);
  auto injection_on = rising_edges(waves.time, waves.injection, half);
  if (injection_on.empty()) throw std::runtime_error("injection never enabled");

  // CYCLES
  size_t first = first_at_or_after(reference, injection_on.front());
  if (reference.size() < first + settings.window + 2)
    throw std::runtime_error("run too short for the window");
  size_t last = reference.size() - 1;  // cycles end at reference[last]
  if (settings.step_cycle > 0 && settings.supply_step_cycle > 0)
    throw std::runtime_error("a reference step and a supply step in one run");
  if (settings.step_cycle > 0) {
    if (static_cast<size_t>(settings.step_cycle) >= reference.size())
      throw std::runtime_error("step after the run's end");
    // The cycle that ends on the stepped edge is stretched by the step, so the window ends one edge before.
    last = settings.step_cycle - 1;
  }
  if (settings.supply_step_cycle > 0) {
    if (static_cast<size_t>(settings.supply_step_cycle + supply_settle_edges) + 3 > reference.size())
      throw std::runtime_error("no settled reference edge after the supply step");
    last = settings.supply_step_cycle;
  }
  // LOCK FLAG
  auto lock_rises = rising_edges(waves.time, waves.lock, half);
  bool lock_dropped = false;
  if (!lock_rises.empty())
    for (size_t i = 0; i < waves.time.size(); ++i)
      if (waves.time[i] > lock_rises.front() && waves.lock[i] < half) lock_dropped = true;

  // A run that never raises the flag is judged over its last min_window cycles, unlocked.
  int window = settings.window;
  bool long_enough = true;
  if (settings.from_lock) {
    if (settings.step_cycle > 0 || settings.supply_step_cycle > 0)
      throw std::runtime_error("a window from the lock flag in a stepped run");
    int after_flag = 0;
    if (!lock_rises.empty()) {
      size_t after = first_at_or_after(reference, lock_rises.front());
      after_flag = after < last ? static_cast<int>(last - after) : 0;
    }
    long_enough = after_flag >= settings.min_window;
    window = long_enough ? after_flag : settings.min_window;
  }
  if (last < first + window) throw std::runtime_error("window starts before the injection");
  size_t window_start = last - window;
  double period = (reference[last] - reference[window_start]) / window;
  double slot = period / settings.n;

  LoopFigures figures;
  figures.window_cycles = window;

  // COUNTS
  figures.count_ok = 1;
  for (size_t k = window_start; k < last; ++k) {
    size_t count = first_at_or_after(output, reference[k + 1]) - first_at_or_after(output, reference[k]);
    if (count != static_cast<size_t>(settings.n)) figures.count_ok = 0;
  }

  // STATIC OFFSET
  // Circular mean over one output period, so an offset near a slot boundary does not split,
  // then the median deviation from it, so a few disturbed cycles do not move the grid.
  std::vector<double> delays;
  double sum_sin = 0, sum_cos = 0;
  for (size_t k = window_start; k < last; ++k) {
    size_t j = first_at_or_after(output, reference[k]);
    if (j == output.size()) throw std::runtime_error("no output edge after a reference edge");
    delays.push_back(output[j] - reference[k]);
    double angle = 2 * M_PI * delays.back() / slot;
    sum_sin += std::sin(angle);
    sum_cos += std::cos(angle);
  }
  double center = std::atan2(sum_sin, sum_cos) / (2 * M_PI) * slot;
  std::vector<double> deviations;
  for (double delay : delays) deviations.push_back(wrap(delay - center, slot));
  std::nth_element(deviations.begin(), deviations.begin() + deviations.size() / 2, deviations.end());
  double offset = center + deviations[deviations.size() / 2];
  if (offset < 0) offset += slot;
  if (settings.fixed_offset) offset = settings.offset_ps * 1e-12;
  figures.ref_to_out_ps = offset * 1e12;

  // JITTER OVER THE WINDOW
  double low = 1e9, high = -1e9;
  for (size_t k = window_start; k < last; ++k) {
    double cycle_slot = (reference[k + 1] - reference[k]) / settings.n;
    for (size_t j = first_at_or_after(output, reference[k]); j < output.size() && output[j] < reference[k + 1]; ++j) {
      double error = wrap(output[j] - reference[k] - offset, cycle_slot);
      low = std::min(low, error);
      high = std::max(high, error);
    }
  }
  figures.dj_pp_ps = (high - low) * 1e12;
  figures.tie_low_ps = low * 1e12;
  figures.tie_high_ps = high * 1e12;

  // DETECTOR DECISIONS
  // late is retimed half a reference cycle after its decision, so it is read at the next rising edge.
  if (!waves.late.empty()) {
    if (waves.late.size() != waves.time.size()) throw std::runtime_error("late of unequal length");
    int high_count = 0;
    for (size_t k = window_start + 1; k <= last; ++k) {
      size_t i = std::lower_bound(waves.time.begin(), waves.time.end(), reference[k]) - waves.time.begin();
      if (waves.late[std::min(i, waves.time.size() - 1)] >= half) ++high_count;
    }
    figures.late_share = static_cast<double>(high_count) / window;
  }

  // ERROR AT THE INJECTION INSTANTS
  // Pre-injection error: the last output edge before reference edge k against its slot on
  // the grid, since the edge at the grid point already carries part of that edge's pulse.
  // A detuned ring settles with its pre-injection error off the grid, so every error is
  // taken from the window's mean, where the run has settled.
  auto before_pulse = [&](size_t k) { return nearest_error(output, reference[k] + offset - slot, slot); };
  double mean = 0;
  for (size_t k = window_start; k < last; ++k) mean += before_pulse(k) / window;
  std::vector<double> errors;
  for (size_t k = first; k + 1 < reference.size(); ++k) errors.push_back(before_pulse(k) - mean);
  figures.initial_error_ps = errors.front() * 1e12;
  for (size_t k = first; k + 1 < reference.size(); ++k) figures.cycle_error_ps.push_back(errors[k - first] * 1e12);
  figures.cycle_code.assign(figures.cycle_error_ps.size(), -1);
  double worst = 0;
  for (size_t k = window_start; k < last; ++k)
    if (std::fabs(errors[k - first]) > std::fabs(worst)) worst = errors[k - first];
  figures.worst_error_ps = worst * 1e12;
  size_t settled = last - first;
  while (settled > 0 && std::fabs(errors[settled - 1]) * 1e12 <= settings.limit_ps) --settled;
  figures.settle_cycles = static_cast<int>(settled);

  // LOCK HELD
  figures.lock_held = !lock_rises.empty() && !lock_dropped && waves.lock.back() >= half;
  if (!lock_rises.empty())
    figures.lock_cycle = static_cast<int>(first_at_or_after(reference, lock_rises.front())) - 1 - static_cast<int>(first);

  // STEP RESPONSE
  if (settings.step_cycle > 0)
    for (size_t k = settings.step_cycle; k + 1 < reference.size(); ++k) figures.step_error_ps.push_back(errors[k - first] * 1e12);

  // SUPPLY STEP
  // vddr steps just after reference edge K. The settled move is the mean pre-injection
  // error over the edges from K + 9 to the last closed cycle, less the mean over the
  // window's edges up to K. Both are read on the same grid, so the offset cancels.
  if (settings.supply_step_cycle > 0) {
    size_t step = settings.supply_step_cycle;
    double before = 0, after = 0;
    for (size_t k = step + 1 - settings.window; k <= step; ++k) before += before_pulse(k) / settings.window;
    int count = 0;
    for (size_t k = step + 1 + supply_settle_edges; k + 1 < reference.size(); ++k) after += before_pulse(k), ++count;
    figures.supply_move_ps = (after / count - before) * 1e12;
    figures.supply_move_edges = count;
  }

  // CODE
  // The code of cycle k is read at edge k + 1, before the logic updates it.
  if (!waves.code_bits.empty()) {
    auto code_at = [&](double t) {
      size_t i = std::min<size_t>(std::lower_bound(waves.time.begin(), waves.time.end(), t) - waves.time.begin(),
                                  waves.time.size() - 1);
      int code = 0;
      for (const auto& bit : waves.code_bits) code += bit.value[i] >= half ? bit.weight : 0;
      return code;
    };
    for (const auto& bit : waves.code_bits)
      if (bit.value.size() != waves.time.size()) throw std::runtime_error("code bit of unequal length");
    for (size_t k = first; k + 1 < reference.size(); ++k) figures.cycle_code[k - first] = code_at(reference[k + 1]);
    figures.code_changes = 0;
    figures.code_changes_before = 0;
    figures.code_low = figures.code_high = code_at(reference[window_start + 1]);
    int previous = code_at(reference[first + 1]);
    for (size_t k = first + 1; k < last; ++k) {
      int code = code_at(reference[k + 1]);
      if (code != previous) ++(k >= window_start ? figures.code_changes : figures.code_changes_before);
      previous = code;
      if (k < window_start) continue;
      figures.code_low = std::min(figures.code_low, code);
      figures.code_high = std::max(figures.code_high, code);
      figures.code_mean += static_cast<double>(code) / window;
    }

    // TOGGLE
    // The late decision of cycle k is read at edge k + 1 with the cycle's code.
    if (!waves.late.empty()) {
      int low_cycles = 0, low_late = 0, high_cycles = 0, high_late = 0;
      for (size_t k = window_start; k < last; ++k) {
        size_t i = std::min<size_t>(std::lower_bound(waves.time.begin(), waves.time.end(), reference[k + 1]) -
                                        waves.time.begin(), waves.time.size() - 1);
        int code = code_at(reference[k + 1]);
        bool late = waves.late[i] >= half;
        if (code == figures.code_low) ++low_cycles, low_late += late;
        if (code == figures.code_high) ++high_cycles, high_late += late;
      }
      if (low_cycles > 0) figures.late_share_low = static_cast<double>(low_late) / low_cycles;
      if (high_cycles > 0) figures.late_share_high = static_cast<double>(high_late) / high_cycles;
      figures.toggle_ok = figures.code_high - figures.code_low == 1 && figures.code_changes >= 2 &&
                          figures.late_share_low > 0.5 && figures.late_share_high < 0.5;
    }
  }

  figures.power_mw = mean_power_mw(waves, reference[window_start], reference[last]);
  figures.locked = figures.lock_held && figures.count_ok &&
                   std::fabs(figures.worst_error_ps) <= settings.limit_ps;
  if (settings.from_lock)
    figures.locked = figures.locked && !lock_rises.empty() && long_enough && figures.toggle_ok;
  return figures;
}

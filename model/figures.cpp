#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"

namespace {

double cpu_s() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

void print(const std::string& name, double value) { std::printf("%s = %.4g\n", name.c_str(), value); }

// Time-interval error of every output edge from first to the end, peak to peak.
double tie_pp_ps(const Loop& loop, size_t first) {
  auto cycles = ties(loop.cycles(), first);
  std::vector<double> errors;
  for (const auto& cycle : cycles) {
    errors.push_back(cycle.low_ps);
    errors.push_back(cycle.high_ps);
  }
  return peak_to_peak(errors, 0, errors.size());
}

// COLD START
void cold_starts(const Blocks& blocks) {
  std::vector<double> times;
  std::vector<std::string> where;
  for (int n = 8; n <= 12; ++n) {
    std::vector<double> at_n;
    for (int p = 0; p < 8; ++p) {
      double start = cpu_s();
      ColdStart run = cold_start(blocks, n, p / 8.0, 40);
      if (n == 10 && p == 0) print("cold_start_cpu_ms", (cpu_s() - start) * 1e3);
      at_n.push_back(run.lock_time_us);
      times.push_back(run.lock_time_us);
      where.push_back("n" + std::to_string(n) + "_phase" + std::to_string(p));
    }
    print("lock_time_us_n" + std::to_string(n), at_n[largest(at_n)]);
  }
  size_t worst = largest(times);
  print("lock_time_us", times[worst]);
  std::printf("lock_time_worst = %s\n", where[worst].c_str());
}

// SUPPLY SINE
// The sine's share is the plain difference of the two peak-to-peak figures, with the
// same start and the same toggle, because deterministic errors add in the worst case.
void supply_sine(const Blocks& blocks) {
  const int n = 10, settle = 300, span = 600;
  auto quiet = locked_loop(blocks, n, 0, settle, blocks.ring.temp_c);
  size_t first = quiet->cycles().size();
  quiet->run_cycles(span);
  double without = tie_pp_ps(*quiet, first);

  auto noisy = locked_loop(blocks, n, 0, settle, blocks.ring.temp_c);
  double on_ps = noisy->now_ps(), vdd = blocks.ring.vdd;
  noisy->vddr = [on_ps, vdd](double t) { return vdd + 5e-3 * std::sin(2 * M_PI * 1e-6 * (t - on_ps)); };
  noisy->run_cycles(span);
  double with = tie_pp_ps(*noisy, first);

  print("dj_pp_ps", without);
  print("supply_sine_pp_ps", with);
  print("supply_jitter_pp_ps", with - without);
}

// REFERENCE STEP
// Errors are taken against the mean of the 64 cycles before the step, so the
// response starts near -50 ps (ring early against the later reference) and returns to 0.
void reference_step(const Blocks& blocks) {
  auto loop = locked_loop(blocks, 10, 0, 300, blocks.ring.temp_c);
  const auto& cycles = loop->cycles();
  double before = 0;
  for (size_t k = cycles.size() - 64; k < cycles.size(); ++k) before += cycles[k].error_ps / 64;

  loop->shift_reference(50);
  size_t first = cycles.size();
  loop->run_cycles(20);
  for (int k = 0; k < 16; ++k) print("step_response_ps_" + std::to_string(k), loop->cycles()[first + k].error_ps - before);
}

// SUPPLY STEPS
// The peak is the output edges' largest excursion from the middle of their range over
// the 64 cycles before the step. The bang-bang loop holds the mean pre-injection error
// at the detector's zero whatever its toggle, so the loop has recovered once the
// 8-cycle mean of that error is back within 5 ps of its mean before the step. The new
// toggle can leave that mean a few ps away for good, so a tighter bound never settles.
void supply_steps(const Blocks& blocks) {
  const size_t window = 8;
  for (int sign : {1, -1}) {
    auto loop = locked_loop(blocks, 10, 0, 300, blocks.ring.temp_c);
    size_t first = loop->cycles().size();
    std::vector<double> held, errors;
    for (const auto& cycle : ties(loop->cycles(), first - 65)) held.push_back(cycle.low_ps), held.push_back(cycle.high_ps);
    double center = midrange(held, 0, held.size());
    double before = 0;
    for (size_t k = first - 64; k < first; ++k) before += loop->cycles()[k].error_ps / 64;

    double step_ps = loop->now_ps(), vdd = blocks.ring.vdd;
    loop->vddr = [=](double t) { return t >= step_ps ? vdd + sign * 20e-3 : vdd; };
    loop->run_cycles(600);

    std::vector<double> deviation;
    for (const auto& cycle : ties(loop->cycles(), first))
      deviation.push_back(std::max(std::fabs(cycle.low_ps - center), std::fabs(cycle.high_ps - center)));
    for (size_t k = first - (window - 1); k < loop->cycles().size(); ++k) errors.push_back(loop->cycles()[k].error_ps - before);
    auto means = running_mean(errors, window);

    std::string name = sign > 0 ? "supply_step_up" : "supply_step_down";
    print(name + "_peak_ps", deviation[largest(deviation)]);
    print(name + "_recover_cycles", static_cast<double>(recover_index(means, 0, -5, 5)));
    if (!loop->status().locked) throw std::runtime_error(name + " lost lock");
  }
}

// TEMPERATURE RAMP
// Locked at -40 C, heated to 125 C in 200 us and cooled back in 200 us.
void temperature_ramp(const Blocks& blocks) {
  const double ramp_ps = 200e6;
  auto loop = locked_loop(blocks, 10, 0, 100, -40);
  double from_ps = loop->now_ps();
  auto profile = [from_ps, ramp_ps](double t) {
    double x = std::clamp((t - from_ps) / ramp_ps, 0.0, 2.0);
    return x <= 1 ? -40 + 165 * x : 125 - 165 * (x - 1);
  };
  size_t first = loop->cycles().size();
  loop->temperature = profile;
  loop->run_until(from_ps + 2 * ramp_ps + 1e6);

  int drops = 0, code_low = 255, code_high = 0;
  bool failed = false, was_locked = true;
  const auto& cycles = loop->cycles();
  for (size_t k = first; k < cycles.size(); ++k) {
    const Status& s = cycles[k].status;
    if (was_locked && !s.locked) ++drops;
    was_locked = s.locked;
    failed |= s.fail;
    code_low = std::min(code_low, s.code);
    code_high = std::max(code_high, s.code);
  }
  print("temp_ramp_lock_drops", drops);
  print("temp_ramp_fail", failed);
  print("temp_ramp_locked_end", loop->status().locked);
  print("temp_ramp_code_low", code_low);
  print("temp_ramp_code_high", code_high);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "usage: merilo_model PARAMETERS [PARAMETERS ...]\n";
    return 2;
  }
  int errors = 0;
  try {
    Parameters parameters;
    for (int i = 1; i < argc; ++i) parameters.read(argv[i]);
    Blocks blocks(parameters, parameters.get("detector.mismatch_ps"));

    for (auto run : {cold_starts, supply_sine, reference_step, supply_steps, temperature_ramp}) {
      try {
        run(blocks);
      } catch (const std::exception& error) {
        std::cerr << "merilo_model: " << error.what() << "\n";
        ++errors;
      }
    }
    print("model_cpu_s", cpu_s());
  } catch (const std::exception& error) {
    std::cerr << "merilo_model: " << error.what() << "\n";
    return 1;
  }
  return errors ? 1 : 0;
}

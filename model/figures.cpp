#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cases.hpp"
#include "noise.hpp"
#include "options.hpp"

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
// A start that misses lock counts as the whole 40 us run and is named on stderr.
void cold_starts(const Blocks& blocks) {
  const double stop_us = 40;
  std::vector<double> times;
  std::vector<std::string> where;
  int missed = 0;
  for (int n = 8; n <= 12; ++n) {
    std::vector<double> at_n;
    int missed_at_n = 0;
    for (int p = 0; p < 8; ++p) {
      double start = cpu_s();
      ColdStart run = cold_start(blocks, n, p / 8.0, stop_us);
      if (n == 10 && p == 0) print("cold_start_cpu_ms", (cpu_s() - start) * 1e3);
      missed_at_n += run.missed;
      at_n.push_back(run.lock_time_us);
      times.push_back(run.lock_time_us);
      where.push_back("n" + std::to_string(n) + "_phase" + std::to_string(p));
    }
    if (missed_at_n > 0)
      std::cerr << "merilo_model: cold start at N = " << n << " not locked at " << stop_us << " us from " << missed_at_n
                << " of 8 start phases\n";
    missed += missed_at_n;
    print("lock_time_us_n" + std::to_string(n), at_n[largest(at_n)]);
  }
  size_t worst = largest(times);
  print("lock_time_us", times[worst]);
  print("cold_start_missed", missed);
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
// the 64 cycles before the step. A step can settle into a new code toggle with its own
// period and a mean error a few ps away, so recovery is taken on the running mean of
// the error over a whole number of the final toggle's periods, at least 32 cycles. It
// counts the cycles from the step until that mean stays within 5 ps of its own final
// value, and fails unless it then holds for the last 256 cycles. A loop that is not
// settled in lock 600 cycles after the step has missed lock.
void supply_steps(const Blocks& blocks) {
  const size_t shortest = 32, hold = 256;
  for (int sign : {1, -1}) {
    auto loop = locked_loop(blocks, 10, 0, 300, blocks.ring.temp_c);
    size_t first = loop->cycles().size();
    std::vector<double> held, errors;
    std::vector<int> codes;
    for (const auto& cycle : ties(loop->cycles(), first - 65)) held.push_back(cycle.low_ps), held.push_back(cycle.high_ps);
    double center = midrange(held, 0, held.size());

    double step_ps = loop->now_ps(), vdd = blocks.ring.vdd;
    loop->vddr = [=](double t) { return t >= step_ps ? vdd + sign * 20e-3 : vdd; };
    loop->run_cycles(600);
    std::string name = sign > 0 ? "supply_step_up" : "supply_step_down";
    if (!settled(*loop, 10) || loop->status().fail) throw MissedLock(name + " leaves no settled lock");

    std::vector<double> deviation;
    for (const auto& cycle : ties(loop->cycles(), first))
      deviation.push_back(std::max(std::fabs(cycle.low_ps - center), std::fabs(cycle.high_ps - center)));
    for (const auto& cycle : loop->cycles()) errors.push_back(cycle.error_ps), codes.push_back(cycle.status.code);
    size_t period = toggle_period(codes, 128);
    size_t window = period * ((shortest + period - 1) / period);

    print(name + "_peak_ps", deviation[largest(deviation)]);
    print(name + "_recover_cycles", static_cast<double>(recover_cycles(errors, first, window, 5, hold)));
  }
}

// Two runs from the same start must repeat each other up to the step, so their
// difference after it is the step's own response.
void check_repeats(const std::vector<Cycle>& cycles, const std::vector<Cycle>& quiet_cycles, const std::string& what) {
  if (quiet_cycles.size() != cycles.size() || quiet_cycles.back().error_ps != cycles.back().error_ps)
    throw std::runtime_error("the run without the " + what + " does not repeat the run with it");
}

// SUPPLY STEP, FIRST EDGES
// The loop bench's transistor runs last 26 reference cycles, and tracking steps the
// code within them, so they read the step as the mean output error over edges 9 to 12
// after it, less the same edges of a run without the step. The model reads it the
// same way, from two runs from the same start.
void supply_step_early(const Blocks& blocks) {
  const size_t settle = 8, span = 4;
  auto loop = locked_loop(blocks, 10, 0, 300, blocks.ring.temp_c);
  auto quiet = locked_loop(blocks, 10, 0, 300, blocks.ring.temp_c);
  const auto& cycles = loop->cycles();
  const auto& quiet_cycles = quiet->cycles();
  size_t step = cycles.size();
  check_repeats(cycles, quiet_cycles, "supply step");
  double step_ps = loop->now_ps(), vdd = blocks.ring.vdd;
  loop->vddr = [=](double t) { return t >= step_ps ? vdd + 20e-3 : vdd; };
  loop->run_cycles(settle + span + 1);
  quiet->run_cycles(settle + span + 1);
  if (cycles.size() < step + settle + span || quiet_cycles.size() < step + settle + span)
    throw std::runtime_error("supply step run too short");

  double moved = 0;
  for (size_t k = step + settle; k < step + settle + span; ++k)
    moved += (cycles[k].output_error_ps - quiet_cycles[k].output_error_ps) / span;
  print("supply_step_early_ps", moved);
}

// SUPPLY STEP MOVE
// The output's settled move against the reference after a +20 mV step on vddr, taken
// as a transistor run takes it: the mean pre-injection error of the output over 64
// edges from the ninth after the step, less its mean over the 64 edges up to the step.
// Positive when the output moves late.
void supply_step_move(const Blocks& blocks) {
  const size_t span = 64, settle = 8;
  auto loop = locked_loop(blocks, 10, 0, 300, blocks.ring.temp_c);
  const auto& cycles = loop->cycles();
  size_t step = cycles.size();
  double step_ps = loop->now_ps(), vdd = blocks.ring.vdd;
  loop->vddr = [=](double t) { return t >= step_ps ? vdd + 20e-3 : vdd; };
  loop->run_cycles(settle + span);
  if (cycles.size() < step + settle + span) throw std::runtime_error("supply step move run too short");
  if (!settled(*loop, 10) || loop->status().fail) throw MissedLock("supply step move leaves no settled lock");

  double before = 0, after = 0;
  for (size_t k = step - span; k < step; ++k) before += cycles[k].output_error_ps / span;
  for (size_t k = step + settle; k < step + settle + span; ++k) after += cycles[k].output_error_ps / span;
  print("supply_step_move_ps", after - before);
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

// WARM SETTLING
// The ring's phase at the first pulse moves one for one with its start phase, so a
// first run from phase 0 finds where it lands and the second starts shifted by the
// difference. The error is checked after all, because a divclk edge that moved the
// logic before the pulse would break that.
std::unique_ptr<Loop> warm_loop(const Blocks& blocks, const Registers& registers, double start_phase, size_t& first) {
  auto loop = power_up(blocks, registers, start_phase);
  const auto& cycles = loop->cycles();
  for (first = 0; first < 1000; ++first) {
    while (cycles.size() <= first) loop->run_cycles(1);
    if (cycles[first].injected) return loop;
  }
  throw std::runtime_error("injection never turned on");
}

// The model's loop toggles its code, so its error before the step is not one
// value. The step response is the difference of two runs from the same start,
// one with the step and one without, as a fixed-code transistor run gives it.
std::unique_ptr<Loop> warm_locked(const Blocks& blocks, const WarmStart& start, size_t& first, size_t& locked) {
  const int n = 10, span = 64;
  Registers registers;
  registers.n = n;
  registers.warm = true;
  registers.band_preset = start.band;
  registers.dac_preset = start.code;

  // FIRST ERROR
  double period_ps = 1e3 / blocks.ring.frequency_ghz(start.band, start.code, blocks.ring.vdd, blocks.ring.temp_c);
  if (std::fabs(start.error_ps) >= period_ps / 2) throw std::runtime_error("ERROR_PS beyond half a ring period");
  auto probe = warm_loop(blocks, registers, 0, first);
  double landed_ps = probe->cycles()[first].error_ps;
  auto loop = warm_loop(blocks, registers, wrap((landed_ps - start.error_ps) / period_ps, 1.0), first);
  const auto& cycles = loop->cycles();
  if (std::fabs(cycles[first].error_ps - start.error_ps) > 1)
    throw std::runtime_error("first error " + std::to_string(cycles[first].error_ps) + " ps, not ERROR_PS");

  // LOCK FLAG
  for (int k = 0; k < 10000 && !loop->status().locked; ++k) loop->run_cycles(1);
  if (!loop->status().locked) {
    print("settle_locked", 0);
    throw std::runtime_error("lock flag never rose");
  }
  locked = first;
  while (!cycles[locked].status.locked) ++locked;
  loop->run_cycles(span);
  return loop;
}

int warm_settling(const Blocks& blocks, const WarmStart& start) {
  const int n = 10, span = 64;
  size_t first = 0, locked = 0;
  auto loop = warm_locked(blocks, start, first, locked);
  const auto& cycles = loop->cycles();

  // BEFORE THE STEP
  // The cycle under way at the step is closed by the shifted edge, so edge counts and
  // intervals come from the 64 cycles before it. Errors and codes are taken at the
  // 64 reference edges up to the step.
  size_t step = cycles.size();
  bool stayed = true;
  for (size_t k = locked; k < step; ++k) stayed &= cycles[k].status.locked && !cycles[k].status.fail;

  auto closed = ties(cycles, step - span - 1);
  std::vector<double> intervals;
  bool counted = closed.size() == span;
  for (const auto& cycle : closed) {
    counted &= cycle.edges == n;
    intervals.push_back(cycle.low_ps);
    intervals.push_back(cycle.high_ps);
  }

  double mean = 0;
  int code_low = 255, code_high = 0;
  for (size_t k = step - span; k < step; ++k) {
    mean += cycles[k].error_ps / span;
    code_low = std::min(code_low, cycles[k].status.code);
    code_high = std::max(code_high, cycles[k].status.code);
  }
  bool steady = true;
  for (size_t k = step - span; k < step; ++k) steady &= std::fabs(cycles[k].error_ps - mean) <= 30;

  // REFERENCE STEP
  size_t quiet_first = 0, quiet_locked = 0;
  auto quiet = warm_locked(blocks, start, quiet_first, quiet_locked);
  const auto& quiet_cycles = quiet->cycles();
  check_repeats(cycles, quiet_cycles, "step");
  loop->shift_reference(50);
  loop->run_cycles(20);
  quiet->run_cycles(20);
  std::vector<double> response;
  for (size_t k = step; k < cycles.size() && k < quiet_cycles.size() && response.size() < 16; ++k) {
    if (!cycles[k].injected) throw std::runtime_error("injection off after the step");
    response.push_back(cycles[k].error_ps - quiet_cycles[k].error_ps);
  }
  if (response.size() < 16) throw std::runtime_error("fewer than 16 injections after the step");

  print("settle_locked", stayed && counted && steady);
  print("settle_lock_cycle", static_cast<double>(locked - first));
  print("settle_dj_pp_ps", peak_to_peak(intervals, 0, intervals.size()));
  print("settle_codes_low", code_low);
  print("settle_codes_high", code_high);
  for (size_t k = 0; k < response.size(); ++k) print("step_response_ps_" + std::to_string(k), response[k]);
  return 0;
}


// INTEGRATED JITTER
// An estimate from the isf deck's simulated sensitivities and device noise, since
// ngspice has no periodic noise analysis and its devices are silent in transient.
// The tracking loop's gain is linearised on its own error spread in a locked run,
// taken over the last 256 cycles. Repeats and doubled kicks that miss by more than
// a tenth of the node's peak fail the estimate.
int noise_figures(const Blocks& blocks, const Parameters& parameters) {
  const double reference_dbc = -150, ring_hz = 1e9, band_low = 1e4, band_high = 5e7;
  const size_t span = 256;
  auto loop = locked_loop(blocks, 10, 0, 300, blocks.ring.temp_c);
  const auto& cycles = loop->cycles();
  double mean = 0, square = 0;
  for (size_t k = cycles.size() - span; k < cycles.size(); ++k) mean += cycles[k].error_ps / span;
  for (size_t k = cycles.size() - span; k < cycles.size(); ++k) square += std::pow(cycles[k].error_ps - mean, 2) / span;
  Status status = loop->status();
  const Ring& ring = blocks.ring;
  double f_code = ring.frequency_ghz(status.band, status.code, ring.vdd, ring.temp_c);
  double f_next = ring.frequency_ghz(status.band, status.code + 1, ring.vdd, ring.temp_c);

  JitterInputs inputs;
  inputs.beta = (parameters.get("inject.beta_late") + parameters.get("inject.beta_early")) / 2;
  inputs.lsb_fraction = f_next / f_code - 1;
  inputs.error_rms_ps = std::sqrt(square);
  inputs.reference_dbc = reference_dbc;
  JitterEstimate estimate = estimate_jitter(parameters, inputs);
  if (estimate.repeat_error > 0.1) throw std::runtime_error("isf kicks at one phase do not repeat");
  if (estimate.linearity_error > 0.1) throw std::runtime_error("isf kicks of twice the charge do not move twice as far");

  print("noise_beta", inputs.beta);
  print("noise_tracking_error_rms_ps", inputs.error_rms_ps);
  print("noise_tracking_gain", estimate.tracking_gain);
  print("noise_tuning_gain", estimate.tuning_gain);
  print("isf_repeat_pct", estimate.repeat_error * 100);
  print("isf_linearity_pct", estimate.linearity_error * 100);
  for (size_t node = 0; node < estimate.nodes.size(); ++node) {
    const auto& sensitivity = estimate.nodes[node];
    std::string name = "isf_ph" + std::to_string(node);
    print(name + "_points", static_cast<double>(sensitivity.phases().size()));
    for (size_t k = 0; k < sensitivity.phases().size(); ++k) {
      print(name + "_phase_" + std::to_string(k), sensitivity.phases()[k]);
      print(name + "_ps_per_fc_" + std::to_string(k), sensitivity.values()[k]);
    }
  }
  print("ring_pn_1mhz_dbc", estimate.ring_pn_1mhz_dbc);
  print("reference_floor_dbc", reference_dbc);

  // CONTRIBUTIONS
  double ip = 0, all = 0;
  for (const auto& part : estimate.parts) {
    double rms = integrated_rms(part.output, band_low, band_high) * 1e12;
    print(std::string("jitter_") + part.name + "_ps", rms);
    all += rms * rms;
    if (std::string(part.name) != "reference") ip += rms * rms;
  }
  print("jitter_ip_ps", std::sqrt(ip));
  print("jitter_rms_ps", std::sqrt(all));

  // SPECTRA
  // Output phase noise at 1 GHz, about five points a decade across the band, and
  // the free-running ring nodes' own.
  int points = static_cast<int>(std::ceil(5 * std::log10(band_high / band_low))) + 1;
  for (int n = 0; n < points; ++n) {
    double f = band_low * std::pow(band_high / band_low, static_cast<double>(n) / (points - 1));
    std::string k = std::to_string(n);
    double total = 0;
    print("pn_f_hz_" + k, f);
    for (const auto& part : estimate.parts) {
      double psd = part.output(f);
      total += psd;
      print(std::string("pn_") + part.name + "_dbc_" + k, phase_noise_dbc(psd, ring_hz));
    }
    print("pn_total_dbc_" + k, phase_noise_dbc(total, ring_hz));
    print("pn_free_dbc_" + k, phase_noise_dbc(estimate.ring.at(f), ring_hz));
  }
  print("pn_points", points);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> arguments(argv + 1, argv + argc);
  bool warm = !arguments.empty() && arguments[0] == "--warm";
  bool noise = !arguments.empty() && arguments[0] == "--noise";
  size_t first_file = warm ? 4 : noise ? 1 : 0;
  if (arguments.size() <= first_file) {
    std::cerr << "usage: merilo_model [--warm BAND CODE ERROR_PS | --noise] PARAMETERS [PARAMETERS ...]\n";
    return 2;
  }

  if (noise) {
    try {
      Parameters parameters;
      for (size_t i = first_file; i < arguments.size(); ++i) parameters.read(arguments[i]);
      Blocks blocks(parameters, parameters.get("detector.mismatch_ps"));
      return noise_figures(blocks, parameters);
    } catch (const std::exception& error) {
      std::cerr << "merilo_model: " << error.what() << "\n";
      return 1;
    }
  }

  if (warm) {
    try {
      WarmStart start = warm_start(arguments[1], arguments[2], arguments[3]);
      Parameters parameters;
      for (size_t i = first_file; i < arguments.size(); ++i) parameters.read(arguments[i]);
      Blocks blocks(parameters, parameters.get("detector.mismatch_ps"));
      return warm_settling(blocks, start);
    } catch (const std::exception& error) {
      std::cerr << "merilo_model: " << error.what() << "\n";
      return 1;
    }
  }

  int errors = 0;
  try {
    Parameters parameters;
    for (const auto& path : arguments) parameters.read(path);
    Blocks blocks(parameters, parameters.get("detector.mismatch_ps"));

    // A run that finds no settled lock leaves its figures out, and the others still run.
    const std::vector<std::pair<std::string, void (*)(const Blocks&)>> runs = {
        {"cold start", cold_starts},     {"supply sine", supply_sine},          {"reference step", reference_step},
        {"supply steps", supply_steps}, {"supply step move", supply_step_move},
        {"supply step, first edges", supply_step_early},
        {"temperature ramp", temperature_ramp}};
    for (const auto& [name, run] : runs) {
      try {
        run(blocks);
      } catch (const MissedLock& error) {
        std::cerr << "merilo_model: " << name << " left out: " << error.what() << "\n";
      } catch (const std::exception& error) {
        std::cerr << "merilo_model: " << name << ": " << error.what() << "\n";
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

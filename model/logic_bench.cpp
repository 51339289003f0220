#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"

namespace {

constexpr double us = 1e6;  // ps

struct Sample {
  double time_ps;
  Status status;
};

// Runs to stop_ps, sampling the logic's status once a reference period.
std::vector<Sample> watch(Loop& loop, double stop_ps) {
  std::vector<Sample> samples;
  while (loop.now_ps() < stop_ps) {
    loop.run_until(std::min(stop_ps, loop.now_ps() + 1e4));
    samples.push_back({loop.now_ps(), loop.status()});
  }
  return samples;
}

bool ever(const std::vector<Sample>& samples, bool Status::*flag, double from_ps = -1) {
  return std::any_of(samples.begin(), samples.end(),
                     [&](const Sample& s) { return s.time_ps >= from_ps && s.status.*flag; });
}

double first_time(const std::vector<Sample>& samples, bool Status::*flag, bool value = true) {
  for (const auto& s : samples)
    if (s.status.*flag == value) return s.time_ps;
  return -1;
}

bool codes_held(const std::vector<Sample>& samples, double from_ps) {
  const Sample* first = nullptr;
  for (const auto& s : samples) {
    if (s.time_ps < from_ps) continue;
    if (!first) first = &s;
    if (s.status.band != first->status.band || s.status.code != first->status.code) return false;
  }
  return first != nullptr;
}

// Every one of the last 64 cycles holds n output edges.
bool counts_right(const Loop& loop, int n) {
  const auto& cycles = loop.cycles();
  if (cycles.size() < 66) return false;
  for (size_t k = cycles.size() - 65; k + 1 < cycles.size(); ++k)
    if (cycles[k].edges != n) return false;
  return true;
}

struct Result {
  bool passed;
  std::string note;
};

Result verdict(std::vector<std::pair<bool, std::string>> checks) {
  for (const auto& check : checks)
    if (!check.first) return {false, check.second};
  return {true, ""};
}

// COLD START
Result cold_start_case(const Blocks& blocks, int n) {
  Registers registers;
  registers.n = n;
  auto loop = power_up(blocks, registers, 0.3);
  auto samples = watch(*loop, release_ps + 30 * us);
  double locked_at = first_time(samples, &Status::locked);
  auto lock_ps = lock_time_ps(ties(loop->cycles()), n, 30, 64);

  // The band search waits 3.84 us for the bias, so the start codes stand until then.
  double searched_at = -1;
  for (const auto& s : samples)
    if (searched_at < 0 && (s.status.band != samples.front().status.band || s.status.code != samples.front().status.code))
      searched_at = s.time_ps;
  if (n == 10) std::printf("cold_start_first_move_us = %.2f\n", (searched_at - release_ps) / us);
  return verdict({{searched_at - release_ps >= 3.8 * us, "band search before the bias wait"},
                  {locked_at > 0 && locked_at - release_ps <= 20 * us, "lock flag not up within 20 us"},
                  {loop->status().locked, "not locked at the end"},
                  {!ever(samples, &Status::fail), "fail raised"},
                  {counts_right(*loop, n), "wrong output count"},
                  {lock_ps && *lock_ps - release_ps <= 20 * us, "phase not within 30 ps by 20 us"}});
}

// Cold start at 100 MHz; the caller checks that it settled.
std::unique_ptr<Loop> locked(const Blocks& blocks, int n, std::vector<Sample>& samples) {
  Registers registers;
  registers.n = n;
  auto loop = power_up(blocks, registers, 0.3);
  samples = watch(*loop, release_ps + 30 * us);
  return loop;
}

// FAIL CASES
// The override band misses the target by more than 5% at either code rail.
Result override_unreachable(const Blocks& blocks) {
  int n = -1, band = -1;
  for (int b = 0; b < 8 && n < 0; ++b)
    for (int m = 12; m >= 8 && n < 0; --m) {
      double target = 0.1 * m;
      double low = blocks.ring.frequency_ghz(b, 0, blocks.ring.vdd, blocks.ring.temp_c);
      double high = blocks.ring.frequency_ghz(b, 255, blocks.ring.vdd, blocks.ring.temp_c);
      if (high < 0.95 * target || low > 1.05 * target) n = m, band = b;
    }
  if (n < 0) return {false, "no band misses N by 5%"};

  Registers registers;
  registers.n = n;
  registers.override_enable = true;
  registers.override_band = band;
  auto loop = power_up(blocks, registers, 0.3);
  auto samples = watch(*loop, release_ps + 60 * us);
  double failed_at = first_time(samples, &Status::fail);
  return verdict({{failed_at > 0, "fail never raised"},
                  {failed_at < 0 || codes_held(samples, failed_at), "codes moved after fail"},
                  {!loop->status().locked, "locked with an unreachable band"}});
}

// The reference is set so that the override band's top code is half a count
// short of N, which injection pulls in and the window count reads as right.
Result override_near_miss(const Blocks& blocks) {
  const int n = 10;
  const double short_by = 0.5 / (64.0 * n);
  int band = -1;
  double reference_mhz = 0;
  for (int b = 0; b < 8; ++b) {
    double top = blocks.ring.frequency_ghz(b, 255, blocks.ring.vdd, blocks.ring.temp_c);
    double mhz = top * 1e3 / n / (1 - short_by);
    if (mhz > 90 && mhz < 110 && std::fabs(mhz - 100) < std::fabs(reference_mhz - 100)) band = b, reference_mhz = mhz;
  }
  if (band < 0) return {false, "no band tops out within 10% of N x 100 MHz"};

  Registers registers;
  registers.n = n;
  registers.override_enable = true;
  registers.override_band = band;
  auto loop = std::make_unique<Loop>(blocks, registers, 0.3);
  loop->reference_period_ps = 1e6 / reference_mhz;
  loop->set_reset(true);
  loop->run_until(release_ps);
  loop->set_reset(false);
  auto samples = watch(*loop, release_ps + 100 * us);
  double failed_at = first_time(samples, &Status::fail);
  std::printf("near_miss_band = %d\nnear_miss_reference_mhz = %.4f\n", band, reference_mhz);

  // A fresh search turns injection off, so a fall of inj_en before fail shows the re-search.
  int searches = 0;
  for (size_t k = 1; k < samples.size() && samples[k].time_ps < failed_at; ++k)
    searches += samples[k - 1].status.inj_en && !samples[k].status.inj_en;
  return verdict({{failed_at > 0, "fail never raised"},
                  {searches > 0, "fail raised without a re-search"},
                  {failed_at < 0 || codes_held(samples, failed_at), "codes moved after fail"}});
}

// LOSS OF REFERENCE
Result reference_loss(const Blocks& blocks) {
  std::vector<Sample> before;
  auto loop = locked(blocks, 10, before);
  if (!settled(*loop, 10)) return {false, "no settled lock before the loss"};
  Status held = loop->status();

  loop->stop_reference();
  double lost_ps = loop->now_ps();
  auto during = watch(*loop, lost_ps + 5 * us);
  loop->start_reference();
  auto after = watch(*loop, loop->now_ps() + 30 * us);

  double flagged = first_time(during, &Status::lor);
  bool kept = std::all_of(during.begin(), during.end(),
                          [&](const Sample& s) { return s.status.band == held.band && s.status.code == held.code; });
  return verdict({{flagged > 0 && flagged - lost_ps <= 2 * us, "lor not raised within 2 us"},
                  {kept, "codes moved without a reference"},
                  {!after.back().status.lor, "lor still raised after the return"},
                  {loop->status().locked, "no lock after the return"},
                  {!ever(during, &Status::fail) && !ever(after, &Status::fail), "fail raised"},
                  {counts_right(*loop, 10), "wrong output count after the return"}});
}

// FREQUENCY STEP
// A 3% reference step is beyond what injection holds, so the output slips cycles.
// The lock flag gets four windows to fall and must not stay up through slips after that.
Result frequency_step(const Blocks& blocks) {
  std::vector<Sample> before;
  auto loop = locked(blocks, 10, before);
  if (!settled(*loop, 10)) return {false, "no settled lock before the step"};
  size_t first = loop->cycles().size();
  loop->reference_period_ps = 1e4 / 1.03;
  auto after = watch(*loop, loop->now_ps() + 40 * us);

  int slips = 0;
  const auto& cycles = loop->cycles();
  for (size_t k = first + 256; k + 1 < cycles.size(); ++k) slips += cycles[k].status.locked && cycles[k].edges != 10;
  std::printf("step_slips_while_locked = %d\n", slips);
  return verdict({{first_time(after, &Status::locked, false) > 0, "lock never dropped"},
                  {slips == 0, "lock flag up through cycle slips"},
                  {loop->status().locked, "no lock after the step"},
                  {!ever(after, &Status::fail), "fail raised"},
                  {counts_right(*loop, 10), "wrong output count after the step"}});
}

// SLOW SLIP
// A 1.2% reference step is beyond what injection holds but slips fewer than N ring
// cycles a window, so every window alone reads right. The lock flag must fall within
// four windows of the first slip and the loop must lock again.
Result slow_slip(const Blocks& blocks) {
  std::vector<Sample> before;
  auto loop = locked(blocks, 10, before);
  if (!settled(*loop, 10)) return {false, "no settled lock before the step"};
  size_t first = loop->cycles().size();
  loop->reference_period_ps = 1e4 / 1.012;
  auto after = watch(*loop, loop->now_ps() + 40 * us);

  const auto& cycles = loop->cycles();
  size_t first_slip = 0;
  int late_slips = 0;
  for (size_t k = first; k + 1 < cycles.size(); ++k) {
    if (cycles[k].edges == 10) continue;
    if (!first_slip) first_slip = k;
    late_slips += cycles[k].status.locked && k >= first_slip + 256;
  }
  std::printf("slow_slip_first_cycle = %zu\nslow_slip_late_slips = %d\n", first_slip ? first_slip - first : 0, late_slips);
  return verdict({{first_slip > 0, "the step never slipped the output"},
                  {late_slips == 0, "lock flag up through slips four windows on"},
                  {loop->status().locked, "no lock after the step"},
                  {!ever(after, &Status::fail), "fail raised"},
                  {counts_right(*loop, 10), "wrong output count after the step"}});
}

// TEMPERATURE RAMP
// The worst accepted code is the one the search leaves nearest the rail that the
// drift drives it toward, over N and both ends of the range.
Result temperature_ramp(const Blocks& blocks) {
  bool heating_slows = blocks.ring.drift_per_c < 0;
  int best_n = 10;
  double best_start = -40, best_headroom = 1e9;
  for (int n = 8; n <= 12; ++n)
    for (double start : {-40.0, 125.0}) {
      Registers registers;
      registers.n = n;
      auto loop = std::make_unique<Loop>(blocks, registers, 0.3);
      loop->temperature = [start](double) { return start; };
      loop->set_reset(true);
      loop->run_until(release_ps);
      loop->set_reset(false);
      loop->run_until(release_ps + 30 * us);
      if (!settled(*loop, n)) continue;
      // The ramp heats from -40 C and cools from 125 C.
      bool code_rises = (start < 0) == heating_slows;
      double headroom = code_rises ? 255 - loop->status().code : loop->status().code;
      if (headroom < best_headroom) best_headroom = headroom, best_n = n, best_start = start;
    }
  if (best_headroom > 255) return {false, "no settled lock at either end of the range"};
  std::printf("ramp_n = %d\nramp_start_c = %.0f\nramp_headroom_codes = %.0f\n", best_n, best_start, best_headroom);

  Registers registers;
  registers.n = best_n;
  auto loop = std::make_unique<Loop>(blocks, registers, 0.3);
  double from_ps = release_ps + 30 * us, ramp_ps = 200 * us, other = best_start < 0 ? 125 : -40;
  loop->temperature = [=](double t) {
    double x = std::clamp((t - from_ps) / ramp_ps, 0.0, 2.0);
    return x <= 1 ? best_start + (other - best_start) * x : other + (best_start - other) * (x - 1);
  };
  loop->set_reset(true);
  loop->run_until(release_ps);
  loop->set_reset(false);
  auto samples = watch(*loop, from_ps + 2 * ramp_ps + 30 * us);
  return verdict({{!ever(samples, &Status::fail), "fail raised"},
                  {loop->status().locked, "not locked after the ramp"},
                  {counts_right(*loop, best_n), "wrong output count after the ramp"}});
}

// DIVCLK NEAR THE SAMPLING EDGE
// The divider delay is moved so that divclk's rising edge sweeps from 100 ps before
// the refclk edge to 100 ps after it, then sits on it. Lock must never drop.
Result divclk_near_sample(const Blocks& blocks) {
  std::vector<Sample> before;
  auto loop = locked(blocks, 10, before);
  if (!settled(*loop, 10)) return {false, "no settled lock before the sweep"};

  // The divider is slipped so that divclk comes from the ring edge before the
  // reference edge and its delay stays positive over the sweep. The cold start
  // leaves divclk on any ring edge, so it is moved later within its reference
  // cycle and crosses no sampling edge before the sweep.
  const double span_ps = 100, slot = loop->reference_period_ps / 10;
  double offset = wrap(loop->last_divclk_ps() - loop->last_reference_ps(), 1e4);
  double target = loop->divider_delay_ps - slot + (offset > 0 ? 1e4 : 0);
  loop->slip_divider(static_cast<int>(std::lround((offset - target) / slot)));
  loop->run_cycles(2);
  offset = wrap(loop->last_divclk_ps() - loop->last_reference_ps(), 1e4);
  double base = loop->divider_delay_ps - offset;
  if (base - span_ps <= 0) return {false, "divclk not placed before the sweep"};
  std::vector<Sample> samples;
  double earliest = 1e9, latest = -1e9;
  for (int k = 0; k <= 1000; ++k) {
    loop->divider_delay_ps = base - span_ps + 0.2 * k;
    auto step = watch(*loop, loop->now_ps() + 1e4);
    samples.insert(samples.end(), step.begin(), step.end());
    double seen = wrap(loop->last_divclk_ps() - loop->last_reference_ps(), 1e4);
    earliest = std::min(earliest, seen), latest = std::max(latest, seen);
  }
  loop->divider_delay_ps = base;
  auto hold = watch(*loop, loop->now_ps() + 20 * us);
  samples.insert(samples.end(), hold.begin(), hold.end());
  std::printf("divclk_offset_low_ps = %.1f\ndivclk_offset_high_ps = %.1f\n", earliest, latest);
  return verdict({{std::all_of(samples.begin(), samples.end(), [](const Sample& s) { return s.status.locked; }),
                   "lock dropped"},
                  {!ever(samples, &Status::lol), "lol raised"},
                  {!ever(samples, &Status::fail), "fail raised"},
                  {earliest < 0 && latest > 0 && earliest > -2 * span_ps && latest < 2 * span_ps,
                   "divclk did not cross the reference edge"}});
}

// RESET DURING THE SEARCH
Result reset_during_search(const Blocks& blocks) {
  Registers registers;
  registers.n = 10;
  auto loop = power_up(blocks, registers, 0.3);
  loop->run_until(release_ps + 4 * us);
  loop->set_reset(true);
  Status in_reset = loop->status();
  loop->run_until(loop->now_ps() + 0.1 * us);
  double released = loop->now_ps();
  loop->set_reset(false);
  auto samples = watch(*loop, released + 30 * us);
  double locked_at = first_time(samples, &Status::locked);
  return verdict({{!in_reset.inj_en && !in_reset.locked && !in_reset.fail && !in_reset.lol, "status not cleared by reset"},
                  {locked_at > 0 && locked_at - released <= 20 * us, "no lock within 20 us of the release"},
                  {!ever(samples, &Status::fail), "fail raised"},
                  {counts_right(*loop, 10), "wrong output count"}});
}

// NEW N WHILE LOCKED
Result new_n_while_locked(const Blocks& blocks) {
  std::vector<Sample> before;
  auto loop = locked(blocks, 10, before);
  if (!settled(*loop, 10)) return {false, "no settled lock at N = 10"};
  Registers registers;
  registers.n = 11;
  loop->set_registers(registers);
  auto after = watch(*loop, loop->now_ps() + 30 * us);
  return verdict({{first_time(after, &Status::locked, false) > 0, "lock flag held through the change"},
                  {loop->status().locked, "no lock at N = 11"},
                  {!ever(after, &Status::fail), "fail raised"},
                  {counts_right(*loop, 11), "wrong output count at N = 11"}});
}

// N ABOVE THE RANGE
// An N of 13 to 15 fits the register and the divider, but the spine must never run
// above 1.2 GHz. The logic raises fail with injection off and the codes held, and
// a valid N written afterwards starts over and locks.
bool below_range(const Loop& loop, size_t first) {
  const auto& cycles = loop.cycles();
  for (size_t k = first; k + 1 < cycles.size(); ++k)
    if (cycles[k].edges > 12) return false;
  return true;
}

Result refused(Loop& loop, int n, size_t first_cycle, const Status& before, bool from_lock) {
  double written = loop.now_ps();
  auto samples = watch(loop, written + 20 * us);
  double failed_at = first_time(samples, &Status::fail);
  Status held = loop.status();
  // Tracking can still toggle the code in the cycles that the register's synchroniser takes.
  bool same_codes = !from_lock || (held.band == before.band && std::abs(held.code - before.code) <= 1);
  std::printf("refused_n%d_fail_ns = %.0f\n", n, failed_at > 0 ? (failed_at - written) * 1e-3 : -1);

  Registers registers;
  registers.n = 10;
  loop.set_registers(registers);
  auto after = watch(loop, loop.now_ps() + 30 * us);
  return verdict({{failed_at > 0 && failed_at - written <= 1 * us, "fail not raised within 1 us"},
                  {codes_held(samples, failed_at), "codes moved after fail"},
                  {same_codes, "codes not held at the locked trim"},
                  {!ever(samples, &Status::inj_en, failed_at), "injection on after fail"},
                  {!ever(samples, &Status::locked, failed_at), "lock flag up after fail"},
                  {below_range(loop, first_cycle), "output above 12 edges a reference cycle"},
                  {!after.back().status.fail, "fail held after N = 10 was written"},
                  {loop.status().locked, "no lock at N = 10 afterwards"},
                  {counts_right(loop, 10), "wrong output count at N = 10"}});
}

Result n_above_range_cold(const Blocks& blocks, int n) {
  Registers registers;
  registers.n = n;
  auto loop = std::make_unique<Loop>(blocks, registers, 0.3);
  loop->set_reset(true);
  loop->run_until(release_ps);
  Status before = loop->status();
  loop->set_reset(false);
  return refused(*loop, n, 0, before, false);
}

Result n_above_range_locked(const Blocks& blocks, int n) {
  std::vector<Sample> before;
  auto loop = locked(blocks, 10, before);
  if (!settled(*loop, 10)) return {false, "no settled lock at N = 10"};
  Status held = loop->status();
  size_t first = loop->cycles().size();
  Registers registers;
  registers.n = n;
  loop->set_registers(registers);
  return refused(*loop, n, first, held, true);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "usage: merilo_logic PARAMETERS [PARAMETERS ...]\n";
    return 2;
  }
  try {
    Parameters parameters;
    for (int i = 1; i < argc; ++i) parameters.read(argv[i]);
    Blocks blocks(parameters, parameters.get("detector.mismatch_ps"));

    std::vector<std::pair<std::string, std::function<Result()>>> cases;
    for (int n = 8; n <= 12; ++n)
      cases.push_back({"cold_start_n" + std::to_string(n), [&, n] { return cold_start_case(blocks, n); }});
    cases.push_back({"override_unreachable", [&] { return override_unreachable(blocks); }});
    cases.push_back({"override_near_miss", [&] { return override_near_miss(blocks); }});
    cases.push_back({"reference_loss", [&] { return reference_loss(blocks); }});
    cases.push_back({"frequency_step", [&] { return frequency_step(blocks); }});
    cases.push_back({"slow_slip", [&] { return slow_slip(blocks); }});
    cases.push_back({"temperature_ramp", [&] { return temperature_ramp(blocks); }});
    cases.push_back({"divclk_near_sample", [&] { return divclk_near_sample(blocks); }});
    cases.push_back({"reset_during_search", [&] { return reset_during_search(blocks); }});
    cases.push_back({"new_n_while_locked", [&] { return new_n_while_locked(blocks); }});
    cases.push_back({"n13_from_reset", [&] { return n_above_range_cold(blocks, 13); }});
    cases.push_back({"n15_while_locked", [&] { return n_above_range_locked(blocks, 15); }});
    const int fail_cases = 2;

    int failures = 0;
    std::vector<std::string> failed;
    for (auto& [name, run] : cases) {
      double start = static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
      Result result = run();
      double cpu = static_cast<double>(std::clock()) / CLOCKS_PER_SEC - start;
      std::fprintf(stderr, "%-22s %s  %.1f s  %s\n", name.c_str(), result.passed ? "pass" : "FAIL", cpu, result.note.c_str());
      std::printf("passed_%s = %d\n", name.c_str(), result.passed ? 1 : 0);
      if (!result.passed) ++failures, failed.push_back(name);
    }
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    std::printf("fail_cases = %d\n", fail_cases);
    for (const auto& name : failed) std::printf("failed_case = %s\n", name.c_str());
    std::printf("logic_cpu_s = %.1f\n", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
  } catch (const std::exception& error) {
    std::cerr << "merilo_logic: " << error.what() << "\n";
    return 1;
  }
  return 0;
}

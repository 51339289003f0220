#include "cases.hpp"

#include <optional>
#include <string>

std::unique_ptr<Loop> power_up(const Blocks& blocks, const Registers& registers, double start_phase) {
  auto loop = std::make_unique<Loop>(blocks, registers, start_phase);
  loop->set_reset(true);
  loop->run_until(release_ps);
  loop->set_reset(false);
  return loop;
}

// The last cycle is still open and is left out.
std::vector<CycleTie> ties(const std::vector<Cycle>& cycles, size_t first) {
  std::vector<CycleTie> result;
  for (size_t k = first; k + 1 < cycles.size(); ++k)
    result.push_back({cycles[k].time_ps, cycles[k].tie_low_ps, cycles[k].tie_high_ps, cycles[k].edges});
  return result;
}

ColdStart cold_start(const Blocks& blocks, int n, double start_phase, double stop_us) {
  Registers registers;
  registers.n = n;
  auto loop = power_up(blocks, registers, start_phase);
  loop->run_until(stop_us * 1e6);

  // A run out of lock at its end counts as its whole length.
  Status end = loop->status();
  std::optional<double> lock_ps;
  if (end.locked && !end.fail) lock_ps = lock_time_ps(ties(loop->cycles()), n, 30, 64);
  if (!lock_ps) return {stop_us, true, end};
  return {(*lock_ps - release_ps) * 1e-6, false, end};
}

bool settled(const Loop& loop, int n) {
  const auto& cycles = loop.cycles();
  if (!loop.status().locked || cycles.size() < 66) return false;
  for (size_t k = cycles.size() - 65; k + 1 < cycles.size(); ++k)
    if (cycles[k].edges != n) return false;
  return true;
}

std::unique_ptr<Loop> locked_loop(const Blocks& blocks, int n, double start_phase, int settled_cycles,
                                  double temp_c) {
  Registers registers;
  registers.n = n;
  auto loop = std::make_unique<Loop>(blocks, registers, start_phase);
  loop->temperature = [temp_c](double) { return temp_c; };
  loop->set_reset(true);
  loop->run_until(release_ps);
  loop->set_reset(false);
  for (int k = 0; k < 10000 && !loop->status().locked; ++k) loop->run_cycles(1);
  if (!loop->status().locked) throw MissedLock("no lock within 100 us at N = " + std::to_string(n));
  loop->run_cycles(settled_cycles);
  if (!settled(*loop, n) || loop->status().fail)
    throw MissedLock("no settled lock at N = " + std::to_string(n) + ", the output slips cycles");
  return loop;
}

#pragma once

#include <memory>
#include <stdexcept>
#include <vector>

#include "loop.hpp"
#include "measure.hpp"

constexpr double release_ps = 50e3;  // reset released 50 ns after power-up

// Loop held in reset until release_ps, then released.
std::unique_ptr<Loop> power_up(const Blocks& blocks, const Registers& registers, double start_phase);

std::vector<CycleTie> ties(const std::vector<Cycle>& cycles, size_t first = 0);

// A loop that is not in a settled lock where a run needs one.
struct MissedLock : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Cold start run to stop_us, lock time counted from the reset release. A run that
// ends out of lock has missed it, and its lock time is the run's length.
struct ColdStart {
  double lock_time_us;
  bool missed;
  Status end;
};
ColdStart cold_start(const Blocks& blocks, int n, double start_phase, double stop_us);

// Lock flag up and n output edges in each of the last 64 cycles.
bool settled(const Loop& loop, int n);

// Cold start at a fixed temperature, then settled_cycles more after the lock flag.
// Throws MissedLock unless the loop has settled by then.
std::unique_ptr<Loop> locked_loop(const Blocks& blocks, int n, double start_phase, int settled_cycles,
                                  double temp_c);

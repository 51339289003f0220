#pragma once

#include <cstddef>
#include <optional>
#include <vector>

// EDGE TIMES
// Time at which a phase moving linearly from phase0 at t0 to phase1 at t1 reaches level.
double crossing_time(double t0, double phase0, double t1, double phase1, double level);

// TIME-INTERVAL ERROR
double wrap(double value, double period);

// Error of every output edge against the n slots that follow each reference edge.
// An output edge before the first or after the last reference edge has no slot and is skipped.
std::vector<double> interval_errors(const std::vector<double>& reference, const std::vector<double>& output, int n);

// SETTLING
double midrange(const std::vector<double>& values, size_t first, size_t last);

// Index of the first sample from which every later one lies within limit of settled.
size_t settle_index(const std::vector<double>& values, double settled, double limit);

// Smallest period p, at most span / 2, with codes[k] == codes[k - p] over the last span samples.
size_t toggle_period(const std::vector<int>& codes, size_t span);

// Samples from step until the running mean over window samples stays within limit of
// its own final value. That stretch must last at least hold samples up to the end.
size_t recover_cycles(const std::vector<double>& values, size_t step, size_t window, double limit, size_t hold);

// Mean of each sample and the window - 1 before it; the first window - 1 are left out.
std::vector<double> running_mean(const std::vector<double>& values, size_t window);

// WORST OF
size_t largest(const std::vector<double>& values);
double peak_to_peak(const std::vector<double>& values, size_t first, size_t last);

// LOCK TIME
struct CycleTie {
  double time_ps;
  double low_ps, high_ps;  // time-interval error of the cycle's output edges
  int edges;
};

// Time of the first cycle from which every output edge stays within limit of the
// settled error and every cycle holds n edges. The settled error is the midrange
// of the last window cycles. None if the run ends out of lock, with a cycle of the
// window short of n edges or the last cycle beyond limit.
std::optional<double> lock_time_ps(const std::vector<CycleTie>& cycles, int n, double limit_ps, size_t window);

#pragma once

#include <complex>
#include <functional>
#include <vector>

#include "params.hpp"

// IMPULSE SENSITIVITY
// One charge kick on a ring node, and the ring's phase move that it left. The free
// and kicked runs are identical up to the first kick, and every rise is a ph0 rise
// at mid-swing. A move is positive when the kicked ring runs early of the free one.
struct KickPlan {
  int node;
  double charge_fc;
  double time_ps;
};

struct KickMove {
  int node;
  double charge_fc;
  double phase;            // of the ring's cycle at the kick, 0 at a ph0 rise
  double move_ps;
  double residual_ps;      // change of the move over the last rise that it is read on
  double per_fc() const { return move_ps / charge_fc; }
};

// Moves of every kick from the kicked run's rises and the free run's lead over them
// at each rise, read between the rise before the kick and the last rise before the
// next kick (the third after the last kick). Throws unless the rises rise, match
// in number and leave three rises after each kick before the next.
std::vector<KickMove> kick_moves(const std::vector<double>& apart_ps, const std::vector<double>& kicked_ps,
                                 const std::vector<KickPlan>& kicks);

// A node's sensitivity over the cycle in ps/fC, linear between its kicks and periodic.
class Sensitivity {
 public:
  Sensitivity(const std::vector<KickMove>& moves, int node, double charge_fc);
  double at(double phase) const;
  double peak() const;
  const std::vector<double>& phases() const { return phase_; }
  const std::vector<double>& values() const { return value_; }

 private:
  std::vector<double> phase_, value_;
};

// Repeatability and linearity of a node's kicks: the largest difference between two
// kicks within 0.02 of a cycle of each other, per fC, over the node's peak. Throws
// when the node has no such pair.
double repeat_error(const std::vector<KickMove>& moves, int node, double charge_fc);
double linearity_error(const std::vector<KickMove>& moves, int node, double charge_fc);

// NOISE SPECTRA
// White and 1/f parts from densities at two frequencies, neither negative.
struct Density {
  double white = 0;
  double flicker = 0;  // density times frequency
  double at(double f) const { return white + flicker / f; }
};
Density fit_density(double f_low, double s_low, double f_high, double s_high);

// A density given at rising frequencies, straight between them on log-log axes
// and held flat beyond both ends.
class Tabulated {
 public:
  Tabulated(std::vector<double> f, std::vector<double> s);
  double at(double f) const;

 private:
  std::vector<double> f_, s_;
};

// One-sided timing PSD (s^2/Hz) of a signal against its offset frequency.
using Spectrum = std::function<double(double)>;

// Free-running timing noise of the ring from the sensitivities and the nodes' noise
// currents at points spread evenly over the cycle (Hajimiri and Lee, A General Theory
// of Phase Noise in Electrical Oscillators, section III): white noise weighted by the
// mean square sensitivity, flicker by the square of the mean of sensitivity times
// its amplitude.
struct RingNoise {
  double white_s2 = 0;     // s^2 Hz, S(f) = white_s2 / f^2
  double flicker_s2 = 0;   // s^2 Hz^2, S(f) = flicker_s2 / f^3
  double at(double f) const { return white_s2 / (f * f) + flicker_s2 / (f * f * f); }
};
RingNoise ring_noise(const std::vector<Sensitivity>& nodes, const std::vector<std::vector<Density>>& points);

// Single-sideband phase noise in dBc/Hz at carrier f0 of a timing PSD.
double phase_noise_dbc(double timing_psd, double f0_hz);
double timing_psd(double phase_noise_dbc, double f0_hz);

// LOOP
// The ring sampled once per reference cycle. Each pulse takes beta of the error
// against its own instant, and tracking, linearised to gain per cycle on the error
// against the detector's clock, trims the detuning.
struct LockedRing {
  double reference_hz;
  double beta;
  double tracking_gain;

  std::complex<double> free_running(double f) const;  // from the ring's free-running timing
  std::complex<double> injection(double f) const;     // from the pulse's timing
  double aliased_increment(const Spectrum& free_running, double f) const;
};

// Root of the integral of a PSD from f1 to f2, on a log grid of points a decade.
double integrated_rms(const Spectrum& psd, double f1, double f2, int points = 200);

// NOISE FIGURES
// Everything the blocks bench prints for the integrated jitter, from the isf deck's
// figures and the loop's state. Throws on any missing or out-of-range input.
struct JitterInputs {
  double beta = 0;
  double lsb_fraction = 0;     // frequency step of one code over frequency
  double error_rms_ps = 0;     // the tracking loop's own error spread in lock
  double reference_dbc = -150; // assumed flat reference clock floor
};

struct Contribution {
  const char* name;
  Spectrum output;  // s^2/Hz at the output, after the loop
};

struct JitterEstimate {
  double ring_pn_1mhz_dbc = 0;
  double tracking_gain = 0;
  double tuning_gain = 0;
  double repeat_error = 0, linearity_error = 0;
  std::vector<Sensitivity> nodes;
  RingNoise ring;
  std::vector<Contribution> parts;
};

JitterEstimate estimate_jitter(const Parameters& parameters, const JitterInputs& inputs);

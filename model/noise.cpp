#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>

namespace {

constexpr double two_pi = 2 * M_PI;

bool rising(const std::vector<double>& values) {
  for (size_t k = 1; k < values.size(); ++k)
    if (!(values[k] > values[k - 1])) return false;
  return true;
}

double cycle_distance(double a, double b) {
  double d = std::fabs(a - b);
  return std::min(d, 1 - d);
}

std::vector<KickMove> of_node(const std::vector<KickMove>& moves, int node, double charge_fc) {
  std::vector<KickMove> chosen;
  for (const auto& move : moves)
    if (move.node == node && std::fabs(move.charge_fc - charge_fc) < 1e-9) chosen.push_back(move);
  return chosen;
}

double pair_error(const std::vector<KickMove>& first, const std::vector<KickMove>& second, double peak, bool same) {
  const double close = 0.02;
  double worst = -1;
  for (size_t i = 0; i < first.size(); ++i)
    for (size_t j = same ? i + 1 : 0; j < second.size(); ++j)
      if (cycle_distance(first[i].phase, second[j].phase) < close)
        worst = std::max(worst, std::fabs(first[i].per_fc() - second[j].per_fc()) / peak);
  if (worst < 0) throw std::runtime_error("no two kicks share a phase");
  return worst;
}

}  // namespace

// IMPULSE SENSITIVITY
std::vector<KickMove> kick_moves(const std::vector<double>& apart_ps, const std::vector<double>& kicked_ps,
                                 const std::vector<KickPlan>& kicks) {
  if (apart_ps.size() != kicked_ps.size()) throw std::runtime_error("free and kicked runs differ in rises");
  if (kicked_ps.size() < 5) throw std::runtime_error("too few rises");
  if (!rising(kicked_ps)) throw std::runtime_error("rise times do not rise");
  if (kicks.empty()) throw std::runtime_error("no kicks");

  std::vector<KickMove> moves;
  for (size_t j = 0; j < kicks.size(); ++j) {
    const KickPlan& kick = kicks[j];
    if (kick.node < 0 || kick.node > 2) throw std::runtime_error("kick on an unknown node");
    if (!(kick.charge_fc > 0)) throw std::runtime_error("kick charge not positive");
    auto rise_before = [&](double time_ps) {
      auto after = std::upper_bound(kicked_ps.begin(), kicked_ps.end(), time_ps);
      if (after == kicked_ps.begin()) throw std::runtime_error("kick before the first rise");
      return static_cast<size_t>(after - kicked_ps.begin()) - 1;
    };
    size_t i = rise_before(kick.time_ps);
    if (i == 0) throw std::runtime_error("kick before the second rise");
    size_t read = j + 1 < kicks.size() ? rise_before(kicks[j + 1].time_ps) : i + 3;
    if (read < i + 3) throw std::runtime_error("fewer than three rises between two kicks");
    if (read >= kicked_ps.size()) throw std::runtime_error("kick too close to the last rise");

    KickMove move;
    move.node = kick.node;
    move.charge_fc = kick.charge_fc;
    // The period after the rise holds the kick's own move, so the one before is taken.
    move.phase = (kick.time_ps - kicked_ps[i]) / (kicked_ps[i] - kicked_ps[i - 1]);
    if (!(move.phase < 1)) throw std::runtime_error("kick more than a period after the rise before it");
    move.move_ps = apart_ps[read] - apart_ps[i];
    move.residual_ps = apart_ps[read] - apart_ps[read - 1];
    moves.push_back(move);
  }
  return moves;
}

Sensitivity::Sensitivity(const std::vector<KickMove>& moves, int node, double charge_fc) {
  auto chosen = of_node(moves, node, charge_fc);
  std::sort(chosen.begin(), chosen.end(), [](const KickMove& a, const KickMove& b) { return a.phase < b.phase; });
  for (const auto& move : chosen) {
    if (!phase_.empty() && move.phase - phase_.back() < 1e-6) {
      value_.back() = (value_.back() + move.per_fc()) / 2;
      continue;
    }
    phase_.push_back(move.phase);
    value_.push_back(move.per_fc());
  }
  if (phase_.size() < 4) throw std::runtime_error("node " + std::to_string(node) + " has fewer than 4 kick phases");
}

double Sensitivity::at(double phase) const {
  double x = phase - std::floor(phase);
  size_t k = std::upper_bound(phase_.begin(), phase_.end(), x) - phase_.begin();
  double x0, y0, x1, y1;
  if (k == 0) {
    x0 = phase_.back() - 1, y0 = value_.back(), x1 = phase_.front(), y1 = value_.front();
  } else if (k == phase_.size()) {
    x0 = phase_.back(), y0 = value_.back(), x1 = phase_.front() + 1, y1 = value_.front();
  } else {
    x0 = phase_[k - 1], y0 = value_[k - 1], x1 = phase_[k], y1 = value_[k];
  }
  return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

double Sensitivity::peak() const {
  double most = 0;
  for (double value : value_) most = std::max(most, std::fabs(value));
  return most;
}

double repeat_error(const std::vector<KickMove>& moves, int node, double charge_fc) {
  auto single = of_node(moves, node, charge_fc);
  return pair_error(single, single, Sensitivity(moves, node, charge_fc).peak(), true);
}

double linearity_error(const std::vector<KickMove>& moves, int node, double charge_fc) {
  return pair_error(of_node(moves, node, charge_fc), of_node(moves, node, 2 * charge_fc),
                    Sensitivity(moves, node, charge_fc).peak(), false);
}

// NOISE SPECTRA
Density fit_density(double f_low, double s_low, double f_high, double s_high) {
  if (!(f_low > 0 && f_high > f_low)) throw std::runtime_error("noise frequencies out of order");
  if (!(s_low >= 0 && s_high >= 0) || !std::isfinite(s_low) || !std::isfinite(s_high))
    throw std::runtime_error("noise density negative or not a number");
  Density density;
  density.flicker = (s_low - s_high) / (1 / f_low - 1 / f_high);
  density.white = s_high - density.flicker / f_high;
  if (density.flicker < 0) density.flicker = 0, density.white = s_high;
  if (density.white < 0) density.white = 0, density.flicker = s_low * f_low;
  return density;
}

Tabulated::Tabulated(std::vector<double> f, std::vector<double> s) : f_(std::move(f)), s_(std::move(s)) {
  if (f_.size() < 2 || f_.size() != s_.size()) throw std::runtime_error("noise table needs two points or more");
  for (size_t k = 0; k < f_.size(); ++k) {
    if (!(f_[k] > 0) || (k > 0 && !(f_[k] > f_[k - 1]))) throw std::runtime_error("noise table frequencies out of order");
    if (!(s_[k] > 0) || !std::isfinite(s_[k])) throw std::runtime_error("noise table density not positive");
  }
}

double Tabulated::at(double f) const {
  if (f <= f_.front()) return s_.front();
  if (f >= f_.back()) return s_.back();
  size_t k = std::upper_bound(f_.begin(), f_.end(), f) - f_.begin();
  double x = std::log(f / f_[k - 1]) / std::log(f_[k] / f_[k - 1]);
  return std::exp(std::log(s_[k - 1]) + x * std::log(s_[k] / s_[k - 1]));
}

RingNoise ring_noise(const std::vector<Sensitivity>& nodes, const std::vector<std::vector<Density>>& points) {
  if (points.size() < 4) throw std::runtime_error("fewer than 4 noise points over the cycle");
  RingNoise noise;
  for (size_t n = 0; n < nodes.size(); ++n) {
    double square = 0, amplitude = 0;
    for (size_t m = 0; m < points.size(); ++m) {
      if (points[m].size() != nodes.size()) throw std::runtime_error("noise point without every node");
      double g = nodes[n].at(static_cast<double>(m) / points.size()) * 1e3;  // s/C
      square += g * g * points[m][n].white / points.size();
      amplitude += g * std::sqrt(points[m][n].flicker) / points.size();
    }
    noise.white_s2 += square / (two_pi * two_pi);
    noise.flicker_s2 += amplitude * amplitude / (two_pi * two_pi);
  }
  return noise;
}

double phase_noise_dbc(double timing_psd, double f0_hz) {
  return 10 * std::log10(std::pow(two_pi * f0_hz, 2) * timing_psd / 2);
}

double timing_psd(double phase_noise_dbc, double f0_hz) {
  return 2 * std::pow(10, phase_noise_dbc / 10) / std::pow(two_pi * f0_hz, 2);
}

// LOOP
std::complex<double> LockedRing::free_running(double f) const {
  std::complex<double> z = std::polar(1.0, two_pi * f / reference_hz);
  return (z - 1.0) / ((z - 1.0) * (z - 1.0 + beta) + tracking_gain);
}

std::complex<double> LockedRing::injection(double f) const {
  std::complex<double> z = std::polar(1.0, two_pi * f / reference_hz);
  return (beta * (z - 1.0) + tracking_gain) / ((z - 1.0) * (z - 1.0 + beta) + tracking_gain);
}

// The ring's timing over one reference cycle, sampled once a cycle, folds every
// band of width reference_hz onto the first.
double LockedRing::aliased_increment(const Spectrum& free_running, double f) const {
  const int bands = 200;
  double sum = free_running(f);
  for (int m = 1; m <= bands; ++m) sum += free_running(m * reference_hz + f) + free_running(m * reference_hz - f);
  return 4 * std::pow(std::sin(M_PI * f / reference_hz), 2) * sum;
}

double integrated_rms(const Spectrum& psd, double f1, double f2, int points) {
  if (!(f1 > 0 && f2 > f1)) throw std::runtime_error("integration band out of order");
  int steps = std::max(2, static_cast<int>(std::ceil(points * std::log10(f2 / f1))));
  double step = std::log(f2 / f1) / steps, sum = 0;
  for (int k = 0; k <= steps; ++k) {
    double f = f1 * std::exp(k * step);
    double value = psd(f) * f;
    if (!(value >= 0) || !std::isfinite(value)) throw std::runtime_error("noise density negative or not a number");
    sum += (k == 0 || k == steps ? 0.5 : 1.0) * value * step;
  }
  return std::sqrt(sum);
}

// NOISE FIGURES
JitterEstimate estimate_jitter(const Parameters& p, const JitterInputs& inputs) {
  const double f_low = 1e4, f_high = 1e9, reference_hz = 1e8, ring_hz = 1e9;
  if (!(inputs.beta > 0 && inputs.beta < 2)) throw std::runtime_error("beta out of range");
  if (!(inputs.lsb_fraction > 0) || !(inputs.error_rms_ps > 0)) throw std::runtime_error("tracking inputs not positive");
  JitterEstimate estimate;

  // KICKS
  int kicks = static_cast<int>(p.get("isf.kicks")), rises = static_cast<int>(p.get("isf.rises"));
  if (kicks < 20 || kicks > 60) throw std::runtime_error("isf kick count out of range");
  std::vector<double> apart_ps, kicked_ps;
  for (int i = 0; i < rises; ++i) {
    apart_ps.push_back(p.get("isf.apart_ps_" + std::to_string(i)));
    kicked_ps.push_back(p.get("isf.kicked_rise_ps_" + std::to_string(i)));
  }
  std::vector<KickPlan> plan;
  double charge_fc = 0;
  for (int j = 0; j < kicks; ++j) {
    std::string k = std::to_string(j);
    plan.push_back({static_cast<int>(p.get("isf.kick_node_" + k)), p.get("isf.kick_fc_" + k), p.get("isf.kick_ps_" + k)});
    charge_fc = charge_fc == 0 ? plan.back().charge_fc : std::min(charge_fc, plan.back().charge_fc);
  }
  auto moves = kick_moves(apart_ps, kicked_ps, plan);
  for (int node = 0; node < 3; ++node) {
    estimate.nodes.emplace_back(moves, node, charge_fc);
    estimate.repeat_error = std::max(estimate.repeat_error, repeat_error(moves, node, charge_fc));
    estimate.linearity_error = std::max(estimate.linearity_error, linearity_error(moves, node, charge_fc));
  }

  // RING NODES
  int cycle_points = static_cast<int>(p.get("isf.cycle_points"));
  if (cycle_points < 4) throw std::runtime_error("fewer than 4 noise points over the cycle");
  std::vector<std::vector<Density>> points(cycle_points);
  for (int m = 0; m < cycle_points; ++m)
    for (int node = 0; node < 3; ++node) {
      std::string suffix = "_ph" + std::to_string(node) + "_" + std::to_string(m);
      points[m].push_back(fit_density(f_low, p.get("isf.noise_low" + suffix), f_high, p.get("isf.noise_high" + suffix)));
    }
  estimate.ring = ring_noise(estimate.nodes, points);
  estimate.ring_pn_1mhz_dbc = phase_noise_dbc(estimate.ring.at(1e6), ring_hz);

  // TAIL AND DAC
  // The ring's frequency against its tail current, from band 3 at both code ends.
  double tail_a = p.get("isf.tail_ua") * 1e-6;
  if (!(tail_a > 0)) throw std::runtime_error("tail current not positive");
  std::vector<double> decades, densities;
  for (int k = 0; k < 6; ++k) {
    decades.push_back(f_low * std::pow(10.0, k));
    densities.push_back(p.get("isf.tail_noise_" + std::to_string(k)));
  }
  Tabulated tail(decades, densities);
  double current_span = p.get("ring.tail_ua_code255") / p.get("ring.tail_ua_code0");
  double frequency_span = p.get("ring.f_high_ghz_band3") / p.get("ring.f_low_ghz_band3");
  if (!(current_span > 1 && frequency_span > 1)) throw std::runtime_error("ring tuning does not rise with the code");
  estimate.tuning_gain = std::log(frequency_span) / std::log(current_span);
  double tail_scale = std::pow(estimate.tuning_gain / tail_a, 2);
  Spectrum tail_free = [=](double f) { return tail_scale * tail.at(f) / std::pow(two_pi * f, 2); };

  // REFERENCE PATH
  // Each edge's timing is its node's noise over its slope at the crossing. The
  // noise above half the reference rate folds into a white floor.
  auto edge = [&](const std::string& node) -> Spectrum {
    double slope = p.get("isf." + node + "_v_per_ps") * 1e12;
    if (!(slope > 0)) throw std::runtime_error(node + " slope not positive");
    double total = p.get("isf." + node + "_total"), low = p.get("isf." + node + "_low");
    if (!(total >= 0 && low >= 0)) throw std::runtime_error(node + " noise negative");
    return [=](double f) { return (2 * total / reference_hz + low * f_low / f) / (slope * slope); };
  };
  Spectrum buffer = edge("refclk"), pulse = edge("gate");
  double reference_floor = timing_psd(inputs.reference_dbc, reference_hz);

  // LOOP
  LockedRing loop;
  loop.reference_hz = reference_hz;
  loop.beta = inputs.beta;
  double step_ps = inputs.lsb_fraction * 1e12 / reference_hz / 16;
  loop.tracking_gain = step_ps * std::sqrt(2 / M_PI) / inputs.error_rms_ps;
  estimate.tracking_gain = loop.tracking_gain;

  RingNoise ring = estimate.ring;
  Spectrum ring_free = [ring](double f) { return ring.at(f); };
  auto through_ring = [loop](Spectrum free) -> Spectrum {
    return [loop, free](double f) { return std::norm(loop.free_running(f)) * loop.aliased_increment(free, f); };
  };
  auto through_pulse = [loop](Spectrum timing) -> Spectrum {
    return [loop, timing](double f) { return std::norm(loop.injection(f)) * timing(f); };
  };
  estimate.parts = {{"ring", through_ring(ring_free)},
                    {"tail", through_ring(tail_free)},
                    {"buffer", through_pulse(buffer)},
                    {"pulse", through_pulse(pulse)},
                    {"reference", through_pulse([reference_floor](double) { return reference_floor; })}};
  return estimate;
}

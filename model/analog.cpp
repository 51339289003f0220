#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <stdexcept>
#include <string>

#include "measure.hpp"

// RING
Ring::Ring(const Parameters& parameters) {
  const char* points[3] = {"low", "mid", "high"};
  for (int band = 0; band < 8; ++band)
    for (int i = 0; i < 3; ++i) {
      double f = parameters.get("ring.f_" + std::string(points[i]) + "_ghz_band" + std::to_string(band));
      if (!(f > 0)) throw std::runtime_error("ring frequency not positive in band " + std::to_string(band));
      f_ghz[band][i] = f;
    }
  supply_per_v = parameters.get("ring.supply_pct_per_v") / 100;
  drift_per_c = std::log1p(parameters.get("ring.drift_pct") / 100) / 165;
  vdd = parameters.get("corner.vdd");
  temp_c = parameters.get("corner.temp_c");
}

// START-UP
Startup::Startup(const Parameters& parameters) {
  double startup_us = parameters.get("startup.startup_us");
  if (!(startup_us >= 0)) throw std::runtime_error("start-up time negative");
  ring_ps = startup_us * 1e6;
}

// Quadratic in ln f through codes 0, 128 and 255.
double Ring::frequency_ghz(int band, double code, double vddr, double temp) const {
  if (band < 0 || band > 7) throw std::runtime_error("band out of range");
  const double x[3] = {0, 128, 255};
  double ln_f = 0;
  for (int i = 0; i < 3; ++i) {
    double weight = 1;
    for (int j = 0; j < 3; ++j)
      if (j != i) weight *= (code - x[j]) / (x[i] - x[j]);
    ln_f += weight * std::log(f_ghz[band][i]);
  }
  ln_f += supply_per_v * (vddr - vdd) + drift_per_c * (temp - temp_c);
  return std::exp(ln_f);
}

// INJECTION
Transfer::Transfer(const Parameters& parameters) {
  int points = static_cast<int>(parameters.get("inject.points"));
  if (points < 4) throw std::runtime_error("inject transfer needs at least 4 points");
  period_ps_ = 1e3 / parameters.get("inject.f_ghz");

  std::vector<std::pair<double, double>> table;
  for (int k = 0; k < points; ++k)
    table.emplace_back(parameters.get("inject.error_ps_" + std::to_string(k)),
                       parameters.get("inject.moved_ps_" + std::to_string(k)));
  std::sort(table.begin(), table.end());
  for (size_t k = 1; k < table.size(); ++k)
    if (table[k].first == table[k - 1].first) throw std::runtime_error("inject transfer repeats an error");
  if (table.back().first - table.front().first >= period_ps_ ||
      table.back().first - table.front().first < 0.75 * period_ps_)
    throw std::runtime_error("inject transfer does not span one ring period");

  for (const auto& point : table) {
    error_.push_back(point.first);
    moved_.push_back(point.second);
  }

  // RESTORING ZEROS
  // The pull turns from later to earlier as the error rises through it. A move under 2 ps
  // counts as none, as in the inject bench, so the part of the period where the switch never
  // closes adds no zero of its own. Inside the IP the detector's clock and input pair kick
  // the ring at every reference edge, which can leave a weak second zero far from the
  // switch's, so the steepest one is the injection's zero, as in the inject bench.
  const double dead_ps = 2;
  std::vector<size_t> moving;
  for (size_t k = 0; k < moved_.size(); ++k)
    if (std::fabs(moved_[k]) > dead_ps) moving.push_back(k);
  double steepest = 0;
  for (size_t i = 0; i < moving.size(); ++i) {
    size_t a = moving[i], b = moving[(i + 1) % moving.size()];
    if (!(moved_[a] < 0 && moved_[b] > 0)) continue;
    double to = b > a ? error_[b] : error_[b] + period_ps_;
    ++zeros_;
    double slope = (moved_[b] - moved_[a]) / (to - error_[a]);
    if (slope <= steepest) continue;
    steepest = slope;
    zero_ps_ = error_[a] - moved_[a] * (to - error_[a]) / (moved_[b] - moved_[a]);
    if (zero_ps_ > error_.back()) zero_ps_ -= period_ps_;
  }
  if (zeros_ == 0) throw std::runtime_error("inject transfer has no restoring zero");
}

double Transfer::zero_ps(double period_ps) const { return zero_ps_ * period_ps / period_ps_; }

// The table is stretched with the ring period, so its slope at the zero holds.
double Transfer::moved_ps(double error_ps, double period_ps) const {
  double scale = period_ps / period_ps_;
  double x = error_.front() + std::fmod(std::fmod(error_ps / scale - error_.front(), period_ps_) + period_ps_, period_ps_);

  size_t k = std::upper_bound(error_.begin(), error_.end(), x) - error_.begin();
  double x0, y0, x1, y1;
  if (k == error_.size()) {
    x0 = error_.back(), y0 = moved_.back();
    x1 = error_.front() + period_ps_, y1 = moved_.front();
  } else {
    x0 = error_[k - 1], y0 = moved_[k - 1];
    x1 = error_[k], y1 = moved_[k];
  }
  return scale * (y0 + (y1 - y0) * (x - x0) / (x1 - x0));
}

// The pull rises through the zero up to its strongest on either side, and the error is
// bisected within that stretch.
double Transfer::error_for_ps(double moved_ps, double period_ps) const {
  const double step_ps = 1;
  double zero = zero_ps(period_ps), low = zero, high = zero;
  while (this->moved_ps(low, period_ps) > moved_ps) {
    if (this->moved_ps(low - step_ps, period_ps) >= this->moved_ps(low, period_ps) || zero - low > period_ps / 2)
      throw std::runtime_error("no error on the restoring slope moves the ring by " + std::to_string(moved_ps) + " ps");
    low -= step_ps;
  }
  while (this->moved_ps(high, period_ps) < moved_ps) {
    if (this->moved_ps(high + step_ps, period_ps) <= this->moved_ps(high, period_ps) || high - zero > period_ps / 2)
      throw std::runtime_error("no error on the restoring slope moves the ring by " + std::to_string(moved_ps) + " ps");
    high += step_ps;
  }
  for (int k = 0; k < 60; ++k) {
    double middle = (low + high) / 2;
    (this->moved_ps(middle, period_ps) < moved_ps ? low : high) = middle;
  }
  return (low + high) / 2;
}

double Transfer::strongest_ps(double period_ps) const {
  double scale = period_ps / period_ps_;
  double most = 0;
  for (double moved : moved_) most = std::max(most, std::fabs(moved));
  return scale * most;
}

// SUPPLY TIMING
// The inject bench holds its code and locks the ring on every 10 ns reference edge,
// and reads the crossing's move after a 20 mV step on vddr. The gate's own move
// leaves out the injection's neutral point, which moves against the crossing too,
// so the pulse term is fitted to that locked move instead.
//
// Signs: errors are positive late, and a pulse's move is positive when it pulls the
// ring earlier. Locked at a fixed code, each pulse takes back one reference cycle's
// detuning, moved(e - s dV) = N P - T, with e the crossing's error and s the pulse
// term. A higher vddr shortens P, so N P - T falls and e settles earlier by the ring
// term (about -T k / beta, k = d ln f / dV). The locked move is s plus the ring term,
// so s is the locked move less the ring term.
SupplyTiming::SupplyTiming(const Parameters& parameters, const Ring& ring, const Transfer& transfer)
    : output_ps_per_v(parameters.get("inject.restorer_shift_ps_per_v")), vdd(parameters.get("corner.vdd")) {
  const double reference_ps = 1e4, step_v = 0.02;
  double locked_ps_per_v = parameters.get("inject.locked_move_ps_per_v");
  double period_ps = 1e3 / parameters.get("inject.f_ghz");
  double edges = std::round(reference_ps / period_ps);
  double stepped_ps = period_ps * std::exp(-ring.supply_per_v * step_v);
  double before = transfer.error_for_ps(edges * period_ps - reference_ps, period_ps);
  double after = transfer.error_for_ps(edges * stepped_ps - reference_ps, stepped_ps);
  pulse_ps_per_v = locked_ps_per_v - (after - before) / step_v;
}

// DETECTOR
// The zero bench's fast point is a fast band near code 0 and its slow point a
// slow band near code 255, so the zero is interpolated in N and in code.
Detector::Detector(const Parameters& parameters, double mismatch_ps)
    : n8_fast_(parameters.get("zero.offset_ps_n8_fast")),
      n8_slow_(parameters.get("zero.offset_ps_n8_slow")),
      n12_fast_(parameters.get("zero.offset_ps_n12_fast")),
      n12_slow_(parameters.get("zero.offset_ps_n12_slow")),
      mismatch_ps_(mismatch_ps) {}

double Detector::offset_ps(int n, double code) const {
  double along_n = std::clamp((n - 8) / 4.0, 0.0, 1.0);
  double along_code = std::clamp(code / 255, 0.0, 1.0);
  double fast = n8_fast_ + (n12_fast_ - n8_fast_) * along_n;
  double slow = n8_slow_ + (n12_slow_ - n8_slow_) * along_n;
  return fast + (slow - fast) * along_code + mismatch_ps_;
}

// DAC
Dac::Dac(const Parameters& parameters) {
  double settle_ns = parameters.get("dac.settle_ns");
  if (!(settle_ns > 0)) throw std::runtime_error("dac settling time not positive");
  tau_ps_ = settle_ns * 1e3 / std::log(2.0);
}

void Dac::start(double code, double time_ps) {
  target_ = from_ = code;
  since_ps_ = time_ps;
}

void Dac::load(double code, double time_ps) {
  if (code == target_) return;
  from_ = this->code(time_ps);
  target_ = code;
  since_ps_ = time_ps;
}

double Dac::code(double time_ps) const {
  double elapsed = std::max(0.0, time_ps - since_ps_);
  return target_ + (from_ - target_) * std::exp(-elapsed / tau_ps_);
}

// CODE STEP KICK
Kick::Kick(const Parameters& parameters)
    : up_major_(parameters.get("dac_step.kick_up_major_ps")),
      down_major_(parameters.get("dac_step.kick_down_major_ps")),
      up_minor_(parameters.get("dac_step.kick_up_minor_ps")),
      down_minor_(parameters.get("dac_step.kick_down_minor_ps")) {}

double Kick::late_ps(int from, int to) const {
  if (to == from + 1) return to % 16 == 0 ? up_major_ : up_minor_;
  if (to == from - 1) return from % 16 == 0 ? down_major_ : down_minor_;
  return 0;
}

#include "calc.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace {

constexpr double middle_code = 128;
constexpr int bisection_steps = 40;
constexpr double reference_ps = 1e4;

void check_table(const BandTable& band) {
  for (double ghz : {band.low, band.middle, band.high})
    if (!(std::isfinite(ghz) && ghz > 0)) throw std::invalid_argument("ring table frequency not above zero");
}

std::string ghz_text(double ghz) {
  std::ostringstream text;
  text << ghz;
  return text.str();
}

void check_beta(double beta, const char* name) {
  if (!(beta > 0 && beta < 3)) throw std::invalid_argument(std::string(name) + " outside (0, 3)");
}

}  // namespace

// RING TABLE
// Lagrange quadratic through (0, ln low), (128, ln mid) and (255, ln high).
double fitted_ln_frequency(const BandTable& band, double code) {
  const double top = code_max;
  double y0 = std::log(band.low), y1 = std::log(band.middle), y2 = std::log(band.high);
  return y0 * (code - middle_code) * (code - top) / (middle_code * top)
       - y1 * code * (code - top) / (middle_code * (top - middle_code))
       + y2 * code * (code - middle_code) / (top * (top - middle_code));
}

double fitted_slope(const BandTable& band, double code) {
  const double top = code_max;
  double y0 = std::log(band.low), y1 = std::log(band.middle), y2 = std::log(band.high);
  return y0 * (2 * code - middle_code - top) / (middle_code * top)
       - y1 * (2 * code - top) / (middle_code * (top - middle_code))
       + y2 * (2 * code - middle_code) / (top * (top - middle_code));
}

double table_balance(const BandTable& band, double target_ghz) {
  check_table(band);
  if (!(target_ghz >= band.low && target_ghz <= band.high))
    throw std::invalid_argument("the band does not hold " + ghz_text(target_ghz) + " GHz");
  double target = std::log(target_ghz), lower = 0, upper = code_max;
  for (int step = 0; step < bisection_steps; ++step) {
    double code = (lower + upper) / 2;
    if (fitted_ln_frequency(band, code) < target) lower = code;
    else upper = code;
  }
  return (lower + upper) / 2;
}

int nearest_band(const RingTable& table, double target_ghz) {
  int best_band = -1;
  double best_distance = 0;
  for (int band = 0; band < band_count; ++band) {
    const BandTable& entry = table[band];
    check_table(entry);
    if (target_ghz < entry.low || target_ghz > entry.high) continue;
    double distance = std::fabs(std::log(target_ghz / entry.middle));
    if (best_band < 0 || distance <= best_distance) {  // a tie goes to the higher band
      best_band = band;
      best_distance = distance;
    }
  }
  return best_band;
}

double lsb_ps(double slope) { return reference_ps * slope; }

Preset preset(const RingTable& table, double target_ghz) {
  if (!(std::isfinite(target_ghz) && target_ghz > 0)) throw std::invalid_argument("target frequency not above zero");
  int band = nearest_band(table, target_ghz);
  if (band < 0) throw std::invalid_argument("no band holds " + ghz_text(target_ghz) + " GHz");

  double balance = table_balance(table[band], target_ghz);
  double slope = fitted_slope(table[band], balance);
  if (!(slope > 0)) throw std::invalid_argument("the band's fitted frequency does not rise at the balance");
  return {band, balance, static_cast<int>(std::lround(balance)), lsb_ps(slope)};
}

IpBalance ip_balance(const BandTable& band, int code, double period_ps, double target_ghz) {
  check_table(band);
  if (code < 0 || code > code_max) throw std::invalid_argument("code outside 0 to 255");
  if (!(period_ps > 0)) throw std::invalid_argument("period not above zero");
  if (!(std::isfinite(target_ghz) && target_ghz > 0)) throw std::invalid_argument("target frequency not above zero");
  double slope = fitted_slope(band, code);
  if (!(slope > 0)) throw std::invalid_argument("the band's fitted frequency does not rise at the code");

  double balance = code + std::log(period_ps * target_ghz / 1000) / slope;
  return {balance, balance - table_balance(band, target_ghz), lsb_ps(slope)};
}

// DETECTOR
Deviations detector_deviations(double nominal_ps, const std::vector<double>& offsets_ps) {
  if (offsets_ps.empty()) throw std::invalid_argument("no detector seeds");
  Deviations result{0, 0, 0};
  for (size_t i = 0; i < offsets_ps.size(); ++i) {
    double deviation = offsets_ps[i] - nominal_ps;
    if (i == 0 || deviation > result.late_ps) result.late_ps = deviation;
    if (i == 0 || deviation < result.early_ps) result.early_ps = deviation;
    result.worst_ps = std::max(result.worst_ps, std::fabs(deviation));
  }
  return result;
}

Skew skew(double plus_ps, double minus_ps, double nominal_ps, double volts, double late_ps, double early_ps) {
  if (!(volts > 0)) throw std::invalid_argument("skew source not above zero volts");
  double gain = (plus_ps - minus_ps) / (2 * volts);
  double largest = std::max({std::fabs(plus_ps), std::fabs(minus_ps), std::fabs(nominal_ps)});
  if (gain == 0 || std::fabs(gain) < 1e-3 * largest)
    throw std::invalid_argument("the skew source barely moves the detector's offset");
  if ((plus_ps - nominal_ps) * (nominal_ps - minus_ps) < 0)
    throw std::invalid_argument("the detector's offset is not monotonic in the skew source");
  return {gain, late_ps / gain, early_ps / gain};
}

// A late move settles at beta_late times the move and an early one at beta_early.
double settled_detuning(double move_ps, double beta_late, double beta_early) {
  check_beta(beta_late, "beta_late");
  check_beta(beta_early, "beta_early");
  return move_ps > 0 ? beta_late * move_ps : beta_early * -move_ps;
}

DetectorTerm detector_term(double zero_ps, double late_ps, double early_ps, double beta_late, double beta_early) {
  DetectorTerm term;
  term.move_late_ps = late_ps - zero_ps;
  term.move_early_ps = early_ps - zero_ps;
  term.term_late_ps = settled_detuning(term.move_late_ps, beta_late, beta_early);
  term.term_early_ps = settled_detuning(term.move_early_ps, beta_late, beta_early);
  term.term_ps = std::max(term.term_late_ps, term.term_early_ps);
  return term;
}

// ZERO IN THE IP
ZeroInIp zero_in_ip(double asked_ps, double initial_error_ps, double code_mean, double balance_code, double lsb_ps,
                    double beta_late, double beta_early) {
  check_beta(beta_late, "beta_late");
  check_beta(beta_early, "beta_early");
  if (!(lsb_ps > 0)) throw std::invalid_argument("lsb_ps not above zero");

  ZeroInIp zero;
  zero.settled_error_ps = asked_ps - initial_error_ps;
  zero.mean_detuning_ps = -(code_mean - balance_code) * lsb_ps;
  double beta = zero.mean_detuning_ps > 0 ? beta_late : beta_early;
  zero.zero_ps = zero.settled_error_ps - zero.mean_detuning_ps / beta;
  return zero;
}

ZeroPair zero_pair(int n, double low_period_ps, double low_settled_ps, double high_period_ps, double high_settled_ps) {
  if (n < 1) throw std::invalid_argument("n below 1");
  if (!(low_period_ps > high_period_ps && high_period_ps > 0))
    throw std::invalid_argument("the lower code's period is not above the upper one's");
  ZeroPair pair;
  pair.low_detuning_ps = n * low_period_ps - 1e4;
  pair.high_detuning_ps = n * high_period_ps - 1e4;
  pair.low_settled_ps = low_settled_ps;
  pair.high_settled_ps = high_settled_ps;
  pair.zero_ps = low_settled_ps + (high_settled_ps - low_settled_ps) * (0 - pair.low_detuning_ps) /
                                      (pair.high_detuning_ps - pair.low_detuning_ps);
  pair.straddled = pair.low_detuning_ps >= 0 && pair.high_detuning_ps < 0;
  return pair;
}

// CARRY RUN PLACEMENT
CarryPlacement carry_placement(int n, double low_period_ps, double high_period_ps, double probe_settled_ps,
                               double toggle_codes, double lsb_ps, double zero_in_ip_ps, double beta_late,
                               double beta_early) {
  check_beta(beta_late, "beta_late");
  check_beta(beta_early, "beta_early");
  if (n < 1) throw std::invalid_argument("n below 1");
  if (!(lsb_ps > 0)) throw std::invalid_argument("lsb_ps not above zero");
  if (!(low_period_ps > high_period_ps && high_period_ps > 0))
    throw std::invalid_argument("the lower carry code's period is not above the upper one's");

  CarryPlacement placement;
  placement.lsb_ps = n * (low_period_ps - high_period_ps);
  placement.zero_in_ip_ps = probe_settled_ps - placement.lsb_ps / 2 / beta_late;
  double loop_detuning = -toggle_codes * lsb_ps;
  placement.detector_zero_ps = zero_in_ip_ps + loop_detuning / (loop_detuning > 0 ? beta_late : beta_early);
  double error = placement.detector_zero_ps - placement.zero_in_ip_ps;
  placement.toggle_detuning_ps = error * (error > 0 ? beta_late : beta_early);
  placement.reference_ps = n * (low_period_ps + high_period_ps) / 2 - placement.toggle_detuning_ps;
  return placement;
}

CarryRetry carry_retry(int carry_code, double reference_ps, double lsb_ps, double code_low, double code_high,
                       double code_mean, double code_changes, double toggle_ok, double late_share) {
  if (!(lsb_ps > 0)) throw std::invalid_argument("lsb_ps not above zero");
  if (!(reference_ps > 0)) throw std::invalid_argument("reference_ps not above zero");
  if (!(late_share >= 0 && late_share <= 1)) throw std::invalid_argument("late_share outside 0 to 1");
  CarryRetry retry{false, reference_ps};
  // Kept when it toggled across the carry and passes the jitter's own toggle judgement.
  if (code_low == carry_code && code_high == carry_code + 1 && toggle_run_fault(code_changes, toggle_ok).empty())
    return retry;
  // The move is the larger of the run's distance from the carry's middle and
  // twice its late share's distance from a half, and at least half a step.
  double above = code_mean - (carry_code + 0.5);
  double direction = above > 0 ? 1 : above < 0 ? -1 : late_share > 0.5 ? 1 : -1;
  double steps = std::max({0.5, std::fabs(above), 2 * std::fabs(late_share - 0.5)});
  retry.again = true;
  retry.reference_ps = reference_ps + direction * steps * lsb_ps;
  return retry;
}

// STEP AND JITTER
double step_error_pct(const std::array<double, 3>& run_ps, const std::array<double, 3>& model_ps, double step_ps) {
  if (!(step_ps > 0)) throw std::invalid_argument("step not above zero");
  double worst = 0;
  for (size_t k = 0; k < run_ps.size(); ++k) worst = std::max(worst, std::fabs(run_ps[k] - model_ps[k]));
  return 100 * worst / step_ps;
}

double toggle_offset(double balance_code, double code_mean) { return code_mean - balance_code; }

std::string toggle_run_fault(double code_changes, double toggle_ok) {
  if (!(code_changes >= 2)) return "code_changes below 2";
  if (toggle_ok != 1) return "toggle_ok not 1";
  return "";
}

Jitter jitter(double long_pp_ps, double carry_pp_ps, double term_ps) {
  if (!(term_ps >= 0)) throw std::invalid_argument("detector term below zero");
  double toggle = std::max(long_pp_ps, carry_pp_ps);
  return {toggle, toggle + term_ps};
}

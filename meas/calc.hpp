#pragma once

#include <array>
#include <string>
#include <vector>

// RING TABLE
// Frequencies in GHz at codes 0, 128 and 255 of one band.
struct BandTable {
  double low;
  double middle;
  double high;
};

constexpr int band_count = 8;
constexpr int code_max = 255;
using RingTable = std::array<BandTable, band_count>;

double fitted_ln_frequency(const BandTable& band, double code);
double fitted_slope(const BandTable& band, double code);  // d(ln f)/d(code)
double table_balance(const BandTable& band, double target_ghz);
int nearest_band(const RingTable& table, double target_ghz);  // -1 when no band holds the target

// Detuning in ps of a 10 ns reference cycle for a slope in ln f per code.
double lsb_ps(double slope);

struct Preset {
  int band;
  double balance_code;
  int code;
  double lsb_ps;
};

Preset preset(const RingTable& table, double target_ghz);

struct IpBalance {
  double balance_code;
  double offset_codes;  // from the table's balance in the same band
  double lsb_ps;
};

IpBalance ip_balance(const BandTable& band, int code, double period_ps, double target_ghz);

// DETECTOR
struct Deviations {
  double late_ps;   // largest
  double early_ps;  // smallest
  double worst_ps;  // largest magnitude
};

Deviations detector_deviations(double nominal_ps, const std::vector<double>& offsets_ps);

struct Skew {
  double gain_ps_per_volt;
  double late_volts;
  double early_volts;
};

Skew skew(double plus_ps, double minus_ps, double nominal_ps, double volts, double late_ps, double early_ps);

struct DetectorTerm {
  double move_late_ps;
  double move_early_ps;
  double term_late_ps;
  double term_early_ps;
  double term_ps;
};

double settled_detuning(double move_ps, double beta_late, double beta_early);
DetectorTerm detector_term(double zero_ps, double late_ps, double early_ps, double beta_late, double beta_early);

// ZERO IN THE IP
struct ZeroInIp {
  double settled_error_ps;
  double mean_detuning_ps;
  double zero_ps;
};

ZeroInIp zero_in_ip(double asked_ps, double initial_error_ps, double code_mean, double balance_code, double lsb_ps,
                    double beta_late, double beta_early);

// Two fixed-code runs at neighbouring codes, each with its free-running period and
// its settled error against the inject bench's zero, interpolated to zero detuning.
struct ZeroPair {
  double low_detuning_ps;
  double high_detuning_ps;
  double low_settled_ps;
  double high_settled_ps;
  double zero_ps;
  int straddled;  // the two detunings lie on either side of zero
};

ZeroPair zero_pair(int n, double low_period_ps, double low_settled_ps, double high_period_ps, double high_settled_ps);

// CARRY RUN PLACEMENT
// A probe at the lower carry code with the reference at N times the two codes'
// mean period gives the IP's locked phase at that frequency. The detector's zero
// in the loop, from run L's toggle, then sets the reference period that puts
// the toggle halfway between the two codes.
struct CarryPlacement {
  double lsb_ps;               // detuning of the carry's code step, a reference cycle
  double zero_in_ip_ps;        // probe's locked phase at zero detuning against the inject bench's zero
  double detector_zero_ps;     // pre-injection error at which run L toggled
  double toggle_detuning_ps;   // detuning at which the carry run will toggle
  double reference_ps;         // reference period for the carry run
};

CarryPlacement carry_placement(int n, double low_period_ps, double high_period_ps, double probe_settled_ps,
                               double toggle_codes, double lsb_ps, double zero_in_ip_ps, double beta_late,
                               double beta_early);

// A carry run that did not toggle across its two codes had its reference off by
// up to a code step or more, so it runs once more with the reference moved by
// carry steps: longer when it sat above the carry, so the ring sits lower.
struct CarryRetry {
  bool again;           // the run missed the carry
  double reference_ps;  // reference period for the next run
};

CarryRetry carry_retry(int carry_code, double reference_ps, double lsb_ps, double code_low, double code_high,
                       double code_mean, double code_changes, double toggle_ok, double late_share);

// STEP AND JITTER
double step_error_pct(const std::array<double, 3>& run_ps, const std::array<double, 3>& model_ps, double step_ps);

double toggle_offset(double balance_code, double code_mean);

// Why a toggling run cannot be judged, or empty when it can.
std::string toggle_run_fault(double code_changes, double toggle_ok);

struct Jitter {
  double toggle_pp_ps;
  double total_pp_ps;
};

Jitter jitter(double long_pp_ps, double carry_pp_ps, double term_ps);

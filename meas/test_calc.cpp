#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "calc.hpp"
#include "figures.hpp"

namespace {

// CHECKS
int checks = 0, failures = 0, total_failures = 0;

void check(bool condition, const std::string& what) {
  ++checks;
  if (condition) return;
  ++failures;
  std::printf("  FAIL %s\n", what.c_str());
}

void group(const std::string& name, const std::function<void()>& body) {
  checks = failures = 0;
  try {
    body();
  } catch (const std::exception& error) {
    check(false, std::string("unexpected exception: ") + error.what());
  }
  total_failures += failures;
  std::printf("%-20s %s (%d checks, %d failed)\n", name.c_str(), failures ? "FAIL" : "ok", checks, failures);
}

bool near(double value, double expected, double tolerance) { return std::fabs(value - expected) <= tolerance; }

bool throws(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception&) {
    return true;
  }
  return false;
}

std::string fixed(double value, int decimals) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", decimals, value);
  return text;
}

// KNOWN TABLES
// An exact exponential, ln f linear in the code with slope ln(1.3)/255.
const double span_slope = std::log(1.3) / 255;

BandTable exponential_band(double low_ghz) {
  return {low_ghz, low_ghz * std::exp(span_slope * 128), low_ghz * std::exp(span_slope * 255)};
}

RingTable exponential_table() {
  RingTable table;
  for (int band = 0; band < band_count; ++band) table[band] = exponential_band(0.5 * std::pow(1.2, band));
  return table;
}

// ln f = a + b c + q c^2, which the three-point fit must reproduce exactly.
const double quad_a = std::log(0.8), quad_b = 1.4e-3, quad_q = -1.5e-6;

double quadratic_ln(double code) { return quad_a + quad_b * code + quad_q * code * code; }

BandTable quadratic_band() {
  return {std::exp(quadratic_ln(0)), std::exp(quadratic_ln(128)), std::exp(quadratic_ln(255))};
}

double quadratic_balance(double target_ghz) {
  double c0 = quad_a - std::log(target_ghz);
  return (-quad_b + std::sqrt(quad_b * quad_b - 4 * quad_q * c0)) / (2 * quad_q);
}

// A table whose bands hold nothing near 1 GHz except those set by the test.
RingTable far_table() {
  RingTable table;
  for (auto& band : table) band = {10, 10.5, 11};
  return table;
}

// FILES AND THE PROGRAM
std::string folder, program;

std::string write(const std::string& name, const std::string& text) {
  std::string path = folder + "/" + name;
  std::ofstream(path) << text;
  return path;
}

std::string ring_text(const RingTable& table) {
  std::ostringstream text;
  text << "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n";
  char line[128];
  for (int band = band_count - 1; band >= 0; --band) {
    text << "start               =  5.201180e-09\n";
    text << "ring_current        =  -3.900698e-04 from=  5.000000e-09 to=  1.900000e-08\n";
    std::snprintf(line, sizeof line, "f_low_ghz_band%d = %.17g\nf_mid_ghz_band%d = %.17g\nf_high_ghz_band%d = %.17g\n",
                  band, table[band].low, band, table[band].middle, band, table[band].high);
    text << line;
  }
  return text.str();
}

std::string read_text(const std::string& path) {
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

struct Result {
  int status;
  std::string out;
  std::string err;
};

Result run(const std::string& arguments) {
  std::string out = folder + "/stdout", err = folder + "/stderr";
  std::string command = "'" + program + "' " + arguments + " > '" + out + "' 2> '" + err + "'";
  int status = std::system(command.c_str());
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, read_text(out), read_text(err)};
}

// A failure exits 1 with its reason on stderr and nothing on stdout.
bool fails(const Result& result, const std::string& reason) {
  return result.status == 1 && result.out.empty() && result.err.rfind("loopcalc: ", 0) == 0
      && result.err.find(reason) != std::string::npos;
}

}  // namespace

int main(int, char** argv) {
  std::filesystem::path bin = std::filesystem::absolute(argv[0]).parent_path();
  program = (bin / "loopcalc").string();
  std::string pattern = (bin.parent_path() / "test_calc.XXXXXX").string();
  if (!mkdtemp(pattern.data())) {
    std::printf("cannot make a folder under %s\n", bin.parent_path().c_str());
    return 1;
  }
  folder = pattern;

  // FIT OF ONE BAND
  group("fit", [] {
    BandTable band = exponential_band(0.8);
    check(near(fitted_ln_frequency(band, 0), std::log(0.8), 1e-12), "exponential at code 0");
    check(near(fitted_ln_frequency(band, 77.5), std::log(0.8) + span_slope * 77.5, 1e-12), "exponential between codes");
    check(near(fitted_slope(band, 20), span_slope, 1e-12) && near(fitted_slope(band, 240), span_slope, 1e-12),
          "exponential slope is constant");
    BandTable curved = quadratic_band();
    for (double code : {0.0, 37.25, 128.0, 200.0, 255.0})
      check(near(fitted_ln_frequency(curved, code), quadratic_ln(code), 1e-12), "quadratic at code " + fixed(code, 2));
    for (double code : {0.0, 100.0, 255.0})
      check(near(fitted_slope(curved, code), quad_b + 2 * quad_q * code, 1e-12), "quadratic slope at code " + fixed(code, 0));
    check(near(lsb_ps(span_slope), 1e4 * span_slope, 1e-12), "lsb is 1e4 times the slope");
  });

  group("table balance", [] {
    BandTable band = exponential_band(0.8);
    check(near(table_balance(band, 0.9), std::log(0.9 / 0.8) / span_slope, 1e-6), "exponential balance");
    check(near(table_balance(band, 0.8), 0, 1e-6), "balance at the low end");
    check(near(table_balance(band, band.high), 255, 1e-6), "balance at the high end");
    BandTable curved = quadratic_band();
    for (double target : {0.85, 0.95, 1.02})
      check(near(table_balance(curved, target), quadratic_balance(target), 1e-6), "quadratic balance at " + fixed(target, 2));
    check(throws([&] { table_balance(band, 0.79); }), "target below the band fails");
    check(throws([&] { table_balance(band, 1.05); }), "target above the band fails");
    check(throws([] { table_balance({0.8, 0, 1.0}, 0.9); }), "a zero in the table fails");
  });

  // BAND CHOICE
  group("band", [] {
    BandTable near_mid{0.8, 0.98, 1.2}, far_mid{0.9, 1.05, 1.3};
    RingTable table = far_table();
    table[2] = near_mid;
    table[5] = far_mid;
    check(nearest_band(table, 1.0) == 2, "nearer mid in the lower band");
    std::swap(table[2], table[5]);
    check(nearest_band(table, 1.0) == 5, "nearer mid in the higher band");
    table[2] = near_mid;
    check(nearest_band(table, 1.0) == 5, "a tie goes to the higher band");
    table[6] = {1.0001, 1.0002, 1.3};
    check(nearest_band(table, 1.0) == 5, "a band above the target is not taken for its mid");
    table[1] = {0.7, 0.85, 0.9999};
    check(nearest_band(table, 1.0) == 5, "a band below the target is not taken");
    RingTable edges = far_table();
    edges[3] = {0.8, 0.9, 1.0};
    check(nearest_band(edges, 0.8) == 3 && nearest_band(edges, 1.0) == 3, "a target on either end of a band is held");
    check(nearest_band(far_table(), 1.0) == -1, "no band holds the target");
    check(throws([] { preset(far_table(), 1.0); }), "preset fails when no band holds the target");
  });

  group("preset", [] {
    // Band 3 alone holds 1 GHz: 0.864 to 1.123 GHz.
    Preset result = preset(exponential_table(), 1.0);
    double balance = std::log(1.0 / (0.5 * std::pow(1.2, 3))) / span_slope;
    check(result.band == 3, "band 3");
    check(near(result.balance_code, balance, 1e-6), "balance " + fixed(balance, 3));
    check(result.code == 142 && near(balance, 142.08, 0.01), "code rounded to 142");
    check(near(result.lsb_ps, 1e4 * span_slope, 1e-9), "lsb 10.289 ps");
    RingTable curved = far_table();
    curved[4] = quadratic_band();
    Preset bent = preset(curved, 0.95);
    check(bent.band == 4 && near(bent.balance_code, quadratic_balance(0.95), 1e-6), "quadratic band's balance");
    check(near(bent.lsb_ps, 1e4 * (quad_b + 2 * quad_q * quadratic_balance(0.95)), 1e-6), "slope taken at the balance");
    RingTable single = far_table();
    single[0] = exponential_band(0.8);
    check(preset(single, 0.8 * std::exp(span_slope * 100.7)).code == 101, "code 100.7 rounds up");
    check(preset(single, 0.8 * std::exp(span_slope * 100.3)).code == 100, "code 100.3 rounds down");
    check(throws([] { preset(exponential_table(), 0); }), "zero target fails");
  });

  group("ip balance", [] {
    // The IP runs 1% slow of the table, so its balance sits ln(1/0.99)/slope codes higher.
    BandTable band = exponential_band(0.8);
    int code = 100;
    double period = 1000 / (0.99 * 0.8 * std::exp(span_slope * code));
    IpBalance result = ip_balance(band, code, period, 0.9);
    double balance = std::log(0.9 / (0.99 * 0.8)) / span_slope;
    check(near(result.balance_code, balance, 1e-9), "balance of a ring 1% slow");
    check(near(result.offset_codes, -std::log(0.99) / span_slope, 1e-6) && near(result.offset_codes, 9.77, 0.01),
          "offset 9.77 codes above the table");
    check(near(result.lsb_ps, 1e4 * span_slope, 1e-9), "lsb at the code");
    IpBalance fast = ip_balance(band, code, 1000 / (1.02 * 0.8 * std::exp(span_slope * code)), 0.9);
    check(near(fast.offset_codes, -std::log(1.02) / span_slope, 1e-6), "a fast ring's balance sits below the table's");
    IpBalance bent = ip_balance(quadratic_band(), 60, 1000 / std::exp(quadratic_ln(60)), 0.95);
    check(near(bent.lsb_ps, 1e4 * (quad_b + 2 * quad_q * 60), 1e-9), "quadratic slope taken at the code");
    check(near(bent.offset_codes, 60 + std::log(0.95 / std::exp(quadratic_ln(60))) / (quad_b + 2 * quad_q * 60)
                                      - quadratic_balance(0.95), 1e-6), "quadratic offset");
    check(throws([&] { ip_balance({1.0, 0.9, 0.8}, code, period, 0.9); }), "falling table fails");
    check(throws([&] { ip_balance(band, code, 0, 0.9); }), "zero period fails");
    check(throws([&] { ip_balance(band, code, -period, 0.9); }), "negative period fails");
    check(throws([&] { ip_balance(band, 256, period, 0.9); }), "code above 255 fails");
  });

  // DETECTOR
  group("deviations", [] {
    Deviations late_first = detector_deviations(2, {6, 1, 3});
    check(near(late_first.late_ps, 4, 1e-12) && near(late_first.early_ps, -1, 1e-12) && near(late_first.worst_ps, 4, 1e-12),
          "late seed first");
    Deviations late_last = detector_deviations(2, {1, 3, 6});
    check(near(late_last.late_ps, 4, 1e-12) && near(late_last.early_ps, -1, 1e-12) && near(late_last.worst_ps, 4, 1e-12),
          "late seed last");
    Deviations early_worst = detector_deviations(2, {3, -2});
    check(near(early_worst.worst_ps, 4, 1e-12) && near(early_worst.early_ps, -4, 1e-12), "early seed worst");
    Deviations early_worst_first = detector_deviations(2, {-2, 3});
    check(near(early_worst_first.worst_ps, 4, 1e-12) && near(early_worst_first.late_ps, 1, 1e-12), "early seed worst, first");
    Deviations tie = detector_deviations(2, {5, -1});
    check(near(tie.worst_ps, 3, 1e-12) && near(tie.late_ps, 3, 1e-12) && near(tie.early_ps, -3, 1e-12), "a tie of magnitudes");
    Deviations all_early = detector_deviations(10, {7, 9});
    check(near(all_early.late_ps, -1, 1e-12) && near(all_early.early_ps, -3, 1e-12) && near(all_early.worst_ps, 3, 1e-12),
          "late deviation negative when every seed is early");
    check(throws([] { detector_deviations(0, {}); }), "no seeds fails");
  });

  group("skew", [] {
    // 2 ps a millivolt, so 5 ps late takes 2.5 mV.
    Skew result = skew(20 + 20, 20 - 20, 20, 0.01, 5, -3);
    check(near(result.gain_ps_per_volt, 2000, 1e-9), "gain 2000 ps/V");
    check(near(result.late_volts, 0.0025, 1e-12) && near(result.early_volts, -0.0015, 1e-12), "volts for each deviation");
    Skew falling = skew(0, 40, 20, 0.01, 5, -3);
    check(near(falling.gain_ps_per_volt, -2000, 1e-9) && near(falling.late_volts, -0.0025, 1e-12), "negative gain");
    check(throws([] { skew(30, 10, 35, 0.01, 5, -3); }), "not monotonic, above both");
    check(throws([] { skew(30, 10, 5, 0.01, 5, -3); }), "not monotonic, below both");
    check(throws([] { skew(20, 20, 20, 0.01, 5, -3); }), "zero gain fails");
    check(throws([] { skew(0, 0, 0, 0.01, 5, -3); }), "zero offsets fail");
    check(throws([] { skew(1000.001, 1000, 1000, 0.01, 5, -3); }), "gain below 1e-3 of the offset fails");
    check(throws([] { skew(40, 0, 20, 0, 5, -3); }), "zero volts fails");
  });

  group("term", [] {
    DetectorTerm result = detector_term(1, 4, -1, 0.5, 0.8);
    check(near(result.move_late_ps, 3, 1e-12) && near(result.move_early_ps, -2, 1e-12), "signed moves");
    check(near(result.term_late_ps, 1.5, 1e-12) && near(result.term_early_ps, 1.6, 1e-12), "terms scaled by each beta");
    check(near(result.term_ps, 1.6, 1e-12), "early term larger");
    DetectorTerm late_larger = detector_term(1, 6, -1, 0.5, 0.8);
    check(near(late_larger.term_ps, 2.5, 1e-12), "late term larger");
    DetectorTerm tie = detector_term(0, 2, -1, 0.5, 1.0);
    check(near(tie.term_ps, 1, 1e-12) && near(tie.term_late_ps, tie.term_early_ps, 1e-12), "a tie");
    DetectorTerm swapped = detector_term(0, -2, 3, 0.5, 0.8);
    check(near(swapped.term_late_ps, 1.6, 1e-12) && near(swapped.term_early_ps, 1.5, 1e-12),
          "each move takes the beta of its own sign");
    check(near(settled_detuning(0, 0.5, 0.8), 0, 1e-12), "no move, no term");
    check(throws([] { detector_term(0, 1, -1, 0, 0.8); }), "beta_late 0 fails");
    check(throws([] { detector_term(0, 1, -1, 0.5, 3); }), "beta_early 3 fails");
  });

  // ZERO, STEP AND JITTER
  group("zero in ip", [] {
    // 30 ps asked, 12 ps read, so 18 ps settled; one code below the balance at 9 ps a code.
    ZeroInIp slow = zero_in_ip(30, 12, 109.5, 110.5, 9, 0.9, 0.6);
    check(near(slow.settled_error_ps, 18, 1e-12), "settled error");
    check(near(slow.mean_detuning_ps, 9, 1e-12), "slow ring's detuning positive");
    check(near(slow.zero_ps, 8, 1e-12), "zero through beta_late");
    ZeroInIp fast = zero_in_ip(30, 12, 111.5, 110.5, 9, 0.9, 0.6);
    check(near(fast.mean_detuning_ps, -9, 1e-12) && near(fast.zero_ps, 33, 1e-12), "fast ring through beta_early");
    ZeroInIp centred = zero_in_ip(-5, 5, 110.5, 110.5, 9, 0.9, 0.6);
    check(near(centred.zero_ps, -10, 1e-12), "no detuning");
    check(throws([] { zero_in_ip(30, 12, 109.5, 110.5, 0, 0.9, 0.6); }), "zero lsb fails");
    check(throws([] { zero_in_ip(30, 12, 109.5, 110.5, 9, 3.5, 0.6); }), "beta above 3 fails");
  });

  group("step", [] {
    check(near(step_error_pct({-48, -30, -20}, {-45, -31, -21}, 50), 6, 1e-9), "largest first");
    check(near(step_error_pct({-48, -30, -20}, {-47, -30, -23}, 50), 6, 1e-9), "largest last");
    check(near(step_error_pct({-48, -30, -20}, {-45, -27, -20}, 50), 6, 1e-9), "a tie");
    check(near(step_error_pct({-50, -25, -12.5}, {-50, -25, -12.5}, 50), 0, 1e-12), "model equal to the run");
    check(throws([] { step_error_pct({0, 0, 0}, {0, 0, 0}, 0); }), "zero step fails");
  });

  // Periods 1041 and 1039.8 ps at N = 10 make a 12 ps step and a 10404 ps mid reference. The probe
  // settles 10 ps late, 6 ps of it from half a step at beta 1, so the IP's zero is +4 ps. Run L
  // toggled 1.5 codes of 10 ps below its balance, 15 ps of detuning, with the IP's zero at 4 ps
  // there, so the detector's zero is 4 + 15 = 19 ps late, and the carry run toggles 15 ps slow.
  // Periods of 1001 and 999 ps at N = 10 are 10 ps slow and fast; errors of 12 and 2 ps
  // settled there meet zero detuning at 7 ps.
  group("zero pair", [] {
    ZeroPair pair = zero_pair(10, 1001, 12, 999, 2);
    check(near(pair.low_detuning_ps, 10, 1e-9) && near(pair.high_detuning_ps, -10, 1e-9), "detunings");
    check(near(pair.zero_ps, 7, 1e-9) && pair.straddled == 1, "interpolated zero");
    ZeroPair outside = zero_pair(10, 1003, 12, 1001, 2);
    check(outside.straddled == 0 && near(outside.zero_ps, 12 + (2 - 12) * (0 - 30.0) / (10 - 30.0), 1e-9),
          "a pair on one side is flagged");
    ZeroPair edge = zero_pair(10, 1000, 5, 999, 2);
    check(edge.straddled == 1 && near(edge.zero_ps, 5, 1e-9), "the lower code at zero detuning straddles");
    check(throws([] { zero_pair(10, 999, 2, 1001, 12); }), "periods in the wrong order fail");
    check(throws([] { zero_pair(0, 1001, 12, 999, 2); }), "n of zero fails");
  });

  group("carry placement", [] {
    CarryPlacement p = carry_placement(10, 1041, 1039.8, 10, -1.5, 10, 4, 1, 0.5);
    check(near(p.lsb_ps, 12, 1e-9) && near(p.zero_in_ip_ps, 4, 1e-9), "step and the probe's zero");
    check(near(p.detector_zero_ps, 19, 1e-9), "detector zero from run L's toggle at the late beta");
    check(near(p.toggle_detuning_ps, 15, 1e-9) && near(p.reference_ps, 10404 - 15, 1e-9),
          "toggle detuning and reference period");
    CarryPlacement early = carry_placement(10, 1041, 1039.8, 10, 1.5, 10, 4, 1, 0.5);
    check(near(early.detector_zero_ps, 4 - 30, 1e-9) && near(early.toggle_detuning_ps, -15, 1e-9),
          "a toggle above the balance uses the early beta both ways");
    check(near(early.reference_ps, 10404 + 15, 1e-9), "and lengthens the reference");
    check(throws([] { carry_placement(10, 1039.8, 1041, 10, -1.5, 10, 4, 1, 0.5); }), "periods in the wrong order fail");
    check(throws([] { carry_placement(10, 1041, 1039.8, 10, -1.5, 0, 4, 1, 0.5); }), "zero lsb fails");
    check(throws([] { carry_placement(10, 1041, 1039.8, 10, -1.5, 10, 4, 0, 0.5); }), "zero beta fails");
  });

  group("carry retry", [] {
    CarryRetry hit = carry_retry(127, 10200, 9, 127, 128, 127.5, 4, 1, 0.5);
    check(!hit.again && near(hit.reference_ps, 10200, 1e-12), "a toggle across the carry is kept");
    CarryRetry high = carry_retry(127, 10200, 9, 128, 129, 128.06, 1, 0, 1);
    check(high.again && near(high.reference_ps, 10209, 1e-9), "a run late throughout moves a whole step longer");
    CarryRetry stuck = carry_retry(127, 10200, 9, 128, 128, 128, 0, 0, 0.75);
    check(stuck.again && near(stuck.reference_ps, 10204.5, 1e-9), "a run held on the upper code moves half a step");
    CarryRetry low = carry_retry(127, 10200, 9, 125, 126, 125.4, 3, 1, 0.5);
    check(low.again && near(low.reference_ps, 10200 - 2.1 * 9, 1e-9), "a run two codes below moves that far shorter");
    CarryRetry level = carry_retry(127, 10200, 9, 127, 128, 127.5, 1, 0, 0.8);
    check(level.again && near(level.reference_ps, 10200 + 0.6 * 9, 1e-9), "at the carry's middle the late share decides");
    CarryRetry once = carry_retry(127, 10200, 9, 127, 128, 127.5, 4, 0, 0.5);
    check(once.again && near(once.reference_ps, 10195.5, 1e-9), "a balanced run not judged a toggle moves half a step");
    check(throws([] { carry_retry(127, 10200, 0, 128, 129, 128.06, 1, 0, 1); }), "zero lsb fails");
    check(throws([] { carry_retry(127, 10200, 9, 128, 129, 128.06, 1, 0, 1.5); }), "a late share above one fails");
  });

  group("toggle and jitter", [] {
    check(near(toggle_offset(110.25, 108.75), -1.5, 1e-12), "toggle below its balance");
    check(near(toggle_offset(108.75, 110.25), 1.5, 1e-12), "toggle above its balance");
    Jitter carry_worse = jitter(20, 25, 3);
    check(near(carry_worse.toggle_pp_ps, 25, 1e-12) && near(carry_worse.total_pp_ps, 28, 1e-12), "carry run worse");
    Jitter long_worse = jitter(25, 20, 3);
    check(near(long_worse.toggle_pp_ps, 25, 1e-12) && near(long_worse.total_pp_ps, 28, 1e-12), "long run worse");
    check(near(jitter(22, 22, 0).total_pp_ps, 22, 1e-12), "a tie");
    check(throws([] { jitter(20, 25, -1); }), "negative term fails");
    check(toggle_run_fault(4, 1).empty() && toggle_run_fault(2, 1).empty(), "toggling run judged");
    check(!toggle_run_fault(1, 1).empty(), "one code change not judged");
    check(!toggle_run_fault(6, 0).empty(), "toggle_ok 0 not judged");
  });

  // READER
  group("reader", [] {
    Figures figures(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "offset_ps = 1.5\n"
        "start               =  5.201180e-09\n"
        "ring_current        =  -3.900698e-04 from=  5.000000e-09 to=  1.900000e-08\n"
        "loop: a message = 3\n"
        "Upper = 2\n"
        "tight=4\n"
        "offset_ps = -2.25e1\n"
        "bracket_ok = 1\r\n"
        "gain = .5\n"
        "flag = nan\n"
        "big = inf\n"
        "huge = 1e999\n"
        "dotted = 1.2.3\n"
        "word = fast\n"
        "empty =\n"
        "two = 1 2\n",
        "test.log");
    check(near(figures.at("offset_ps"), -22.5, 1e-12), "last value wins");
    check(near(figures.at("start"), 5.20118e-9, 1e-20), "padded measure line");
    check(!figures.has("ring_current") && !figures.has("two"), "a line with more fields does not count");
    check(!figures.has("Upper") && !figures.has("tight") && !figures.has("loop"), "other lines do not count");
    check(near(figures.at("bracket_ok"), 1, 0) && near(figures.at("gain"), 0.5, 1e-12), "carriage return and bare point");
    for (const char* name : {"flag", "big", "huge", "dotted", "word", "empty"})
      check(throws([&] { figures.at(name); }), std::string("garbled ") + name + " fails");
    check(throws([&] { figures.at("absent"); }), "absent name fails");
    std::string message;
    try {
      figures.at("dotted");
    } catch (const std::exception& error) {
      message = error.what();
    }
    check(message.find("test.log") != std::string::npos && message.find("dotted") != std::string::npos,
          "message names the file and the name");
    Figures later_garbled("x = 1\nx = nan\n", "a.log"), later_good("x = nan\nx = 2\n", "b.log");
    check(throws([&] { later_garbled.at("x"); }) && near(later_good.at("x"), 2, 0), "a garbled last value fails");
    check(throws([] { read_figures(folder + "/absent.log"); }), "missing file fails");
    check(throws([] { read_figures(folder); }), "a folder fails");
    check(near(read_figures(write("read.log", "x = 3\n")).at("x"), 3, 0), "file read back");
    Figures long_line(std::string(200000, 'a') + " = 1\nb = " + std::string(200000, '7') + "\n", "long.log");
    check(long_line.has(std::string(200000, 'a')) && throws([&] { long_line.at("b"); }), "very long lines");
    for (const char* text : {"1", "-1.", "+.5", "2.5E+3", "0e0"})
      check(!throws([&] { parse_number(text); }), std::string("number ") + text);
    for (const char* text : {".", "-", "1e", "e5", "1e+", "1.5x", " 1", "1 ", "NaN", "-inf", "infinity"})
      check(throws([&] { parse_number(text); }), std::string("not a number '") + text + "'");
    check(near(parse_number("-1e-3"), -1e-3, 0) && throws([] { parse_number("0x10"); }) && throws([] { parse_number(""); }),
          "number parsing");
  });

  // COMMAND LINE
  group("command line", [] {
    std::string ring = write("ring.log", ring_text(exponential_table()));
    double balance = std::log(1.0 / (0.5 * std::pow(1.2, 3))) / span_slope;
    Result preset_run = run("preset ring=" + ring + " target_ghz=1.0");
    check(preset_run.status == 0 && preset_run.out == "preset_band = 3\ntable_balance_code = " + fixed(balance, 3)
                                                        + "\ntable_code = 142\nlsb_ps = 10.289\n",
          "preset prints its figures");
    check(fails(run("preset ring=" + ring + " target_ghz=5"), "no band"), "preset with no band fails");

    double code_period = 1000 / (0.99 * 0.864 * std::exp(span_slope * 140));
    Result balance_run = run("balance ring=" + ring + " band=3 code=140 period_ps=" + fixed(code_period, 9) + " target_ghz=1.0");
    check(balance_run.status == 0
              && balance_run.out == "ip_balance_code = " + fixed(std::log(1.0 / (0.99 * 0.864)) / span_slope, 3)
                                        + "\nip_offset_codes = 9.768\nlsb_ps = 10.289\n",
          "balance prints its figures");
    check(fails(run("balance ring=" + ring + " band=8 code=140 period_ps=1000 target_ghz=1.0"), "band"), "band 8 fails");
    check(fails(run("balance ring=" + ring + " band=3 code=140.5 period_ps=1000 target_ghz=1.0"), "code"),
          "fractional code fails");
    check(fails(run("balance ring=" + ring + " band=3 code=140 period_ps=0 target_ghz=1.0"), "period"), "zero period fails");

    std::string nominal = write("nominal.log", "offset_ps = 2\nbracket_ok = 1\n");
    std::string seeds = write("seed1.log", "offset_ps = 6\nbracket_ok = 1\n") + ","
                      + write("seed2.log", "offset_ps = 1\nbracket_ok = 1\n") + ","
                      + write("seed3.log", "offset_ps = -0.5\nbracket_ok = 1\n");
    Result worst_run = run("worst nominal=" + nominal + " seeds=" + seeds);
    check(worst_run.status == 0 && worst_run.out == "detector_nominal_ps = 2.00\ndetector_late_deviation_ps = 4.00\n"
                                                     "detector_early_deviation_ps = -2.50\ndetector_worst_deviation_ps = 4.00\n"
                                                     "detector_seeds = 3\n",
          "worst prints its figures");
    std::string outside = write("seed4.log", "offset_ps = 3\nbracket_ok = 0\n");
    check(fails(run("worst nominal=" + nominal + " seeds=" + seeds + "," + outside), "seed4.log"),
          "a seed outside its bracket fails, naming its file");
    check(fails(run("worst nominal=" + nominal + " seeds="), "seeds"), "no seeds fails");
    check(fails(run("worst nominal=" + nominal + " seeds=" + seeds + ","), "empty file name"), "an empty seed name fails");

    std::string plus = write("plus.log", "offset_ps = 40\n"), minus = write("minus.log", "offset_ps = 0\n"),
                middle = write("middle.log", "offset_ps = 20\n");
    Result skew_run = run("skew plus=" + plus + " minus=" + minus + " nominal=" + middle + " volts=0.01 late_ps=5 early_ps=-3");
    check(skew_run.status == 0 && skew_run.out == "skew_gain_ps_per_mv = 2.000\nskew_late_v = 0.00250\nskew_early_v = -0.00150\n",
          "skew prints its figures");
    check(fails(run("skew plus=" + plus + " minus=" + minus + " nominal=" + write("high.log", "offset_ps = 45\n")
                    + " volts=0.01 late_ps=5 early_ps=-3"), "monotonic"),
          "a skew that is not monotonic fails");

    std::string zero = write("zero.log", "offset_ps = 1\n"), late = write("late.log", "offset_ps = 4\n"),
                early = write("early.log", "offset_ps = -1\n");
    Result term_run = run("term zero=" + zero + " late=" + late + " early=" + early + " beta_late=0.5 beta_early=0.8");
    check(term_run.status == 0 && term_run.out == "detector_zero_move_late_ps = 3.00\ndetector_zero_move_early_ps = -2.00\n"
                                                   "detector_term_late_ps = 1.50\ndetector_term_early_ps = 1.60\n"
                                                   "detector_term_ps = 1.60\n",
          "term prints its figures");
    check(fails(run("term zero=" + zero + " late=" + late + " early=" + early + " beta_late=3 beta_early=0.8"), "beta_late"),
          "beta of 3 fails");

    std::string settled = write("settled.log", "initial_error_ps = 12\ncode_mean = 109.5\n");
    Result zero_run = run("zero_ip run=" + settled + " asked_ps=30 balance=110.5 lsb_ps=9 beta_late=0.9 beta_early=0.6");
    check(zero_run.status == 0 && zero_run.out == "ip_settled_error_ps = 18.00\nip_mean_detuning_ps = 9.00\nzero_in_ip_ps = 8.00\n",
          "zero_ip prints its figures");

    std::string model = write("model.log", "step_response_ps_0 = -45\nstep_response_ps_1 = -33\nstep_response_ps_2 = -21\n");
    std::string step_a = write("run_a.log", "worst_error_ps = -1.5\nstep_error_ps_0 = -48\nstep_error_ps_1 = -30\nstep_error_ps_2 = -20\n");
    Result step_run = run("step run=" + step_a + " model=" + model + " step_ps=50 settled_ps=2");
    check(step_run.status == 0 && step_run.out == "step_error_pct = 6.0\n", "step prints its figure");
    std::string unsettled = write("run_u.log", "worst_error_ps = 2.5\nstep_error_ps_0 = -48\nstep_error_ps_1 = -30\nstep_error_ps_2 = -20\n");
    Result skipped = run("step run=" + unsettled + " model=" + model + " step_ps=50 settled_ps=2");
    check(skipped.status == 0 && skipped.out.empty() && skipped.err.find("run_u.log") != std::string::npos,
          "an unsettled run prints no figure and says why");
    std::string unsettled_early = write("run_e.log", "worst_error_ps = -2.5\nstep_error_ps_0 = -48\nstep_error_ps_1 = -30\nstep_error_ps_2 = -20\n");
    Result skipped_early = run("step run=" + unsettled_early + " model=" + model + " step_ps=50 settled_ps=2");
    check(skipped_early.status == 0 && skipped_early.out.empty(), "an unsettled run spreading early prints no figure");
    check(fails(run("step run=" + step_a + " model=" + write("model_short.log", "step_response_ps_0 = -45\n")
                    + " step_ps=50 settled_ps=2"), "step_response_ps_1"),
          "a missing model response fails");

    Result tiny = run("toggle balance=1.001 code_mean=1");
    check(tiny.status == 0 && tiny.out == "toggle_offset_signed_codes = 0.00\ntoggle_offset_codes = 0.00\n",
          "a rounded zero prints without its sign");
    Result toggle_run = run("toggle balance=110.25 code_mean=108.75");
    check(toggle_run.status == 0 && toggle_run.out == "toggle_offset_signed_codes = -1.50\ntoggle_offset_codes = 1.50\n",
          "toggle prints its figures");

    std::string long_run = write("long.log", "dj_loop_pp_ps = 20\ncode_changes = 6\ntoggle_ok = 1\n");
    std::string carry = write("carry.log", "dj_loop_pp_ps = 25\ncode_changes = 4\ntoggle_ok = 1\n");
    Result jitter_run = run("jitter long=" + long_run + " carry=" + carry + " term_ps=3");
    check(jitter_run.status == 0 && jitter_run.out == "dj_long_pp_ps = 20.00\ndj_carry_pp_ps = 25.00\ndj_toggle_pp_ps = 25.00\n"
                                                       "detector_term_ps = 3.00\ndj_pp_ps = 28.00\n",
          "jitter prints its figures");
    std::string still = write("still.log", "dj_loop_pp_ps = 5\ncode_changes = 1\ntoggle_ok = 1\n");
    Result not_judged = run("jitter long=" + long_run + " carry=" + still + " term_ps=3");
    check(not_judged.status == 0 && not_judged.out.empty() && not_judged.err.find("still.log") != std::string::npos,
          "a run that does not toggle prints nothing and says which");
    std::string wrong = write("wrong.log", "dj_loop_pp_ps = 5\ncode_changes = 8\ntoggle_ok = 0\n");
    Result wrong_sign = run("jitter long=" + wrong + " carry=" + carry + " term_ps=3");
    check(wrong_sign.status == 0 && wrong_sign.out.empty() && wrong_sign.err.find("wrong.log") != std::string::npos,
          "a run with toggle_ok 0 prints nothing and says which");
    std::string placed = write("placed.log", "carry_lsb_ps = 9.30\ncarry_reference_ps = 10208.438\n");
    std::string above = write("above.log", "code_low = 128\ncode_high = 129\ncode_mean = 128.062\ncode_changes = 1\n"
                                           "toggle_ok = 0\nlate_share = 1.000\n");
    Result again = run("carry_again run=" + above + " placement=" + placed + " code=127");
    check(again.status == 0 && again.out == "carry_again = 1\ncarry_again_reference_ps = 10217.738\n",
          "carry_again moves the reference one carry step longer for a run late throughout");
    std::string across = write("across.log", "code_low = 127\ncode_high = 128\ncode_mean = 127.500\ncode_changes = 4\n"
                                             "toggle_ok = 1\nlate_share = 0.500\n");
    Result kept = run("carry_again run=" + across + " placement=" + placed + " code=127");
    check(kept.status == 0 && kept.out == "carry_again = 0\ncarry_again_reference_ps = 10208.438\n",
          "carry_again keeps a run that toggled across the carry");

    // Failures of input
    check(fails(run("preset ring=" + folder + "/absent.log target_ghz=1.0"), "absent.log"), "missing file fails");
    std::string short_ring = write("short.log", "f_low_ghz_band0 = 0.5\n");
    check(fails(run("preset ring=" + short_ring + " target_ghz=1.0"), "f_mid_ghz_band0"), "missing name fails, naming it");
    for (const char* value : {"nan", "inf", "1.2.3", "fast", ""}) {
      std::string text = ring_text(exponential_table()) + "f_mid_ghz_band4 = " + value + "\n";
      check(fails(run("preset ring=" + write("garbled.log", text) + " target_ghz=1.0"), "f_mid_ghz_band4"),
            std::string("garbled value '") + value + "' fails");
    }
    check(fails(run("preset ring=" + write("zero_ring.log", ring_text(exponential_table()) + "f_high_ghz_band2 = 0\n")
                    + " target_ghz=1.0"), "f_high_ghz_band2"),
          "a zero frequency fails");
    check(fails(run("preset ring=" + ring + " target_ghz=1.0 window=3"), "unknown key window"), "unknown key fails");
    check(fails(run("preset ring=" + ring), "missing key target_ghz"), "missing key fails");
    check(fails(run("preset ring=" + ring + " target_ghz=1.0 target_ghz=1.1"), "twice"), "repeated key fails");
    check(fails(run("preset ring=" + ring + " target_ghz=1.0GHz"), "target_ghz"), "unparsed value fails");
    check(fails(run("preset ring=" + ring + " target_ghz=nan"), "target_ghz"), "nan value fails");
    check(fails(run("preset " + ring), "key=value"), "argument without a key fails");
    check(fails(run("toggle balance=110 code_mean="), "code_mean"), "empty value fails");
    check(fails(run("settle balance=1"), "unknown subcommand"), "unknown subcommand fails");
    check(fails(run(""), "no subcommand"), "no subcommand fails");
  });

  std::printf("%s\n", total_failures ? "test_calc: FAILED" : "test_calc: passed");
  if (total_failures == 0) std::filesystem::remove_all(folder);
  return total_failures ? 1 : 0;
}

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "analog.hpp"
#include "measure.hpp"
#include "noise.hpp"
#include "options.hpp"
#include "params.hpp"

namespace {

int passed = 0, failed = 0;

void check(bool condition, const std::string& name) {
  if (condition) {
    ++passed;
  } else {
    ++failed;
    std::printf("FAIL %s\n", name.c_str());
  }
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

std::string write(const std::string& name, const std::string& text) {
  std::string path = "/tmp/test_model_" + name + ".params";
  std::ofstream(path) << text;
  return path;
}

// EDGE TIMES
void edge_times() {
  // 1 GHz from phase 0.25: the next whole cycle is 750 ps on.
  check(near(crossing_time(0, 0.25, 1000, 1.25, 1.0), 750, 1e-9), "edge time at a quarter cycle");
  check(near(crossing_time(100, 2.0, 600, 3.0, 2.4), 300, 1e-9), "edge time from a later start");
  check(throws([] { crossing_time(0, 0.2, 100, 0.1, 0.15); }), "edge time of a falling phase");
  check(throws([] { crossing_time(0, 0.2, 100, 0.9, 1.0); }), "edge time outside the step");
}

// TIME-INTERVAL ERROR
void interval_error() {
  // Four slots of 250 ps after each 1 ns reference edge, the output 7 ps late, one edge 20 ps early.
  std::vector<double> reference = {0, 1000, 2000};
  std::vector<double> output;
  for (int k = 0; k < 2; ++k)
    for (int i = 0; i < 4; ++i) output.push_back(k * 1000 + i * 250 + 7);
  output[5] -= 27;
  auto errors = interval_errors(reference, output, 4);
  check(errors.size() == 8, "one error for each edge between reference edges");
  check(errors.size() == 8 && near(errors[0], 7, 1e-9), "late edge reads positive");
  check(errors.size() == 8 && near(errors[5], -20, 1e-9), "early edge reads negative");
  check(errors.size() == 8 && near(errors[7], 7, 1e-9), "last slot of a cycle");

  // Slots follow the reference: at n = 2 the same edges sit at 500 ps spacing.
  auto halves = interval_errors({0, 1000}, {7, 507}, 2);
  check(halves.size() == 2 && near(halves[1], 7, 1e-9), "slot width from the divide ratio");
  check(interval_errors({0, 1000}, {-5, 1200}, 4).empty(), "edges outside the reference skipped");
  check(near(wrap(760, 250), 10, 1e-9) && near(wrap(-130, 250), 120, 1e-9), "wrap into half a slot");
}

// LOCK TIME
void lock_time() {
  // Errors shrink by half each cycle from 200 ps, with 10 edges a cycle at 10 ns.
  std::vector<CycleTie> cycles;
  double error = 200;
  for (int k = 0; k < 200; ++k, error /= 2)
    cycles.push_back({1e4 * k, error - 2, error + 2, 10});
  // Within 30 ps of the settled 0 once error + 2 <= 30: error 25 at k = 3.
  auto at = [&](double limit_ps) { return lock_time_ps(cycles, 10, limit_ps, 64).value_or(-1); };
  check(near(at(30), 3e4, 1e-9), "lock time of a halving error");
  check(near(at(15), 4e4, 1e-9), "lock time with a tighter limit");

  // A missing edge after the error has settled delays the lock time to the cycle after it.
  cycles[20].edges = 9;
  check(near(at(30), 21e4, 1e-9), "a slipped cycle counts as unlocked");
  cycles[20].edges = 10;

  // The settled value is the window's midrange, not zero.
  for (auto& cycle : cycles) cycle.low_ps += 40, cycle.high_ps += 40;
  check(near(at(30), 3e4, 1e-9), "lock time against a settled offset");

  // A run that ends slipping a cycle, or with its last edges beyond the limit, has no lock time.
  cycles.back().edges = 11;
  check(!lock_time_ps(cycles, 10, 30, 64), "wrong count at the end is no lock");
  cycles.back().edges = 10;
  cycles.back().high_ps += 70;
  check(!lock_time_ps(cycles, 10, 30, 64), "last cycle beyond the limit is no lock");
  cycles.back().high_ps -= 70;
  check(throws([&] { lock_time_ps(std::vector<CycleTie>(cycles.begin(), cycles.begin() + 10), 10, 30, 64); }),
        "run shorter than the window fails");
  check(throws([] { settle_index({0, 0, 50}, 0, 30); }), "never settled fails");
  check(settle_index({50, 0, 0}, 0, 30) == 1, "settled from the second sample");
  auto means = running_mean({4, 8, 0, 2, 10}, 2);
  check(means.size() == 4 && near(means[0], 6, 1e-12) && near(means[3], 6, 1e-12) && near(means[2], 1, 1e-12),
        "running mean over two");
  check(throws([] { running_mean({1, 2}, 3); }), "running mean longer than the samples fails");
}

// RECOVERY
// A toggle of period 4 around 0 steps to one around shift at sample 100. The mean over
// two periods then climbs 2.5 ps a sample and is within 5 ps of 20 from the sixth.
std::vector<double> stepped_toggle(double shift) {
  std::vector<double> values;
  for (int k = 0; k < 400; ++k) values.push_back((k % 4 < 2 ? 8 : -8) + (k >= 100 ? shift : 0));
  return values;
}

void recovery() {
  check(recover_cycles(stepped_toggle(20), 100, 8, 5, 100) == 5, "recovery after a step up");
  check(recover_cycles(stepped_toggle(-20), 100, 8, 5, 100) == 5, "recovery after a step down");
  check(recover_cycles(stepped_toggle(4), 100, 8, 5, 100) == 0, "a shift inside the limit recovers at once");

  // An excursion of 60 ps at sample 150 holds the mean 7.5 ps off for a whole window.
  auto late = stepped_toggle(20);
  late[150] += 60;
  check(recover_cycles(late, 100, 8, 5, 100) == 58, "recovery after the last excursion");
  late[150] -= 120;
  check(recover_cycles(late, 100, 8, 5, 100) == 58, "recovery after an excursion of the other sign");

  // The mean is taken against its own final value, not against the level before the step.
  auto settled = stepped_toggle(-20);
  for (auto& value : settled) value += 30;
  check(recover_cycles(settled, 100, 8, 5, 100) == 5, "recovery against a settled offset");

  // A drift never holds within the limit of where it ends.
  auto drift = stepped_toggle(0);
  for (size_t k = 100; k < drift.size(); ++k) drift[k] += 0.1 * (k - 100);
  check(throws([&] { recover_cycles(drift, 100, 8, 5, 100); }), "a drifting mean never recovers");
  check(throws([] { recover_cycles(stepped_toggle(20), 350, 8, 5, 100); }), "too few samples after the step fail");
  check(throws([] { recover_cycles(stepped_toggle(20), 5, 8, 5, 100); }), "no full window before the step fails");
  check(throws([] { recover_cycles(stepped_toggle(20), 400, 8, 5, 100); }), "step past the samples fails");

  std::vector<int> codes;
  for (int k = 0; k < 200; ++k) codes.push_back(k < 30 ? 140 + k % 7 : (k % 10 < 5 ? 147 : 148));
  check(toggle_period(codes, 128) == 10, "toggle period of 147 and 148");
  for (int k = 0; k < 200; ++k) codes[k] = k < 100 ? (k % 10 < 5 ? 147 : 148) : (k % 12 < 7 ? 148 : 147);
  check(toggle_period(codes, 64) == 12, "toggle period after a change");
  check(throws([&] { toggle_period(codes, 128); }), "span across a change has no period");
  check(toggle_period(std::vector<int>(100, 148), 64) == 1, "a held code has period 1");
  check(throws([] { toggle_period({147, 148, 147}, 64); }), "span longer than the codes fails");
}

// WORST OF
void worst_of() {
  check(largest({3, 7.5, -9}) == 1, "largest, rising then falling");
  check(largest({-9, 7.5, 3}) == 1, "largest, falling order");
  check(largest({2, 1}) == 0 && largest({1, 2}) == 1, "largest of two in both orders");
  check(throws([] { largest({}); }), "worst of nothing fails");
  check(near(peak_to_peak({1, -4, 6, 2}, 0, 4), 10, 1e-12), "peak to peak");
  check(near(peak_to_peak({1, -4, 6, 2}, 2, 4), 4, 1e-12), "peak to peak of a range");
  check(near(midrange({-4, 6, 1}, 0, 3), 1, 1e-12), "midrange");
}

// WARM START ARGUMENTS
void warm_arguments() {
  WarmStart start = warm_start("5", "148", "-70");
  check(start.band == 5 && start.code == 148 && near(start.error_ps, -70, 1e-12), "warm start read");
  check(near(warm_start("0", "0", "2e2").error_ps, 200, 1e-12) && warm_start("7", "255", "0").code == 255,
        "warm start at the ends");
  const std::vector<std::vector<std::string>> bad = {
      {"", "148", "70"},  {"8", "148", "70"},  {"-1", "148", "70"}, {"5.0", "148", "70"}, {"five", "148", "70"},
      {"5", "", "70"},    {"5", "256", "70"},  {"5", "14x", "70"},  {"5", " 148", "70"},  {"5", "148", ""},
      {"5", "148", "x"},  {"5", "148", "70ps"}, {"5", "148", "nan"}, {"5", "148", "inf"}, {"5", "148", " 70"}};
  for (const auto& arguments : bad)
    check(throws([&] { warm_start(arguments[0], arguments[1], arguments[2]); }),
          "warm start \"" + arguments[0] + "\" \"" + arguments[1] + "\" \"" + arguments[2] + "\" fails");
}

// PARAMETER READING
void parameter_reading() {
  Parameters good;
  good.read(write("good", "# generated\nring.f_low_ghz_band3 = 0.91\n\n  dac.settle_ns=3.16  \nzero.offset_ps = -2e0\n"));
  check(near(good.get("ring.f_low_ghz_band3"), 0.91, 1e-12), "value read");
  check(near(good.get("dac.settle_ns"), 3.16, 1e-12), "value without spaces");
  check(near(good.get("zero.offset_ps"), -2, 1e-12), "signed exponent value");
  check(throws([&] { good.get("ring.f_low_ghz_band4"); }), "missing name fails");

  auto fails = [](const std::string& name, const std::string& text) {
    return throws([&] {
      Parameters p;
      p.read(write(name, text));
    });
  };
  check(throws([] {
          Parameters p;
          p.read("/tmp/test_model_absent/none.params");
        }),
        "missing file fails");
  check(fails("novalue", "ring.drift_pct =\n"), "empty value fails");
  check(fails("text", "ring.drift_pct = fast\n"), "text value fails");
  check(fails("trailing", "ring.drift_pct = 1.2 GHz\n"), "value with a unit fails");
  check(fails("noequals", "ring.drift_pct 1.2\n"), "line without = fails");
  check(fails("nobench", "drift_pct = 1.2\n"), "name without bench fails");
  check(fails("twice", "ring.drift_pct = 1\nring.drift_pct = 2\n"), "name given twice fails");
  check(fails("nan", "ring.drift_pct = nan\n"), "nan fails");
}

// BLOCK MODELS
Parameters blocks() {
  Parameters p;
  const char* points[3] = {"low", "mid", "high"};
  for (int band = 0; band < 8; ++band)
    for (int i = 0; i < 3; ++i)
      p.set("ring.f_" + std::string(points[i]) + "_ghz_band" + std::to_string(band), (0.6 + 0.1 * band) * (1 + 0.1 * i));
  p.set("ring.supply_pct_per_v", 5);
  p.set("ring.drift_pct", -10);
  p.set("corner.vdd", 1.8);
  p.set("corner.temp_c", 27);
  // A sine of slope 0.5 at the zero over a 1 ns period.
  p.set("inject.points", 20);
  p.set("inject.f_ghz", 1.0);
  for (int k = 0; k < 20; ++k) {
    double error = -500 + 50 * k;
    p.set("inject.error_ps_" + std::to_string(k), error);
    p.set("inject.moved_ps_" + std::to_string(k), 0.5 * 1000 / (2 * M_PI) * std::sin(2 * M_PI * error / 1000));
  }
  p.set("inject.locked_move_ps_per_v", -300);
  p.set("inject.restorer_shift_ps_per_v", -40);
  p.set("dac.settle_ns", 2);
  for (const char* name : {"n8_fast", "n8_slow", "n12_fast", "n12_slow"}) p.set(std::string("zero.offset_ps_") + name, 0);
  p.set("zero.offset_ps_n12_slow", 8);
  return p;
}

void block_models() {
  Parameters p = blocks();
  Ring ring(p);

  Parameters startup;
  check(throws([&] { Startup none(startup); }), "missing start-up time fails");
  startup.set("startup.startup_us", 2.1);
  check(near(Startup(startup).ring_ps, 2.1e6, 1e-6), "start-up time in ps");
  startup.set("startup.startup_us", -0.5);
  check(throws([&] { Startup negative(startup); }), "negative start-up time fails");

  check(near(ring.frequency_ghz(2, 0, 1.8, 27), 0.8, 1e-12), "ring at code 0");
  check(near(ring.frequency_ghz(2, 128, 1.8, 27), 0.88, 1e-12), "ring at mid code");
  check(near(ring.frequency_ghz(2, 255, 1.8, 27), 0.96, 1e-12), "ring at code 255");
  double between = ring.frequency_ghz(2, 64, 1.8, 27);
  check(between > 0.8 && between < 0.88, "ring between codes");
  check(near(ring.frequency_ghz(2, 128, 1.9, 27) / 0.88, std::exp(0.005), 1e-9), "ring supply sensitivity sign");
  check(near(ring.frequency_ghz(2, 128, 1.8, 192) / 0.88, 0.9, 1e-9), "ring drift over 165 C");

  Transfer transfer(p);
  check(near(transfer.moved_ps(20, 1000), 0.5 * 1000 / (2 * M_PI) * std::sin(2 * M_PI * 0.02), 0.5),
        "late ring pulled earlier");
  check(transfer.moved_ps(-20, 1000) < 0, "early ring pushed later");
  check(near(transfer.moved_ps(20 + 1000, 1000), transfer.moved_ps(20, 1000), 1e-9), "transfer periodic");
  check(near(transfer.moved_ps(490, 1000), transfer.moved_ps(-510, 1000), 1e-9), "transfer wraps at its ends");
  check(near(transfer.moved_ps(40, 2000), 2 * transfer.moved_ps(20, 1000), 1e-9), "transfer scales with the period");

  check(near(transfer.zero_ps(1000), 0, 1e-9), "restoring zero of the sine");
  check(near(transfer.zero_ps(2000), 0, 1e-9), "restoring zero scaled");

  check(near(transfer.error_for_ps(transfer.moved_ps(20, 1000), 1000), 20, 1e-6), "error for a pull, late side");
  check(near(transfer.error_for_ps(transfer.moved_ps(-35, 1000), 1000), -35, 1e-6), "error for a pull, early side");
  check(throws([&] { transfer.error_for_ps(1.1 * transfer.strongest_ps(1000), 1000); }), "pull beyond the strongest fails");

  // SUPPLY TIMING
  // At 1 GHz the detuning is nil, and 20 mV at 5 %/V shortens the period to 999.0005 ps,
  // so each pulse must push the ring 9.995 ps late. The sine's table has a slope of
  // 0.4918 within 50 ps of its zero, so the ring term is -20.32 ps over 20 mV, and the
  // pulse term is the locked move of -300 ps/V less -1016 ps/V.
  SupplyTiming supply(p, ring, transfer);
  double slope = 0.5 * 1000 / (2 * M_PI) * std::sin(2 * M_PI * 0.05) / 50;
  double ring_term = (10 * 1000 * std::exp(-0.05 * 0.02) - 1e4) / slope / 0.02;
  check(near(supply.pulse_ps_per_v, -300 - ring_term, 0.5), "pulse term is the locked move less the ring term");
  check(near(supply.pulse_shift_ps(1.82), 0.02 * supply.pulse_ps_per_v, 1e-9) &&
            near(supply.pulse_shift_ps(1.78), -0.02 * supply.pulse_ps_per_v, 1e-9),
        "pulse shift per volt of vddr");
  check(near(supply.output_shift_ps(1.82), -0.8, 1e-9), "restorer shift per volt of vddr");
  check(supply.pulse_shift_ps(1.8) == 0 && supply.output_shift_ps(1.8) == 0, "no shift at the corner's supply");
  for (const char* name : {"inject.locked_move_ps_per_v", "inject.restorer_shift_ps_per_v", "corner.vdd", "inject.f_ghz"}) {
    Parameters copy;
    for (const char* other : {"inject.locked_move_ps_per_v", "inject.restorer_shift_ps_per_v", "corner.vdd", "inject.f_ghz"})
      if (std::string(other) != name) copy.set(other, p.get(other));
    check(throws([&] { SupplyTiming s(copy, ring, transfer); }), std::string("supply timing without ") + name + " fails");
  }

  // Locked at a fixed code off 1 GHz, as the inject bench runs, the pulses of the model's
  // own loop give back the locked move. Each edge takes the pulse at the error less the
  // pulse shift, and the ring then runs one reference cycle at its stepped period.
  Parameters detuned = p;
  detuned.set("inject.f_ghz", 1.002);
  Transfer detuned_transfer(detuned);
  SupplyTiming detuned_supply(detuned, ring, detuned_transfer);
  auto settled = [&](double vddr) {
    double period = 1e3 / (1.002 * std::exp(0.05 * (vddr - 1.8))), error = 0;
    for (int k = 0; k < 400; ++k)
      error += 10 * period - 1e4 - detuned_transfer.moved_ps(error - detuned_supply.pulse_shift_ps(vddr), period);
    return error;
  };
  check(near((settled(1.82) - settled(1.8)) / 0.02, -300, 0.5), "locked loop at a fixed code gives back the locked move");
  check(!near(detuned_supply.pulse_ps_per_v, supply.pulse_ps_per_v, 20), "ring term follows the detuned slope");

  Detector detector(p, 3);
  check(near(detector.offset_ps(8, 0), 3, 1e-12), "detector offset with mismatch");
  check(near(detector.offset_ps(12, 255), 11, 1e-12), "detector offset at N = 12, code 255");
  check(detector.late(12, 0, 12, 255) && !detector.late(10, 0, 12, 255), "late only past the zero");
  check(detector.late(7, -5, 12, 255) && !detector.late(5, -5, 12, 255), "zero follows the injection's zero");

  // The sine shifted 30 ps late has its zero there; a sine with a second rising zero fails.
  Parameters shifted = blocks();
  for (int k = 0; k < 20; ++k) {
    double error = -500 + 50 * k;
    shifted.set("inject.moved_ps_" + std::to_string(k), 40 * std::sin(2 * M_PI * (error - 30) / 1000));
  }
  check(near(Transfer(shifted).zero_ps(1000), 30, 2), "restoring zero found off centre");

  // A wiggle under 2 ps where the switch never closes adds no zero, in either order.
  Parameters wiggle = shifted;
  wiggle.set("inject.moved_ps_17", -0.6);
  wiggle.set("inject.moved_ps_18", 1.5);
  check(near(Transfer(wiggle).zero_ps(1000), 30, 2), "small wiggle is no second zero");
  wiggle.set("inject.moved_ps_17", 1.5);
  wiggle.set("inject.moved_ps_18", -0.6);
  check(near(Transfer(wiggle).zero_ps(1000), 30, 2), "small wiggle in the other order");

  check(Transfer(wiggle).restoring_zeros() == 1, "one restoring zero counted");

  // A weak second zero half a period away, as the detector's kick leaves inside the IP,
  // is counted, and the steepest zero is kept whichever comes first in the table.
  Parameters weak = shifted;
  weak.set("inject.moved_ps_2", -3);
  weak.set("inject.moved_ps_3", 3);
  check(Transfer(weak).restoring_zeros() == 2, "weak second zero counted");
  check(near(Transfer(weak).zero_ps(1000), 30, 2), "steepest zero kept, weak one first");
  Parameters weak_late = shifted;
  weak_late.set("inject.moved_ps_17", -3);
  weak_late.set("inject.moved_ps_18", 3);
  check(near(Transfer(weak_late).zero_ps(1000), 30, 2), "steepest zero kept, weak one last");

  for (int k = 0; k < 20; ++k) {
    double error = -500 + 50 * k;
    shifted.set("inject.moved_ps_" + std::to_string(k), 40 * std::sin(4 * M_PI * error / 1000));
  }
  check(Transfer(shifted).restoring_zeros() == 2, "two restoring zeros counted");
  for (int k = 0; k < 20; ++k) shifted.set("inject.moved_ps_" + std::to_string(k), 1);
  check(throws([&] { Transfer t(shifted); }), "no restoring zero fails");

  Dac dac(p);
  dac.start(100, 0);
  dac.load(101, 1000);
  check(near(dac.code(1000 + 2000), 100.5, 1e-9), "dac half settled at settle_ns");
  check(near(dac.code(1000 + 40000), 101, 1e-6), "dac settles");

  Parameters missing = blocks();
  Parameters short_table;
  check(throws([&] { Ring r(short_table); }), "ring without its figures fails");
  missing.set("inject.points", 25);
  check(throws([&] { Transfer t(missing); }), "transfer with a missing point fails");
}

// PROGRAMS ON BAD INPUT
// Each program must exit non-zero on a missing file, a garbled line or a missing name.
void programs(const std::vector<std::string>& paths) {
  std::string garbled = write("garbled", "ring.f_low_ghz_band0 = 0.6\nring.f_mid_ghz_band0 fast\n");
  std::string partial = write("partial", "ring.f_low_ghz_band0 = 0.6\n");
  for (const auto& program : paths) {
    auto exit_code = [&](const std::string& arguments) {
      return std::system((program + " " + arguments + " > /dev/null 2>&1").c_str());
    };
    check(exit_code("/tmp/test_model_absent/none.params") != 0, program + " fails on a missing file");
    check(exit_code(garbled) != 0, program + " fails on a garbled file");
    check(exit_code(partial) != 0, program + " fails on a missing name");
    check(exit_code("") != 0, program + " fails without a file");
  }
}

// WARM SETTLING RUN
// A run on the typical parameters prints its 21 figures, and a garbled argument fails.
void warm_program(const std::string& program, const std::string& typical) {
  auto exit_code = [&](const std::string& arguments) {
    return std::system((program + " " + arguments + " > /dev/null 2>&1").c_str());
  };
  check(exit_code("--warm 4 148 " + typical) != 0, "--warm without ERROR_PS fails");
  check(exit_code("--warm 4 148 70") != 0, "--warm without a parameter file fails");
  check(exit_code("--warm x 148 70 " + typical) != 0, "--warm with a garbled BAND fails");
  check(exit_code("--warm 4 1480 70 " + typical) != 0, "--warm with CODE out of range fails");
  check(exit_code("--warm 4 148 7O " + typical) != 0, "--warm with a garbled ERROR_PS fails");
  check(exit_code("--noise") != 0, "--noise without a parameter file fails");
  check(exit_code("--noise " + typical) != 0, "--noise without the isf figures fails");

  std::string output = "/tmp/test_model_warm.txt";
  bool ran = std::system((program + " --warm 4 148 70 " + typical + " > " + output + " 2>/dev/null").c_str()) == 0;
  std::ifstream file(output);
  std::vector<std::string> names;
  std::string line;
  while (std::getline(file, line)) names.push_back(line.substr(0, line.find(" = ")));
  std::vector<std::string> expected = {"settle_locked", "settle_lock_cycle", "settle_dj_pp_ps", "settle_codes_low",
                                       "settle_codes_high"};
  for (int k = 0; k < 16; ++k) expected.push_back("step_response_ps_" + std::to_string(k));
  check(ran && names == expected, "--warm prints its figures and nothing else");
}

// MISSED LOCK
// The ring starts with the supplies in these runs. With the ring table scaled to start at 0.86 GHz, no band reaches down to 0.8 GHz: the
// eight cold starts at N = 8 miss lock and read the 40 us run, while the others lock
// and read their own time. Scaled to end at 0.7 GHz, no N locks, the runs that need a
// settled lock leave their figures out, and the program still exits 0.
struct ModelRun {
  bool exited_clean;
  std::map<std::string, std::string> figures;
  std::string errors;
};

// Each name in values must already be in the typical file, or the run does not count.
ModelRun run_model(const std::string& program, const std::string& typical, double ring_scale,
                   const std::map<std::string, double>& values = {}) {
  std::ifstream in(typical);
  std::ostringstream text;
  std::string line;
  size_t replaced = 0;
  while (std::getline(in, line)) {
    size_t equals = line.find(" = ");
    std::string name = equals == std::string::npos ? "" : line.substr(0, equals);
    if (line.compare(0, 7, "ring.f_") == 0 && equals != std::string::npos)
      line = name + " = " + std::to_string(std::stod(line.substr(equals + 3)) * ring_scale);
    if (values.count(name)) line = name + " = " + std::to_string(values.at(name)), ++replaced;
    text << line << "\n";
  }
  std::string parameters = write("scaled_ring", text.str());
  if (replaced != values.size()) return {false, {}, "a value to replace is not in " + typical};

  std::string output = "/tmp/test_model_cold.txt", errors = "/tmp/test_model_cold_errors.txt";
  ModelRun run;
  run.exited_clean = std::system((program + " " + parameters + " > " + output + " 2> " + errors).c_str()) == 0;
  std::ifstream printed(output);
  while (std::getline(printed, line)) {
    size_t equals = line.find(" = ");
    if (equals != std::string::npos) run.figures[line.substr(0, equals)] = line.substr(equals + 3);
  }
  std::ifstream reasons(errors);
  run.errors.assign(std::istreambuf_iterator<char>(reasons), std::istreambuf_iterator<char>());
  return run;
}

double figure(const ModelRun& run, const std::string& name) {
  auto found = run.figures.find(name);
  return found == run.figures.end() ? -1 : std::stod(found->second);
}

// Lowest and highest frequency of the typical ring table.
std::pair<double, double> ring_span(const std::string& typical) {
  Parameters parameters;
  parameters.read(typical);
  double low = 1e9, high = 0;
  for (int band = 0; band < 8; ++band) {
    low = std::min(low, parameters.get("ring.f_low_ghz_band" + std::to_string(band)));
    high = std::max(high, parameters.get("ring.f_high_ghz_band" + std::to_string(band)));
  }
  return {low, high};
}

void missed_lock(const std::string& program, const std::string& typical) {
  auto [low, high] = ring_span(typical);
  const std::map<std::string, double> started = {{"startup.startup_us", 0}};
  ModelRun fast = run_model(program, typical, 0.86 / low, started);
  check(fast.exited_clean, "a missed cold start ends the program cleanly");
  check(figure(fast, "lock_time_us") == 40 && figure(fast, "lock_time_us_n8") == 40,
        "a missed cold start reads the run length");
  check(figure(fast, "cold_start_missed") == 8 && fast.figures["lock_time_worst"] == "n8_phase0",
        "missed cold starts counted and the worst named");
  bool others = true;
  for (int n = 9; n <= 12; ++n) {
    double time = figure(fast, "lock_time_us_n" + std::to_string(n));
    others &= time > 1 && time < 20;
  }
  check(others, "a locked cold start reads its own time");
  check(fast.errors.find("N = 8 not locked") != std::string::npos, "missed cold starts named on stderr");
  check(figure(fast, "supply_jitter_pp_ps") >= 0, "runs at N = 10 still give their figures");

  ModelRun slow = run_model(program, typical, 0.7 / high, started);
  check(slow.exited_clean, "no lock at all still ends the program cleanly");
  check(figure(slow, "cold_start_missed") == 40 && figure(slow, "lock_time_us") == 40, "every cold start missed");
  check(!slow.figures.count("supply_jitter_pp_ps") && !slow.figures.count("step_response_ps_0"),
        "runs without a settled lock leave their figures out");
  check(slow.errors.find("supply sine left out") != std::string::npos, "a figure left out is named on stderr");
}

// SUPPLY STEP MOVE
// The ring starts with the supplies. With the ring's frequency held off vddr, the pulse term is the locked move itself, and
// the 20 mV step moves the output only by the direct terms: a pulse 1000 ps/V late makes
// the loop follow 20 ps late, and q0 at -250 ps/V reads 5 ps early. Against the same run
// without them the toggle cancels, but for the few decisions that the pulse's jump changes.
void supply_move(const std::string& program, const std::string& typical) {
  auto run = [&](double pulse, double restorer) {
    return run_model(program, typical, 1,
                     {{"startup.startup_us", 0},
                      {"ring.supply_pct_per_v", 0},
                      {"inject.locked_move_ps_per_v", pulse},
                      {"inject.restorer_shift_ps_per_v", restorer}});
  };
  auto move = [](const ModelRun& run) {
    return run.exited_clean && run.figures.count("supply_step_move_ps") ? figure(run, "supply_step_move_ps") : NAN;
  };
  ModelRun flat = run(0, 0);
  double none = move(flat), pulse = move(run(1000, 0)), restorer = move(run(0, -250));
  check(std::fabs(none) < 3, "no supply path, no move beyond the toggle");
  check(near(pulse - none, 20, 1), "a late pulse moves the locked output late");
  check(near(restorer - none, -5, 0.5), "an early restorer moves the output early");
  check(flat.exited_clean && figure(flat, "supply_jitter_pp_ps") == 0, "no supply path, no supply jitter");

  // Nine edges after the step a late pulse has pulled the output most of the way late,
  // and the restorer's share is there at once.
  auto early = [](const ModelRun& run) {
    return run.exited_clean && run.figures.count("supply_step_early_ps") ? figure(run, "supply_step_early_ps") : NAN;
  };
  check(early(flat) == 0, "no supply path, no early move");
  double pulse_early = early(run(1000, 0));
  check(pulse_early > 10 && pulse_early <= 20.5, "a late pulse moves the output late within nine edges, at most its own shift");
  check(near(early(run(0, -250)), -5, 0.1), "an early restorer moves the output early at once");
}

// START-UP
// Reset is released at 50 ns and the logic then waits at least four reference
// cycles, so a ring that starts at 10 ns still locks every cold start. Its phase
// at the first count moves, so each N's worst lock time may move by the spread
// over start phases (about 0.2 us at tt), and no more. A ring that starts at
// 6 us, past the logic's wait, gives the band search counts of a stopped ring:
// no cold start locks before the ring runs, and the worst one is later than with
// no start-up.
void startup_wait(const std::string& program, const std::string& typical) {
  ModelRun none = run_model(program, typical, 1, {{"startup.startup_us", 0}});
  ModelRun inside = run_model(program, typical, 1, {{"startup.startup_us", 0.01}});
  ModelRun past = run_model(program, typical, 1, {{"startup.startup_us", 6}});
  check(none.exited_clean && inside.exited_clean && past.exited_clean, "start-up runs end cleanly");

  bool close = figure(none, "cold_start_missed") == 0 && figure(inside, "cold_start_missed") == 0, after = true;
  for (int n = 8; n <= 12; ++n) {
    std::string name = "lock_time_us_n" + std::to_string(n);
    close &= figure(none, name) > 0 && near(figure(inside, name), figure(none, name), 0.5);
    after &= figure(past, name) >= 6 - 0.05;
  }
  check(close, "a start-up within the logic's wait still locks every cold start in about the same time");
  check(after, "no cold start locks before the ring has started");
  check(figure(past, "lock_time_us") > figure(none, "lock_time_us"), "a start-up past the wait delays the worst cold start");

  ModelRun negative = run_model(program, typical, 1, {{"startup.startup_us", -1}});
  check(!negative.exited_clean, "a negative start-up time fails");
}



// PHASE NOISE ARITHMETIC
void noise_integration() {
  // A flat 1e-30 s^2/Hz from 10 kHz to 50 MHz is sqrt(1e-30 * (5e7 - 1e4)) s rms.
  auto flat = [](double) { return 1e-30; };
  check(near(integrated_rms(flat, 1e4, 5e7), std::sqrt(1e-30 * (5e7 - 1e4)), 1e-4 * 7.07e-12), "flat profile rms");
  // 1e-17 s^2 Hz / f^2 gives sqrt(1e-17 * (1/1e4 - 1/5e7)).
  auto falling = [](double f) { return 1e-17 / (f * f); };
  double expected = std::sqrt(1e-17 * (1 / 1e4 - 1 / 5e7));
  check(near(integrated_rms(falling, 1e4, 5e7), expected, 1e-4 * expected), "1/f^2 profile rms");
  check(!near(integrated_rms(falling, 1e4, 5e7), 2 * expected, 0.5 * expected), "1/f^2 profile not doubled");
  check(throws([&] { integrated_rms(falling, 5e7, 1e4); }), "reversed band fails");
  check(throws([] { integrated_rms([](double) { return -1e-30; }, 1e4, 5e7); }), "negative density fails");
  check(throws([] { integrated_rms([](double) { return std::nan(""); }, 1e4, 5e7); }), "density not a number fails");

  // -150 dBc/Hz at 100 MHz is 2e-15 rad^2/Hz over (2 pi 1e8)^2.
  double psd = timing_psd(-150, 1e8);
  check(near(psd, 2e-15 / std::pow(2 * M_PI * 1e8, 2), 1e-6 * psd), "timing PSD of a dBc floor");
  check(near(phase_noise_dbc(psd, 1e8), -150, 1e-9), "dBc back from the timing PSD");
  check(near(phase_noise_dbc(psd, 1e9), -130, 1e-9), "ten times the carrier adds 20 dB");

  // Densities from two frequencies, white and 1/f.
  Density density = fit_density(1e4, 1e-20 + 1e-16 / 1e4, 1e9, 1e-20 + 1e-16 / 1e9);
  check(near(density.white, 1e-20, 1e-26) && near(density.flicker, 1e-16, 1e-22), "white and flicker parts");
  check(fit_density(1e4, 1e-22, 1e9, 2e-22).flicker == 0, "a rising density has no flicker");
  check(throws([] { fit_density(1e4, -1e-20, 1e9, 1e-22); }), "negative density fails");
  check(throws([] { fit_density(1e9, 1e-20, 1e4, 1e-22); }), "frequencies out of order fail");

  // A table falling a decade a decade reads 1/f between its points and holds flat outside.
  Tabulated table({1e4, 1e5, 1e6}, {1e-18, 1e-19, 1e-20});
  check(near(table.at(3e4), 1e-18 / 3, 1e-9 * 1e-18), "log-log between points");
  check(table.at(1e3) == 1e-18 && table.at(1e8) == 1e-20, "flat beyond the table");
  check(throws([] { Tabulated({1e4, 1e4}, {1e-18, 1e-19}); }), "repeated frequency fails");
  check(throws([] { Tabulated({1e4, 1e5}, {1e-18, 0}); }), "zero density fails");
  check(throws([] { Tabulated({1e4}, {1e-18}); }), "one point fails");
}

// An ideal ring of 1 ns whose ph0 rises at whole ns, kicked once every 4 ns at
// the given phases. A kick of q fC at phase x moves every later rise early by
// q sin(2 pi x) ps, which it reaches at once.
struct IdealKicks {
  std::vector<double> apart, kicked;
  std::vector<KickPlan> plan;
};

IdealKicks ideal_kicks(const std::vector<double>& phases, const std::vector<double>& charges) {
  IdealKicks ideal;
  const int rises = 4 * static_cast<int>(phases.size()) + 8;
  std::vector<double> moved(rises, 0);
  for (size_t j = 0; j < phases.size(); ++j) {
    int cycle = 4 + 4 * static_cast<int>(j);
    double time = 1000.0 * cycle - moved[cycle] + 1000 * phases[j];
    ideal.plan.push_back({static_cast<int>(j % 3), charges[j], time});
    for (int k = cycle + 1; k < rises; ++k) moved[k] += charges[j] * std::sin(2 * M_PI * phases[j]);
  }
  for (int k = 0; k < rises; ++k) {
    ideal.apart.push_back(moved[k]);
    ideal.kicked.push_back(1000.0 * k - moved[k]);
  }
  return ideal;
}

void impulse_sensitivity() {
  std::vector<double> phases, charges;
  for (int k = 0; k < 15; ++k) phases.push_back(0.05 + k / 15.0 * 0.95), charges.push_back(2);
  auto ideal = ideal_kicks(phases, charges);
  auto moves = kick_moves(ideal.apart, ideal.kicked, ideal.plan);
  check(moves.size() == 15, "one move a kick");
  bool right = true;
  for (size_t j = 0; j < moves.size(); ++j) {
    double expected = std::sin(2 * M_PI * phases[j]);
    right &= near(moves[j].per_fc(), expected, 1e-9) && near(moves[j].residual_ps, 0, 1e-9);
    right &= near(moves[j].phase, phases[j], 1e-9);
  }
  check(right, "ideal kicks give the known sensitivity at their phases");
  check(moves[3].per_fc() > 0 && moves[10].per_fc() < 0, "an early move reads positive, a late one negative");

  Sensitivity sensitivity(moves, 0, 2);
  check(sensitivity.phases().size() == 5, "a node keeps its own kicks");
  double largest = 0;
  for (size_t j = 0; j < phases.size(); j += 3) largest = std::max(largest, std::fabs(std::sin(2 * M_PI * phases[j])));
  check(near(sensitivity.peak(), largest, 1e-9), "peak sensitivity");
  double between = (phases[0] + phases[3]) / 2;
  check(near(sensitivity.at(between), (moves[0].per_fc() + moves[3].per_fc()) / 2, 1e-9), "linear between kicks");
  check(near(sensitivity.at(between + 1), sensitivity.at(between), 1e-12), "periodic over the cycle");

  // Repeats and doubled charge at one phase.
  std::vector<double> pair_phases = phases, pair_charges = charges;
  for (int node = 0; node < 3; ++node) pair_phases.push_back(phases[node]), pair_charges.push_back(2);
  for (int node = 0; node < 3; ++node) pair_phases.push_back(phases[node]), pair_charges.push_back(4);
  auto paired = ideal_kicks(pair_phases, pair_charges);
  auto paired_moves = kick_moves(paired.apart, paired.kicked, paired.plan);
  check(near(repeat_error(paired_moves, 0, 2), 0, 1e-9), "ideal repeat agrees");
  check(near(linearity_error(paired_moves, 0, 2), 0, 1e-9), "ideal doubled kick is linear");
  check(throws([&] { repeat_error(moves, 0, 2); }), "no repeated phase fails");

  // One kick moved 1 ps further, half a fC's peak sensitivity, breaks the repeat.
  auto broken = paired;
  int repeat = 15;
  for (size_t k = 4 + 4 * repeat + 1; k < broken.apart.size(); ++k) {
    double extra = 1.0;
    broken.apart[k] += extra;
    broken.kicked[k] -= extra;
  }
  auto broken_moves = kick_moves(broken.apart, broken.kicked, broken.plan);
  check(repeat_error(broken_moves, 0, 2) > 0.2, "a kick that does not repeat is seen");

  // Ring noise with a flat sensitivity of 1 ps/fC (1000 s/C) and 1e-22 A^2/Hz white
  // on one node is 1e6 * 1e-22 / (2 pi)^2 s^2 Hz.
  std::vector<double> flat_phases = {0.1, 0.35, 0.6, 0.85};
  std::vector<KickMove> flat;
  for (double phase : flat_phases) flat.push_back({0, 1, phase, 1, 0});
  std::vector<Sensitivity> nodes = {Sensitivity(flat, 0, 1)};
  std::vector<std::vector<Density>> points(6, std::vector<Density>{Density{1e-22, 4e-18}});
  RingNoise ring = ring_noise(nodes, points);
  check(near(ring.white_s2, 1e6 * 1e-22 / std::pow(2 * M_PI, 2), 1e-9 * ring.white_s2), "white ring noise");
  check(near(ring.flicker_s2, 1e6 * 4e-18 / std::pow(2 * M_PI, 2), 1e-9 * ring.flicker_s2), "flicker ring noise");
  for (auto& move : flat) move.move_ps = move.phase < 0.5 ? 1 : -1;
  check(ring_noise({Sensitivity(flat, 0, 1)}, points).flicker_s2 < 1e-3 * ring.flicker_s2,
        "a sensitivity of zero mean takes no flicker");

  // Garbled kicks.
  auto short_apart = ideal.apart;
  short_apart.pop_back();
  check(throws([&] { kick_moves(short_apart, ideal.kicked, ideal.plan); }), "rise counts that differ fail");
  auto falling = ideal.kicked;
  std::swap(falling[5], falling[6]);
  check(throws([&] { kick_moves(ideal.apart, falling, ideal.plan); }), "rises out of order fail");
  auto crowded = ideal.plan;
  crowded[1].time_ps = crowded[0].time_ps + 1500;
  check(throws([&] { kick_moves(ideal.apart, ideal.kicked, crowded); }), "kicks too close fail");
  auto wrong_node = ideal.plan;
  wrong_node[2].node = 3;
  check(throws([&] { kick_moves(ideal.apart, ideal.kicked, wrong_node); }), "an unknown node fails");
  check(throws([&] { Sensitivity(moves, 0, 5); }), "a node without kicks of that charge fails");
}

// LOOP TRANSFER
void locked_ring() {
  LockedRing loop{1e8, 0.8, 0};
  double f = 1e4, theta = 2 * M_PI * f / 1e8;
  check(near(std::abs(loop.injection(f)), 1, 1e-3), "reference passes at low offsets");
  check(near(std::abs(loop.free_running(f)) * 2 * std::sin(theta / 2), theta / 0.8, 1e-3 * theta),
        "free-running noise high-passed by beta");
  // Free-running white FM folds into a white increment: 2 pi^2 h T each cycle,
  // a one-sided density of 4 pi^2 h T^2.
  double h = 1e-17;
  double increment = loop.aliased_increment([h](double x) { return h / (x * x); }, 2e7);
  check(near(increment, 4 * M_PI * M_PI * h * 1e-16, 1e-2 * increment), "aliased white FM increment");
  LockedRing tracked{1e8, 0.8, 0.05};
  check(std::abs(tracked.free_running(1e4)) < 0.1 * std::abs(loop.free_running(1e4)), "tracking trims slow noise");
  check(near(std::abs(tracked.injection(1)), 1, 1e-6), "tracking follows the reference at DC");

  Parameters empty;
  check(throws([&] { estimate_jitter(empty, JitterInputs{0.9, 1e-3, 5, -150}); }), "missing isf figures fail");
  check(throws([&] { estimate_jitter(empty, JitterInputs{0, 1e-3, 5, -150}); }), "beta of zero fails");
  std::string garbled = write("isf_garbled", "isf.kicks = 36\nisf.rises = many\n");
  check(throws([&] { Parameters p; p.read(garbled); }), "a garbled isf figure fails");
}

}  // namespace

int main(int argc, char** argv) {
  noise_integration();
  impulse_sensitivity();
  locked_ring();
  edge_times();
  interval_error();
  lock_time();
  worst_of();
  parameter_reading();
  block_models();
  recovery();
  warm_arguments();

  // PROGRAMS
  // Arguments are the programs, then the typical parameter file.
  std::vector<std::string> programs_run, typical;
  for (int i = 1; i < argc; ++i) {
    std::string argument = argv[i];
    bool parameters = argument.size() > 7 && argument.compare(argument.size() - 7, 7, ".params") == 0;
    (parameters ? typical : programs_run).push_back(argument);
  }
  programs(programs_run);
  for (const auto& program : programs_run)
    if (program.size() >= 12 && program.compare(program.size() - 12, 12, "merilo_model") == 0)
      for (const auto& path : typical) {
        warm_program(program, path);
        missed_lock(program, path);
        supply_move(program, path);
        startup_wait(program, path);
      }
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}

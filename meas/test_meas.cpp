// Short tests of the loop measurement on signals with known answers.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "loop.hpp"
#include "raw.hpp"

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

// SYNTHETIC CLOCKS
// Trapezoids of 20 ps edges on a 1 ps grid, so linear crossings are exact.
constexpr double step = 1e-12, edge = 20e-12, vdd = 1.8;
constexpr double ref_period = 10e-9;
constexpr int n = 10, cycles = 14;

std::vector<double> grid(int count = cycles) {
  std::vector<double> time;
  for (long i = 0; i * step <= count * ref_period + 2e-9; ++i) time.push_back(i * step);
  return time;
}

std::vector<double> clock(const std::vector<double>& time, const std::vector<double>& rises, double width) {
  std::vector<double> value(time.size(), 0.0);
  size_t next = 0;
  for (size_t i = 0; i < time.size(); ++i) {
    while (next + 1 < rises.size() && time[i] > rises[next + 1] - edge) ++next;
    if (rises.empty()) continue;
    double t = time[i] - rises[next];
    double level = std::min(std::max(t / edge + 0.5, 0.0), 1.0);
    double fall = std::min(std::max((t - width) / edge + 0.5, 0.0), 1.0);
    value[i] = vdd * (level - fall);
  }
  return value;
}

std::vector<double> reference_rises(int step_cycle = 0, double step_size = 0, int count = cycles) {
  std::vector<double> rises;
  for (int k = 0; k < count; ++k) rises.push_back(1e-9 + k * ref_period + (step_cycle > 0 && k >= step_cycle ? step_size : 0));
  return rises;
}

// Output edges: a static offset, an error per reference cycle and a pattern inside each cycle.
std::vector<double> output_rises(std::function<double(int)> cycle_error, std::function<double(int)> pattern,
                                 int count = cycles) {
  std::vector<double> rises;
  for (int k = 0; k < count; ++k)
    for (int i = 0; i < n; ++i)
      rises.push_back(1e-9 + k * ref_period + 300e-12 + i * ref_period / n + cycle_error(k) + pattern(i));
  return rises;
}

LoopWaves waves(const std::vector<double>& out_rises, double lock_rise = 3e-9, double lock_fall = 1.0,
                const std::vector<double>& ref_rises = reference_rises(), int count = cycles) {
  LoopWaves w;
  w.time = grid(count);
  w.reference = clock(w.time, ref_rises, ref_period / 2);
  w.output = clock(w.time, out_rises, ref_period / n / 2);
  w.injection = clock(w.time, {0.5e-9}, 1.0);
  w.lock = clock(w.time, {lock_rise}, lock_fall - lock_rise);
  w.supplies.push_back({1.8, std::vector<double>(w.time.size(), -1e-3)});
  return w;
}

LoopSettings settings() {
  LoopSettings s;
  s.n = n;
  s.window = 8;
  s.vdd = vdd;
  return s;
}

void write_raw(const std::string& path, const std::vector<std::string>& names,
               const std::vector<std::vector<double>>& columns, long points_claimed, bool cut) {
  std::ofstream file(path, std::ios::binary);
  file << "Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: real\n";
  file << "No. Variables: " << names.size() << "\nNo. Points: " << points_claimed << "\nVariables:\n";
  for (size_t i = 0; i < names.size(); ++i) file << "\t" << i << "\t" << names[i] << "\tvoltage\n";
  file << "Binary:\n";
  size_t points = columns[0].size() - (cut ? 1 : 0);
  for (size_t p = 0; p < points; ++p)
    for (const auto& column : columns) file.write(reinterpret_cast<const char*>(&column[p]), sizeof(double));
}

bool throws(std::function<void()> action) {
  try {
    action();
  } catch (const std::exception&) {
    return true;
  }
  return false;
}

}  // namespace

int main() {
  auto none = [](int) { return 0.0; };

  // KNOWN JITTER PATTERN
  {
    auto f = loop_figures(waves(output_rises(none, [](int i) { return i % 2 ? -6e-12 : 6e-12; })), settings());
    check(near(f.dj_pp_ps, 12, 0.2), "dj of a 12 ps pattern");
    check(f.count_ok == 1 && f.lock_held == 1 && f.locked == 1, "clean run is locked");
    check(near(f.ref_to_out_ps, 306, 1), "static offset of the first edge, 306 ps");
    auto g = loop_figures(waves(output_rises(none, [](int i) { return i % 2 ? -12e-12 : 12e-12; })), settings());
    check(near(g.dj_pp_ps, 24, 0.2), "dj doubles with the pattern");
  }

  // CODE CHANGES
  // One segment held on, and the LSB set in cycles 7 and 9 of the window 5 to 12.
  {
    auto w = waves(output_rises(none, none));
    CodeBit lsb{1, std::vector<double>(w.time.size(), 0.0)};
    CodeBit segment{16, std::vector<double>(w.time.size(), vdd)};
    for (size_t i = 0; i < w.time.size(); ++i) {
      int cycle = static_cast<int>(std::floor((w.time[i] - 1.2e-9) / ref_period));
      if (cycle == 7 || cycle == 9) lsb.value[i] = vdd;
    }
    w.code_bits = {lsb, segment};
    auto f = loop_figures(w, settings());
    check(f.code_changes == 4 && f.code_changes_before == 0, "four code changes inside the window");
    check(f.code_low == 16 && f.code_high == 17 && near(f.code_mean, 16.25, 1e-9), "code range and mean over the window");
    auto g = loop_figures(waves(output_rises(none, none)), settings());
    check(g.code_changes == -1, "no code figures without code bits");
  }

  // WINDOW FROM THE LOCK FLAG
  // Cycles 0, 3, 6, ... on code 17 and the rest on 16, late on 16 only; the flag
  // rises before edge 1, so edges 1 to 13 hold 12 judged cycles.
  {
    auto toggling = [&](double lock_rise, bool late_on_low) {
      auto w = waves(output_rises(none, none), lock_rise);
      CodeBit lsb{1, std::vector<double>(w.time.size(), 0.0)};
      CodeBit segment{16, std::vector<double>(w.time.size(), vdd)};
      w.late.assign(w.time.size(), 0.0);
      for (size_t i = 0; i < w.time.size(); ++i) {
        int cycle = static_cast<int>(std::floor((w.time[i] - 1.2e-9) / ref_period));
        bool upper = cycle >= 0 && cycle % 3 == 0;
        if (upper) lsb.value[i] = vdd;
        if (upper != late_on_low) w.late[i] = vdd;
      }
      w.code_bits = {lsb, segment};
      return w;
    };
    auto s = settings();
    s.from_lock = true;
    s.min_window = 10;
    auto f = loop_figures(toggling(3e-9, true), s);
    check(f.window_cycles == 12 && f.toggle_ok == 1 && f.locked == 1, "toggle late on its lower code is locked from the flag on");
    check(near(f.late_share_low, 1, 1e-9) && near(f.late_share_high, 0, 1e-9), "late shares by code");
    check(f.cycle_code.size() == 13 && f.cycle_error_ps.size() == 13 && f.cycle_code[3] == 17 && f.cycle_code[4] == 16,
          "code of every cycle from the first injection");
    auto wrong = loop_figures(toggling(3e-9, false), s);
    check(wrong.toggle_ok == 0 && wrong.locked == 0, "toggle late on its upper code is not locked");
    auto late_flag = loop_figures(toggling(95e-9, true), s);
    check(late_flag.window_cycles == 10 && late_flag.locked == 0, "flag three cycles before the run's end is not locked");
    auto w = toggling(3e-9, true);
    w.lock.assign(w.time.size(), 0.0);
    auto never = loop_figures(w, s);
    check(never.lock_held == 0 && never.locked == 0 && never.window_cycles == 10, "no flag, judged over the last cycles, not locked");
    auto held = toggling(3e-9, true);
    for (size_t i = 0; i < held.time.size(); ++i)
      if (held.time[i] > 1e-9 && held.time[i] < 10e-9) held.late[i] = 0.0;
    check(loop_figures(held, s).locked == 1, "decisions before the flag are not judged");
    auto stepped = s;
    stepped.step_cycle = 10;
    check(throws([&] { loop_figures(toggling(3e-9, true), stepped); }), "window from the flag in a stepped run fails");
  }

  // INITIAL ERROR, BOTH SIGNS
  {
    auto late = loop_figures(waves(output_rises([](int k) { return 100e-12 * std::pow(0.1, k); }, [](int) { return 0.0; })), settings());
    check(near(late.initial_error_ps, 100, 1), "late start reads +100 ps");
    // The pulse at edge k sees the last edge of cycle k - 1, so a cycle late by 100, 10, 1 ps
    // is seen from edge 1 on and falls within 30 ps at edge 2.
    check(late.settle_cycles == 2, "settles two edges after the first pulse");
    auto early = loop_figures(waves(output_rises([](int k) { return -100e-12 * std::pow(0.1, k); }, [](int) { return 0.0; })), settings());
    check(near(early.initial_error_ps, -100, 1), "early start reads -100 ps");
  }

  // WORST ERROR IN BOTH ORDERS
  {
    auto first = loop_figures(waves(output_rises([](int k) { return k == 8 ? 40e-12 : (k == 10 ? -20e-12 : 0.0); }, [](int) { return 0.0; })), settings());
    auto second = loop_figures(waves(output_rises([](int k) { return k == 8 ? -20e-12 : (k == 10 ? 40e-12 : 0.0); }, [](int) { return 0.0; })), settings());
    // Edges 9 and 11 see cycles 8 and 10, and the window's mean is 20 / 8 ps.
    check(near(first.worst_error_ps, 37.5, 0.5) && near(second.worst_error_ps, 37.5, 0.5), "worst error found in either order");
    check(first.locked == 0 && second.locked == 0, "40 ps error is not locked");
    auto third = loop_figures(waves(output_rises([](int k) { return k == 8 ? -40e-12 : (k == 10 ? 20e-12 : 0.0); }, [](int) { return 0.0; })), settings());
    check(near(third.worst_error_ps, -37.5, 0.5), "worst early error keeps its sign");
  }

  // REFERENCE STEP
  // The reference steps 50 ps late at edge 10. The pulse at edge 10 halves the lag, and so does
  // every later one, so the edges before pulses 10, 11 and 12 read -50, -25 and -12.5 ps.
  {
    auto follow = [](int k) { return k < 10 ? 0.0 : 50e-12 * (1 - std::pow(0.5, k - 9)); };
    auto w = waves(output_rises(follow, [](int) { return 0.0; }), 3e-9, 1.0, reference_rises(10, 50e-12));
    auto s = settings();
    s.step_cycle = 10;
    auto f = loop_figures(w, s);
    check(f.step_error_ps.size() == 3, "three cycles after the step");
    check(f.step_error_ps.size() == 3 && near(f.step_error_ps[0], -50, 1) && near(f.step_error_ps[1], -25, 1) &&
              near(f.step_error_ps[2], -12.5, 1),
          "step reads -50, -25 and -12.5 ps");
    check(f.locked == 1 && near(f.dj_pp_ps, 0, 0.2), "window ends at the step");
    auto e = settings();
    e.step_cycle = 10;
    auto early = loop_figures(waves(output_rises([](int k) { return k < 10 ? 0.0 : -50e-12 * std::pow(0.5, k - 9); },
                                                 [](int) { return 0.0; })), e);
    check(early.step_error_ps.size() == 3 && near(early.step_error_ps[0], 0, 1) && near(early.step_error_ps[1], -25, 1),
          "early output after a fixed reference");
    auto offset = settings();
    offset.step_cycle = 10;
    auto shifted = loop_figures(waves(output_rises([](int k) { return k < 10 ? 8e-12 : 8e-12 - 50e-12 * std::pow(0.5, k - 9); },
                                                   [](int) { return 0.0; })), offset);
    check(shifted.step_error_ps.size() == 3 && near(shifted.step_error_ps[1], -25, 1), "error taken from the window's mean");
    auto unsettled = settings();
    unsettled.step_cycle = 10;
    auto decaying = loop_figures(waves(output_rises([](int k) { return k == 2 ? 16e-12 : (k == 5 ? -8e-12 : 0.0); },
                                                    [](int) { return 0.0; })), unsettled);
    auto reversed = loop_figures(waves(output_rises([](int k) { return k == 2 ? -8e-12 : (k == 5 ? 16e-12 : 0.0); },
                                                    [](int) { return 0.0; })), unsettled);
    check(near(decaying.worst_error_ps, 15, 0.5) && near(reversed.worst_error_ps, 15, 0.5),
          "16 and -8 ps in an 8-cycle window are 15 and -9 ps off its mean, in either order");
    e.step_cycle = 40;
    check(throws([&] { loop_figures(w, e); }), "step after the run's end fails");
  }

  // SUPPLY STEP
  // vddr steps after reference edge 5 of 19. The output runs 30 ps late for the eight
  // edges after the step and 5 ps late from then on, with a 6 ps pattern in every cycle
  // and a toggle of 4 ps over two cycles that both windows hold whole. The
  // pre-injection error at edge k is the last output edge of cycle k - 1.
  {
    const int count = 19, step_at = 5;
    auto move = [](double settled) {
      return [=](int k) {
        double toggle = k % 2 ? -2e-12 : 2e-12;
        if (k < step_at) return toggle;
        return toggle + (k < step_at + supply_settle_edges ? 30e-12 : settled);
      };
    };
    auto pattern = [](int i) { return i % 2 ? -3e-12 : 3e-12; };
    auto stepped = [&](double settled) {
      return waves(output_rises(move(settled), pattern, count), 3e-9, 1.0, reference_rises(0, 0, count), count);
    };
    auto s = settings();
    s.window = 4;
    s.supply_step_cycle = step_at;
    auto w = stepped(5e-12);
    auto late = loop_figures(w, s);
    check(near(late.supply_move_ps, 5, 0.2) && late.supply_move_edges == 4, "supply step moves the output 5 ps late");
    check(near(loop_figures(stepped(-5e-12), s).supply_move_ps, -5, 0.2), "supply step moves the output 5 ps early");
    check(near(late.ref_to_out_ps, 303, 2.5) && late.count_ok == 1, "offset and counts from the window before the supply step");

    auto short_run = s;
    short_run.supply_step_cycle = count - supply_settle_edges - 2;
    check(throws([&] { loop_figures(w, short_run); }), "no settled edge after the supply step fails");
    auto no_window = s;
    no_window.supply_step_cycle = 3;
    check(throws([&] { loop_figures(w, no_window); }), "supply step before a whole window fails");
    auto both = s;
    both.step_cycle = 10;
    check(throws([&] { loop_figures(w, both); }), "a reference step and a supply step together fail");
    auto without = s;
    without.supply_step_cycle = 0;
    check(loop_figures(w, without).supply_move_edges == 0, "no supply step, no move");
  }

  // FIXED OFFSET AND DETECTOR DECISIONS
  {
    auto w = waves(output_rises([](int) { return 10e-12; }, [](int) { return 0.0; }));
    auto s = settings();
    s.fixed_offset = true;
    s.offset_ps = 300;
    auto f = loop_figures(w, s);
    check(near(f.tie_low_ps, 10, 0.2) && near(f.tie_high_ps, 10, 0.2), "10 ps late against a fixed 300 ps offset");
    s.offset_ps = 320;
    auto g = loop_figures(w, s);
    check(near(g.tie_low_ps, -10, 0.2), "10 ps early against a fixed 320 ps offset");
    check(f.late_share < 0, "no late vector, no share");
    std::vector<double> late_rises;
    for (int k = 0; k < cycles; k += 2) late_rises.push_back(1e-9 + k * ref_period - 2e-9);
    w.late = clock(w.time, late_rises, 4e-9);
    auto h = loop_figures(w, settings());
    check(near(h.late_share, 0.5, 1e-9), "late high at every other edge");
    w.late.assign(w.time.size(), 1.8);
    check(near(loop_figures(w, settings()).late_share, 1, 1e-9), "late always high");
    w.late.pop_back();
    check(throws([&] { loop_figures(w, settings()); }), "late of unequal length fails");
  }

  // WRONG COUNT
  {
    auto rises = output_rises(none, [](int) { return 0.0; });
    rises.erase(rises.begin() + 11 * n + 3);
    auto f = loop_figures(waves(rises), settings());
    check(f.count_ok == 0 && f.locked == 0, "missing edge fails the count");
  }

  // LOCK FLAG
  {
    auto f = loop_figures(waves(output_rises(none, [](int) { return 0.0; }), 3e-9, 100e-9), settings());
    check(f.lock_held == 0 && f.locked == 0, "dropped flag is not held");
    auto g = loop_figures(waves(output_rises(none, [](int) { return 0.0; }), 35e-9), settings());
    check(g.lock_cycle == 3, "flag rising in the fourth cycle");
  }

  // POWER
  {
    auto w = waves(output_rises(none, [](int) { return 0.0; }));
    check(near(loop_figures(w, settings()).power_mw, 1.8, 1e-6), "1 mA at 1.8 V is 1.8 mW");
    w.supplies.push_back({1.8, std::vector<double>(w.time.size(), -0.5e-3)});
    check(near(loop_figures(w, settings()).power_mw, 2.7, 1e-6), "two supplies add");
  }

  // SHORT OR INCOMPLETE INPUT
  {
    auto w = waves(output_rises(none, [](int) { return 0.0; }));
    auto s = settings();
    s.window = 40;
    check(throws([&] { loop_figures(w, s); }), "run shorter than the window fails");
    auto no_injection = w;
    no_injection.injection.assign(w.time.size(), 0.0);
    check(throws([&] { loop_figures(no_injection, settings()); }), "no injection fails");
    auto unequal = w;
    unequal.output.pop_back();
    check(throws([&] { loop_figures(unequal, settings()); }), "unequal lengths fail");
  }

  // RAW FILES
  {
    std::vector<double> time{0, 1e-9, 2e-9}, value{0.1, 0.2, 0.3};
    write_raw("test_good.raw", {"time", "v(a)"}, {time, value}, 3, false);
    auto raw = read_raw("test_good.raw");
    check(raw.at("v(a)").size() == 3 && raw.at("V(A)")[2] == 0.3, "raw file read back");
    check(throws([&] { raw.at("v(b)"); }), "absent vector fails");
    write_raw("test_cut.raw", {"time", "v(a)"}, {time, value}, 3, true);
    check(throws([] { read_raw("test_cut.raw"); }), "cut raw file fails");
    std::ofstream("test_text.raw") << "Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n";
    check(throws([] { read_raw("test_text.raw"); }), "ASCII raw file fails");
    check(throws([] { read_raw("test_absent.raw"); }), "absent file fails");
  }

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}

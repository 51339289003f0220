// Prints the closed-loop figures of one ngspice run as "name = value" lines.
#include <cstdio>
#include <iostream>
#include <stdexcept>
#include <string>

#include "loop.hpp"
#include "raw.hpp"

namespace {

const char* usage =
    "usage: loopmeas RAW n=N vdd=V ref=VEC out=VEC lock=VEC inj=VEC supply=VOLTS:VEC [supply=...] [window=64 | window=lock [min_window=20]] [cycles=1] [step_cycle=K | supply_step_cycle=K] [late=VEC] [offset_ps=X] [code_bit=WEIGHT:VEC ...]\n";

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << usage;
    return 2;
  }
  try {
    RawFile raw = read_raw(argv[1]);
    LoopSettings settings;
    LoopWaves waves;
    waves.time = raw.at("time");
    bool cycles = false;
    bool have_ref = false, have_out = false, have_lock = false, have_inj = false, have_n = false, have_vdd = false;

    for (int i = 2; i < argc; ++i) {
      std::string argument = argv[i];
      auto equals = argument.find('=');
      if (equals == std::string::npos) throw std::runtime_error("bad argument " + argument);
      std::string key = argument.substr(0, equals), value = argument.substr(equals + 1);
      if (key == "n") settings.n = std::stoi(value), have_n = true;
      else if (key == "vdd") settings.vdd = std::stod(value), have_vdd = true;
      else if (key == "window" && value == "lock") settings.from_lock = true;
      else if (key == "window") settings.window = std::stoi(value);
      else if (key == "min_window") settings.min_window = std::stoi(value);
      else if (key == "cycles" && (value == "0" || value == "1")) cycles = value == "1";
      else if (key == "step_cycle") settings.step_cycle = std::stoi(value);
      else if (key == "supply_step_cycle") settings.supply_step_cycle = std::stoi(value);
      else if (key == "late") waves.late = raw.at(value);
      else if (key == "offset_ps") settings.fixed_offset = true, settings.offset_ps = std::stod(value);
      else if (key == "ref") waves.reference = raw.at(value), have_ref = true;
      else if (key == "out") waves.output = raw.at(value), have_out = true;
      else if (key == "lock") waves.lock = raw.at(value), have_lock = true;
      else if (key == "inj") waves.injection = raw.at(value), have_inj = true;
      else if (key == "supply") {
        auto colon = value.find(':');
        if (colon == std::string::npos) throw std::runtime_error("supply needs VOLTS:VEC");
        waves.supplies.push_back({std::stod(value.substr(0, colon)), raw.at(value.substr(colon + 1))});
      } else if (key == "code_bit") {
        auto colon = value.find(':');
        if (colon == std::string::npos) throw std::runtime_error("code_bit needs WEIGHT:VEC");
        waves.code_bits.push_back({std::stoi(value.substr(0, colon)), raw.at(value.substr(colon + 1))});
      } else {
        throw std::runtime_error("unknown key " + key);
      }
    }
    if (!(have_ref && have_out && have_lock && have_inj && have_n && have_vdd) || waves.supplies.empty())
      throw std::runtime_error("missing argument");

    LoopFigures figures = loop_figures(waves, settings);
    std::printf("locked = %d\n", figures.locked);
    std::printf("count_ok = %d\n", figures.count_ok);
    std::printf("lock_held = %d\n", figures.lock_held);
    std::printf("lock_cycle = %d\n", figures.lock_cycle);
    std::printf("window_cycles = %d\n", figures.window_cycles);
    std::printf("settle_cycles = %d\n", figures.settle_cycles);
    std::printf("initial_error_ps = %.2f\n", figures.initial_error_ps);
    std::printf("worst_error_ps = %.2f\n", figures.worst_error_ps);
    std::printf("dj_loop_pp_ps = %.2f\n", figures.dj_pp_ps);
    std::printf("tie_low_ps = %.2f\n", figures.tie_low_ps);
    std::printf("tie_high_ps = %.2f\n", figures.tie_high_ps);
    if (figures.late_share >= 0) std::printf("late_share = %.3f\n", figures.late_share);
    std::printf("ref_to_out_ps = %.2f\n", figures.ref_to_out_ps);
    std::printf("power_mw = %.4f\n", figures.power_mw);
    for (size_t k = 0; k < figures.step_error_ps.size(); ++k)
      std::printf("step_error_ps_%zu = %.2f\n", k, figures.step_error_ps[k]);
    if (settings.supply_step_cycle > 0) {
      std::printf("supply_move_ps = %.2f\n", figures.supply_move_ps);
      std::printf("supply_move_edges = %d\n", figures.supply_move_edges);
    }
    if (figures.code_changes >= 0) {
      std::printf("code_changes = %d\n", figures.code_changes);
      std::printf("code_changes_before = %d\n", figures.code_changes_before);
      std::printf("code_low = %d\n", figures.code_low);
      std::printf("code_high = %d\n", figures.code_high);
      std::printf("code_mean = %.3f\n", figures.code_mean);
      if (!waves.late.empty()) {
        if (figures.late_share_low >= 0) std::printf("late_share_low = %.3f\n", figures.late_share_low);
        if (figures.late_share_high >= 0) std::printf("late_share_high = %.3f\n", figures.late_share_high);
        std::printf("toggle_ok = %d\n", figures.toggle_ok);
      }
    }
    if (cycles)
      for (size_t k = 0; k < figures.cycle_error_ps.size(); ++k) {
        if (figures.cycle_code[k] >= 0) std::printf("cycle_code_%zu = %d\n", k, figures.cycle_code[k]);
        std::printf("cycle_error_ps_%zu = %.2f\n", k, figures.cycle_error_ps[k]);
      }
  } catch (const std::exception& error) {
    std::cerr << "loopmeas: " << error.what() << "\n";
    return 1;
  }
  return 0;
}

// Figures of the closed-loop run: counts, phase error at the injection instants, jitter, power.
#pragma once

#include <string>
#include <vector>

struct Supply {
  double volts;
  std::vector<double> current;  // ngspice's source current, positive into the + terminal
};

struct CodeBit {
  int weight;
  std::vector<double> value;
};

struct LoopWaves {
  std::vector<double> time;
  std::vector<double> reference;  // ideal reference source
  std::vector<double> output;     // spine
  std::vector<double> lock;       // lock flag after its bridge
  std::vector<double> injection;  // inj_en after its bridge
  std::vector<double> late;       // detector output, optional
  std::vector<Supply> supplies;
  std::vector<CodeBit> code_bits; // DAC inputs, optional
};

struct LoopSettings {
  int n = 10;
  int window = 64;          // reference cycles judged, ending at the step or at the run's end
  bool from_lock = false;   // judge every cycle from the lock flag's rise to the run's end instead
  int min_window = 20;      // cycles after the flag that a lock needs
  int step_cycle = 0;       // reference edge from which the reference steps, 0 for none
  int supply_step_cycle = 0;  // reference edge just before vddr steps, 0 for none
  bool fixed_offset = false;  // judge against offset_ps instead of the window's own offset
  double offset_ps = 0;
  double limit_ps = 30;     // phase error allowed at the injection instants
  double vdd = 1.8;
};

struct LoopFigures {
  int locked = 0;
  int count_ok = 0;
  int lock_held = 0;
  int lock_cycle = -1;       // reference cycle, counted from the first injection, where the flag rose
  int settle_cycles = -1;    // from the first injection until the error stays within the limit
  double initial_error_ps = 0; // pre-injection error at the first pulse, from the window's mean
  double worst_error_ps = 0;   // the same over the window
  double dj_pp_ps = 0;       // time-interval error of every output edge in the window, peak to peak
  double tie_low_ps = 0;
  double tie_high_ps = 0;
  double late_share = -1;    // share of the window's reference edges that find late high
  std::vector<double> step_error_ps;  // error at each injection instant from the step on
  double supply_move_ps = 0;  // settled move of the output after the supply step, positive late
  int supply_move_edges = 0;  // reference edges averaged after the supply step
  double ref_to_out_ps = 0;
  double power_mw = 0;
  int code_changes = -1;     // code changes between the window's cycles, -1 without code bits
  int code_changes_before = -1;  // the same from the first injection to the window
  int code_low = 0;
  int code_high = 0;
  double code_mean = 0;      // over the window's cycles
  int window_cycles = 0;     // cycles judged
  double late_share_low = -1;   // late decisions among the window's cycles on its lower code
  double late_share_high = -1;  // the same on its upper code
  int toggle_ok = 0;         // two neighbouring codes, changed at least twice, late on the lower only
  std::vector<int> cycle_code;          // from the first injection, -1 without code bits
  std::vector<double> cycle_error_ps;   // pre-injection error from the window's mean, the same cycles
};

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold);
double wrap(double value, double period);

// Reference edges skipped after a supply step before the output counts as settled.
constexpr int supply_settle_edges = 8;

LoopFigures loop_figures(const LoopWaves& waves, const LoopSettings& settings);

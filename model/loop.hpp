#pragma once

#include <functional>
#include <memory>
#include <vector>

#include "analog.hpp"
#include "params.hpp"

struct Registers {
  int n = 10;                    // N, written to the logic as N - 8
  bool warm = false;
  int band_preset = 0;
  int dac_preset = 128;
  int dac_fraction = 8;          // sixteenths of a code below dac_preset
  bool override_enable = false;
  int override_band = 0;
};

struct Status {
  bool inj_en, locked, lol, lor, fail;
  int band, code, n;
};

// One reference cycle, from its rising edge to the next.
struct Cycle {
  double time_ps;
  double error_ps;       // pre-injection error at this edge, positive = ring late
  double tie_low_ps = 0;  // time-interval error of the output edges in the cycle
  double tie_high_ps = 0;
  int edges = 0;
  bool injected;
  Status status;          // after the logic has taken this edge
  double output_error_ps = 0;  // the same error read on the output edge, restorer shift included
};

struct Blocks {
  Ring ring;
  Startup startup;
  Transfer transfer;
  SupplyTiming supply;
  Detector detector;
  Kick kick;
  Parameters parameters;

  Blocks(const Parameters& parameters, double mismatch_ps)
      : ring(parameters),
        startup(parameters),
        transfer(parameters),
        supply(parameters, ring, transfer),
        detector(parameters, mismatch_ps),
        kick(parameters),
        parameters(parameters) {}
};

class Loop {
 public:
  Loop(const Blocks& blocks, const Registers& registers, double start_phase);
  ~Loop();

  // STIMULUS
  std::function<double(double)> vddr;         // volts against time in ps
  std::function<double(double)> temperature;  // C against time in ps
  double reference_period_ps = 1e4;
  double divider_delay_ps = 150;
  void shift_reference(double ps);
  void slip_divider(int edges);
  void stop_reference();
  void start_reference();
  void set_registers(const Registers& registers);
  void set_reset(bool asserted);

  // RUN
  void run_until(double time_ps);
  void run_cycles(int cycles);
  double now_ps() const { return time_ps_; }
  Status status() const;
  const std::vector<Cycle>& cycles() const { return cycles_; }
  double ring_ghz() const;
  double last_divclk_ps() const { return last_divclk_ps_; }
  double last_reference_ps() const { return last_reference_ps_; }

 private:
  struct Logic;
  enum class Kind { ReferenceRise, ReferenceFall, DivRise, DivFall };
  struct Event {
    double time_ps;
    long order;
    Kind kind;
    bool operator>(const Event& other) const {
      return time_ps != other.time_ps ? time_ps > other.time_ps : order > other.order;
    }
  };

  void schedule(double time_ps, Kind kind);
  void drop_reference_rise();
  bool advance_ring(double until_ps);
  void ring_edge(double time_ps);
  void count_edge(double time_ps);
  void reference_rise();
  void evaluate();
  double frequency_ghz(double time_ps) const;
  double settled_ghz(double time_ps) const;

  const Blocks& blocks_;
  std::unique_ptr<Logic> logic_;
  Dac dac_;
  std::vector<Event> queue_;
  long order_ = 0;

  double time_ps_ = 0;
  double ring_start_ps_ = 0;  // the ring is stopped before this
  double phase_ = 0;          // ring cycles, the injection zero at whole numbers
  double last_edge_ = 0;      // last whole phase counted as an output edge
  int divider_count_ = 0;
  int uncounted_edges_ = 0;   // ring edges the divider lets pass after a slip back
  bool reference_on_ = true;
  double next_reference_ps_ = 0;
  double last_reference_ps_ = -1;
  bool late_decided_ = false;
  double last_divclk_ps_ = -1;
  unsigned random_state_ = 12345;

  int band_ = 0;
  int code_ = 128;
  std::vector<double> cycle_edges_;
  std::vector<Cycle> cycles_;
};

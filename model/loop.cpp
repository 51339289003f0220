#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "Vmerilo_ctrl.h"
#include "measure.hpp"
#include "verilated.h"

namespace {

constexpr double step_ps = 250;      // ring integration step between events
constexpr double aperture_ps = 20;   // refclk sampling uncertainty seen by divclk
constexpr double reset_code = 128;

}  // namespace

struct Loop::Logic {
  VerilatedContext context;
  Vmerilo_ctrl top{&context};
};

Loop::Loop(const Blocks& blocks, const Registers& registers, double start_phase)
    : blocks_(blocks), logic_(new Logic), dac_(blocks.parameters) {
  vddr = [this](double) { return blocks_.ring.vdd; };
  temperature = [this](double) { return blocks_.ring.temp_c; };

  // A warm start serves restarts with the bias already up, so only a cold start
  // waits for it.
  if (!registers.warm) ring_start_ps_ = blocks.startup.ring_ps;
  phase_ = start_phase;
  last_edge_ = std::floor(phase_);
  dac_.start(reset_code, 0);

  auto& top = logic_->top;
  top.refclk = 0;
  top.divclk = 0;
  top.late = 0;
  top.rst_n = 0;
  set_registers(registers);
  evaluate();

  next_reference_ps_ = reference_period_ps;
  schedule(next_reference_ps_, Kind::ReferenceRise);
}

Loop::~Loop() { logic_->top.final(); }

// STIMULUS
void Loop::set_registers(const Registers& registers) {
  if (registers.n < 8 || registers.n > 15) throw std::runtime_error("N out of range");
  auto& top = logic_->top;
  top.n = registers.n - 8;
  top.warm = registers.warm;
  top.band_preset = registers.band_preset;
  top.dac_preset = registers.dac_preset;
  top.dac_fraction = registers.dac_fraction;
  top.band_override_en = registers.override_enable;
  top.band_override = registers.override_band;
  evaluate();
}

void Loop::set_reset(bool asserted) {
  logic_->top.rst_n = !asserted;
  evaluate();
}

void Loop::drop_reference_rise() {
  queue_.erase(std::remove_if(queue_.begin(), queue_.end(), [](const Event& e) { return e.kind == Kind::ReferenceRise; }),
               queue_.end());
  std::make_heap(queue_.begin(), queue_.end(), std::greater<Event>());
}

void Loop::shift_reference(double ps) {
  drop_reference_rise();
  next_reference_ps_ += ps;
  if (reference_on_) schedule(next_reference_ps_, Kind::ReferenceRise);
}

void Loop::stop_reference() {
  reference_on_ = false;
  drop_reference_rise();
}

void Loop::start_reference() {
  if (reference_on_) return;
  reference_on_ = true;
  next_reference_ps_ = time_ps_ + reference_period_ps;
  last_reference_ps_ = -1;
  cycle_edges_.clear();
  schedule(next_reference_ps_, Kind::ReferenceRise);
}

Status Loop::status() const {
  const auto& top = logic_->top;
  return {static_cast<bool>(top.inj_en), static_cast<bool>(top.locked), static_cast<bool>(top.lol),
          static_cast<bool>(top.lor), static_cast<bool>(top.fail), top.band, top.code, 8 + top.n_out};
}

double Loop::ring_ghz() const { return frequency_ghz(time_ps_); }

// RING
// Before its start-up the ring is taken as stopped. On silicon it runs slow while
// its tail current rises, and either way a count taken then is wrong.
double Loop::frequency_ghz(double time_ps) const {
  return time_ps < ring_start_ps_ ? 0 : settled_ghz(time_ps);
}

double Loop::settled_ghz(double time_ps) const {
  return blocks_.ring.frequency_ghz(band_, dac_.code(time_ps), vddr(time_ps), temperature(time_ps));
}

// Returns early at an output edge, so the caller sees the divclk events it schedules.
bool Loop::advance_ring(double until_ps) {
  while (time_ps_ < until_ps) {
    double h = std::min(step_ps, until_ps - time_ps_);
    double f_per_ps = frequency_ghz(time_ps_ + h / 2) * 1e-3;
    double phase = phase_ + f_per_ps * h;
    if (phase >= last_edge_ + 1) {
      double edge = crossing_time(time_ps_, phase_, time_ps_ + h, phase, last_edge_ + 1);
      time_ps_ = std::max(time_ps_, edge);
      phase_ = last_edge_ + 1;
      ring_edge(time_ps_);
      return false;
    }
    time_ps_ += h;
    phase_ = phase;
  }
  return true;
}

// DIVIDER
// Only the output edges take the restorer shift. q1 moves as much, but the logic
// reads the divider's clock only at the reference rate.
void Loop::ring_edge(double time_ps) {
  last_edge_ += 1;
  cycle_edges_.push_back(time_ps + blocks_.supply.output_shift_ps(vddr(time_ps)));

  if (uncounted_edges_ > 0) {
    --uncounted_edges_;
    return;
  }
  count_edge(time_ps);
}

void Loop::count_edge(double time_ps) {
  int n = 8 + logic_->top.n_out;
  ++divider_count_;
  if (divider_count_ >= n) {
    divider_count_ = 0;
    double jitter = aperture_ps * ((random_state_ = random_state_ * 1103515245u + 12345u) / 4294967296.0 - 0.5);
    schedule(time_ps + divider_delay_ps + jitter, Kind::DivRise);
  } else if (divider_count_ == n / 2) {
    schedule(time_ps + divider_delay_ps, Kind::DivFall);
  }
}

// A slip forward counts extra edges at once and a slip back leaves ring edges
// uncounted. The count must pass N / 2 rather than jump over it, or divclk misses
// its fall, stays high through its next rise and the lock windows lose a count.
void Loop::slip_divider(int edges) {
  if (edges < 0) uncounted_edges_ -= edges;
  for (int k = 0; k < edges; ++k) count_edge(time_ps_);
}

// EVENTS
void Loop::schedule(double time_ps, Kind kind) {
  queue_.push_back({time_ps, order_++, kind});
  std::push_heap(queue_.begin(), queue_.end(), std::greater<Event>());
}

// A tracking step of one LSB kicks the ring's phase as the dac_step bench measured.
void Loop::evaluate() {
  auto& top = logic_->top;
  top.eval();
  band_ = static_cast<int>(~top.b & 7u);
  int previous = code_;
  code_ = top.dac;
  if (code_ != previous) {
    phase_ -= blocks_.kick.late_ps(previous, code_) * frequency_ghz(time_ps_) * 1e-3;
    while (phase_ >= last_edge_ + 1) ring_edge(time_ps_);
  }
  dac_.load(code_, time_ps_);
}

// Injection acts on the error the ring brought to the edge, and the detector
// decides on that same error. Its retiming flop passes the decision on at the
// falling edge, so the logic reads it one reference cycle later. A late pulse
// finds the ring early by as much, and so does the detector's clock.
void Loop::reference_rise() {
  auto& top = logic_->top;
  bool running = time_ps_ >= ring_start_ps_;
  double period_ps = 1e3 / settled_ghz(time_ps_);
  double error_ps = -wrap(phase_, 1.0) * period_ps;
  double supply_v = vddr(time_ps_);
  double pulse_error_ps = error_ps - blocks_.supply.pulse_shift_ps(supply_v);
  int n = 8 + top.n_out;

  // CYCLE BEFORE
  // A cycle owns the output edges from half a slot before its reference edge, so a
  // locked edge sitting on the reference edge does not split the count.
  double slot = (last_reference_ps_ >= 0 ? time_ps_ - last_reference_ps_ : reference_period_ps) / n;
  std::vector<double> carried;
  for (double edge : cycle_edges_)
    if (edge >= time_ps_ - slot / 2) carried.push_back(edge);
  cycle_edges_.resize(cycle_edges_.size() - carried.size());

  if (last_reference_ps_ >= 0 && !cycles_.empty()) {
    Cycle& previous = cycles_.back();
    previous.edges = static_cast<int>(cycle_edges_.size());
    previous.tie_low_ps = 1e9;
    previous.tie_high_ps = -1e9;
    for (double edge : cycle_edges_) {
      double tie = wrap(edge - last_reference_ps_, slot);
      previous.tie_low_ps = std::min(previous.tie_low_ps, tie);
      previous.tie_high_ps = std::max(previous.tie_high_ps, tie);
    }
    if (cycle_edges_.empty()) previous.tie_low_ps = previous.tie_high_ps = 0;
  }
  cycle_edges_ = carried;

  // INJECTION
  bool injected = top.inj_en;
  if (injected && running) {
    phase_ += blocks_.transfer.moved_ps(pulse_error_ps, period_ps) / period_ps;
    while (phase_ >= last_edge_ + 1) ring_edge(time_ps_);
  }

  // DETECTOR
  late_decided_ = blocks_.detector.late(pulse_error_ps, blocks_.transfer.zero_ps(period_ps), n, dac_.code(time_ps_));

  // LOGIC
  top.refclk = 1;
  evaluate();
  double output_error_ps = error_ps + blocks_.supply.output_shift_ps(supply_v);
  cycles_.push_back({time_ps_, error_ps, 0, 0, 0, injected, status(), output_error_ps});
  last_reference_ps_ = time_ps_;
}

void Loop::run_until(double until_ps) {
  while (true) {
    double next = queue_.empty() ? until_ps : std::min(until_ps, queue_.front().time_ps);
    if (!advance_ring(next)) continue;
    if (queue_.empty() || queue_.front().time_ps > until_ps) break;

    std::pop_heap(queue_.begin(), queue_.end(), std::greater<Event>());
    Event event = queue_.back();
    queue_.pop_back();

    auto& top = logic_->top;
    switch (event.kind) {
      case Kind::ReferenceRise:
        reference_rise();
        schedule(time_ps_ + reference_period_ps / 2, Kind::ReferenceFall);
        next_reference_ps_ += reference_period_ps;
        schedule(next_reference_ps_, Kind::ReferenceRise);
        break;
      case Kind::ReferenceFall:
        top.late = late_decided_;
        top.refclk = 0;
        evaluate();
        break;
      case Kind::DivRise:
        last_divclk_ps_ = time_ps_;
        top.divclk = 1;
        evaluate();
        break;
      case Kind::DivFall:
        top.divclk = 0;
        evaluate();
        break;
    }
  }
}

void Loop::run_cycles(int cycles) { run_until(time_ps_ + cycles * reference_period_ps); }

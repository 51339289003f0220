#pragma once

#include <vector>

#include "params.hpp"

// RING
// Free-running frequency over band, code, ring supply and temperature.
struct Ring {
  double f_ghz[8][3];          // codes 0, 128 and 255, band 7 fastest
  double supply_per_v = 0;     // d ln f / d vddr
  double drift_per_c = 0;      // d ln f / d temperature
  double vdd = 1.8;
  double temp_c = 27;

  explicit Ring(const Parameters& parameters);
  double frequency_ghz(int band, double code, double vddr, double temp_c) const;
};

// START-UP
// Time from the supplies reaching their level until the ring's tail current at the
// reset code is within one LSB of its settled value (start-up bench, read in the
// blocks bench). A cold start keeps the ring stopped until then.
struct Startup {
  double ring_ps;

  explicit Startup(const Parameters& parameters);
};

// INJECTION
// Phase moved by one pulse against the pre-injection error, over a whole ring period.
class Transfer {
 public:
  explicit Transfer(const Parameters& parameters);
  double moved_ps(double error_ps, double period_ps) const;
  double strongest_ps(double period_ps) const;  // largest pull, either sign
  double zero_ps(double period_ps) const;       // the steepest restoring zero
  int restoring_zeros() const { return zeros_; }
  double error_for_ps(double moved_ps, double period_ps) const;  // on the restoring slope

 private:
  std::vector<double> error_;
  std::vector<double> moved_;
  double period_ps_ = 0;
  double zero_ps_ = 0;
  int zeros_ = 0;
};

// SUPPLY TIMING
// Edge moves with vddr that bypass the ring's frequency, in ps per V and positive late:
// the injection's neutral point against the reference edge, and q0 against the ring's
// own crossing (level restorers). The detector's clock comes from the pulse generator,
// so it is taken to move with the pulse.
struct SupplyTiming {
  double pulse_ps_per_v = 0;
  double output_ps_per_v = 0;
  double vdd = 1.8;

  SupplyTiming(const Parameters& parameters, const Ring& ring, const Transfer& transfer);
  double pulse_shift_ps(double vddr) const { return pulse_ps_per_v * (vddr - vdd); }
  double output_shift_ps(double vddr) const { return output_ps_per_v * (vddr - vdd); }
};

// DETECTOR
// Its offsets are measured from the injection's zero, so the decision is taken
// against the transfer's restoring zero plus those offsets.
class Detector {
 public:
  Detector(const Parameters& parameters, double mismatch_ps);
  double offset_ps(int n, double code) const;
  bool late(double error_ps, double injection_zero_ps, int n, double code) const {
    return error_ps > injection_zero_ps + offset_ps(n, code);
  }

 private:
  double n8_fast_, n8_slow_, n12_fast_, n12_slow_;
  double mismatch_ps_;
};

// DAC
// The code moves the ring as a first-order lag. A one-LSB step is taken to settle
// to half an LSB in settle_ns, which is the slowest reading of the dac bench.
class Dac {
 public:
  explicit Dac(const Parameters& parameters);
  void start(double code, double time_ps);
  void load(double code, double time_ps);
  double code(double time_ps) const;

 private:
  double tau_ps_;
  double target_ = 128, from_ = 128, since_ps_ = 0;
};

// CODE STEP KICK
// A one-LSB step moves the ring's phase beyond its steady share within the
// step's reference cycle, positive late. A step into or out of a segment
// boundary takes the major carry's figure and every other step the minor one's.
class Kick {
 public:
  explicit Kick(const Parameters& parameters);
  double late_ps(int from, int to) const;

 private:
  double up_major_, down_major_, up_minor_, down_minor_;
};

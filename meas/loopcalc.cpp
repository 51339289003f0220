#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "calc.hpp"
#include "figures.hpp"

namespace {

const char* usage =
    "usage: loopcalc SUBCOMMAND key=value ...\n"
    "  preset ring=FILE target_ghz=X\n"
    "  balance ring=FILE band=B code=C period_ps=P target_ghz=X\n"
    "  worst nominal=FILE seeds=FILE[,FILE...]\n"
    "  skew plus=FILE minus=FILE nominal=FILE volts=V late_ps=DL early_ps=DE\n"
    "  term zero=FILE late=FILE early=FILE beta_late=BL beta_early=BE\n"
    "  zero_ip run=FILE asked_ps=A balance=B lsb_ps=L beta_late=BL beta_early=BE\n"
    "  step run=FILE model=FILE step_ps=S settled_ps=T\n"
    "  toggle balance=B code_mean=M\n"
    "  zero_pair low=FILE low_meas=FILE low_asked_ps=A high=FILE high_meas=FILE high_asked_ps=A n=N\n"
    "  carry low=FILE high=FILE probe=FILE asked_ps=A n=N toggle_codes=T lsb_ps=L zero_in_ip_ps=Z beta_late=BL beta_early=BE\n"
    "  carry_again run=FILE placement=FILE code=C\n"
    "  jitter long=FILE carry=FILE term_ps=T\n";

// ARGUMENTS
// Every key of a subcommand is required, and none may be given twice.
class Arguments {
 public:
  Arguments(int argc, char** argv, const std::vector<std::string>& keys) {
    std::set<std::string> known(keys.begin(), keys.end());
    for (int i = 2; i < argc; ++i) {
      std::string argument = argv[i];
      auto equals = argument.find('=');
      if (equals == std::string::npos || equals == 0) throw std::runtime_error("argument '" + argument + "' is not key=value");
      std::string key = argument.substr(0, equals);
      if (!known.count(key)) throw std::runtime_error("unknown key " + key);
      if (values_.count(key)) throw std::runtime_error("key " + key + " given twice");
      values_[key] = argument.substr(equals + 1);
    }
    for (const auto& key : keys)
      if (!values_.count(key)) throw std::runtime_error("missing key " + key);
  }

  const std::string& text(const std::string& key) const {
    const std::string& value = values_.at(key);
    if (value.empty()) throw std::runtime_error("key " + key + " has no value");
    return value;
  }

  double number(const std::string& key) const {
    try {
      return parse_number(values_.at(key));
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error("key " + key + ": " + error.what());
    }
  }

  int integer(const std::string& key) const {
    double value = number(key);
    if (value != std::floor(value) || std::fabs(value) > 1e9) throw std::runtime_error("key " + key + " is not an integer");
    return static_cast<int>(value);
  }

  Figures figures(const std::string& key) const { return read_figures(text(key)); }

 private:
  std::map<std::string, std::string> values_;
};

// OUTPUT
// Figures are held until the subcommand has finished, so a failure prints none.
class Output {
 public:
  void number(const std::string& name, double value, int decimals = 2) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    std::string printed = text;
    if (printed.find_first_not_of("-0.") == std::string::npos && printed[0] == '-') printed.erase(0, 1);
    lines_ << name << " = " << printed << "\n";
  }

  void integer(const std::string& name, long value) { lines_ << name << " = " << value << "\n"; }

  std::string text() const { return lines_.str(); }

 private:
  std::ostringstream lines_;
};

// INPUT FILES
double positive(const Figures& figures, const std::string& name) {
  double value = figures.at(name);
  if (!(value > 0)) throw std::runtime_error(figures.source() + " gives " + name + " not above zero");
  return value;
}

RingTable ring_table(const Figures& figures) {
  RingTable table;
  for (int band = 0; band < band_count; ++band) {
    std::string suffix = "_ghz_band" + std::to_string(band);
    table[band] = {positive(figures, "f_low" + suffix), positive(figures, "f_mid" + suffix),
                   positive(figures, "f_high" + suffix)};
  }
  return table;
}

double bracketed_offset(const Figures& figures) {
  if (figures.at("bracket_ok") != 1) throw std::runtime_error(figures.source() + " is outside its bracket");
  return figures.at("offset_ps");
}

std::vector<std::string> split(const std::string& list) {
  std::vector<std::string> items;
  std::string item;
  std::istringstream stream(list);
  while (std::getline(stream, item, ',')) {
    if (item.empty()) throw std::runtime_error("empty file name in '" + list + "'");
    items.push_back(item);
  }
  if (list.back() == ',') throw std::runtime_error("empty file name in '" + list + "'");
  return items;
}

// SUBCOMMANDS
struct Subcommand {
  std::vector<std::string> keys;
  std::function<void(const Arguments&, Output&)> run;
};

void run_preset(const Arguments& arguments, Output& output) {
  RingTable table = ring_table(arguments.figures("ring"));
  Preset result = preset(table, arguments.number("target_ghz"));
  output.integer("preset_band", result.band);
  output.number("table_balance_code", result.balance_code, 3);
  output.integer("table_code", result.code);
  output.number("lsb_ps", result.lsb_ps, 3);
}

void run_balance(const Arguments& arguments, Output& output) {
  RingTable table = ring_table(arguments.figures("ring"));
  int band = arguments.integer("band");
  if (band < 0 || band >= band_count) throw std::runtime_error("band outside 0 to 7");
  IpBalance result = ip_balance(table[band], arguments.integer("code"), arguments.number("period_ps"),
                                arguments.number("target_ghz"));
  output.number("ip_balance_code", result.balance_code, 3);
  output.number("ip_offset_codes", result.offset_codes, 3);
  output.number("lsb_ps", result.lsb_ps, 3);
}

void run_worst(const Arguments& arguments, Output& output) {
  double nominal = bracketed_offset(arguments.figures("nominal"));
  std::vector<double> offsets;
  for (const auto& path : split(arguments.text("seeds"))) offsets.push_back(bracketed_offset(read_figures(path)));

  Deviations result = detector_deviations(nominal, offsets);
  output.number("detector_nominal_ps", nominal);
  output.number("detector_late_deviation_ps", result.late_ps);
  output.number("detector_early_deviation_ps", result.early_ps);
  output.number("detector_worst_deviation_ps", result.worst_ps);
  output.integer("detector_seeds", static_cast<long>(offsets.size()));
}

void run_skew(const Arguments& arguments, Output& output) {
  Skew result = skew(arguments.figures("plus").at("offset_ps"), arguments.figures("minus").at("offset_ps"),
                     arguments.figures("nominal").at("offset_ps"), arguments.number("volts"),
                     arguments.number("late_ps"), arguments.number("early_ps"));
  output.number("skew_gain_ps_per_mv", result.gain_ps_per_volt / 1000, 3);
  output.number("skew_late_v", result.late_volts, 5);
  output.number("skew_early_v", result.early_volts, 5);
}

void run_term(const Arguments& arguments, Output& output) {
  DetectorTerm result = detector_term(arguments.figures("zero").at("offset_ps"), arguments.figures("late").at("offset_ps"),
                                      arguments.figures("early").at("offset_ps"), arguments.number("beta_late"),
                                      arguments.number("beta_early"));
  output.number("detector_zero_move_late_ps", result.move_late_ps);
  output.number("detector_zero_move_early_ps", result.move_early_ps);
  output.number("detector_term_late_ps", result.term_late_ps);
  output.number("detector_term_early_ps", result.term_early_ps);
  output.number("detector_term_ps", result.term_ps);
}

void run_zero_ip(const Arguments& arguments, Output& output) {
  Figures run = arguments.figures("run");
  ZeroInIp result = zero_in_ip(arguments.number("asked_ps"), run.at("initial_error_ps"), run.at("code_mean"),
                               arguments.number("balance"), arguments.number("lsb_ps"), arguments.number("beta_late"),
                               arguments.number("beta_early"));
  output.number("ip_settled_error_ps", result.settled_error_ps);
  output.number("ip_mean_detuning_ps", result.mean_detuning_ps);
  output.number("zero_in_ip_ps", result.zero_ps);
}

// A pair that does not straddle zero detuning is extrapolated, said on stderr, and
// its zero_in_ip_ps left out, so the row fails as missing.
void run_zero_pair(const Arguments& arguments, Output& output) {
  Figures low = arguments.figures("low"), low_meas = arguments.figures("low_meas");
  Figures high = arguments.figures("high"), high_meas = arguments.figures("high_meas");
  int n = arguments.integer("n");
  bool held = true;
  for (const Figures* run : {&low_meas, &high_meas})
    if (run->at("code_changes") != 0 || run->at("code_changes_before") != 0) {
      std::cerr << "loopcalc: " << run->source() << " changed its code, so zero_in_ip_ps is left out\n";
      held = false;
    }
  ZeroPair pair = zero_pair(n, low.at("period_ps"),
                            arguments.number("low_asked_ps") - low_meas.at("initial_error_ps"), high.at("period_ps"),
                            arguments.number("high_asked_ps") - high_meas.at("initial_error_ps"));
  output.number("zero_detuning_low_ps", pair.low_detuning_ps);
  output.number("zero_detuning_high_ps", pair.high_detuning_ps);
  output.number("zero_settled_low_ps", pair.low_settled_ps);
  output.number("zero_settled_high_ps", pair.high_settled_ps);
  if (!held) return;
  if (!pair.straddled) {
    std::cerr << "loopcalc: " << low.source() << " and " << high.source()
              << " do not straddle zero detuning, so zero_in_ip_ps is left out\n";
    return;
  }
  output.number("zero_in_ip_ps", pair.zero_ps);
}

void run_carry(const Arguments& arguments, Output& output) {
  Figures low = arguments.figures("low"), high = arguments.figures("high"), probe = arguments.figures("probe");
  int n = arguments.integer("n");
  CarryPlacement result = carry_placement(n, low.at("period_ps"), high.at("period_ps"),
                                          arguments.number("asked_ps") - probe.at("initial_error_ps"),
                                          arguments.number("toggle_codes"), arguments.number("lsb_ps"),
                                          arguments.number("zero_in_ip_ps"), arguments.number("beta_late"),
                                          arguments.number("beta_early"));
  output.number("carry_lsb_ps", result.lsb_ps);
  output.number("carry_zero_in_ip_ps", result.zero_in_ip_ps);
  output.number("detector_zero_in_loop_ps", result.detector_zero_ps);
  output.number("carry_toggle_detuning_ps", result.toggle_detuning_ps);
  output.number("carry_reference_ps", result.reference_ps, 3);
}

void run_carry_again(const Arguments& arguments, Output& output) {
  Figures run = arguments.figures("run"), placement = arguments.figures("placement");
  CarryRetry retry = carry_retry(arguments.integer("code"), placement.at("carry_reference_ps"),
                                 placement.at("carry_lsb_ps"), run.at("code_low"), run.at("code_high"),
                                 run.at("code_mean"), run.at("code_changes"), run.at("toggle_ok"),
                                 run.at("late_share"));
  output.integer("carry_again", retry.again ? 1 : 0);
  output.number("carry_again_reference_ps", retry.reference_ps, 3);
}

void run_step(const Arguments& arguments, Output& output) {
  Figures run = arguments.figures("run"), model = arguments.figures("model");
  std::array<double, 3> run_ps, model_ps;
  for (size_t k = 0; k < run_ps.size(); ++k) {
    run_ps[k] = run.at("step_error_ps_" + std::to_string(k));
    model_ps[k] = model.at("step_response_ps_" + std::to_string(k));
  }
  double worst = run.at("worst_error_ps"), step = arguments.number("step_ps"), settled = arguments.number("settled_ps");
  if (!(settled >= 0)) throw std::runtime_error("settled_ps below zero");
  double percent = step_error_pct(run_ps, model_ps, step);

  // An unsettled run leaves the figure out and still succeeds, so its row fails as missing.
  if (std::fabs(worst) > settled) {
    std::cerr << "loopcalc: " << run.source() << " spreads " << worst << " ps before the step, more than " << settled
              << " ps, so the step is not compared\n";
    return;
  }
  output.number("step_error_pct", percent, 1);
}

void run_toggle(const Arguments& arguments, Output& output) {
  double offset = toggle_offset(arguments.number("balance"), arguments.number("code_mean"));
  output.number("toggle_offset_signed_codes", offset);
  output.number("toggle_offset_codes", std::fabs(offset));
}

void run_jitter(const Arguments& arguments, Output& output) {
  Figures long_run = arguments.figures("long"), carry_run = arguments.figures("carry");
  double term = arguments.number("term_ps");
  bool judged = true;
  for (const Figures* run : {&long_run, &carry_run}) {
    std::string fault = toggle_run_fault(run->at("code_changes"), run->at("toggle_ok"));
    if (!fault.empty()) {
      std::cerr << "loopcalc: " << run->source() << " is not judged: " << fault << "\n";
      judged = false;
    }
  }
  Jitter result = jitter(long_run.at("dj_loop_pp_ps"), carry_run.at("dj_loop_pp_ps"), term);
  if (!judged) return;

  output.number("dj_long_pp_ps", long_run.at("dj_loop_pp_ps"));
  output.number("dj_carry_pp_ps", carry_run.at("dj_loop_pp_ps"));
  output.number("dj_toggle_pp_ps", result.toggle_pp_ps);
  output.number("detector_term_ps", term);
  output.number("dj_pp_ps", result.total_pp_ps);
}

const std::map<std::string, Subcommand> subcommands = {
    {"preset", {{"ring", "target_ghz"}, run_preset}},
    {"balance", {{"ring", "band", "code", "period_ps", "target_ghz"}, run_balance}},
    {"worst", {{"nominal", "seeds"}, run_worst}},
    {"skew", {{"plus", "minus", "nominal", "volts", "late_ps", "early_ps"}, run_skew}},
    {"term", {{"zero", "late", "early", "beta_late", "beta_early"}, run_term}},
    {"zero_ip", {{"run", "asked_ps", "balance", "lsb_ps", "beta_late", "beta_early"}, run_zero_ip}},
    {"zero_pair", {{"low", "low_meas", "low_asked_ps", "high", "high_meas", "high_asked_ps", "n"}, run_zero_pair}},
    {"carry", {{"low", "high", "probe", "asked_ps", "n", "toggle_codes", "lsb_ps", "zero_in_ip_ps", "beta_late",
                "beta_early"}, run_carry}},
    {"carry_again", {{"run", "placement", "code"}, run_carry_again}},
    {"step", {{"run", "model", "step_ps", "settled_ps"}, run_step}},
    {"toggle", {{"balance", "code_mean"}, run_toggle}},
    {"jitter", {{"long", "carry", "term_ps"}, run_jitter}},
};

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "loopcalc: no subcommand\n" << usage;
    return 1;
  }
  auto found = subcommands.find(argv[1]);
  if (found == subcommands.end()) {
    std::cerr << "loopcalc: unknown subcommand " << argv[1] << "\n" << usage;
    return 1;
  }
  Output output;
  try {
    Arguments arguments(argc, argv, found->second.keys);
    found->second.run(arguments, output);
  } catch (const std::exception& error) {
    std::cerr << "loopcalc: " << error.what() << "\n";
    return 1;
  }
  std::cout << output.text();
  return 0;
}

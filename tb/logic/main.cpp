#include <cmath>
#include <cstdio>
#include <cstring>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.h"
#include "verilated.h"

namespace {

constexpr double F_REF = 1 / T_REF;

// cold start to lock or cal_fail, with room for both neighbour-band retries
constexpr long START_LIMIT = 8000;
constexpr long HOLD_CYCLES = 256;

// the specification's lock rows
constexpr double LOCK_ERROR = 150e-12;

// fine units in one band step, from the DAC ratios (I_B = 1023 / 1.3 fine lsb)
constexpr double BAND_STEP_CODES = 786.9;

struct Outcome {
  std::vector<std::string> misses;
  std::vector<std::string> notes;

  void expect(bool ok, const std::string &what) {
    if (!ok)
      misses.push_back(what);
  }
};

struct Case {
  std::string name;
  std::function<void(Outcome &)> run;
};

std::string format(const char *pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

double table_frequency(const Corner &corner, int band, double code) {
  const auto &row = corner.dco[band];
  int point = 1;
  while (point < TABLE_POINTS - 1 && code > TABLE_CODES[point])
    point++;
  double low = TABLE_CODES[point - 1];
  double high = TABLE_CODES[point];
  return row[point - 1] + (code - low) / (high - low) * (row[point] - row[point - 1]);
}

// table scale that puts frequency at a band and code, in the band where that scale is nearest 1
double scale_for(const Corner &corner, double frequency, double code) {
  double best = 0;
  for (int band = 0; band < BANDS; band++) {
    double scale = frequency / table_frequency(corner, band, code);
    if (best == 0 || std::fabs(std::log(scale)) < std::fabs(std::log(best)))
      best = scale;
  }
  return best;
}

// every cycle: thermometer lines and a legal divider ratio
void check_lines(const Bench &bench, Outcome &outcome) {
  for (const auto &cycle : bench.trace)
    if (cycle.bad_lines) {
      outcome.expect(false, "DAC lines not thermometer coded or m_sel out of range");
      return;
    }
}

long start(Bench &bench, int m, int l, int control) {
  bench.reset();
  bench.write(DIV, m | l << 4);
  bench.write(CTRL, CTRL_ENABLE | control);
  return bench.run_until([&] { return bench.last().lock || bench.cal_fail(); }, START_LIMIT);
}

// count register against the last calibration measurement of the model
void check_count(Bench &bench, Outcome &outcome) {
  const Measurement *last = nullptr;
  for (const auto &taken : bench.analog.detector.measurements)
    if (taken.calibration)
      last = &taken;
  if (!last) {
    outcome.expect(false, "no CAL measurement reached the logic");
    return;
  }
  int expected = lut_value(last->code) >> 3;
  int count = bench.read(COUNT);
  outcome.expect(count == expected, "COUNT " + std::to_string(count) + ", CAL code " + std::to_string(last->code) +
                                        " gives " + std::to_string(expected));
}

// lock held with a small error for a while after it rises
void check_hold(Bench &bench, Outcome &outcome, long cycles = HOLD_CYCLES) {
  long from = bench.now();
  bench.run(cycles);
  bool held = true;
  for (long cycle = from; cycle < bench.now(); cycle++)
    held = held && bench.trace[cycle].lock;
  outcome.expect(held, "LOCK dropped within " + std::to_string(cycles) + " cycles of rising");
  double largest = bench.largest_error(from, bench.now() - 1);
  outcome.expect(largest <= LOCK_ERROR, format("REF-to-FB error %.1f ps in lock", largest * 1e12));
  outcome.expect(bench.last().adc_en, "adc_en low in lock");
}

bool lock_expected(Bench &bench, Outcome &outcome, long cycles) {
  if (cycles < 0 || !bench.last().lock) {
    outcome.expect(false, cycles < 0 ? "neither LOCK nor cal_fail within " + std::to_string(START_LIMIT) + " cycles"
                                     : "cal_fail set");
    return false;
  }
  outcome.notes.push_back(format("lock at %.2f us", (bench.now() - bench.release) * T_REF * 1e6));

  // cycles in LOCKED before LOCK
  long entered = bench.now() - 1;
  while (entered > 0 && (bench.trace[entered - 1].status & 7) == STATE_LOCKED)
    entered--;
  long count = bench.now() - 1 - entered;
  outcome.notes.push_back(std::to_string(count) + " cycles from LOCKED to LOCK");
  check_count(bench, outcome);
  check_hold(bench, outcome);
  outcome.expect(!bench.cal_fail(), "cal_fail set in lock");
  return true;
}

void fail_expected(Bench &bench, Outcome &outcome, long cycles) {
  outcome.expect(cycles >= 0, "neither LOCK nor cal_fail within " + std::to_string(START_LIMIT) + " cycles");
  if (cycles < 0)
    return;
  outcome.expect(bench.cal_fail(), "LOCK asserted on a target out of reach");
  bench.run(200);
  bool quiet = true;
  for (const auto &cycle : bench.trace)
    quiet = quiet && !cycle.lock && !cycle.adc_en;
  outcome.expect(quiet, "LOCK or adc_en asserted");
  outcome.expect(bench.cal_fail(), "cal_fail not held");
}

// first cycle from `from` on where pick() holds, or -1
long first(const Bench &bench, long from, const std::function<bool(const Cycle &)> &pick) {
  for (long cycle = from; cycle < bench.now(); cycle++)
    if (pick(bench.trace[cycle]))
      return cycle;
  return -1;
}

bool all(const Bench &bench, long from, const std::function<bool(const Cycle &)> &pick) {
  return first(bench, from, [&](const Cycle &cycle) { return !pick(cycle); }) < 0;
}

// lost edges inside the last nine samples of each band or fine trial
int decision_slips(const Bench &bench) {
  int slips = 0;
  for (long cycle = 1; cycle < bench.now(); cycle++) {
    if (!(bench.trace[cycle].restart && !bench.trace[cycle - 1].restart))
      continue;
    double end = bench.trace[cycle].reference;
    double begin = end - 9 * T_REF;
    for (double time : bench.analog.detector.lost_edges)
      if (time >= begin && time < end)
        slips++;
  }
  return slips;
}

std::vector<Case> cases(const std::map<std::string, Corner> &corners) {
  std::vector<Case> list;
  const Corner &tt = corners.at("tt");

  // lock over each band step (R2), every corner and M
  const double positions[] = {0.05, 0.15, 0.3, 0.5, 0.65, 0.75, 0.85, 0.95};
  for (const char *name : {"tt", "ss", "ff"})
    for (int m = M_MIN; m <= M_MAX; m++)
      for (double position : positions) {
        const Corner &corner = corners.at(name);
        char label[96];
        std::snprintf(label, sizeof label, "band_step %s M=%d at %.2f of a step", name, m, position);
        list.push_back({label, [&corner, m, position](Outcome &outcome) {
                          Bench bench(corner, scale_for(corner, m * F_REF, position * BAND_STEP_CODES));
                          lock_expected(bench, outcome, start(bench, m, 0, 0));
                          check_lines(bench, outcome);
                        }});
      }

  for (int m = M_MIN; m <= M_MAX; m++)
    for (double position : {0.05, 0.15, 0.85, 0.95}) {
      const Corner &corner = corners.at("tt_late");
      char label[96];
      std::snprintf(label, sizeof label, "band_step tt, restart error reversed, M=%d at %.2f of a step", m, position);
      list.push_back({label, [&corner, m, position](Outcome &outcome) {
                        Bench bench(corner, scale_for(corner, m * F_REF, position * BAND_STEP_CODES));
                        lock_expected(bench, outcome, start(bench, m, 0, 0));
                        check_lines(bench, outcome);
                      }});
    }

  // acquisition at the lowest default gain (S2)
  for (int code : {118, 905}) {
    const Corner &corner = corners.at("ss");
    list.push_back({"lowest_gain ss M=8 target at code " + std::to_string(code), [&corner, code](Outcome &outcome) {
                      Bench bench(corner, scale_for(corner, 8 * F_REF, code));
                      long cycles = start(bench, 8, 0, 0);
                      if (!lock_expected(bench, outcome, cycles))
                        return;
                      long last_release = 0;
                      for (long cycle = 1; cycle < bench.now(); cycle++)
                        if (!bench.trace[cycle].restart && bench.trace[cycle - 1].restart)
                          last_release = cycle;
                      int run = 0, longest = 0;
                      for (long cycle = last_release; cycle < bench.now(); cycle++) {
                        int fine = bench.trace[cycle].fine;
                        run = fine == 0 || fine == 1023 ? run + 1 : 0;
                        longest = std::max(longest, run);
                      }
                      outcome.expect(longest < 16, "fine code at a rail for " + std::to_string(longest) + " cycles");
                      check_lines(bench, outcome);
                    }});
  }

  // cycle slips inside a trial's decision window (S4)
  auto slips = std::make_shared<int>(0);
  for (double slow : {0.026, 0.028, 0.030, 0.031, 0.032, 0.034, 0.036, 0.038})
    for (bool low_confirm : {true, false}) {
      char label[96];
      std::snprintf(label, sizeof label, "trial_slip tt M=6 confirm at code %d %.1f%% %s", low_confirm ? 40 : 983,
                    slow * 100, low_confirm ? "slow" : "fast");
      list.push_back({label, [&tt, slow, low_confirm, slips](Outcome &outcome) {
                        double frequency = 6 * F_REF * (low_confirm ? 1 - slow : 1 + slow);
                        Bench bench(tt, scale_for(tt, frequency, low_confirm ? 40 : 983));
                        lock_expected(bench, outcome, start(bench, 6, 0, 0));
                        int count = decision_slips(bench);
                        *slips += count;
                        outcome.notes.push_back(std::to_string(count) + " edges lost in decision windows");
                        check_lines(bench, outcome);
                      }});
    }
  list.push_back({"trial_slip sweep lost an edge in a decision window", [slips](Outcome &outcome) {
                    outcome.expect(*slips > 0, "no edge was lost in any decision window, so the sweep tested nothing");
                  }});

  // phase steps in lock at each corner's d0 (R6)
  for (const char *name : {"tt", "ss", "ff"}) {
    const Corner &corner = corners.at(name);
    for (double step : {corner.d0(), -corner.d0(), 0.6e-9, -0.6e-9, 1.0e-9}) {
      char label[96];
      std::snprintf(label, sizeof label, "phase_step %s M=6 %+.3f ns", name, step * 1e9);
      list.push_back({label, [&corner, step](Outcome &outcome) {
                        Bench bench(corner, scale_for(corner, 6 * F_REF, 400));
                        if (!lock_expected(bench, outcome, start(bench, 6, 0, 0)))
                          return;
                        long from = bench.now();
                        bench.shift_reference(step);
                        bench.run(600);
                        outcome.expect(all(bench, from, [](const Cycle &cycle) { return cycle.lock && !cycle.restart; }),
                                       "LOCK dropped or RESTART asserted after the step");
                        outcome.expect(!(bench.status() & STATUS_LOL), "lol set");
                        double largest = bench.largest_error(bench.now() - 100, bench.now() - 1);
                        outcome.expect(largest <= LOCK_ERROR, format("error %.1f ps after settling", largest * 1e12));
                        check_lines(bench, outcome);
                      }});
    }
  }

  // targets out of reach (R7) and a digitizer stuck at full scale (D1)
  struct Reach {
    std::string label;
    const Corner *corner;
    int m;
    double bottom;
    double top;
  };
  std::vector<Reach> reaches = {
      {"target below band 0 tt M=4", &tt, 4, 480e6, 0},
      {"target above band 15 tt M=8", &tt, 8, 0, 640e6},
  };
  for (const char *name : {"tt", "ss", "ff"}) {
    reaches.push_back({std::string("range 1% above 400 MHz ") + name + " M=4", &corners.at(name), 4, 404e6, 0});
    reaches.push_back({std::string("range 1% below 800 MHz ") + name + " M=8", &corners.at(name), 8, 0, 792e6});
  }
  for (const auto &reach : reaches)
    list.push_back({"cal_fail " + reach.label, [reach](Outcome &outcome) {
                      const Corner &corner = *reach.corner;
                      double scale = reach.bottom > 0 ? reach.bottom / corner.dco[0][0]
                                                      : reach.top / corner.dco[BANDS - 1][TABLE_POINTS - 1];
                      Bench bench(corner, scale);
                      fail_expected(bench, outcome, start(bench, reach.m, 0, 0));
                      check_lines(bench, outcome);
                    }});
  // the confirm trials accept a target between codes 40 and 983 only
  for (const char *name : {"tt", "ss", "ff"}) {
    const Corner &corner = corners.at(name);
    list.push_back({std::string("range_edge band 0 code 40 1% under 400 MHz ") + name + " M=4", [&corner](Outcome &outcome) {
                      Bench bench(corner, 396e6 / table_frequency(corner, 0, 40));
                      lock_expected(bench, outcome, start(bench, 4, 0, 0));
                      check_lines(bench, outcome);
                    }});
    list.push_back({std::string("range_edge band 15 code 983 1% over 800 MHz ") + name + " M=8", [&corner](Outcome &outcome) {
                      Bench bench(corner, 808e6 / table_frequency(corner, BANDS - 1, 983));
                      lock_expected(bench, outcome, start(bench, 8, 0, 0));
                      check_lines(bench, outcome);
                    }});
  }
  for (int code : {15, 1010})
    list.push_back({"cal_fail target at band " + std::to_string(code < 512 ? 0 : 15) + " code " + std::to_string(code) +
                        ", outside the confirm codes, tt",
                    [&tt, code](Outcome &outcome) {
                      int m = code < 512 ? 4 : 8;
                      Bench bench(tt, m * F_REF / table_frequency(tt, code < 512 ? 0 : BANDS - 1, code));
                      fail_expected(bench, outcome, start(bench, m, 0, 0));
                      check_lines(bench, outcome);
                    }});
  for (bool positive : {false, true})
    list.push_back({std::string("cal_fail t2d stuck at full scale ") + (positive ? "REF first" : "FB first"),
                    [&tt, positive](Outcome &outcome) {
                      Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                      bench.analog.forced_code = STAGES;
                      bench.analog.forced_sign = positive;
                      fail_expected(bench, outcome, start(bench, 6, 0, 0));
                      check_lines(bench, outcome);
                    }});

  // acquisition time-out and rail rule
  list.push_back({"acquire_timeout tt M=6 reference wander of 0.5 ns in acquisition", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    bench.reset();
                    bench.write(DIV, 6);
                    bench.write(CTRL, CTRL_ENABLE);
                    std::vector<long> spells;
                    long entered = -1;
                    for (long count = 0; count < START_LIMIT && !bench.last().lock && !bench.cal_fail(); count++) {
                      bool acquiring = (bench.status() & 7) == STATE_ACQUIRE;
                      bench.wander(acquiring ? 0.5e-9 : 0);
                      if (acquiring && entered < 0)
                        entered = bench.now();
                      if (!acquiring && entered >= 0) {
                        spells.push_back(bench.now() - entered);
                        entered = -1;
                      }
                      bench.step();
                    }
                    outcome.expect(bench.cal_fail(), "cal_fail not set with acquisition held off lock");
                    outcome.expect(!spells.empty(), "acquisition never ended");
                    for (long spell : spells)
                      outcome.expect(spell >= 998 && spell <= 1002,
                                     "acquisition spell of " + std::to_string(spell) + " cycles, the time-out is 1,000");
                    outcome.notes.push_back(std::to_string(spells.size()) + " acquisition spells");
                    check_lines(bench, outcome);
                  }});
  list.push_back({"rail_rule tt M=6 DCO 20% slow as acquisition starts", [&tt](Outcome &outcome) {
                    double scale = scale_for(tt, 6 * F_REF, 400);
                    Bench bench(tt, scale);
                    bench.reset();
                    bench.write(DIV, 6);
                    bench.write(CTRL, CTRL_ENABLE);
                    long entered = bench.run_until([&] { return (bench.status() & 7) == STATE_ACQUIRE; }, START_LIMIT);
                    outcome.expect(entered >= 0, "acquisition never started");
                    if (entered < 0)
                      return;
                    long from = bench.now();
                    bench.analog.rescale(bench.reference_time(from), 0.8 * scale);
                    long spell = bench.run_until([&] { return (bench.status() & 7) != STATE_ACQUIRE; }, START_LIMIT);
                    outcome.expect(spell >= 0 && spell < 990, "acquisition not left before its time-out, " + std::to_string(spell) + " cycles");
                    if (spell < 0)
                      return;
                    int railed = 0;
                    for (long cycle = bench.now() - 1; cycle >= from && bench.trace[cycle - 2].fine == 1023; cycle--)
                      railed++;
                    outcome.expect(railed >= 16 && railed <= 20,
                                   "fine code at 1023 for " + std::to_string(railed) + " cycles before the rail rule");
                    long cycles = bench.run_until([&] { return bench.last().lock || bench.cal_fail(); }, START_LIMIT);
                    outcome.expect(cycles >= 0, "neither LOCK nor cal_fail after the rail rule");
                    outcome.notes.push_back(std::string("rail for ") + std::to_string(railed) + " cycles, then " +
                                            (bench.last().lock ? "LOCK" : bench.cal_fail() ? "cal_fail" : "nothing"));
                    if (bench.last().lock)
                      check_hold(bench, outcome);
                    check_lines(bench, outcome);
                  }});

  // one large sample in lock reaches the dac lines at the third edge after it is presented
  list.push_back({"latency tt M=6 one forced code of +20 in lock", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    if (!lock_expected(bench, outcome, start(bench, 6, 0, 0)))
                      return;
                    long presented = bench.now();
                    bench.analog.forced_code = 20;
                    bench.analog.forced_sign = true;
                    bench.step();
                    bench.analog.forced_code = -1;
                    bench.run(4);
                    std::string moves;
                    int first_move = -1;
                    for (int edge = 0; edge < 5; edge++) {
                      int move = bench.trace[presented + edge].fine - bench.trace[presented + edge - 1].fine;
                      moves += (edge ? " " : "") + std::to_string(move);
                      if (first_move < 0 && move > 8)
                        first_move = edge;
                    }
                    outcome.notes.push_back("fine code moves " + moves + " at edges 0 to 4");
                    outcome.expect(first_move == 2, "the sample reached the DAC lines at edge " + std::to_string(first_move) +
                                                        ", not at the third edge after it was presented");
                    check_lines(bench, outcome);
                  }});

  // divider writes
  for (int m : {7, 4}) {
    list.push_back({"write_m 6 to " + std::to_string(m) + " tt", [&tt, m](Outcome &outcome) {
                      Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                      if (!lock_expected(bench, outcome, start(bench, 6, 1, 0)))
                        return;
                      long from = bench.now();
                      bench.write(DIV, m | 1 << 4);
                      long cycles = bench.run_until(
                          [&] { return bench.now() > from + 40 && (bench.last().lock || bench.cal_fail()); }, START_LIMIT);
                      outcome.expect(first(bench, from, [](const Cycle &cycle) { return cycle.restart; }) >= 0,
                                     "no restart after a new M");
                      long gated = first(bench, from, [](const Cycle &cycle) { return !cycle.adc_en; });
                      outcome.expect(gated >= 0 && gated <= from + 3, "adc_en not gated at once");
                      outcome.expect(bench.trace[from + 3].lock == false, "LOCK held through a new M");
                      outcome.expect(bench.last().m_sel == m - M_MIN, "m_sel does not follow the write");
                      lock_expected(bench, outcome, cycles);
                      check_lines(bench, outcome);
                    }});
  }
  list.push_back({"write_l alone 1 to 3 tt M=6, no relock", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    if (!lock_expected(bench, outcome, start(bench, 6, 1, 0)))
                      return;
                    long from = bench.now();
                    bench.write(DIV, 6 | 3 << 4);
                    bench.run(120);
                    outcome.expect(all(bench, from, [](const Cycle &cycle) { return cycle.lock && !cycle.restart; }),
                                   "LOCK dropped or RESTART asserted on an L write");
                    long closed = first(bench, from, [](const Cycle &cycle) { return !cycle.adc_en; });
                    long moved = first(bench, from, [](const Cycle &cycle) { return cycle.l_sel == 3; });
                    long opened = closed < 0 ? -1 : first(bench, closed, [](const Cycle &cycle) { return cycle.adc_en; });
                    outcome.expect(closed >= 0 && closed <= from + 3, "adc_en not gated at once");
                    outcome.expect(moved >= 0 && closed >= 0 && moved - closed >= 16 && moved - closed <= 18,
                                   "l_sel moved " + std::to_string(moved - closed) + " cycles after the gate closed");
                    outcome.expect(opened >= 0 && moved >= 0 && opened - moved >= 16 && opened - moved <= 18,
                                   "adc_en reopened " + std::to_string(opened - moved) + " cycles after l_sel moved");
                    outcome.expect(bench.last().adc_en && bench.last().l_sel == 3, "CKADC not reopened at L = 8");
                    check_lines(bench, outcome);
                  }});
  list.push_back({"div_err M=3, 9, 0, 15 refused in lock", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    if (!lock_expected(bench, outcome, start(bench, 6, 1, 0)))
                      return;
                    long from = bench.now();
                    for (int value : {3, 9, 0, 15}) {
                      bench.write(DIV, value | 2 << 4);
                      bench.run(4);
                      outcome.expect(bench.status() & STATUS_DIV_ERR, "div_err clear after M = " + std::to_string(value));
                      outcome.expect(bench.last().m_sel == 2 && bench.last().l_sel == 1,
                                     "divider changed by M = " + std::to_string(value));
                    }
                    bench.write(DIV, 6 | 1 << 4);
                    bench.run(4);
                    outcome.expect(!(bench.status() & STATUS_DIV_ERR), "div_err not cleared by a legal write");
                    outcome.expect(all(bench, from, [](const Cycle &cycle) { return cycle.lock && !cycle.restart; }),
                                   "LOCK dropped or RESTART asserted on a refused write");
                    check_lines(bench, outcome);
                  }});

  // loss of lock, the DCO dropped by a fifth in lock
  for (bool relock : {true, false})
    list.push_back({std::string("loss_of_lock tt M=6 auto_relock ") + (relock ? "on" : "off"), [&tt, relock](Outcome &outcome) {
                      double scale = scale_for(tt, 6 * F_REF, 400);
                      Bench bench(tt, scale);
                      if (!lock_expected(bench, outcome, start(bench, 6, 0, relock ? CTRL_AUTO_RELOCK : 0)))
                        return;
                      long from = bench.now();
                      bench.analog.rescale(bench.reference_time(from), 0.8 * scale);
                      long lost = bench.run_until([&] { return !bench.last().lock; }, 200);
                      outcome.expect(lost >= 0, "LOCK held with the DCO 20% slow");
                      if (lost < 0)
                        return;
                      bench.run(2);
                      outcome.expect(bench.status() & STATUS_LOL, "lol not set");
                      long fall = bench.now();
                      if (relock) {
                        long cycles = bench.run_until([&] { return bench.last().lock || bench.cal_fail(); }, START_LIMIT);
                        outcome.expect(first(bench, fall - 3, [](const Cycle &cycle) { return cycle.restart; }) >= 0,
                                       "no restart after loss of lock");
                        lock_expected(bench, outcome, cycles);
                      } else {
                        bench.run(1000);
                        outcome.expect(first(bench, fall - 3, [](const Cycle &cycle) { return cycle.restart; }) < 0,
                                       "restart without auto_relock");
                      }
                      outcome.expect(bench.status() & STATUS_LOL, "lol not sticky");
                      bench.write(STATUS, STATUS_LOL);
                      bench.run(3);
                      outcome.expect(!(bench.status() & STATUS_LOL), "lol not cleared by writing 1");
                      check_lines(bench, outcome);
                    }});

  // register restart and preset start
  list.push_back({"restart bit relocks tt M=6", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    if (!lock_expected(bench, outcome, start(bench, 6, 0, 0)))
                      return;
                    long from = bench.now();
                    bench.write(CTRL, CTRL_ENABLE | CTRL_RESTART);
                    long cycles = bench.run_until(
                        [&] { return bench.now() > from + 40 && (bench.last().lock || bench.cal_fail()); }, START_LIMIT);
                    outcome.expect(first(bench, from, [](const Cycle &cycle) { return cycle.restart; }) >= 0,
                                   "no restart on the restart bit");
                    lock_expected(bench, outcome, cycles);
                    check_lines(bench, outcome);
                  }});
  list.push_back({"preset start tt M=6 band and code of the target", [&tt](Outcome &outcome) {
                    double scale = scale_for(tt, 6 * F_REF, 400);
                    Bench bench(tt, scale);
                    int band = 0;
                    for (int candidate = 0; candidate < BANDS; candidate++)
                      if (std::fabs(scale * table_frequency(tt, candidate, 400) - 6 * F_REF) < 1e3)
                        band = candidate;
                    bench.reset();
                    bench.write(DIV, 6);
                    bench.write(BAND, band);
                    bench.write(FINE_L, 400 & 0xff);
                    bench.write(FINE_H, 400 >> 8);
                    bench.write(TEST, TEST_PRESET);
                    bench.write(CTRL, CTRL_ENABLE);
                    lock_expected(bench, outcome,
                                  bench.run_until([&] { return bench.last().lock || bench.cal_fail(); }, START_LIMIT));
                    check_lines(bench, outcome);
                  }});
  list.push_back({"open_loop holds the preset band 5 and code 300", [&tt](Outcome &outcome) {
                    Bench bench(tt, 1.0);
                    bench.reset();
                    bench.write(BAND, 5);
                    bench.write(FINE_L, 300 & 0xff);
                    bench.write(FINE_H, 300 >> 8);
                    bench.write(TEST, TEST_OPEN_LOOP);
                    bench.write(CTRL, CTRL_ENABLE);
                    bench.run(20);
                    long from = bench.now();
                    bench.run(300);
                    outcome.expect(all(bench, from, [](const Cycle &cycle) { return cycle.band == 5 && cycle.fine == 300; }),
                                   "DAC lines left the preset code");
                    outcome.expect(all(bench, from, [](const Cycle &cycle) { return !cycle.lock; }), "LOCK in open loop");
                    check_lines(bench, outcome);
                  }});

  // dither
  list.push_back({"dither steps 0, 4, 2, 6, 1, 5, 3, 7 in lock tt M=6", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    long cycles = start(bench, 6, 0, 0);
                    bool still = true;
                    for (long cycle = bench.release; cycle < bench.release + 100 && cycle < bench.now(); cycle++)
                      still = still && bench.trace[cycle].dit == 0;
                    outcome.expect(still, "DIT moved during the bias settle");
                    if (!lock_expected(bench, outcome, cycles))
                      return;
                    const int next[8] = {4, 5, 6, 7, 2, 3, 1, 0};
                    bool ordered = true;
                    for (long cycle = bench.now() - 64; cycle < bench.now(); cycle++)
                      ordered = ordered && bench.trace[cycle].dit == next[bench.trace[cycle - 1].dit];
                    outcome.expect(ordered, "DIT does not step 0, 4, 2, 6, 1, 5, 3, 7 in lock");
                    check_lines(bench, outcome);
                  }});
  list.push_back({"dither_off from cold start tt M=6", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    lock_expected(bench, outcome, start(bench, 6, 0, CTRL_DITHER_OFF));
                    outcome.expect(all(bench, 0, [](const Cycle &cycle) { return cycle.dit == 0; }), "DIT moved");
                    check_lines(bench, outcome);
                  }});
  list.push_back({"dither_off written in lock tt M=6", [&tt](Outcome &outcome) {
                    Bench bench(tt, scale_for(tt, 6 * F_REF, 400));
                    if (!lock_expected(bench, outcome, start(bench, 6, 0, 0)))
                      return;
                    long from = bench.now();
                    bench.write(CTRL, CTRL_ENABLE | CTRL_DITHER_OFF);
                    bench.run(300);
                    outcome.expect(all(bench, from + 3, [](const Cycle &cycle) { return cycle.dit == 0; }), "DIT moved");
                    outcome.expect(all(bench, from, [](const Cycle &cycle) { return cycle.lock && !cycle.restart; }),
                                   "LOCK dropped or RESTART asserted");
                    double largest = bench.largest_error(bench.now() - 100, bench.now() - 1);
                    outcome.expect(largest <= LOCK_ERROR, format("error %.1f ps without dither", largest * 1e12));
                    check_lines(bench, outcome);
                  }});
  return list;
}

int run_cases(const std::string &folder, const std::string &only) {
  std::map<std::string, Corner> corners;
  for (const char *name : {"tt", "ss", "ff"})
    corners[name] = read_corner(folder + "/" + name + ".corner");

  // first FB edge late instead of early after each restart
  corners["tt_late"] = corners["tt"];
  for (double &error : corners["tt_late"].restart)
    error = -error;

  int failures = 0, count = 0;
  double slowest = 0;
  for (const auto &item : cases(corners)) {
    if (!only.empty() && item.name.find(only) == std::string::npos)
      continue;
    Outcome outcome;
    item.run(outcome);
    count++;
    std::string line = "case " + item.name + ": " + (outcome.misses.empty() ? "pass" : "miss");
    std::string detail;
    for (const auto &miss : outcome.misses)
      detail += (detail.empty() ? "" : "; ") + miss;
    bool first_lock = true;
    for (const auto &note : outcome.notes) {
      detail += (detail.empty() ? "" : "; ") + note;
      double time;
      if (first_lock && std::sscanf(note.c_str(), "lock at %lf us", &time) == 1) {
        slowest = std::max(slowest, time);
        first_lock = false;
      }
    }
    std::printf("%s%s%s%s\n", line.c_str(), detail.empty() ? "" : " (", detail.c_str(), detail.empty() ? "" : ")");
    std::fflush(stdout);
    if (!outcome.misses.empty())
      failures++;
  }
  std::printf("# %d cases, slowest first lock %.2f us from reset release\n", count, slowest);
  std::printf("failures = %d\n", failures);
  return 0;
}

// cold start to LOCK for each M, then held to the end of the corner's start-up record (HOLD_CYCLES
// past LOCK at least): "lock M CYCLES" from the release when LOCK rose and held, "lock M lost CYCLES"
// when LOCK dropped or cal_fail was set after it rose, "lock M none" or "lock M none cal_fail" when it
// never rose
int run_lock(const std::string &path, const std::vector<int> &ratios) {
  Corner corner = read_corner(path);
  for (int m : ratios) {
    Bench bench(corner, 1.0);
    long cycles = start(bench, m, 0, 0);
    if (cycles < 0 || !bench.last().lock) {
      std::printf("lock %d none%s\n", m, bench.cal_fail() ? " cal_fail" : "");
      continue;
    }
    long locked = bench.now() - 1 - bench.release;
    long end = bench.now() + HOLD_CYCLES;
    if (!corner.startup_times.empty())
      end = std::max(end, bench.release + static_cast<long>(std::ceil(corner.startup_times.back() / T_REF)));
    long lost = -1;
    while (bench.now() < end) {
      bench.step();
      if (!bench.last().lock || bench.cal_fail()) {
        lost = bench.now() - 1 - bench.release;
        break;
      }
    }
    if (lost >= 0)
      std::printf("lock %d lost %ld\n", m, lost);
    else
      std::printf("lock %d %ld\n", m, locked);
  }
  return 0;
}

int run_trace(const std::string &path, int m, double code, long cycles) {
  Corner corner = read_corner(path);
  Bench bench(corner, scale_for(corner, m * F_REF, code));
  bench.reset();
  bench.write(DIV, m);
  bench.write(CTRL, CTRL_ENABLE);
  for (long count = 0; count < cycles; count++) {
    bench.step();
    const Cycle &cycle = bench.last();
    std::printf("%ld state %d status %02x band %d fine %d restart %d cal %d dit %d lock %d t2d %d%c error %.1f ps\n",
                bench.now() - 1, cycle.status & 7, cycle.status, cycle.band, cycle.fine, cycle.restart, cycle.cal,
                cycle.dit, cycle.lock, bench.analog.detector.code, bench.analog.detector.sign ? '+' : '-',
                bench.error(bench.now() - 2) * 1e12);
  }
  return 0;
}

// edges from standard input, one a line: "ref TIME" or "fb TIME", rising in time
int run_probe(const std::string &path) {
  Corner corner = read_corner(path);
  Detector detector(corner);
  char kind[16];
  double time, last = -NEVER;
  int line = 0;
  char buffer[256];
  while (std::fgets(buffer, sizeof buffer, stdin)) {
    line++;
    if (buffer[0] == '#' || buffer[0] == '\n')
      continue;
    char extra;
    if (std::sscanf(buffer, "%15s %lf %c", kind, &time, &extra) != 2 || !std::isfinite(time) || time < last ||
        (std::strcmp(kind, "ref") != 0 && std::strcmp(kind, "fb") != 0))
      throw std::runtime_error("probe line " + std::to_string(line) + " unreadable");
    last = time;
    while (detector.next_event() <= time)
      detector.process(detector.next_event());
    detector.edge(time, std::strcmp(kind, "ref") == 0, false);
  }
  while (detector.next_event() != NEVER)
    detector.process(detector.next_event());
  for (const auto &taken : detector.measurements)
    std::printf("code %d sign %d\n", taken.code, taken.sign ? 1 : 0);
  std::printf("lost %zu\n", detector.lost_edges.size());
  return 0;
}

} // namespace

int main(int argc, char **argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  try {
    if (args.size() >= 2 && args[0] == "cases")
      return run_cases(args[1], args.size() >= 4 && args[2] == "--only" ? args[3] : "");
    if (args.size() == 2 && args[0] == "probe")
      return run_probe(args[1]);
    if (args.size() == 5 && args[0] == "trace")
      return run_trace(args[1], std::atoi(args[2].c_str()), std::atof(args[3].c_str()), std::atol(args[4].c_str()));
    if (args.size() >= 2 && args[0] == "lock") {
      std::vector<int> ratios;
      for (std::size_t i = 2; i < args.size(); i++) {
        int m = std::atoi(args[i].c_str());
        if (m < M_MIN || m > M_MAX)
          throw std::runtime_error("M out of range: " + args[i]);
        ratios.push_back(m);
      }
      if (ratios.empty())
        for (int m = M_MIN; m <= M_MAX; m++)
          ratios.push_back(m);
      return run_lock(args[1], ratios);
    }
  } catch (const std::exception &error) {
    std::fprintf(stderr, "error: %s\n", error.what());
    return 2;
  }
  std::fprintf(stderr, "usage: %s cases FOLDER [--only TEXT] | lock CORNER [M ...] | probe CORNER | "
                       "trace CORNER M CODE CYCLES\n", argv[0]);
  return 2;
}

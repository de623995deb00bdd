#pragma once

#include <deque>
#include <map>
#include <memory>
#include <random>
#include <vector>

#include "analog.h"

class VerilatedContext;
class Vrodac_ctrl;

enum Register { CTRL = 0, DIV = 1, STATUS = 2, BAND = 3, FINE_L = 4, FINE_H = 5, COUNT = 6, GAIN = 7, TEST = 8 };

// register fields
constexpr int CTRL_ENABLE = 1 << 0;
constexpr int CTRL_AUTO_RELOCK = 1 << 1;
constexpr int CTRL_RESTART = 1 << 2;
constexpr int CTRL_HOLD = 1 << 3;
constexpr int CTRL_DITHER_OFF = 1 << 4;
constexpr int STATUS_LOCKED = 1 << 3;
constexpr int STATUS_LOL = 1 << 4;
constexpr int STATUS_CAL_FAIL = 1 << 5;
constexpr int STATUS_DIV_ERR = 1 << 6;
constexpr int TEST_OPEN_LOOP = 1 << 0;
constexpr int TEST_PRESET = 1 << 1;
constexpr int STATE_SEARCH = 2;
constexpr int STATE_ACQUIRE = 3;
constexpr int STATE_LOCKED = 5;

struct Cycle {
  double reference;
  bool lock;
  bool adc_en;
  bool restart;
  bool cal;
  int dit;
  int band;
  int fine;
  int m_sel;
  int l_sel;
  int status;
  bool bad_lines;
};

class Bench {
public:
  Bench(const Corner &corner, double scale = 1.0);
  ~Bench();

  const Corner &corner;
  Analog analog;
  std::vector<Cycle> trace;
  long release = -1;

  void reset(int cycles = 4);
  void write(int address, int value);
  int read(int address);
  void step();
  void run(long cycles);

  // cycles until done() holds, or -1 past the limit
  template <typename Done> long run_until(Done done, long limit) {
    for (long count = 0; count < limit; count++) {
      if (!trace.empty() && done())
        return count;
      step();
    }
    return !trace.empty() && done() ? limit : -1;
  }

  void shift_reference(double offset);
  void wander(double amplitude) { wander_amplitude = amplitude; }
  double reference_time(long cycle) const;
  double error(long cycle) const;
  double largest_error(long from, long to) const;
  long now() const { return static_cast<long>(trace.size()); }

  const Cycle &last() const { return trace.back(); }
  int status() const { return status_seen; }
  bool cal_fail() const { return status_seen & STATUS_CAL_FAIL; }

private:
  struct Access {
    int address;
    int value;
    bool write;
  };

  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vrodac_ctrl> top;
  std::deque<Access> bus;
  std::vector<std::pair<long, double>> shifts;
  double wander_amplitude = 0;
  mutable std::mt19937 random{20261220};
  mutable std::map<long, double> wander_offsets;
  int status_seen = 0;
  int read_value = 0;
  bool in_reset = false;
  double base_scale;
  double applied_scale;
};

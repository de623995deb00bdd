#pragma once

#include <array>
#include <deque>
#include <limits>
#include <string>
#include <vector>

constexpr int BANDS = 16;
constexpr int TABLE_POINTS = 5;
constexpr int STAGES = 31;
constexpr int M_MIN = 4;
constexpr int M_MAX = 8;
constexpr double T_REF = 10e-9;

// logic outputs reach the analog blocks this long after the reference edge that clocked them
constexpr double CONTROL_DELAY = 0.5e-9;

// the t2d output register is written this long after the stop
constexpr double CAPTURE_DELAY = 0.3e-9;

constexpr double NEVER = std::numeric_limits<double>::infinity();

extern const std::array<int, TABLE_POINTS> TABLE_CODES;

struct Corner {
  std::string name;
  std::array<std::array<double, TABLE_POINTS>, BANDS> dco{};
  double pole_hz = 0;
  std::array<double, STAGES> t2d_up{};
  std::array<double, STAGES> t2d_dn{};
  std::array<double, 8> dither{};
  double pfd_reset = 0;
  std::array<double, M_MAX - M_MIN + 1> restart{};

  // dco start-up scale against time from the reset release; empty when the bias is settled from the start
  std::vector<double> startup_times;
  std::vector<double> startup_scales;

  double restart_error(int m) const { return restart.at(m - M_MIN); }
  double startup_scale(double time) const;
  double d0() const { return 0.5 * (t2d_up[0] + t2d_dn[0]); }
};

Corner read_corner(const std::string &path);

int stages_passed(const std::array<double, STAGES> &thresholds, double interval);

// q.3 lut of the logic, geometric bin centres of the t2d in d0 units
int lut_value(int code);

struct Measurement {
  double time;
  int code;
  bool sign;
  bool calibration;
  double interval;
};

// pfd and t2d: edges in, codes out at their capture times
class Detector {
public:
  explicit Detector(const Corner &corner) : corner(corner) {}

  void edge(double time, bool reference, bool cal);
  void calibrate(double time, double period);
  void hold();

  double next_event() const;
  void process(double time);

  int code = 0;
  bool sign = false;
  std::vector<double> lost_edges;
  std::vector<Measurement> measurements;

private:
  const Corner &corner;
  bool up = false;
  bool down = false;
  double first_time = 0;
  bool first_reference = false;
  bool pair_masked = false;
  bool pair_captured = false;
  double reset_end = -1;
  std::deque<Measurement> captures;

  double saturation_time() const;
  void finish_pair(double time);
  void capture(double time, int n, bool positive, bool calibration, double interval);
};

class Analog {
public:
  Analog(const Corner &corner, double scale);

  double frequency(int band, int fine) const;
  double dco_frequency() const { return frequency_now; }

  // logic outputs, acting at the given time
  void control(double time, int band, int fine, bool restart, bool cal, int m, double due);
  void rescale(double time, double scale);

  // delayed reference edge at the phase detector
  void reference_edge(double time);

  void advance(double time);

  Detector detector;
  std::vector<double> feedback_edges;

  // t2d output held at one code, for a broken digitizer
  int forced_code = -1;
  bool forced_sign = false;

private:
  struct Control {
    double time;
    int band;
    int fine;
    bool restart;
    bool cal;
    int m;
    double due;
    double scale;
  };

  const Corner &corner;
  double scale;
  double tau;

  // ring, phase in cycles
  double time_now = 0;
  double phase_now = 0;
  double frequency_now = 0;
  double target = 0;
  int band = 0;
  int fine = 0;

  // divider
  int m = 6;
  bool held = true;
  double anchor = NEVER;
  double next_phase = 0;

  bool cal = false;
  std::deque<double> references;
  std::deque<Control> controls;

  double phase_at(double time) const;
  double frequency_at(double time) const;
  void move_to(double time);
  double next_feedback(double limit) const;
  void feedback_edge(double time);
  void apply(const Control &control);
};

#include "analog.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

const std::array<int, TABLE_POINTS> TABLE_CODES = {0, 118, 512, 905, 1023};

namespace {

constexpr int NEWTON_STEPS = 40;
constexpr int LINEAR_STAGES = 8;
constexpr double RATIO = 1.14;

[[noreturn]] void corner_error(const std::string &path, int line, const std::string &what) {
  throw std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

double number(const std::string &path, int line, const std::string &text) {
  const char *start = text.c_str();
  char *end = nullptr;
  errno = 0;
  double value = std::strtod(start, &end);
  if (end == start || *end != '\0' || errno != 0 || !std::isfinite(value))
    corner_error(path, line, "not a number: '" + text + "'");
  return value;
}

template <std::size_t N>
void rising(const std::string &path, int line, const std::array<double, N> &values) {
  for (std::size_t i = 0; i < N; i++)
    if (values[i] <= 0 || (i > 0 && values[i] <= values[i - 1]))
      corner_error(path, line, "values must be positive and rising");
}

} // namespace

// corner file: one keyword a line with its values, '#' to the end of a line is a comment
//   name TEXT                          optional
//   dco BAND F0 F118 F512 F905 F1023   DCO frequency in Hz at those fine codes, bands 0 to 15
//   pole HZ                            DCO current-node pole
//   t2d_up T1 .. T31                   T2D thresholds in s, REF first (sign 1)
//   t2d_dn T1 .. T31                   the same, FB first (sign 0)
//   dither D0 .. D7                    delay of the REF edge at the PFD for DIT = 0 to 7, in s
//   pfd_reset S                        PFD reset time; an edge inside it is lost
//   restart M S                        first FB edge after RESTART minus the REF edge it is due at, M = 4 to 8
//   startup T0 S0 T1 S1 ..             optional: DCO table scale S at time T from the reset release, two points
//                                      or more, times from zero and rising, scales not negative
// Every other keyword is required, each band and M exactly once.
Corner read_corner(const std::string &path) {
  std::ifstream file(path);
  if (!file)
    throw std::runtime_error("cannot read corner file " + path);

  Corner corner;
  std::map<std::string, int> seen;
  std::array<bool, BANDS> band_seen{};
  std::array<bool, M_MAX - M_MIN + 1> restart_seen{};
  std::string text;
  int line = 0;

  while (std::getline(file, text)) {
    line++;
    auto hash = text.find('#');
    if (hash != std::string::npos)
      text.erase(hash);
    std::istringstream stream(text);
    std::string key;
    if (!(stream >> key))
      continue;
    if (key == "name") {
      stream >> corner.name;
      continue;
    }
    std::vector<double> values;
    std::string word;
    while (stream >> word)
      values.push_back(number(path, line, word));

    auto expect = [&](std::size_t count) {
      if (values.size() != count)
        corner_error(path, line, key + " takes " + std::to_string(count) + " values, got " +
                                     std::to_string(values.size()));
    };

    if (key == "dco") {
      expect(1 + TABLE_POINTS);
      int band = static_cast<int>(values[0]);
      if (values[0] != band || band < 0 || band >= BANDS)
        corner_error(path, line, "band out of range");
      if (band_seen[band])
        corner_error(path, line, "band given twice");
      band_seen[band] = true;
      for (int point = 0; point < TABLE_POINTS; point++)
        corner.dco[band][point] = values[1 + point];
      rising(path, line, corner.dco[band]);
      continue;
    } else if (key == "restart") {
      expect(2);
      int m = static_cast<int>(values[0]);
      if (values[0] != m || m < M_MIN || m > M_MAX)
        corner_error(path, line, "M out of range");
      if (restart_seen[m - M_MIN])
        corner_error(path, line, "M given twice");
      restart_seen[m - M_MIN] = true;
      if (std::fabs(values[1]) >= T_REF / 2)
        corner_error(path, line, "restart error must be under half a reference period");
      corner.restart[m - M_MIN] = values[1];
      continue;
    }

    if (seen[key]++)
      corner_error(path, line, key + " given twice");
    if (key == "pole") {
      expect(1);
      if (values[0] <= 0)
        corner_error(path, line, "pole must be positive");
      corner.pole_hz = values[0];
    } else if (key == "t2d_up" || key == "t2d_dn") {
      expect(STAGES);
      auto &thresholds = key == "t2d_up" ? corner.t2d_up : corner.t2d_dn;
      std::copy(values.begin(), values.end(), thresholds.begin());
      rising(path, line, thresholds);
    } else if (key == "dither") {
      expect(8);
      for (double value : values)
        if (value < 0 || value >= CONTROL_DELAY)
          corner_error(path, line, "dither delay out of range");
      std::copy(values.begin(), values.end(), corner.dither.begin());
    } else if (key == "startup") {
      if (values.size() < 4 || values.size() % 2 != 0)
        corner_error(path, line, "startup takes time and scale pairs, two or more");
      for (std::size_t i = 0; i < values.size(); i += 2) {
        double time = values[i], scale = values[i + 1];
        if (time < 0 || (i > 0 && time <= corner.startup_times.back()))
          corner_error(path, line, "startup times must start from zero or later and rise");
        if (scale < 0)
          corner_error(path, line, "startup scale must not be negative");
        corner.startup_times.push_back(time);
        corner.startup_scales.push_back(scale);
      }
    } else if (key == "pfd_reset") {
      expect(1);
      if (values[0] <= 0 || values[0] >= T_REF / 2)
        corner_error(path, line, "pfd reset time out of range");
      corner.pfd_reset = values[0];
    } else {
      corner_error(path, line, "unknown keyword '" + key + "'");
    }
  }

  for (const char *key : {"pole", "t2d_up", "t2d_dn", "dither", "pfd_reset"})
    if (!seen[key])
      throw std::runtime_error(path + ": " + key + " missing");
  for (int band = 0; band < BANDS; band++)
    if (!band_seen[band])
      throw std::runtime_error(path + ": dco band " + std::to_string(band) + " missing");
  for (int m = M_MIN; m <= M_MAX; m++)
    if (!restart_seen[m - M_MIN])
      throw std::runtime_error(path + ": restart for M = " + std::to_string(m) + " missing");

  return corner;
}

// linear between the record's points, its first value before it and its last after it
double Corner::startup_scale(double time) const {
  if (startup_times.empty())
    return 1;
  if (time <= startup_times.front())
    return startup_scales.front();
  if (time >= startup_times.back())
    return startup_scales.back();
  auto after = std::upper_bound(startup_times.begin(), startup_times.end(), time) - startup_times.begin();
  double t0 = startup_times[after - 1], t1 = startup_times[after];
  double s0 = startup_scales[after - 1], s1 = startup_scales[after];
  return s0 + (time - t0) / (t1 - t0) * (s1 - s0);
}

int stages_passed(const std::array<double, STAGES> &thresholds, double interval) {
  return static_cast<int>(std::upper_bound(thresholds.begin(), thresholds.end(), interval) -
                          thresholds.begin());
}

int lut_value(int code) {
  auto stage_time = [](int n) {
    if (n <= LINEAR_STAGES)
      return static_cast<double>(n);
    double time = LINEAR_STAGES;
    for (int j = 1; j <= n - LINEAR_STAGES; j++)
      time += std::pow(RATIO, j);
    return time;
  };
  double centre;
  if (code == 0)
    centre = 0.5;
  else if (code == STAGES)
    centre = stage_time(STAGES);
  else
    centre = std::sqrt(stage_time(code) * stage_time(code + 1));
  return static_cast<int>(std::floor(8 * centre + 0.5));
}

Analog::Analog(const Corner &corner, double scale) : detector(corner), corner(corner), scale(scale) {
  if (scale <= 0)
    throw std::runtime_error("DCO table scale must be positive");
  tau = 1 / (2 * M_PI * corner.pole_hz);
  frequency_now = target = frequency(0, 0);
}

double Analog::frequency(int band_code, int fine_code) const {
  const auto &row = corner.dco.at(band_code);
  int point = 1;
  while (point < TABLE_POINTS - 1 && fine_code > TABLE_CODES[point])
    point++;
  double low = TABLE_CODES[point - 1];
  double high = TABLE_CODES[point];
  double fraction = (fine_code - low) / (high - low);
  return scale * (row[point - 1] + fraction * (row[point] - row[point - 1]));
}

double Analog::phase_at(double time) const {
  double span = time - time_now;
  double decay = std::exp(-span / tau);
  return phase_now + target * span + (frequency_now - target) * tau * (1 - decay);
}

double Analog::frequency_at(double time) const {
  return target + (frequency_now - target) * std::exp(-(time - time_now) / tau);
}

void Analog::move_to(double time) {
  if (time <= time_now)
    return;
  double phase = phase_at(time);
  frequency_now = frequency_at(time);
  phase_now = phase;
  time_now = time;
}

double Analog::next_feedback(double limit) const {
  if (held || anchor != NEVER || phase_at(limit) < next_phase)
    return NEVER;

  // newton on a rising phase
  double time = time_now + (next_phase - phase_now) / frequency_now;
  for (int step = 0; step < NEWTON_STEPS; step++) {
    time = std::min(std::max(time, time_now), limit);
    double correction = (phase_at(time) - next_phase) / frequency_at(time);
    time -= correction;
    if (std::fabs(correction) < 1e-17)
      break;
  }
  return std::min(std::max(time, time_now), limit);
}

void Analog::control(double time, int band_code, int fine_code, bool restart, bool cal_level, int m_value,
                     double due) {
  controls.push_back({time, band_code, fine_code, restart, cal_level, m_value, due, 0});
}

void Analog::rescale(double time, double new_scale) {
  Control last = controls.empty() ? Control{time, band, fine, held, cal, m, NEVER, 0} : controls.back();
  last.time = time;
  last.due = NEVER;
  last.scale = new_scale;
  controls.push_back(last);
}

void Analog::reference_edge(double time) {
  references.push_back(time);
}

void Analog::apply(const Control &control) {
  if (control.scale > 0)
    scale = control.scale;
  band = control.band;
  fine = control.fine;
  target = frequency(band, fine);
  m = control.m;
  cal = control.cal;

  if (control.restart && !held) {
    held = true;
    anchor = NEVER;
    detector.hold();
  } else if (!control.restart && held && control.due != NEVER) {
    held = false;
    anchor = control.due + corner.restart_error(m);
  }
}

void Analog::advance(double end) {
  for (;;) {
    double event = NEVER;
    int kind = -1;
    auto consider = [&](double time, int which) {
      if (time < event) {
        event = time;
        kind = which;
      }
    };
    if (!controls.empty())
      consider(controls.front().time, 0);
    if (!references.empty())
      consider(references.front(), 1);
    consider(detector.next_event(), 2);
    consider(anchor, 3);

    double limit = std::min(event, end);
    double edge = next_feedback(limit);
    if (edge != NEVER) {
      move_to(edge);
      feedback_edge(edge);
      continue;
    }
    if (event >= end) {
      move_to(end);
      return;
    }

    move_to(event);
    switch (kind) {
    case 0: {
      Control next = controls.front();
      controls.pop_front();
      apply(next);
      break;
    }
    case 1:
      references.pop_front();
      if (cal)
        detector.calibrate(event, 1 / frequency_now);
      if (!held)
        detector.edge(event, true, cal);
      break;
    case 2:
      detector.process(event);
      break;
    default:
      anchor = NEVER;
      next_phase = phase_now;
      feedback_edge(event);
      break;
    }
  }
}

void Analog::feedback_edge(double time) {
  feedback_edges.push_back(time);
  next_phase += m;
  if (!held)
    detector.edge(time, false, cal);
}

void Detector::hold() {
  up = down = false;
}

void Detector::edge(double time, bool reference, bool cal) {
  if (time < reset_end) {
    lost_edges.push_back(time);
    return;
  }
  bool &mine = reference ? up : down;
  bool other = reference ? down : up;
  if (mine)
    return;
  mine = true;
  if (other) {
    if (cal)
      pair_masked = true;
    finish_pair(time);
    return;
  }
  first_time = time;
  first_reference = reference;
  pair_masked = cal;
  pair_captured = false;
}

void Detector::calibrate(double time, double period) {
  capture(time + period + CAPTURE_DELAY, stages_passed(corner.t2d_up, period), true, true, period);
}

double Detector::saturation_time() const {
  if (!(up || down) || pair_captured || pair_masked)
    return NEVER;
  const auto &thresholds = first_reference ? corner.t2d_up : corner.t2d_dn;
  return first_time + thresholds[STAGES - 1] + CAPTURE_DELAY;
}

double Detector::next_event() const {
  double next = saturation_time();
  if (!captures.empty())
    next = std::min(next, captures.front().time);
  return next;
}

void Detector::process(double time) {
  if (!captures.empty() && captures.front().time <= time) {
    Measurement taken = captures.front();
    captures.pop_front();
    code = taken.code;
    sign = taken.sign;
    measurements.push_back(taken);
    return;
  }
  if (saturation_time() <= time) {
    capture(time, STAGES, first_reference, false, NEVER);
    pair_captured = true;
  }
}

void Detector::finish_pair(double time) {
  double interval = time - first_time;
  const auto &thresholds = first_reference ? corner.t2d_up : corner.t2d_dn;
  if (!pair_masked && !pair_captured) {
    int n = stages_passed(thresholds, interval);
    double stop = first_time + std::min(interval, thresholds[STAGES - 1]);
    capture(stop + CAPTURE_DELAY, n, first_reference, false, first_reference ? interval : -interval);
  }
  up = down = false;
  reset_end = time + corner.pfd_reset;
}

void Detector::capture(double time, int n, bool positive, bool calibration, double interval) {
  Measurement taken{time, std::min(n, STAGES), positive, calibration, interval};
  auto place = std::upper_bound(captures.begin(), captures.end(), time,
                                [](double value, const Measurement &item) { return value < item.time; });
  captures.insert(place, taken);
}

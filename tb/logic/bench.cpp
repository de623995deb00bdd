#include "bench.h"

#include <algorithm>
#include <cmath>

#include "Vrodac_ctrl.h"
#include "verilated.h"

namespace {

// a stopped ring is a tiny positive scale, so that the model keeps a finite period and gives no FB edge
constexpr double LEAST_SCALE = 1e-6;

// count of ones, or -1 when the lines are not a thermometer code
int thermometer(unsigned long long lines, int width) {
  int count = 0;
  while (count < width && ((lines >> count) & 1))
    count++;
  if (lines >> count)
    return -1;
  return count;
}

} // namespace

Bench::Bench(const Corner &corner, double scale)
    : corner(corner), analog(corner, scale), context(new VerilatedContext), top(new Vrodac_ctrl(context.get())),
      base_scale(scale), applied_scale(scale) {
  top->clk = 0;
  top->rst_n = 1;
  top->reg_we = 0;
  top->reg_addr = STATUS;
  top->reg_wdata = 0;
  top->therm = 0;
  top->sign = 0;
  top->eval();
}

Bench::~Bench() {
  top->final();
}

void Bench::reset(int cycles) {
  in_reset = true;
  top->rst_n = 0;
  top->eval();
  run(cycles);
  in_reset = false;
  top->rst_n = 1;
  release = now();

  // the logic's own reset synchronizer holds it for two more edges
  run(3);
}

void Bench::write(int address, int value) {
  bus.push_back({address, value, true});
}

int Bench::read(int address) {
  bus.push_back({address, 0, false});
  while (!bus.empty())
    step();
  return read_value;
}

void Bench::run(long cycles) {
  for (long count = 0; count < cycles; count++)
    step();
}

void Bench::shift_reference(double offset) {
  shifts.emplace_back(now(), offset);
}

double Bench::reference_time(long cycle) const {
  double offset = 0;
  for (const auto &shift : shifts)
    if (cycle >= shift.first)
      offset = shift.second;

  // uniform wander, drawn once for each edge from a fixed seed
  auto drawn = wander_offsets.find(cycle);
  if (drawn == wander_offsets.end() && wander_amplitude > 0) {
    std::uniform_real_distribution<double> uniform(-wander_amplitude, wander_amplitude);
    drawn = wander_offsets.emplace(cycle, uniform(random)).first;
  }
  if (drawn != wander_offsets.end())
    offset += drawn->second;
  return cycle * T_REF + offset;
}

double Bench::error(long cycle) const {
  double reference = reference_time(cycle);
  const auto &edges = analog.feedback_edges;
  auto first = std::lower_bound(edges.begin(), edges.end(), reference - T_REF / 2);
  auto end = std::lower_bound(edges.begin(), edges.end(), reference + T_REF / 2);
  if (end - first != 1)
    return NAN;
  return *first - reference;
}

double Bench::largest_error(long from, long to) const {
  double largest = 0;
  for (long cycle = from; cycle < to; cycle++) {
    double value = error(cycle);
    if (std::isnan(value))
      return INFINITY;
    largest = std::max(largest, std::fabs(value));
  }
  return largest;
}

void Bench::step() {
  long cycle = now();
  double time = reference_time(cycle);

  // dco bias start-up, from the reset release; before the release the record's first value holds
  if (!corner.startup_times.empty()) {
    double since = release < 0 ? corner.startup_times.front() : time - reference_time(release);
    double scale = base_scale * std::max(corner.startup_scale(since), LEAST_SCALE);
    if (scale != applied_scale) {
      analog.rescale(time, scale);
      applied_scale = scale;
    }
  }
  analog.advance(time);

  // t2d output register and bus
  int code = analog.forced_code < 0 ? analog.detector.code : analog.forced_code;
  top->therm = static_cast<uint32_t>((1ull << code) - 1);
  top->sign = analog.forced_code < 0 ? analog.detector.sign : analog.forced_sign;
  bool reading_status = true;
  if (!in_reset && !bus.empty()) {
    Access access = bus.front();
    bus.pop_front();
    top->reg_addr = access.address;
    top->reg_wdata = access.value;
    top->reg_we = access.write;
    reading_status = false;
  } else {
    top->reg_addr = STATUS;
    top->reg_wdata = 0;
    top->reg_we = 0;
  }

  // the reference buffer takes dit at the falling edge before this one, so the edge carries the
  // value that the last rising edge set
  int dither_before = top->dit;
  bool reading = !top->reg_we;
  top->clk = 1;
  top->eval();
  analog.reference_edge(time + corner.dither[dither_before & 7]);

  Cycle now_cycle{};
  now_cycle.reference = time;
  int band = thermometer(top->band_th, 15);
  int coarse = thermometer(top->fine_th, 31);
  now_cycle.bad_lines = band < 0 || coarse < 0 || top->m_sel > M_MAX - M_MIN;
  band = std::max(band, 0);
  coarse = std::max(coarse, 0);
  now_cycle.band = band;
  now_cycle.fine = coarse * 32 + top->fine_bin;
  now_cycle.m_sel = top->m_sel;
  now_cycle.l_sel = top->l_sel;
  now_cycle.lock = top->lock;
  now_cycle.adc_en = top->adc_en;
  now_cycle.restart = top->restart;
  now_cycle.cal = top->cal;
  now_cycle.dit = dither_before;

  int m = std::min(static_cast<int>(top->m_sel), M_MAX - M_MIN) + M_MIN;
  analog.control(time + CONTROL_DELAY, band, now_cycle.fine, top->restart, top->cal, m,
                 reference_time(cycle + 1));

  if (reading) {
    read_value = top->reg_rdata;
    if (reading_status)
      status_seen = read_value;
  }
  now_cycle.status = status_seen;

  top->clk = 0;
  top->eval();
  trace.push_back(now_cycle);
}

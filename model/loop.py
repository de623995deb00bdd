"""Time-domain and small-signal model of the RODAC loop at one corner."""

import math
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from model import fixed

F_REF = 100e6
T_REF = 1 / F_REF
BANDS = 16
TABLE_CODES = np.array([0, 118, 512, 905, 1023])
DEFAULT_POLE = 30e6
DEFAULT_PFD_RESET = 0.7e-9
LATENCY = fixed.LATENCY
NEWTON_STEPS = 30


def _rising_thresholds(values):
    thresholds = np.asarray(values, dtype=float)
    if thresholds.shape != (fixed.STAGES,):
        raise ValueError(f"T2D needs {fixed.STAGES} thresholds, got {thresholds.shape}")
    if not np.all(np.isfinite(thresholds)) or thresholds[0] <= 0 or np.any(np.diff(thresholds) <= 0):
        raise ValueError("T2D thresholds must be positive and rising")
    return thresholds


@dataclass
class Corner:
    """Block figures measured at one corner.

    thresholds: t_1 .. t_31 of the T2D in seconds, or None to build them from d0 and r.
    thresholds_dn: the same for FB leading REF (DN first), where they differ; else the above serve.
    table: DCO frequency in Hz, one row per band, one column per code of TABLE_CODES
    (an array of 16 by 5, or a dict from band to its five values).
    pole_hz: DCO current-node pole.
    restart_error: first FB edge after RESTART minus the REF edge it is due at, in seconds,
    either one value or a dict from M to value.
    dither_steps: delay of the PFD's reference edge for DIT = 0 to 7, in seconds; 5k/8 of the
    stage delay when not given, as the dither's taps on a line that replicates the linear stage give.
    pfd_reset: PFD reset time; a REF edge that falls inside it is lost.
    startup: the DCO's start-up scale after a cold start, (times from the reset release, scales of
    the table), for the logic bench; None for a bias that is settled from the start.
    """

    table: object
    thresholds: object = None
    thresholds_dn: object = None
    d0: float = None
    r: float = fixed.RATIO
    pole_hz: float = DEFAULT_POLE
    restart_error: object = 0.0
    name: str = ""
    dither_steps: object = None
    pfd_reset: float = DEFAULT_PFD_RESET
    startup: object = field(default=None, compare=False)
    _table: np.ndarray = field(init=False, repr=False, compare=False)
    _thresholds: np.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        if isinstance(self.table, dict):
            rows = [self.table[band] for band in range(BANDS)]
        else:
            rows = self.table
        table = np.asarray(rows, dtype=float)
        if table.shape != (BANDS, len(TABLE_CODES)):
            raise ValueError(f"DCO table must be {BANDS} by {len(TABLE_CODES)}, got {table.shape}")
        # a band that the bench did not measure is a row of NaN
        measured = ~np.all(np.isnan(table), axis=1)
        if not measured.any():
            raise ValueError("DCO table has no measured band")
        if not np.all(np.isfinite(table[measured])) or np.any(table[measured] <= 0):
            raise ValueError("DCO table holds a frequency that is not positive")
        if np.any(np.diff(table[measured], axis=1) <= 0):
            raise ValueError("DCO table must rise with the fine code in every band")
        self._table = table

        if self.thresholds is None:
            if self.d0 is None or self.d0 <= 0:
                raise ValueError("give the T2D thresholds or a positive d0")
            self._thresholds = np.array(
                [self.d0 * fixed.stage_time(n, self.r) for n in range(1, fixed.STAGES + 1)])
        else:
            thresholds = _rising_thresholds(self.thresholds)
            if self.d0 is not None and not math.isclose(self.d0, thresholds[0], rel_tol=1e-6):
                raise ValueError("d0 and the first threshold disagree")
            self._thresholds = thresholds
            self.d0 = float(thresholds[0])

        if self.thresholds_dn is not None:
            self.thresholds_dn = _rising_thresholds(self.thresholds_dn)

        if isinstance(self.restart_error, dict):
            self.restart_error = {int(m): float(value) for m, value in self.restart_error.items()}

        if not self.pole_hz or not self.pole_hz > 0 or math.isinf(self.pole_hz):
            raise ValueError("DCO pole must be a positive frequency")

        if self.dither_steps is None:
            self.dither_steps = [k * 5 * self.stage_delay / 8 for k in range(8)]
        steps = np.asarray(self.dither_steps, dtype=float)
        if steps.shape != (8,) or not np.all(np.isfinite(steps)) or steps[0] < 0 \
                or np.any(np.diff(steps) <= 0):
            raise ValueError("dither needs eight delays, not negative and rising with DIT")
        self.dither_steps = steps

        if not 0 < self.pfd_reset < T_REF / 2:
            raise ValueError(f"PFD reset time {self.pfd_reset} s is out of range")

    @property
    def dco_table(self):
        return self._table

    @property
    def t2d_thresholds(self):
        return self._thresholds

    @property
    def stage_delay(self):
        """Delay of one linear stage (d0 of the LUT), from the spacing of the REF-first thresholds.

        It differs from the first threshold t1 by the detector's offset.
        """
        linear = self._thresholds[:fixed.LINEAR_STAGES]
        return float((linear[-1] - linear[0]) / (fixed.LINEAR_STAGES - 1))

    def restart(self, m):
        if isinstance(self.restart_error, dict):
            return float(self.restart_error[m])
        return float(self.restart_error)


def dco_frequency(corner, band, fine):
    """DCO frequency at a band and fine code, piecewise linear in code between table points."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    return np.interp(fine, TABLE_CODES, corner.dco_table[band])


def dco_gain(corner, band, fine):
    """Slope df/dfine in Hz per code, taken over one code either side."""
    low = max(fine - 1, 0)
    high = min(fine + 1, fixed.FINE_MAX)
    return float((dco_frequency(corner, band, high) - dco_frequency(corner, band, low)) / (high - low))


def t2d(corner, interval):
    """Thermometer count and sign the T2D gives for FB minus REF (seconds)."""
    thresholds = corner.t2d_thresholds
    if interval < 0 and corner.thresholds_dn is not None:
        thresholds = corner.thresholds_dn
    n = int(np.searchsorted(thresholds, abs(interval), side="right"))
    return min(n, fixed.STAGES), interval > 0


def calibration_count(corner, band, fine):
    """Count C_q from one DCO period measured through the thresholds."""
    period = 1 / float(dco_frequency(corner, band, fine))
    n, _ = t2d(corner, period)
    return fixed.LUT[n]


class Trace(NamedTuple):
    ref: np.ndarray
    error: np.ndarray
    fine: np.ndarray
    code: np.ndarray
    lock: np.ndarray
    fb: np.ndarray
    count_q: int
    gains: tuple
    dither: np.ndarray


class _Dco:
    """Ring phase in cycles. The frequency relaxes to its target with the current-node pole."""

    def __init__(self, time, phase, frequency, tau):
        self.time = time
        self.phase = phase
        self.frequency = frequency
        self.target = frequency
        self.tau = tau

    def _phase_at(self, time):
        span = time - self.time
        decay = math.exp(-span / self.tau)
        phase = self.phase + self.target * span + (self.frequency - self.target) * self.tau * (1 - decay)
        return phase, self.target + (self.frequency - self.target) * decay

    def advance(self, end, next_edge, m, edges):
        """Move to time end, appending FB edge times (phase m * index) to edges."""
        end_phase, end_frequency = self._phase_at(end)
        while next_edge * m <= end_phase:
            goal = next_edge * m
            time = self.time + (goal - self.phase) / self.frequency

            # newton on a monotonic phase
            for _ in range(NEWTON_STEPS):
                time = min(max(time, self.time), end)
                phase, frequency = self._phase_at(time)
                step = (phase - goal) / frequency
                time -= step
                if abs(step) < 1e-18:
                    break

            edges.append(time)
            next_edge += 1
        self.time, self.phase, self.frequency = end, end_phase, end_frequency
        return next_edge


def simulate(corner, m, band, fine0, cycles, phase_step=None, step_cycle=None,
             initial_phase=0.0, gains=None, preset=True, frozen=0, dither=True, jitter=0.0, seed=1):
    """Closed loop, one step per reference cycle.

    REF edge k is at k * T_REF, delayed by phase_step from step_cycle on. FB edge k pairs with
    REF edge k and error[k] is FB minus REF (positive when FB lags). The PFD sees REF delayed by
    the dither step of that edge's DIT (fixed.dither), and fixed.error_q adds it back to the LUT
    value. The T2D code of edge k is registered at edge k+1, its LUT value with the dither taken
    out is formed at k+2 and the filter moves the fine code at k+3, so FB edge k+4 is the first
    to carry it (FB edge k+3 carries a little of it when FB lags REF). With preset the ring and
    divider run from fine0 with FB edge 0 at initial_phase. Without it the divider is restarted
    at REF edge 0, its first edge lands at REF edge 1 plus the corner's restart error plus
    initial_phase, and edge 0 has no measurement.

    Returns a Trace of per-cycle arrays: REF edge times, FB edge times, error, the fine code
    after the update at each edge, the value E_q of each edge with its dither added back,
    the lock state once that value is formed and the DIT of each edge. It also carries the count
    C_q and the gains used.

    jitter adds white Gaussian noise of that rms (s) to every interval that the PFD sees, from
    a generator seeded with seed.

    The first frozen filter updates keep the integral path still, as the logic does for
    fixed.PHASE_CYCLES samples after closing the loop from a preset code.

    An interval longer than a reference period less the PFD reset time reads as the chain end
    with its sign, because the next edge would fall inside the reset. The slip that would
    follow is not modelled. The DAC takes its code exactly at the REF edge, and the pole acts on
    the frequency itself.
    """
    if not 4 <= m <= 8:
        raise ValueError(f"M = {m} outside 4 to 8")
    if not 0 <= fine0 <= fixed.FINE_MAX:
        raise ValueError(f"fine code {fine0} out of range")
    if (phase_step is None) != (step_cycle is None):
        raise ValueError("phase_step and step_cycle go together")

    # reference edges and the dither on the PFD's copy of them
    ref = np.arange(cycles) * T_REF
    if phase_step is not None:
        ref[step_cycle:] += phase_step
    dit = np.array([fixed.dither(k) if dither else 0 for k in range(cycles)])
    ref_pfd = ref + corner.dither_steps[dit] if dither else ref.copy()
    if jitter:
        if not jitter > 0:
            raise ValueError("jitter must be a positive rms")
        ref_pfd += np.random.default_rng(seed).normal(0.0, jitter, cycles)

    # calibration and gains
    count_q = calibration_count(corner, band, fine0)
    if gains is None:
        gains = fixed.gains(band, fine0, m, count_q)
        if gains is None:
            raise ValueError("calibration count is zero, normalization fails")
    kp_q, ki_q = gains
    lol_limit = fixed.lol_threshold(m, count_q)
    slip = T_REF - corner.pfd_reset

    # ring and divider start
    f0 = float(dco_frequency(corner, band, fine0))
    tau = 1 / (2 * math.pi * corner.pole_hz)
    if preset:
        first_edge, first_index = initial_phase, 0
    else:
        first_edge, first_index = T_REF + corner.restart(m) + initial_phase, 1
    start = min(0.0, first_edge) - T_REF
    dco = _Dco(start, first_index * m + f0 * (start - first_edge), f0, tau)
    fb = []
    next_edge = 0

    fine = np.zeros(cycles, dtype=int)
    code = np.zeros(cycles, dtype=int)
    lock = np.zeros(cycles, dtype=bool)
    measured = np.zeros(cycles, dtype=bool)

    integ = fine0 << 16
    fine_now = fine0
    locked = False
    quiet = large = rail = 0

    def measure(j):
        if j < len(fb):
            interval = fb[j] - ref_pfd[j]
            if abs(interval) < slip:
                n, sign = t2d(corner, interval)
            else:
                n, sign = fixed.STAGES, interval > 0
        else:
            n, sign = fixed.STAGES, True
        return fixed.error_q(n, sign, int(dit[j]))

    for k in range(cycles):
        next_edge = dco.advance(ref[k], next_edge, m, fb)

        # code of edge k-1 registered; an FB edge still missing reads as the chain end
        j = k - 1
        if j >= 0 and (preset or j >= 1):
            code[j] = measure(j)
            measured[j] = True

        # value of edge k-2 formed, lock and loss of lock
        j = k - 2
        if j >= 0:
            if measured[j]:
                value = abs(int(code[j]))
                if locked:
                    large = large + 1 if value >= lol_limit else 0
                    if large >= fixed.LOL_CYCLES:
                        locked, quiet, large = False, 0, 0
                else:
                    quiet = quiet + 1 if fixed.lock_window(value, m, count_q) else 0
                    if quiet >= fixed.LOCK_CYCLES:
                        locked, large = True, 0
            lock[j] = locked

        # filter on the value of edge k-3
        j = k - 3
        if j >= 0 and measured[j]:
            integ, fine_now = fixed.filter_step(integ, int(code[j]), kp_q, ki_q, frozen > 0)
            frozen -= 1
            dco.target = float(dco_frequency(corner, band, fine_now))
        rail = rail + 1 if fine_now in (0, fixed.FINE_MAX) else 0
        if locked and rail >= fixed.RAIL_CYCLES:
            locked, quiet, large = False, 0, 0
        fine[k] = fine_now

    # run on with the last code until every FB edge is out
    end = ref[-1]
    for _ in range(4 * cycles + 8):
        if len(fb) >= cycles:
            break
        end += T_REF
        next_edge = dco.advance(end, next_edge, m, fb)
    fb = np.array(fb[:cycles])
    last = cycles - 1
    if preset or last >= 1:
        code[last] = measure(last)
    lock[-2:] = locked
    error = fb - ref
    if not preset:
        error[0] = np.nan

    return Trace(ref, error, fine, code, lock, fb, count_q, (kp_q, ki_q), dit)


class LoopFigures(NamedTuple):
    bandwidth: float
    peaking_db: float
    crossover: float
    phase_margin: float
    stable: bool


def _dco_sampled(pole_hz, f_ref):
    """Step-invariant DCO (code held for a cycle, first-order pole, phase integration)."""
    if pole_hz is None or math.isinf(pole_hz):
        return 1.0, 0.0, 0.0
    a = math.exp(-2 * math.pi * pole_hz / f_ref)
    beta = f_ref / (2 * math.pi * pole_hz)
    return 1 - beta * (1 - a), beta * (1 - a) - a, a


def open_loop(frequency, g_kp, ki_over_kp=0.03, latency=LATENCY, pole_hz=DEFAULT_POLE, f_ref=F_REF):
    """L(z) on the unit circle at the given frequencies; see discrete_bandwidth."""
    b0, b1, a = _dco_sampled(pole_hz, f_ref)
    zi = np.exp(-2j * np.pi * np.asarray(frequency) / f_ref)
    integrator = 1 / (1 - zi)
    return (g_kp * (1 + ki_over_kp * integrator) * zi**latency * (b0 + b1 * zi)
            * integrator / (1 - a * zi))


def _bisect(function, low, high, steps=80):
    below = function(low) > 0
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == below:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def discrete_bandwidth(g_kp, ki_over_kp=0.03, latency=LATENCY, pole_hz=DEFAULT_POLE, f_ref=F_REF):
    """Closed-loop figures of the linearized sampled loop, phase in to phase out.

    With g = G*Kp, k = Ki/Kp, N = latency, a = exp(-2 pi f_p / f_ref) and
    beta = f_ref / (2 pi f_p):

        L(z) = g * (1 + k / (1 - z^-1)) * z^-(N-1) * P(z)
        P(z) = z^-1 (b0 + b1 z^-1) / ((1 - z^-1)(1 - a z^-1))
        b0 = 1 - beta (1 - a),   b1 = beta (1 - a) - a
        H(z) = L(z) / (1 + L(z)),   z = exp(j 2 pi f / f_ref)

    P(z) is the exact sampled DCO: a fine code held from one REF edge, through the pole, into
    phase at the next edge (P -> z^-1 / (1 - z^-1) as f_p grows). N = 4 counts the register at
    k+1, the LUT stage at k+2, the update at k+3 and that cycle of DCO phase, so FB edge k+4
    carries the correction.
    Bandwidth is the -3 dB frequency of H, crossover the first |L| = 1 and the margin 180
    degrees plus the phase of L there. stable is False when 1 + L has a zero on or outside the
    unit circle, and the other figures then mean nothing.
    """
    b0, b1, a = _dco_sampled(pole_hz, f_ref)

    # characteristic polynomial in z^-1, coefficients from z^0 up
    denominator = np.polymul([1, -2, 1], [1, -a])
    numerator = g_kp * np.polymul([1 + ki_over_kp, -1], [b0, b1])
    numerator = np.concatenate([np.zeros(latency), numerator])
    size = max(len(denominator), len(numerator))
    characteristic = np.pad(denominator, (0, size - len(denominator))) \
        + np.pad(numerator, (0, size - len(numerator)))
    stable = bool(np.all(np.abs(np.roots(characteristic)) < 1))

    def loop(frequency):
        return open_loop(frequency, g_kp, ki_over_kp, latency, pole_hz, f_ref)

    def closed_db(frequency):
        value = loop(frequency)
        return 20 * np.log10(np.abs(value / (1 + value)))

    grid = np.geomspace(f_ref * 1e-6, f_ref / 2, 20000)
    response = closed_db(grid)
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < -3)[0]
    if below.size:
        index = peak + below[0]
        bandwidth = _bisect(lambda f: closed_db(f) + 3, grid[index - 1], grid[index])
    else:
        bandwidth = math.nan

    # refine the peak on a local grid
    local = np.geomspace(grid[max(peak - 1, 0)], grid[min(peak + 1, grid.size - 1)], 2001)
    peaking = float(max(closed_db(local).max(), 0.0))

    gain = np.abs(loop(grid))
    under = np.nonzero(gain < 1)[0]
    if under.size and under[0] > 0:
        index = under[0]
        crossover = _bisect(lambda f: abs(loop(f)) - 1, grid[index - 1], grid[index])
        margin = 180 + math.degrees(np.angle(loop(crossover)))
    else:
        crossover = margin = math.nan
    return LoopFigures(bandwidth, peaking, crossover, margin, stable)


def nominal_detector_gain(corner):
    """Detector gain of the LUT's own scale, 8 LSB of q.3 per stage delay, in LSB per second."""
    return 8 / corner.stage_delay


def loop_gain(corner, m, band, fine, gains=None, detector_gain=None):
    """G*Kp and Ki/Kp of the real loop with the normalized gains.

    detector_gain is the average slope of the LUT value against the phase error in q.3 LSB per
    second, nominal_detector_gain when not given.
    """
    if gains is None:
        gains = fixed.gains(band, fine, m, calibration_count(corner, band, fine))
        if gains is None:
            raise ValueError("calibration count is zero, normalization fails")
    if detector_gain is None:
        detector_gain = nominal_detector_gain(corner)
    kp_q, ki_q = gains
    frequency = float(dco_frequency(corner, band, fine))
    g = m * dco_gain(corner, band, fine) / frequency**2 * detector_gain
    return g * kp_q / 2048, ki_q / (32 * kp_q)

"""Fixed-point arithmetic of the loop logic, bit for bit as in rtl/."""

import math

STAGES = 31
LINEAR_STAGES = 8
RATIO = 1.14

KN = 44564            # 0.085 * 2**19
KI_RATIO_Q10 = 983    # Ki / Kp = 0.03, KI_q = Ki * 2**13
KP_DEF = 239
FINE_MAX = 1023
INTEG_MAX = FINE_MAX * 2**16 + 2**16 - 1
LOCK_CODE = 2
LOCK_CYCLES = 64
LOL_CYCLES = 8
RAIL_CYCLES = 16
PHASE_CYCLES = 32     # samples after closing from a preset code with the integral path frozen

XB = [round(1416.5 + 786.9 * band) for band in range(16)]
ALPHA_Q = [243] * 5


def stage_time(n, ratio=RATIO):
    """Delay after n stages, in units of the first stage's delay d0."""
    if n <= LINEAR_STAGES:
        return float(n)
    return LINEAR_STAGES + sum(ratio**j for j in range(1, n - LINEAR_STAGES + 1))


def bin_centre(n):
    if n == 0:
        return 0.5
    if n == STAGES:
        return stage_time(STAGES)
    return math.sqrt(stage_time(n) * stage_time(n + 1))


LUT = [math.floor(8 * bin_centre(n) + 0.5) for n in range(STAGES + 1)]


def stages_passed(interval, ratio=RATIO):
    """Thermometer count n of an interval given in d0 units."""
    n = 0
    while n < STAGES and stage_time(n + 1, ratio) <= interval:
        n += 1
    return n


def error_q(n, sign):
    return LUT[n] if sign else -LUT[n]


def gains(band, fine, m, count_q):
    """Proportional and integral gains after normalization, or None if the count is zero."""
    if count_q == 0:
        return None
    x_q = XB[band] + fine
    kp_q = min((KN * x_q) // (ALPHA_Q[m - 4] * m * count_q), 2**16 - 1)
    return kp_q, (kp_q * KI_RATIO_Q10) >> 10


def default_gains():
    return KP_DEF, (KP_DEF * KI_RATIO_Q10) >> 10


def filter_step(integ, e_q, kp_q, ki_q, frozen=False):
    """One update of the PI filter; returns the new accumulator and fine code.

    frozen keeps the accumulator, so only the proportional path acts (phase alignment).
    """
    if not frozen:
        integ = min(max(integ + ki_q * e_q, 0), INTEG_MAX)
    s = (integ >> 5) + kp_q * e_q
    fine = min(max((s + 1024) >> 11, 0), FINE_MAX)
    return integ, fine


def lol_threshold(m, count_q):
    return (m * count_q) >> 3

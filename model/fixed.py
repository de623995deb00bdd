"""Fixed-point arithmetic of the loop logic, bit for bit as in rtl/."""

import math

STAGES = 31
LINEAR_STAGES = 8
RATIO = 1.14

# loop gains
KN = round(0.076 * 2**19)     # nominal G * Kp
KI_RATIO_Q10 = 983            # Ki / Kp = 0.03, KI_q = Ki * 2**13
DEFAULT_LOOP_GAIN = 0.0455    # G in d0 per fine lsb at which the default gains are half the nominal
KP_DEF = round(KN / (2 * DEFAULT_LOOP_GAIN * 2**11))
FINE_MAX = 1023
INTEG_MAX = FINE_MAX * 2**16 + 2**16 - 1

# samples from a reference edge to the first FB edge that carries its correction
LATENCY = 4

# dither, in LUT units (q.3 of d0): positions of DIT times 5 d0/8
DITHER_SEQUENCE = (0, 4, 2, 6, 1, 5, 3, 7)
DITHER_STEP_Q = 5

# lock and loss of lock
LOCK_CODE = 2
LOCK_CYCLES = 64
LOL_CYCLES = 8
RAIL_CYCLES = 16
PHASE_CYCLES = 32             # samples after closing from a preset code with the integral path frozen

# sequence, in reference cycles
SETTLE_CYCLES = 800            # past the end of the dco bias hold, 4 to 7 us after its start
ACQUIRE_CYCLES = 1000
CAL_CYCLES = 4

# band search
SEARCH_CODE = 118
FINE_TRIALS = (512, 256, 768)
CONFIRM_CODES = (40, 983)
TRIAL_PREPARE = 4             # cycles with RESTART high and the trial codes on the DAC
TRIAL_SAMPLES = 32
VOTE_SAMPLES = 9

# DCO gain tables by band: band current in fine lsb, and alpha in q0.8
# each band is centred over the DCO bench at tt, ss and ff, at the corners where a target from
# 400 to 800 MHz locks in that band. Bands 1, 11 and 12 follow the corner that reaches them with
# 10% of range to spare, and bands 0 and 13 to 15, which no target reaches, all three corners.
XB = [1412, 2173, 2953, 3759, 4519, 5277, 6076, 6857, 7676, 8450, 9231, 9976, 10726, 11446, 12234, 12967]
ALPHA_Q = [264, 277, 275, 264, 241, 223, 213, 204, 200, 201, 203, 201, 193, 205, 194, 178]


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

# acquisition window on the corrected sample: an error within LOCK_CODE bins, with a bin of
# quantization, since the dither moves the measured interval across the linear stages
ACQUIRE_LIMIT = LUT[LOCK_CODE + 1]


def stages_passed(interval, ratio=RATIO):
    """Thermometer count n of an interval given in d0 units."""
    n = 0
    while n < STAGES and stage_time(n + 1, ratio) <= interval:
        n += 1
    return n


def thermometer_count(bits):
    """Code of a 31-bit thermometer word as the encoder forms it: a three-stage majority
    (stage -1 set, stage 31 clear) removes single bubbles, and the code is one more than the
    highest stage still set, or 0."""
    if not 0 <= bits < 2**STAGES:
        raise ValueError("the thermometer word has 31 bits")
    stage = [1] + [(bits >> i) & 1 for i in range(STAGES)] + [0]
    filtered = [stage[i] + stage[i + 1] + stage[i + 2] >= 2 for i in range(STAGES)]
    return max((i + 1 for i in range(STAGES) if filtered[i]), default=0)


def booth_digits(value, count=4):
    """Radix-8 Booth digits (-4 to 4) of a non-negative value, least significant first."""
    if not 0 <= value < 2 ** (3 * count - 1):
        raise ValueError(f"{value} needs more than {count} radix-8 digits")
    bit = [0] + [(value >> i) & 1 for i in range(3 * count)]
    return [-4 * bit[3 * j + 3] + 2 * bit[3 * j + 2] + bit[3 * j + 1] + bit[3 * j] for j in range(count)]


def dither(k):
    """DIT on the k-th reference edge after the dither starts."""
    return DITHER_SEQUENCE[k % len(DITHER_SEQUENCE)]


def dither_digits(dit):
    """Radix-8 digits (low, high) of DITHER_STEP_Q * dit, low from -4 to 3 and high from 0 to 4,
    as the filter adds the dither in two Booth rows."""
    value = DITHER_STEP_Q * dit
    low = (value + 4) % 8 - 4
    high = (value - low) // 8
    if not 0 <= high <= 4:
        raise ValueError(f"dither value {value} needs more than two radix-8 digits")
    return low, high


def error_q(n, sign, dit=0):
    """Signed error of a sample, in LUT units.

    sign set means REF first (FB late, DCO slow), and the error is FB minus REF. The dither
    delays the PFD's reference input by dit * 5 d0/8, which lowers the measured error by
    DITHER_STEP_Q * dit, so that much is added back.
    """
    return (LUT[n] if sign else -LUT[n]) + DITHER_STEP_Q * dit


def gains(band, fine, m, count_q):
    """Proportional and integral gains after normalization, or None if the count is zero."""
    if count_q == 0:
        return None
    x_q = XB[band] + fine
    kp_q = min((KN * x_q) // (ALPHA_Q[band] * m * count_q), 2**16 - 1)
    return kp_q, (kp_q * KI_RATIO_Q10) >> 10


def default_gains():
    return KP_DEF, (KP_DEF * KI_RATIO_Q10) >> 10


def filter_step(integ, e_q, kp_q, ki_q, frozen=False):
    """One update of the PI filter; returns the new accumulator and fine code.

    The fine code is (integ + ki e + 32 kp e + 2^15) >> 16, which is the accumulator in 1/32 of a
    kp lsb plus the proportional term, rounded, and it is taken from the unclamped sum. The
    accumulator saturates at 0 and INTEG_MAX. frozen keeps the accumulator, so only the
    proportional path acts (phase alignment).
    """
    total = integ if frozen else integ + ki_q * e_q
    fine = min(max((total + 32 * kp_q * e_q + 2**15) >> 16, 0), FINE_MAX)
    if not frozen:
        integ = min(max(total, 0), INTEG_MAX)
    return integ, fine


def lock_window(e_q, m=None, count_q=None):
    """True when a sample counts towards lock: |e| <= M * count / 80 after normalization, or
    |e| <= ACQUIRE_LIMIT before it (m and count_q both None)."""
    if m is None and count_q is None:
        return abs(e_q) <= ACQUIRE_LIMIT
    if m is None or count_q is None:
        raise ValueError("the lock window needs both M and the count")
    return 80 * abs(e_q) <= m * count_q


def lol_threshold(m, count_q):
    """Loss of lock when |e| reaches this, an eighth of the reference period."""
    return (m * count_q) >> 3

"""The T2D and LUT as the loop sees them in lock, averaged over the dither and the jitter."""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtr

from model import fixed
from model.loop import T_REF

LUT = np.array(fixed.LUT, dtype=float)

# DIT on successive reference edges, the reference delay of each DIT in d0, and the LUT value the
# logic takes back out for each DIT step (q.3, so 5 LSB is 5 d0/8)
DITHER_ORDER = (0, 4, 2, 6, 1, 5, 3, 7)
DITHER_STEP_Q = 5
POSITIONS = tuple(DITHER_STEP_Q * dit / 8 for dit in range(8))


class Detector(NamedTuple):
    lock_point: float       # phase error (s) where the average value is zero
    gain: float             # average slope there, q.3 LSB per second
    quantization: float     # variance of the white part, referred to the input, s^2
    residue: np.ndarray     # mean input-referred error of each DIT, s, mean removed, indexed by DIT


def positions_of(positions=None):
    """The eight reference delays in d0, indexed by DIT; the nominal DIT 5/8 when none are given."""
    values = np.asarray(POSITIONS if positions is None else positions, dtype=float)
    if values.shape != (len(DITHER_ORDER),) or not np.all(np.isfinite(values)):
        raise ValueError(f"the dither needs {len(DITHER_ORDER)} positions in d0, one for each DIT")
    if values[0] < 0 or np.any(np.diff(values) <= 0):
        raise ValueError("dither positions must start at zero or above and rise with DIT")
    return values


def _staircase(corner, dit, delay):
    """Breakpoints (s) and levels (q.3 LSB) of the value for one DIT, rising in error.

    The error is FB minus REF and the value is positive when REF leads. A reference delayed by delay
    lowers the measured interval by that much, so each breakpoint moves up by it in the error, and the
    logic's correction of DITHER_STEP_Q a step restores the value; in this sign of the value the
    correction is an addition.
    """
    up = np.asarray(corner.t2d_thresholds, dtype=float)
    down = np.asarray(corner.thresholds_dn if corner.thresholds_dn is not None else up, dtype=float)
    points = np.concatenate([-down[::-1], [0.0], up]) + delay
    levels = np.concatenate([-LUT[::-1], LUT]) + DITHER_STEP_Q * dit
    return points, levels


def _steps(corner, dither, positions):
    if not dither:
        return [_staircase(corner, 0, 0.0)]
    delays = positions_of(positions) * corner.stage_delay
    return [_staircase(corner, dit, delays[dit]) for dit in range(len(DITHER_ORDER))]


def _check_spread(sigma):
    if not math.isfinite(sigma) or sigma <= 0:
        raise ValueError(f"jitter at the detector must be positive, got {sigma}")


def average_value(corner, error, sigma, dither=True, positions=None):
    """Mean LUT value, dither taken out, at each phase error (s) under Gaussian jitter sigma (s)."""
    _check_spread(sigma)
    error = np.asarray(error, dtype=float)
    total = np.zeros_like(error)
    stairs = _steps(corner, dither, positions)
    for points, levels in stairs:
        below = ndtr((error[..., None] - points) / sigma)
        total += levels[0] + np.sum(np.diff(levels) * below, axis=-1)
    return total / len(stairs)


def average_slope(corner, error, sigma, dither=True, positions=None):
    """Derivative of average_value in q.3 LSB per second."""
    _check_spread(sigma)
    error = np.asarray(error, dtype=float)
    total = np.zeros_like(error)
    stairs = _steps(corner, dither, positions)
    for points, levels in stairs:
        x = (error[..., None] - points) / sigma
        total += np.sum(np.diff(levels) * np.exp(-x * x / 2), axis=-1) / (sigma * math.sqrt(2 * math.pi))
    return total / len(stairs)


def detector(corner, sigma, dither=True, positions=None):
    """Lock point, average gain and quantization of the dithered T2D under jitter sigma.

    The staircases are the measured thresholds each way, shifted by each DIT's position (in d0, the
    nominal when None). The gain is the slope of the mean value at the point where the mean is zero,
    which is where the integral path holds the loop. It equals the statistical gain
    E[v(x) (x - e0)] / sigma^2 of that Gaussian, so the rest of each step's value is uncorrelated with
    the error and is taken as noise: its within-step variance is the white part, and the mean of each
    DIT is a pattern that repeats every eight edges.
    """
    _check_spread(sigma)
    span = T_REF / 2
    lock_point = brentq(lambda e: float(average_value(corner, e, sigma, dither, positions)), -span, span,
                        xtol=1e-16)
    gain = float(average_slope(corner, lock_point, sigma, dither, positions))
    if not gain > 0:
        raise ValueError("the detector has no positive gain at its lock point")

    within, means = [], []
    for points, levels in _steps(corner, dither, positions):
        # probability of each level for an error of lock_point plus the jitter
        cumulative = np.concatenate([[0.0], ndtr((points - lock_point) / sigma), [1.0]])
        weight = np.diff(cumulative)
        first = np.sum(weight * levels) / gain
        second = np.sum(weight * levels**2) / gain**2

        # Stein's lemma gives E[v (x - e0)] = sigma^2 * slope of this step
        slope = float(np.sum(np.diff(levels) * np.exp(-((lock_point - points) / sigma)**2 / 2))) \
            / (sigma * math.sqrt(2 * math.pi)) / gain
        variance = second - first**2 - 2 * sigma**2 * slope + sigma**2
        within.append(variance)
        means.append(first - lock_point)
    means = np.array(means)
    quantization = float(np.mean(within))
    if quantization < -1e-30:
        raise ValueError("negative quantization variance")
    return Detector(float(lock_point), gain, max(quantization, 0.0), means - means.mean())

"""The T2D and LUT as the loop sees them in lock, averaged over the dither and the jitter."""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtr

from model import fixed
from model.loop import T_REF

LUT = np.array(fixed.LUT, dtype=float)


class Detector(NamedTuple):
    lock_point: float       # phase error (s) where the average value is zero
    gain: float             # average slope there, q.3 LSB per second
    quantization: float     # variance of the white part, referred to the input, s^2
    residue: np.ndarray     # mean input-referred error of each DIT step, s, mean removed


def _staircase(corner, dit, dither):
    """Breakpoints (s) and levels (q.3 LSB) of the value for one DIT step, rising in error."""
    offset = corner.dither_steps[dit] if dither else 0.0
    up = corner.t2d_thresholds
    down = corner.thresholds_dn if corner.thresholds_dn is not None else up
    compensation = fixed.DITHER_STEP_Q * dit if dither else 0

    # the PFD sees the error less the step, so each threshold moves up by the step
    points = np.concatenate([-down[::-1], [0.0], up]) + offset
    levels = np.concatenate([-LUT[::-1], LUT]) + compensation
    return points, levels


def _steps(corner, dither):
    steps = range(4) if dither else (0,)
    return [_staircase(corner, dit, dither) for dit in steps]


def _check_spread(sigma):
    if not math.isfinite(sigma) or sigma <= 0:
        raise ValueError(f"jitter at the detector must be positive, got {sigma}")


def average_value(corner, error, sigma, dither=True):
    """Mean LUT value, dither taken out, at each phase error (s) under Gaussian jitter sigma (s)."""
    _check_spread(sigma)
    error = np.asarray(error, dtype=float)
    total = np.zeros_like(error)
    stairs = _steps(corner, dither)
    for points, levels in stairs:
        below = ndtr((error[..., None] - points) / sigma)
        total += levels[0] + np.sum(np.diff(levels) * below, axis=-1)
    return total / len(stairs)


def average_slope(corner, error, sigma, dither=True):
    """Derivative of average_value in q.3 LSB per second."""
    _check_spread(sigma)
    error = np.asarray(error, dtype=float)
    total = np.zeros_like(error)
    stairs = _steps(corner, dither)
    for points, levels in stairs:
        x = (error[..., None] - points) / sigma
        total += np.sum(np.diff(levels) * np.exp(-x * x / 2), axis=-1) / (sigma * math.sqrt(2 * math.pi))
    return total / len(stairs)


def detector(corner, sigma, dither=True):
    """Lock point, average gain and quantization of the dithered T2D under jitter sigma.

    The gain is the slope of the mean value at the point where the mean is zero, which is where
    the integral path holds the loop. It equals the statistical gain E[v(x) (x - e0)] / sigma^2
    of that Gaussian, so the rest of each step's value is uncorrelated with the error and is
    taken as noise: its within-step variance is the white part, and the mean of each DIT step
    is a pattern that repeats every four edges.
    """
    _check_spread(sigma)
    span = T_REF / 2
    lock_point = brentq(lambda e: float(average_value(corner, e, sigma, dither)), -span, span,
                        xtol=1e-16)
    gain = float(average_slope(corner, lock_point, sigma, dither))
    if not gain > 0:
        raise ValueError("the detector has no positive gain at its lock point")

    within, means = [], []
    for points, levels in _steps(corner, dither):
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

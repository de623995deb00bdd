"""Bandwidth and jitter rows of one corner from its block figures."""

import math
from typing import NamedTuple

import numpy as np

from model import detector, fixed, noise
from model.lockcode import lock_code
from model.loop import (F_REF, LATENCY, calibration_count, discrete_bandwidth,
                        dco_gain, loop_gain, nominal_detector_gain)

M_VALUES = range(4, 9)
TARGET = F_REF / 40
ITERATIONS = 40
TOLERANCE = 1e-4

BANDWIDTH_RUN = ("model: discrete loop with four samples of latency, this corner's DCO table and "
                 "pole, and the dithered T2D staircase under the estimated jitter")
JITTER_RUN = ("model: an estimate from simulated sensitivities and device noise, 10 kHz to 50 MHz, "
              "through the loop at this corner")
REFERENCE_RUN = JITTER_RUN + ", reference floor of -150 dBc/Hz assumed"


class Point(NamedTuple):
    m: int
    band: int
    fine: int
    count_q: int
    gains: tuple
    detector: detector.Detector
    g_kp: float
    ki_over_kp: float
    bandwidth: float
    peaking_db: float
    jitter: dict


def _jitter(corner, dco_noise, frequency, band, fine, g_kp, ki_over_kp, found):
    """rms edge-time jitter by source (s) at one operating point."""
    offsets = noise.grid()
    closed, error = noise.transfers(offsets, g_kp, ki_over_kp, corner.pole_hz)
    carrier = dco_noise.get("f0_hz", noise.NOISE_F0)

    parts = {}
    for name, source in dco_noise["sources"].items():
        parts[name] = noise.integrate(offsets, noise.free_running(source, offsets, carrier) * abs(error)**2)
    # the T2D's rounding is taken as white up to fref/2
    white = 2 * found.quantization * (1 / F_REF)
    parts["t2d"] = noise.integrate(offsets, np.full_like(offsets, white) * abs(closed)**2)

    code = noise.code_spectrum(offsets, dco_gain(corner, band, fine), frequency, corner.pole_hz)
    rounding = noise.integrate(offsets, code * abs(error)**2)

    def closed_at(f):
        return noise.transfers(f, g_kp, ki_over_kp, corner.pole_hz)[0]

    pattern = noise.residue_rms(found.residue[list(detector.DITHER_ORDER)], closed_at)
    parts["code"] = math.hypot(rounding, pattern)
    parts["ref"] = noise.integrate(offsets, noise.reference_spectrum(offsets) * abs(closed)**2)
    return parts


def operating_point(corner, dco_noise, m, dither=True, positions=None):
    """Lock code, normalization, detector, bandwidth and jitter at one M.

    The detector's gain depends on the jitter, which depends on the loop's gain, so the two are
    iterated from a spread of a quarter stage until the jitter moves by less than TOLERANCE.
    positions are the eight dither delays in d0 by DIT, the nominal when None.
    """
    frequency = m * F_REF
    band, fine = lock_code(corner.dco_table, frequency)
    count_q = calibration_count(corner, band, fine)
    gains = fixed.gains(band, fine, m, count_q)
    if gains is None:
        raise ValueError(f"M = {m}: calibration count is zero, normalization fails")

    sigma = corner.stage_delay / 4
    for _ in range(ITERATIONS):
        found = detector.detector(corner, sigma, dither, positions)
        g_kp, ki_over_kp = loop_gain(corner, m, band, fine, gains, found.gain)
        figures = discrete_bandwidth(g_kp, ki_over_kp, LATENCY, corner.pole_hz)
        if not figures.stable:
            raise ValueError(f"M = {m}: the loop is unstable at G*Kp = {g_kp:.4g}")
        parts = _jitter(corner, dco_noise, frequency, band, fine, g_kp, ki_over_kp, found)
        total = math.sqrt(sum(value**2 for value in parts.values()))
        if abs(total - sigma) <= TOLERANCE * sigma:
            break
        # half steps, because a small spread raises the gain and the gain lowers the spread
        sigma = 0.5 * (sigma + total)
    else:
        raise ValueError(f"M = {m}: detector gain and jitter do not converge")
    parts["total"] = total
    return Point(m, band, fine, count_q, gains, found, g_kp, ki_over_kp,
                 figures.bandwidth, figures.peaking_db, parts)


def figures(corner, dco_noise, dither=True, positions=None):
    """Figures of the bandwidth_ratio and jitter rows at one corner, with the per-M detail."""
    noise.check_noise(dco_noise)
    points = [operating_point(corner, dco_noise, m, dither, positions) for m in M_VALUES]

    result = {}
    errors = [abs(point.bandwidth / TARGET - 1) for point in points]
    result["bw_error_pct"] = 100 * max(errors)
    for point in points:
        suffix = f"m{point.m}"
        result[f"bw_mhz_{suffix}"] = point.bandwidth / 1e6
        result[f"peaking_db_{suffix}"] = point.peaking_db
        result[f"loop_gain_{suffix}"] = point.g_kp
        result[f"detector_gain_{suffix}"] = point.detector.gain / nominal_detector_gain(corner)
        result[f"count_q_{suffix}"] = point.count_q
        result[f"band_{suffix}"] = point.band
        result[f"fine_{suffix}"] = point.fine
        result[f"jitter_{suffix}_ps"] = point.jitter["total"] * 1e12

    worst = max(points, key=lambda point: point.jitter["total"])
    result["jitter_ps"] = worst.jitter["total"] * 1e12
    result["jitter_worst_m"] = worst.m
    for name, value in worst.jitter.items():
        if name != "total":
            result[f"jitter_{name}_ps"] = value * 1e12
    return result


def note(name):
    """The run that a figure of figures() comes from, for the comment line beside it."""
    if name == "jitter_ref_ps":
        return REFERENCE_RUN
    if name.startswith("jitter"):
        return JITTER_RUN
    return BANDWIDTH_RUN

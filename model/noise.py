"""Jitter of the DCO output through the loop's transfer functions, source by source.

Every figure here is an estimate from simulated sensitivities and device noise: the DCO sources
come from the ring's impulse sensitivity and .noise, the T2D from its simulated transfer curve.
Spectra are one-sided, in s^2/Hz of edge time.
"""

import math
import re

import numpy as np

from model.loop import F_REF, LATENCY, T_REF, _dco_sampled, open_loop

LOW = 10e3
HIGH = 50e6
POINTS = 4000
REFERENCE_FLOOR_DBC = -150.0     # assumed, no reference source is specified
NOISE_F0 = 600e6                 # carrier of the DCO noise sources unless the data names one
OWN_SOURCES = ("t2d", "code", "ref")


def integrate(frequency, psd, low=LOW, high=HIGH):
    """rms of a one-sided spectrum between low and high, trapezoids on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("spectrum and frequencies must match")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("spectrum must be finite and not negative")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError("spectrum does not cover the band")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return math.sqrt(np.trapezoid(psd[inside], frequency[inside]))


def grid(low=LOW, high=HIGH, points=POINTS):
    return np.geomspace(low, high, points)


def check_noise(noise):
    """The DCO noise of one corner: l1m_dbc and sources of L(f) = c3 / f^3 + c2 / f^2 (1/Hz).

    The sources are free-running phase noise at f0_hz, 600 MHz when the data gives none. Each is
    scaled with the square of the carrier to every M, which holds the edge-time jitter.
    """
    if not isinstance(noise, dict) or not isinstance(noise.get("sources"), dict) or not noise["sources"]:
        raise ValueError("DCO noise needs a dict of sources")
    level = noise.get("l1m_dbc")
    if not isinstance(level, (int, float)) or not math.isfinite(level):
        raise ValueError("DCO noise needs a finite l1m_dbc")
    carrier = noise.get("f0_hz", NOISE_F0)
    if not isinstance(carrier, (int, float)) or not carrier > 0:
        raise ValueError("DCO noise carrier must be a positive frequency")
    for name, source in noise["sources"].items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)) or name in OWN_SOURCES:
            raise ValueError(f"DCO noise source name {name!r} is not usable")
        values = [source.get("c3"), source.get("c2")] if isinstance(source, dict) else [None]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values) \
                or not any(values):
            raise ValueError(f"DCO noise source {name} needs c3 and c2, finite and not negative")
    return noise


def free_running(source, frequency, carrier):
    """Edge-time spectrum of one DCO source; the time jitter does not depend on the carrier."""
    single = source["c3"] / frequency**3 + source["c2"] / frequency**2
    return 2 * single / (2 * math.pi * carrier)**2


def level_at(noise, offset=1e6):
    """Sum of the sources' L at an offset, dBc/Hz."""
    total = sum(s["c3"] / offset**3 + s["c2"] / offset**2 for s in noise["sources"].values())
    return 10 * math.log10(total)


def transfers(frequency, g_kp, ki_over_kp, pole_hz, latency=LATENCY):
    """Closed loop H (reference and detector to output) and 1 - H (DCO to output)."""
    loop = open_loop(frequency, g_kp, ki_over_kp, latency, pole_hz)
    return loop / (1 + loop), 1 / (1 + loop)


def reference_spectrum(frequency, floor_dbc=REFERENCE_FLOOR_DBC):
    return np.full_like(frequency, 2 * 10**(floor_dbc / 10) / (2 * math.pi * F_REF)**2)


def code_spectrum(frequency, dco_gain, dco_frequency, pole_hz):
    """Fine-code rounding, a white code error of 1/12 LSB^2 held per cycle, in edge time."""
    b0, b1, a = _dco_sampled(pole_hz, F_REF)
    zi = np.exp(-2j * np.pi * frequency * T_REF)
    dco = zi * (b0 + b1 * zi) / ((1 - zi) * (1 - a * zi))
    fractional = 2 * T_REF / 12 * (dco_gain / dco_frequency)**2
    return T_REF**2 * np.abs(dco)**2 * fractional


def residue_rms(residue, closed):
    """rms at the output of a pattern that repeats every len(residue) reference edges.

    residue holds the input-referred error of successive edges; closed(f) gives H. Its lines lie at
    multiples of fref/len(residue) up to fref/2, all inside the band.
    """
    residue = np.asarray(residue, dtype=float)
    if residue.ndim != 1 or residue.size < 2 or not np.all(np.isfinite(residue)):
        raise ValueError("the residue needs two or more finite values")
    count = residue.size
    lines = np.fft.fft(residue) / count
    total = 0.0
    for k in range(1, count):
        frequency = F_REF * min(k, count - k) / count
        total += abs(lines[k])**2 * abs(closed(np.array([frequency]))[0])**2
    return math.sqrt(total)

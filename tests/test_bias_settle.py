import math
import pathlib

import numpy as np
import pytest

from benches import bias_settle, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "bias_settle"
TAU = 0.2e-6


def _settling(sign, stop=4e-6, start=0.1e-6):
    t = np.linspace(0, stop, 40001)
    late = np.maximum(t - start, 0)
    return t, 600e6 * (1 + sign * 0.5 * np.exp(-late / TAU))


# settle time
def test_rising_settle_known_answer():
    t, f = _settling(-1)
    # within 1% of 600 MHz once 0.5 exp(-t / tau) < 0.01
    assert bias_settle.settle_time(t, f, 0.1e-6) == pytest.approx(TAU * math.log(50), rel=2e-3)


def test_falling_settle_known_answer():
    t, f = _settling(+1)
    assert bias_settle.settle_time(t, f, 0.1e-6) == pytest.approx(TAU * math.log(50), rel=2e-3)


def test_already_settled_is_zero():
    t = np.linspace(0, 1e-6, 1001)
    assert bias_settle.settle_time(t, np.full_like(t, 1.2), 0.0) == 0.0


def test_slow_settling_is_not_settled():
    # a 37 us time constant is still moving at the end of a 3 us run
    t = np.linspace(0, 3e-6, 3001)
    f = 600e6 * (1 - 0.5 * np.exp(-t / 37e-6))
    assert bias_settle.settle_time(t, f, 0.1e-6) is None


def test_slow_drift_flat_over_window_is_not_settled():
    # 0.1% across the last tenth, 1.5% across the run
    t = np.linspace(0, 3e-6, 3001)
    assert bias_settle.settle_time(t, 1 + 0.005 * t / 1e-6, 0.0) is None


def test_ramp_never_settles():
    t = np.linspace(0, 3e-6, 3001)
    assert bias_settle.settle_time(t, 1 + t / 1e-6, 0.0) is None


def test_late_excursion_is_not_settled():
    t, f = _settling(-1)
    f[t > 3.8e-6] *= 1.05
    assert bias_settle.settle_time(t, f, 0.1e-6) is None


def test_nan_fails():
    t, f = _settling(-1)
    f[100] = np.nan
    with pytest.raises(ValueError):
        bias_settle.settle_time(t, f, 0.1e-6)


def test_start_outside_record_fails():
    t, f = _settling(-1)
    with pytest.raises(ValueError):
        bias_settle.settle_time(t, f, 5e-6)


def test_unequal_records_fail():
    t, f = _settling(-1)
    with pytest.raises(ValueError):
        bias_settle.settle_time(t, f[:-1], 0.1e-6)


# supply and ring frequency
def test_supply_time_on_ramp():
    t = np.linspace(0, 200e-9, 201)
    supply = np.minimum(t / 100e-9, 1) * 1.8
    assert bias_settle.supply_time(t, supply, 0.95 * 1.8) == pytest.approx(95e-9, abs=1e-9)


def test_supply_that_never_rises_fails():
    t = np.linspace(0, 200e-9, 201)
    with pytest.raises(ValueError):
        bias_settle.supply_time(t, np.full_like(t, 0.9), 0.95 * 1.8)


def test_cycle_frequency_known_answer():
    edges = np.arange(40) / 600e6
    centres, freqs = bias_settle.cycle_frequency(edges)
    assert freqs == pytest.approx(np.full(32, 600e6))
    assert centres[0] == pytest.approx(4 / 600e6)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError):
        bias_settle.cycle_frequency(np.arange(10) / 600e6)


# wrdata record
def test_read_record_known_file():
    times, supply, ckv, nodes = bias_settle.read_record(CASES / "record.txt")
    assert len(times) == 12
    assert supply == pytest.approx(np.full(12, 1.8))
    assert nodes["vpb"][0] == pytest.approx(1.0)
    assert nodes["vpf"][-1] == pytest.approx(1.1)


def test_read_record_broken_file_fails():
    with pytest.raises(spice.SimError):
        bias_settle.read_record(CASES / "record_broken.txt")


def test_read_record_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimError):
        bias_settle.read_record(tmp_path / "absent.txt")

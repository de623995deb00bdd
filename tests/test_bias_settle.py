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


# start-up scale of a cold start
RAMP_END = 1e-6


def _ring(start, frequency, stop=4e-6, step=20e-12):
    """CKV of a ring stopped until start, then running at frequency between 0 and 1.8 V."""
    t = np.arange(0, stop + step / 2, step)
    ckv = np.where(t > start, 0.9 - 0.9 * np.cos(2 * np.pi * frequency * (t - start)), 0.0)
    return t, ckv


def test_startup_scale_known_answer():
    # stopped until 2.5 us, then 300 MHz against a settled 600 MHz
    t, ckv = _ring(2.5e-6, 300e6)
    grid, scales = bias_settle.startup_scale(t, ckv, 0.9, RAMP_END, 600e6, 4e-6)
    assert grid[0] == 0 and grid[-1] == pytest.approx(3e-6)
    assert np.diff(grid) == pytest.approx(np.full(len(grid) - 1, 10e-9))
    # first rising edge a half period after the start
    first = 2.5e-6 + 0.5 / 300e6 - RAMP_END
    assert np.all(scales[grid < first - 1e-12] == 0)
    assert scales[grid > first + 1e-12] == pytest.approx(np.full(np.sum(grid > first + 1e-12), 0.5), rel=1e-4)


def test_startup_scale_without_edges_is_zero():
    t, ckv = _ring(5e-6, 300e6)
    grid, scales = bias_settle.startup_scale(t, ckv, 0.9, RAMP_END, 600e6, 4e-6)
    assert len(grid) == 301 and np.all(scales == 0)


def test_startup_scale_with_too_few_cycles_is_zero():
    # ten edges give no cycle frequency
    t, ckv = _ring(4e-6 - 10.2 / 300e6, 300e6)
    grid, scales = bias_settle.startup_scale(t, ckv, 0.9, RAMP_END, 600e6, 4e-6)
    assert np.all(scales == 0)


@pytest.mark.parametrize("broken", ["falling time", "nan", "unequal", "past the record", "no settled frequency"])
def test_startup_scale_broken_record_fails(broken):
    t, ckv = _ring(2.5e-6, 300e6)
    stop, f_settled = 4e-6, 600e6
    if broken == "falling time":
        t[1000] = t[998]
    elif broken == "nan":
        ckv[5000] = np.nan
    elif broken == "unequal":
        ckv = ckv[:-1]
    elif broken == "past the record":
        stop = 4.5e-6
    else:
        f_settled = 0.0
    with pytest.raises(ValueError):
        bias_settle.startup_scale(t, ckv, 0.9, RAMP_END, f_settled, stop)


def test_start_settle_known_answer():
    t = np.arange(0, 3e-6, 10e-9)
    scales = np.minimum(t / 1e-6, 1.0)
    assert bias_settle.start_settle(t, scales) == pytest.approx(0.99e-6, abs=10e-9)


def test_start_settle_settled_from_the_start():
    t = np.arange(0, 3e-6, 10e-9)
    assert bias_settle.start_settle(t, np.full_like(t, 1.005)) == 0.0


def test_start_settle_unsettled_is_none():
    t = np.arange(0, 3e-6, 10e-9)
    assert bias_settle.start_settle(t, 0.9 * np.minimum(t / 1e-6, 1.0)) is None
    assert bias_settle.start_settle(t, np.zeros_like(t)) is None


def test_start_settle_broken_fails():
    t = np.arange(0, 3e-6, 10e-9)
    with pytest.raises(ValueError):
        bias_settle.start_settle(t, np.full(len(t) - 1, 1.0))
    scales = np.ones_like(t)
    scales[3] = np.nan
    with pytest.raises(ValueError):
        bias_settle.start_settle(t, scales)


def test_time_step_of_a_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.tran 30p {t_stop} 0 25p\n.end\n")
    assert bias_settle.time_step(deck) == pytest.approx(25e-12)
    deck.write_text("title\n.tran 30p {t_stop}\n.end\n")
    with pytest.raises(spice.SimError):
        bias_settle.time_step(deck)


def test_check_step():
    # 600 MHz holds 55 steps of 30 ps, 700 MHz only 48
    bias_settle.check_step(np.arange(20) / 600e6, 30e-12)
    bias_settle.check_step([1e-6], 30e-12)
    with pytest.raises(ValueError):
        bias_settle.check_step(np.arange(20) / 700e6, 30e-12)


# frequency scale of the bias and DAC record

def test_bias_scale_known_answer():
    vdd = np.array([0.0, 0.9, 1.8, 1.8])
    idac = np.array([0.0, 50e-6, 190e-6, 200e-6])
    vref = np.array([0.0, 0.7, 1.4, 1.35])
    scales = bias_settle.bias_scale(vdd, idac, vref, 200e-6, 1.35, 1.8)
    assert scales == pytest.approx([0.0, 0.25 * 0.45 / 0.2, 0.95 * 0.45 / 0.4, 1.0])


def test_bias_scale_low_and_high():
    vdd = np.full(3, 1.8)
    vref = np.full(3, 1.35)
    assert np.all(bias_settle.bias_scale(vdd, np.full(3, 180e-6), vref, 200e-6, 1.35, 1.8) < 1)
    assert np.all(bias_settle.bias_scale(vdd, np.full(3, 220e-6), vref, 200e-6, 1.35, 1.8) > 1)


@pytest.mark.parametrize("arguments", [
    (np.zeros(3), np.zeros(2), np.zeros(3), 1e-4, 1.35, 1.8),
    (np.full(3, 1.8), np.full(3, 1e-4), np.full(3, 1.35), 0.0, 1.35, 1.8),
    (np.full(3, 1.8), np.full(3, 1e-4), np.full(3, 1.35), 1e-4, 1.9, 1.8),
    (np.full(3, 1.8), np.full(3, 1e-4), np.full(3, 1.35), math.nan, 1.35, 1.8),
    (np.full(3, 1.8), np.array([1e-4, math.nan, 1e-4]), np.full(3, 1.35), 1e-4, 1.35, 1.8),
])
def test_bias_scale_refuses_broken_input(arguments):
    with pytest.raises(ValueError):
        bias_settle.bias_scale(*arguments)


def test_fast_end_known_answer():
    t = np.linspace(0, 1e-3, 11)
    fast = np.where(t < 0.45e-3, 1.8, 0.0)
    assert bias_settle.fast_end(t, fast, 0.9) == pytest.approx(0.5e-3)


def test_fast_end_still_high_is_none():
    t = np.linspace(0, 1e-3, 11)
    assert bias_settle.fast_end(t, np.full_like(t, 1.8), 0.9) is None
    assert bias_settle.fast_end(t, np.full_like(t, 0.0), 0.9) == 0.0


def test_fast_end_refuses_a_short_record():
    with pytest.raises(ValueError):
        bias_settle.fast_end([0.0, 1e-6], [1.8, 0.0], 0.9)


def test_splice_meets_the_ring_record():
    ring_t, ring_s = np.array([0.0, 5e-6, 9e-6, 10e-6]), np.array([0.0, 0.9, 1.02, 1.02])
    bias_t = np.array([0.0, 9e-6, 10e-6, 20e-6, 30e-6])
    bias_s = np.array([0.5, 1.0, 1.0, 0.99, 1.0])
    times, scales = bias_settle.splice(ring_t, ring_s, bias_t, bias_s)
    assert times == pytest.approx([0.0, 5e-6, 9e-6, 10e-6, 20e-6, 30e-6])
    assert scales == pytest.approx([0.0, 0.9, 1.02, 1.02, 0.99 * 1.02, 1.02])


def _joint(ring_end_ratio):
    """A ring record on a 10 ns grid to 5 us whose scale over a flat bias record ends at ring_end_ratio."""
    ring_t = np.arange(0.0, 5e-6 + 5e-9, 10e-9)
    ring_s = np.interp(ring_t, [0.0, 4e-6, 5e-6], [0.0, 1.0, ring_end_ratio])
    bias_t = np.array([0.0, 1e-3])
    return ring_t, ring_s, bias_t, np.ones(2)


def test_splice_takes_a_ring_that_follows_its_bias_at_the_joint():
    times, scales = bias_settle.splice(*_joint(1.0019))
    assert scales[-1] == pytest.approx(1.0019)


def test_splice_refuses_a_ring_still_moving_against_its_bias_at_the_joint():
    with pytest.raises(ValueError, match="not yet following"):
        bias_settle.splice(*_joint(1.0021))


def test_splice_refuses_a_ring_record_shorter_than_the_window():
    ring_t, ring_s, bias_t, bias_s = _joint(1.0)
    with pytest.raises(ValueError, match="shorter"):
        bias_settle.splice(ring_t[ring_t > 4.5e-6], ring_s[ring_t > 4.5e-6], bias_t, bias_s)


@pytest.mark.parametrize("bias_t", [np.array([0.0, 5e-6]), np.array([0.0, 20e-6, 10e-6])])
def test_splice_refuses_a_bias_record_that_does_not_reach(bias_t):
    with pytest.raises(ValueError):
        bias_settle.splice([0.0, 10e-6], [0.0, 1.0], bias_t, np.ones_like(bias_t))


def test_ramp_tag():
    assert [bias_settle.ramp_tag(ramp) for ramp in bias_settle.RAMPS_NS] == ["r1us", "r100us"]

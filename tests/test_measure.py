import math
import pathlib

import numpy as np
import pytest

from benches import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "measure"
RNG_SEED = 7

# trapezoid clock: 400 MHz, 0 to 1.8 V, edges 100 ps up and 200 ps down
PERIOD = 2.5e-9
DELAY = 0.3e-9
RISE = 0.1e-9
TOP = 0.85e-9
FALL = 0.2e-9


def uneven_times(stop, shortest, longest, seed=RNG_SEED):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def trapezoid(t):
    corners = np.array([0.0, DELAY, DELAY + RISE, DELAY + RISE + TOP, DELAY + RISE + TOP + FALL, PERIOD])
    levels = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return np.interp(np.mod(t, PERIOD), corners, levels)


@pytest.fixture(scope="module")
def clock():
    t = uneven_times(10.2e-9, 3e-12, 20e-12)
    return t, trapezoid(t)


def second_order(t, zeta, omega):
    damped = omega * math.sqrt(1 - zeta ** 2)
    angle = math.acos(zeta)
    x = np.clip(t, 0.0, None)
    y = 1 - np.exp(-zeta * omega * x) / math.sqrt(1 - zeta ** 2) * np.sin(damped * x + angle)
    return np.where(t > 0, y, 0.0)


def last_exit(function, tolerance, stop):
    # last crossing of the band edge, from a fine scan and bisection
    grid = np.linspace(0.0, stop, 200001)
    outside = np.abs(function(grid) - 1) > tolerance
    index = np.flatnonzero(outside)[-1]
    low, high = grid[index], grid[index + 1]
    for _ in range(80):
        middle = 0.5 * (low + high)
        if abs(function(np.array([middle]))[0] - 1) > tolerance:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# wrdata

@pytest.mark.parametrize("name", ["pairs", "pairs_named", "single", "single_bare"])
def test_wrdata_layouts(name):
    data = measure.read_wrdata(CASES / f"{name}.txt", names=["v(a)", "v(b)"])
    assert sorted(data) == ["time", "v(a)", "v(b)"]
    assert len(data["time"]) == 59
    assert data["time"][[0, -1]] == pytest.approx([0.0, 20e-9])
    assert data["v(a)"][0] == 0.0 and data["v(b)"][0] == pytest.approx(1.3)

    # v(a) rises through 0 every 10 ns, v(b) leads it by a quarter period
    assert measure.frequency(data["time"], data["v(a)"], 0.0) == pytest.approx(100e6, rel=1e-4)
    fb = measure.edges(data["time"], data["v(b)"], 0.5)
    assert fb == pytest.approx([7.5e-9, 17.5e-9], abs=2e-12)
    falling = measure.edges(data["time"], data["v(b)"], 0.5, rising=False)
    assert falling == pytest.approx([2.5e-9, 12.5e-9], abs=2e-12)
    ref = measure.edges(data["time"], data["v(a)"], 0.0)
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx([10e-9], abs=2e-12)
    assert errors == pytest.approx([-2.5e-9], abs=2e-12)


def test_wrdata_default_names():
    assert sorted(measure.read_wrdata(CASES / "pairs.txt")) == ["time", "v1", "v2"]
    assert sorted(measure.read_wrdata(CASES / "single_bare.txt")) == ["time", "v1", "v2"]
    single = measure.read_wrdata(CASES / "single.txt")
    paired = measure.read_wrdata(CASES / "pairs.txt")
    assert np.array_equal(single["v(b)"], paired["v2"])


def test_wrdata_bad_files(tmp_path):
    text = (CASES / "single.txt").read_text()
    lines = text.splitlines()
    bad = {
        "empty": "",
        "blank": "\n  \n",
        "header_only": lines[0] + "\n",
        "truncated": text[:len(text) - 20],
        "ragged": "\n".join(lines[:10] + [lines[10] + " 1.0"] + lines[11:]),
        "text": text.replace("1.30000000e+00", "1.3O000000e+00", 1),
        "nan": "\n".join(lines[:5] + [" 8e-12  nan  1.0"] + lines[6:]),
        "numeric_header": " time 1.0 v(b)\n" + "\n".join(lines[1:]),
        "appended": text + text,
        "one_column": "0.0\n1.0\n",
    }
    for name, content in bad.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(ValueError):
            measure.read_wrdata(path)
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "single_bare.txt", names=["v(a)", "v(b)", "v(c)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "single.txt", names=["v(b)", "v(a)"])

    # time columns of the paired layout must agree
    shifted = tmp_path / "shifted.txt"
    shifted.write_text("0 1 0 2\n1e-9 3 2e-9 4\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(shifted, names=["a", "b"])


# edges, periods, frequency, duty

def test_edges_of_clock(clock):
    t, v = clock
    rising = measure.edges(t, v, 0.9)
    falling = measure.edges(t, v, 0.9, rising=False)
    starts = DELAY + np.arange(4) * PERIOD
    assert rising == pytest.approx(starts + RISE / 2, abs=1e-15)
    assert falling == pytest.approx(starts + RISE + TOP + FALL / 2, abs=1e-15)

    quarter = measure.edges(t, v, 0.45)
    assert quarter == pytest.approx(starts + RISE / 4, abs=1e-15)


def test_edges_on_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 1.5])
    assert measure.edges(t, v, 1.0) == pytest.approx([1.0, 4 + 2 / 3])
    assert measure.edges(t, v, 1.0, rising=False) == pytest.approx([3.0])
    assert measure.edges(t, v, 0.5) == pytest.approx([0.5, 4 + 1 / 3])
    assert len(measure.edges(t, v, 3.0)) == 0


def test_edges_bad_input():
    t = np.linspace(0, 1, 5)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    with pytest.raises(ValueError):
        measure.edges(t[:4], v, 0.5)
    with pytest.raises(ValueError):
        measure.edges(t[:1], v[:1], 0.5)
    with pytest.raises(ValueError):
        measure.edges(t[[0, 2, 1, 3, 4]], v, 0.5)
    with pytest.raises(ValueError):
        measure.edges(t, np.where(t > 0.6, np.nan, v), 0.5)


def test_periods():
    assert measure.periods([1.0, 3.0, 6.0]) == pytest.approx([2.0, 3.0])
    for bad in ([1.0], [], [1.0, 3.0, 2.0]):
        with pytest.raises(ValueError):
            measure.periods(bad)


def test_frequency_and_duty(clock):
    t, v = clock
    assert measure.frequency(t, v, 0.9) == pytest.approx(400e6, rel=1e-9)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(40.0, abs=1e-6)
    high = TOP + RISE * 3 / 4 + FALL * 3 / 4
    assert measure.duty_cycle(t, v, 0.45) == pytest.approx(high / PERIOD * 100, abs=1e-6)
    assert measure.duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(60.0, abs=1e-6)


def test_frequency_and_duty_need_whole_cycles(clock):
    t, v = clock
    once = t < PERIOD
    with pytest.raises(ValueError):
        measure.frequency(t[once], v[once], 0.9)
    twice = t < DELAY + PERIOD + 0.2e-9
    assert measure.frequency(t[twice], v[twice], 0.9) == pytest.approx(400e6, rel=1e-9)
    with pytest.raises(ValueError):
        measure.duty_cycle(t[twice], v[twice], 0.9)
    thrice = t < DELAY + 2 * PERIOD + 0.2e-9
    assert measure.duty_cycle(t[thrice], v[thrice], 0.9) == pytest.approx(40.0, abs=1e-6)


# phase errors and lock error

def test_phase_errors_signed():
    ref = 10e-9 * np.arange(10) + 1e-9
    offsets = np.array([0.3, -0.2, 0.0, 1.1, -0.05, 2.0, -3.0, 0.7, -0.7, 0.1]) * 1e-9
    fb = np.concatenate([[-8e-9], ref + offsets])
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx(ref, abs=1e-18)
    assert errors == pytest.approx(offsets, abs=1e-18)

    # the nearer of two candidates, not the next one
    times, errors = measure.phase_errors([0.0, 10e-9, 20e-9], [-1e-9, 9e-9, 13e-9, 21e-9])
    assert errors == pytest.approx([-1e-9, -1e-9, 1e-9], abs=1e-18)


def test_phase_errors_unpaired_edges():
    ref = 10e-9 * np.arange(6)
    fb = ref[1:-1] + 0.4e-9
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx(ref[1:-1], abs=1e-18)
    assert errors == pytest.approx(np.full(4, 0.4e-9), abs=1e-18)

    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.delete(ref + 0.4e-9, 3))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, 20e-9 * np.arange(3) + 0.4e-9)
    with pytest.raises(ValueError):
        measure.phase_errors([], fb)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [])
    with pytest.raises(ValueError):
        measure.phase_errors(ref[::-1], fb)


def test_lock_error():
    ref = 10e-9 * np.arange(40)
    offsets = np.full(40, 0.2e-9)
    offsets[:8] = 4e-9
    offsets[20] = -0.9e-9
    offsets[30] = 0.6e-9
    assert measure.lock_error(ref, ref + offsets) == pytest.approx(0.9e-9, abs=1e-18)
    assert measure.lock_error(ref, ref - offsets) == pytest.approx(0.9e-9, abs=1e-18)
    offsets[[20, 30]] = offsets[[30, 20]]
    assert measure.lock_error(ref, ref + offsets) == pytest.approx(0.9e-9, abs=1e-18)
    assert measure.lock_error(ref, ref + offsets, last=40) == pytest.approx(4e-9, abs=1e-18)
    with pytest.raises(ValueError):
        measure.lock_error(ref, ref + offsets, last=41)


# step response

ZETA = 0.5
OMEGA = 2 * math.pi * 1e6
T_STEP = 2e-6


@pytest.fixture(scope="module")
def step_times():
    return uneven_times(14e-6, 2e-9, 10e-9)


def test_settling_first_order(step_times):
    t = step_times
    tau = 100e-9
    y = 0.3 + 0.6 * np.where(t > T_STEP, 1 - np.exp(-(t - T_STEP) / tau), 0.0)
    expected = tau * math.log(50)
    assert measure.settling_time(t, y, T_STEP, 0.02 * 0.6) == pytest.approx(expected, abs=0.5e-9)
    assert measure.settling_time(t, 1 - y, T_STEP, 0.02 * 0.6) == pytest.approx(expected, abs=0.5e-9)
    assert measure.settling_time(t, y, T_STEP, 0.7) == 0.0


def test_second_order_step(step_times):
    t = step_times
    response = lambda x: second_order(x, ZETA, OMEGA)
    expected = last_exit(response, 0.02, 10e-6)
    y = 0.3 + 0.6 * response(t - T_STEP)
    assert measure.settling_time(t, y, T_STEP, 0.02 * 0.6) == pytest.approx(expected, abs=1e-9)

    peak = 100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA ** 2))
    assert peak == pytest.approx(16.30, abs=0.01)
    assert measure.overshoot_pct(t, y, T_STEP) == pytest.approx(peak, abs=0.02)
    assert measure.overshoot_pct(t, -y, T_STEP) == pytest.approx(peak, abs=0.02)
    assert measure.overshoot_pct(t, y, T_STEP, initial=-0.3) == pytest.approx(peak / 2, abs=0.02)

    # phase error after a 0.6 ns step: jumps and decays through zero
    error = 0.6e-9 * np.where(t > T_STEP, 1 - response(t - T_STEP), 0.0)
    assert measure.settling_time(t, error, T_STEP, 0.02 * 0.6e-9) == pytest.approx(expected, abs=1e-9)
    assert measure.overshoot_pct(t, error, T_STEP, initial=0.6e-9) == pytest.approx(peak, abs=0.02)
    with pytest.raises(ValueError):
        measure.overshoot_pct(t, error, T_STEP)


def test_overshoot_none_when_overdamped(step_times):
    t = step_times
    y = np.where(t > T_STEP, 1 - np.exp(-(t - T_STEP) / 200e-9), 0.0)
    assert measure.overshoot_pct(t, y, T_STEP) == 0.0


def test_step_bad_input(step_times):
    t = step_times
    with pytest.raises(ValueError):
        measure.settling_time(t, t / 1e-6, T_STEP, 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.ones_like(t), t[-1], 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.ones_like(t), T_STEP, 0.0)
    with pytest.raises(ValueError):
        measure.overshoot_pct(t, np.ones_like(t), T_STEP)
    with pytest.raises(ValueError):
        measure.overshoot_pct(t, np.ones_like(t), 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(t[::-1], np.ones_like(t), T_STEP, 0.01)


# worst and band overlap

def test_worst_either_order():
    assert measure.worst([3.0, -5.0, 4.0]) == -5.0
    assert measure.worst([4.0, -5.0, 3.0]) == -5.0
    assert measure.worst([-2.0, 2.0]) == measure.worst([2.0, -2.0]) == 2.0
    assert measure.worst([1.0, 2.0], key=lambda x: -x) == 1.0
    assert measure.worst([2.0, 1.0], key=lambda x: -x) == 1.0
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


BANDS = [(100e6, 200e6), (210e6, 380e6), (300e6, 500e6), (450e6, 650e6),
         (630e6, 850e6), (840e6, 1000e6), (1010e6, 1100e6)]


def test_band_overlap():
    # gaps below and above the range are left out
    assert measure.band_overlap_pct(BANDS) == pytest.approx(10 / 220 * 100)
    assert measure.band_overlap_pct(BANDS[:5]) == pytest.approx(10.0)
    assert measure.band_overlap_pct(BANDS[1:4]) == pytest.approx(25.0)
    assert measure.band_overlap_pct(BANDS, f_low=0.0) == pytest.approx(-10.0)

    gap = [(380e6, 520e6), (500e6, 700e6), (710e6, 820e6)]
    assert measure.band_overlap_pct(gap) == pytest.approx(-5.0)
    assert measure.band_overlap_pct(gap[1:]) == pytest.approx(-5.0)


def test_band_overlap_bad_table():
    for table in ([(400e6, 500e6)], [(400e6, 500e6), (480e6, 470e6)],
                  [(450e6, 600e6), (400e6, 500e6)], [(400e6, 500e6, 1.0)],
                  [(100e6, 200e6), (150e6, 300e6)]):
        with pytest.raises(ValueError):
            measure.band_overlap_pct(table)


def test_step_with_known_final(step_times):
    # phase error with a slow tail: the last quarter's mean is not the final value of zero
    t = step_times
    fast = np.exp(-(t - T_STEP) / 100e-9)
    slow = 0.2 * np.exp(-(t - T_STEP) / 20e-6)
    error = 0.6e-9 * np.where(t > T_STEP, fast - slow, 1.0)
    peak = max(-error[t > T_STEP]) / 0.6e-9 * 100
    assert measure.overshoot_pct(t, error, T_STEP, initial=0.6e-9, final=0.0) == pytest.approx(peak, rel=1e-6)
    assert peak == pytest.approx(20.0, abs=1.0)
    settle = measure.settling_time(t, error, T_STEP, 0.25 * 0.6e-9, final=0.0)
    expected = 100e-9 * math.log(1 / (0.25 + 0.2))
    assert settle == pytest.approx(expected, rel=0.05)
    with pytest.raises(ValueError):
        measure.settling_time(t, error, T_STEP, 0.1 * 0.6e-9, final=0.0)
    with pytest.raises(ValueError):
        measure.overshoot_pct(t, error, T_STEP, initial=0.6e-9, final=float("nan"))


def test_unmatched_edges():
    expected = [10e-9, 20e-9, 30e-9]
    seen = [10.2e-9, 30.21e-9]
    lost = measure.unmatched_edges(expected, seen, 0.2e-9, 0.05e-9)
    assert lost == pytest.approx([20e-9])
    # the delay counts: without it every edge is 0.2 ns off
    assert len(measure.unmatched_edges(expected, seen, 0.0, 0.05e-9)) == 3
    assert len(measure.unmatched_edges(expected, [], 0.2e-9, 0.05e-9)) == 3
    assert len(measure.unmatched_edges(expected, [10.2e-9, 20.2e-9, 30.2e-9], 0.2e-9, 0.05e-9)) == 0


def test_unmatched_edges_bad_input():
    with pytest.raises(ValueError):
        measure.unmatched_edges([2e-9, 1e-9], [1e-9], 0.0, 1e-12)
    with pytest.raises(ValueError):
        measure.unmatched_edges([1e-9], [float("nan")], 0.0, 1e-12)
    with pytest.raises(ValueError):
        measure.unmatched_edges([1e-9], [1e-9], 0.0, 0.0)

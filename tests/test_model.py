import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import detector, fixed, loop, noise, rows
from model.lockcode import lock_code

CASES = Path(__file__).parent / "cases" / "model"


def load_case(name):
    with open(CASES / name) as handle:
        return json.load(handle)


def ideal_corner():
    data = load_case("ideal_corner.json")
    return loop.Corner(table=data["table"], d0=data["d0"], r=data["r"],
                       pole_hz=data["pole_hz"], restart_error=data["restart_error"])


# hand evaluation of the sampled loop

def hand_figures(g_kp, ki_over_kp, latency=3):
    period = 10e-9
    tau = 1 / (2 * math.pi * 30e6)
    a = math.exp(-period / tau)
    frequency = np.arange(1e3, 20e6, 1e3)
    zi = np.exp(-2j * math.pi * frequency * period)

    # zero-order hold of 1 / (s^2 (1 + s tau)) by partial fractions, over one period
    dco = (period * zi / (1 - zi) - tau + tau * (1 - zi) / (1 - a * zi)) / period
    open_loop = g_kp * (1 + ki_over_kp / (1 - zi)) * zi**(latency - 1) * dco
    closed = 20 * np.log10(np.abs(open_loop / (1 + open_loop)))

    peak = np.argmax(closed)
    bandwidth = frequency[peak + np.nonzero(closed[peak:] < -3)[0][0]]
    cross = np.nonzero(np.abs(open_loop) < 1)[0][0]
    margin = 180 + math.degrees(np.angle(open_loop[cross]))
    return bandwidth, closed.max(), frequency[cross], margin


# The plan's figures come out when z^-3 counts the sample at k+1, the update at k+2 and the
# one cycle of DCO phase before FB edge k+3, with the 30 MHz pole held exactly over each
# cycle. Without the pole the same loop gives 3.57 and 2.34 MHz.
@pytest.mark.parametrize("g_kp, bandwidth, peaking, crossover, margin", [
    (0.12, 3.9e6, 1.75, None, None),
    (0.085, 2.5e6, 2.1, 1.44e6, 56.0),
])
def test_r1_closed_loop(g_kp, bandwidth, peaking, crossover, margin):
    hand = hand_figures(g_kp, 0.03)
    model = loop.discrete_bandwidth(g_kp, 0.03, latency=3, pole_hz=30e6)
    assert model.stable

    assert model.bandwidth == pytest.approx(hand[0], rel=0.01)
    assert model.peaking_db == pytest.approx(hand[1], abs=0.02)
    assert model.crossover == pytest.approx(hand[2], rel=0.01)
    assert model.phase_margin == pytest.approx(hand[3], abs=0.5)

    assert hand[0] == pytest.approx(bandwidth, rel=0.03)
    assert hand[1] == pytest.approx(peaking, abs=0.1)
    if crossover:
        assert hand[2] == pytest.approx(crossover, rel=0.03)
        assert hand[3] == pytest.approx(margin, abs=1.5)


def test_bandwidth_grows_with_latency_and_gain():
    base = loop.discrete_bandwidth(0.085, latency=3)
    assert loop.discrete_bandwidth(0.085, latency=4).peaking_db > base.peaking_db
    assert loop.discrete_bandwidth(0.17, latency=3).bandwidth > 1.5 * base.bandwidth
    assert not loop.discrete_bandwidth(-0.085).stable
    assert not loop.discrete_bandwidth(0.085, latency=40).stable


def test_loop_gain_of_ideal_corner():
    # period 1/600 MHz = 138.9 d0 reads as bin 29, count 1089/8; alpha is 1 against the table's alpha of band 5
    corner = ideal_corner()
    assert loop.calibration_count(corner, 5, 512) == 1089
    g_kp, ki_over_kp = loop.loop_gain(corner, 6, 5, 512)
    expected = fixed.KN / 2**19 * (1 / (600e6 * 12e-12)) / (fixed.ALPHA_Q[5] / 256 * 1089 / 8)
    assert g_kp == pytest.approx(expected, rel=0.01)
    assert ki_over_kp == pytest.approx(0.03, rel=0.01)

    # a detector at half its nominal gain halves the loop gain
    half = loop.loop_gain(corner, 6, 5, 512, detector_gain=0.5 * loop.nominal_detector_gain(corner))
    assert half[0] == pytest.approx(g_kp / 2, rel=1e-9)


def test_dco_frequency_interpolates():
    corner = ideal_corner()
    unit = 600e6 / (fixed.XB[5] + 512)
    assert loop.dco_frequency(corner, 5, 300) == pytest.approx(unit * (fixed.XB[5] + 300), rel=1e-6)
    assert loop.dco_gain(corner, 5, 700) == pytest.approx(unit, rel=1e-4)


# time-domain loop

@pytest.mark.parametrize("step, direction", [(-0.6e-9, 1), (0.6e-9, -1)])
def test_phase_step_settles(step, direction):
    corner = ideal_corner()
    trace = loop.simulate(corner, 6, 5, 512, 500, phase_step=step, step_cycle=100)
    assert trace.lock[99]

    # REF advanced makes FB lag, so the error and code go positive and the fine code rises
    assert trace.error[100] == pytest.approx(-step, abs=20e-12)
    assert np.sign(trace.code[100]) == direction
    # the code of edge 100 moves the DAC at edge 103, before that only the limit cycle
    assert abs(trace.fine[102] - trace.fine[99]) <= 1
    assert direction * (trace.fine[103] - trace.fine[102]) >= 20
    assert abs(trace.error[105]) < abs(trace.error[104]) - 10e-12

    assert np.abs(trace.error[-100:]).max() < 3 * corner.d0
    assert trace.lock[-1]


def test_four_samples_of_latency():
    # the same run with and without a step: the first fine code to differ is at edge 103, the
    # first FB edge at 104 (REF is delayed, so FB edge 103 comes before the DAC moves)
    corner = ideal_corner()
    quiet = loop.simulate(corner, 6, 5, 512, 130)
    stepped = loop.simulate(corner, 6, 5, 512, 130, phase_step=0.3e-9, step_cycle=100)
    assert np.flatnonzero(stepped.code != quiet.code)[0] == 100
    assert np.flatnonzero(stepped.fine != quiet.fine)[0] == 103
    moved = np.flatnonzero(np.abs(stepped.fb - quiet.fb) > 1e-15)
    assert moved[0] == 104


def test_dither_sequence_and_compensation():
    corner = ideal_corner()
    trace = loop.simulate(corner, 6, 5, 512, 40)
    assert list(trace.dither[:10]) == [0, 4, 2, 6, 1, 5, 3, 7, 0, 4]

    # without the dither the same loop reads only the LUT values
    plain = loop.simulate(corner, 6, 5, 512, 40, dither=False)
    assert not plain.dither.any()
    assert set(np.abs(plain.code[10:])) <= set(fixed.LUT)

    # a run that holds FB exactly on REF reads FB first by the dither delay, then adds that step back
    held = loop.simulate(corner, 6, 5, 512, 12, gains=(0, 0))
    expected = [fixed.error_q(fixed.stages_passed(5 * dit / 8), 0, dit) for dit in held.dither]
    assert list(held.dither[4:10]) == [1, 5, 3, 7, 0, 4]
    assert expected[4:10] == [1, -3, 4, -1, -4, 0]
    assert list(held.code[4:10]) == expected[4:10]


@pytest.mark.parametrize("pole", [30e6, 8e6])
def test_step_follows_linear_loop(pole):
    corner = ideal_corner()
    corner.pole_hz = pole
    trace = loop.simulate(corner, 6, 5, 512, 200, phase_step=-0.6e-9, step_cycle=100)
    kp_q, ki_q = trace.gains
    unit = 600e6 / (fixed.XB[5] + 512)
    g_kp = kp_q / 256 * 6 * unit / (600e6**2 * 12e-12)
    ki_over_kp = ki_q / 2**13 / (kp_q / 256)

    # linear loop, one state a cycle: frequency relaxes to the code through the pole
    period = 10e-9
    tau = 1 / (2 * math.pi * pole)
    decay = math.exp(-period / tau)
    error = np.ones(60)
    code = np.zeros(60)
    phase = frequency = integral = 0.0
    for n in range(60):
        if n >= 3:
            integral += ki_over_kp * g_kp * error[n - 3]
            code[n] = g_kp * error[n - 3] + integral
        error[n] = 1 - phase
        phase += (code[n] * period - (code[n] - frequency) * tau * (1 - decay)) / period
        frequency = code[n] + (frequency - code[n]) * decay

    base = np.median(trace.error[50:100])
    response = (trace.error[100:160] - base) / 0.6e-9
    assert np.abs(response - error).max() < 0.05
    assert np.sqrt(np.mean((response - error)**2)) < 0.025
    assert response.min() == pytest.approx(error.min(), abs=0.02)


def test_wrong_sign_diverges():
    corner = ideal_corner()
    good = loop.simulate(corner, 6, 5, 512, 400, phase_step=-0.6e-9, step_cycle=100)
    kp_q, ki_q = good.gains
    bad = loop.simulate(corner, 6, 5, 512, 400, phase_step=-0.6e-9, step_cycle=100,
                        gains=(-kp_q, -ki_q))
    assert abs(bad.error[-1]) > 10e-9
    assert bad.fine[-1] in (0, fixed.FINE_MAX)
    assert not bad.lock[-1]


def test_restart_and_acquisition():
    corner = ideal_corner()
    restarted = loop.simulate(corner, 6, 5, 512, 300, preset=False)
    assert math.isnan(restarted.error[0])
    assert restarted.error[1] == pytest.approx(0.3e-9, abs=1e-12)
    assert restarted.lock[-1]

    # start 11 MHz slow
    slow = loop.simulate(corner, 6, 5, 400, 400)
    assert slow.fine[-1] == pytest.approx(512, abs=2)
    assert slow.lock[-1]


def test_garbled_corner_fails():
    data = load_case("ideal_corner.json")
    with pytest.raises(ValueError):
        loop.Corner(table=data["table"][:15], d0=12e-12)
    with pytest.raises(ValueError):
        loop.Corner(table=data["table"], thresholds=[12e-12] * 31)
    with pytest.raises(ValueError):
        loop.Corner(table=data["table"])


# band and code for a target

def test_lock_code_band_and_code():
    table = load_case("band_table.json")["table"]

    # band 7 runs 579 to 605 MHz over codes 118 to 905, 600 MHz lies 8/13 of 512 to 905
    assert lock_code(table, 600e6) == (7, 754)

    # 429.5 MHz is in band 0 and band 1, and the search keeps the higher one
    assert lock_code(table, 429.5e6) == (1, 133)
    assert lock_code(table, 404e6) == (0, 118)


@pytest.mark.parametrize("target", [390e6, 401e6, 808e6, 900e6])
def test_lock_code_outside(target):
    table = load_case("band_table.json")["table"]
    with pytest.raises(ValueError):
        lock_code(table, target)


def test_lock_code_garbled_table():
    table = load_case("band_table.json")["table"]
    with pytest.raises(ValueError):
        lock_code(table[:-1], 600e6)
    with pytest.raises(ValueError):
        lock_code([row[::-1] for row in table], 600e6)


def test_t2d_sign_dependent_thresholds():
    table = [[(400 + 50 * band + 0.05 * code) * 1e6 for code in loop.TABLE_CODES] for band in range(16)]
    up = [40e-12 * fixed.stage_time(n) for n in range(1, 32)]
    down = [30e-12 * fixed.stage_time(n) for n in range(1, 32)]
    corner = loop.Corner(table=table, thresholds=up, thresholds_dn=down)
    # 100 ps is 2 stages at 40 ps but 3 at 30 ps
    assert loop.t2d(corner, 100e-12) == (2, True)
    assert loop.t2d(corner, -100e-12) == (3, False)
    with pytest.raises(ValueError):
        loop.Corner(table=table, thresholds=up, thresholds_dn=down[::-1])


def test_corner_needs_rising_dither_and_a_pfd_reset():
    data = load_case("ideal_corner.json")
    table = data["table"]
    corner = loop.Corner(table=table, d0=40e-12)
    assert list(corner.dither_steps) == pytest.approx([25e-12 * k for k in range(8)], abs=1e-18)
    assert corner.stage_delay == pytest.approx(40e-12)
    with pytest.raises(ValueError):
        loop.Corner(table=table, d0=40e-12, dither_steps=[0, 50e-12, 25e-12] + [25e-12 * k for k in range(3, 8)])
    with pytest.raises(ValueError):
        loop.Corner(table=table, d0=40e-12, dither_steps=[25e-12 * k for k in range(4)])
    with pytest.raises(ValueError):
        loop.Corner(table=table, d0=40e-12, pfd_reset=0.0)
    with pytest.raises(ValueError):
        loop.Corner(table=table, d0=40e-12, pole_hz=math.nan)
    holed = [row[:] for row in table]
    holed[5][2] = math.nan
    with pytest.raises(ValueError):
        loop.Corner(table=holed, d0=40e-12)


# detector in lock

D0 = 40e-12


def linear_corner(thresholds_dn=None, **options):
    up = [D0 * fixed.stage_time(n) for n in range(1, 32)]
    return loop.Corner(table=load_case("ideal_corner.json")["table"], thresholds=up,
                       thresholds_dn=thresholds_dn, **options)


def staircase_corner(t1_up=1.0, t1_dn=1.0):
    """Linear bins of d0 after a first threshold of t1 d0 on each side, geometric beyond stage 8."""
    up = [t1_up * D0 + D0 * (fixed.stage_time(n) - 1) for n in range(1, 32)]
    down = [t1_dn * D0 + D0 * (fixed.stage_time(n) - 1) for n in range(1, 32)]
    return loop.Corner(table=load_case("ideal_corner.json")["table"], thresholds=up, thresholds_dn=down)


def test_uniform_staircase_gain_is_one():
    found = detector.detector(linear_corner(), 0.3 * D0)
    assert found.gain * D0 / 8 == pytest.approx(1.0, abs=0.01)
    assert len(found.residue) == 8


def closed_form_gain(t1, spread):
    """Average gain in units of 8/d0 of a staircase with first thresholds t1 each way (in d0), from the
    normal distribution's erf and density, the eight nominal positions and 5 LSB a DIT step."""
    thresholds = [t1 + fixed.stage_time(n) - 1 for n in range(1, 32)]
    points = [-t for t in thresholds[::-1]] + [0.0] + thresholds
    levels = [-v for v in fixed.LUT[::-1]] + list(fixed.LUT)

    def mean(error):
        total = 0.0
        for dit in range(8):
            shift = 5 * dit / 8
            total += levels[0] + 5 * dit
            for k, point in enumerate(points):
                total += (levels[k + 1] - levels[k]) * 0.5 * (1 + math.erf((error - point - shift) / (spread * math.sqrt(2))))
        return total / 8

    def slope(error):
        total = 0.0
        for dit in range(8):
            for k, point in enumerate(points):
                x = (error - point - 5 * dit / 8) / spread
                total += (levels[k + 1] - levels[k]) * math.exp(-x * x / 2) / (spread * math.sqrt(2 * math.pi))
        return total / 8

    low, high = -10.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if mean(middle) > 0:
            high = middle
        else:
            low = middle
    return slope((low + high) / 2) / 8


def test_short_first_threshold_against_closed_form():
    expected = closed_form_gain(0.85, 0.3)
    found = detector.detector(staircase_corner(0.85, 0.85), 0.3 * D0)
    assert found.gain * D0 / 8 == pytest.approx(expected, rel=1e-4)
    # the closed form itself tells the short first bin from the uniform one
    assert abs(expected - closed_form_gain(1.0, 0.3)) > 0.01


@pytest.mark.parametrize("t1_up, t1_dn", [(0.85, 1.0), (1.0, 0.85), (1.15, 1.0), (1.0, 1.15), (0.85, 1.15),
                                          (1.15, 0.85)])
def test_eight_positions_hold_the_gain_over_t1(t1_up, t1_dn):
    # the budget's window for t1 within 15% of d0 and 0.15 to 0.6 d0 of jitter
    corner = staircase_corner(t1_up, t1_dn)
    for spread in (0.15, 0.3, 0.6):
        assert 0.90 <= detector.detector(corner, spread * D0).gain * D0 / 8 <= 1.04


def test_gain_follows_the_fb_first_side():
    # the positions put the lock point on the FB-first side, so a long FB-first t1 lowers the gain
    # and the same t1 REF first leaves it
    base = detector.detector(staircase_corner(), 0.15 * D0).gain
    assert detector.detector(staircase_corner(1.0, 1.3), 0.15 * D0).gain < 0.8 * base
    assert detector.detector(staircase_corner(1.3, 1.0), 0.15 * D0).gain == pytest.approx(base, rel=0.02)


def test_positions_are_an_input():
    corner = linear_corner()
    nominal = detector.detector(corner, 0.3 * D0)
    assert detector.detector(corner, 0.3 * D0, positions=detector.POSITIONS).gain == nominal.gain
    # a common error of 3% keeps the interleave; positions crowded into one hundredth of a bin each
    # leave the bang-bang gain of no dither
    common = [1.03 * p for p in detector.POSITIONS]
    assert detector.detector(corner, 0.15 * D0, positions=common).gain * D0 / 8 == pytest.approx(1.0, abs=0.06)
    crowded = [dit / 100 for dit in range(8)]
    plain = detector.detector(corner, 0.15 * D0, dither=False).gain
    assert detector.detector(corner, 0.15 * D0, positions=crowded).gain == pytest.approx(plain, rel=0.1)
    assert plain > 2 * nominal.gain
    for broken in (detector.POSITIONS[:7], [math.nan] + list(detector.POSITIONS[1:]),
                   list(detector.POSITIONS[::-1]), [-0.1] + list(detector.POSITIONS[1:])):
        with pytest.raises(ValueError):
            detector.detector(corner, 0.3 * D0, positions=broken)


def test_dither_order_visits_every_eighth():
    assert sorted(detector.DITHER_ORDER) == list(range(8))
    assert list(detector.DITHER_ORDER) == [0, 4, 2, 6, 1, 5, 3, 7]
    eighths = sorted(round(8 * (p % 1)) for p in detector.POSITIONS)
    assert eighths == list(range(8))
    assert detector.POSITIONS[7] == pytest.approx(4.375)


@pytest.mark.parametrize("fraction", [1 / 10, 1 / 5])
def test_undithered_detector_is_bang_bang(fraction):
    corner = linear_corner()
    spread = fraction * D0
    found = detector.detector(corner, spread, dither=False)
    assert found.lock_point == pytest.approx(0, abs=1e-16)
    assert found.gain * D0 / 8 == pytest.approx(D0 / (spread * math.sqrt(2 * math.pi)), rel=0.005)


def test_quantization_of_a_wide_spread():
    # a spread wider than d0 sees a uniform quantizer of step d0
    for dither in (False, True):
        found = detector.detector(linear_corner(), 2 * D0, dither=dither)
        assert math.sqrt(found.quantization) == pytest.approx(D0 / math.sqrt(12), rel=0.03)


def test_detector_each_sign():
    corner = linear_corner()
    for spread in (D0 / 8, D0 / 2):
        assert detector.average_value(corner, 0.5 * D0, spread) > 0
        assert detector.average_value(corner, -0.5 * D0, spread) < 0

    # a short first threshold on one side pulls the mean that way, so the lock point moves away
    short = [D0 * 0.6 + D0 * (fixed.stage_time(n) - 1) for n in range(1, 32)]
    long = [D0 * fixed.stage_time(n) for n in range(1, 32)]
    fb_short = detector.detector(linear_corner(thresholds_dn=short), D0 / 2, dither=False)
    ref_short = detector.detector(loop.Corner(table=load_case("ideal_corner.json")["table"],
                                              thresholds=short, thresholds_dn=long), D0 / 2, dither=False)
    assert fb_short.lock_point > 1e-12
    assert ref_short.lock_point == pytest.approx(-fb_short.lock_point, rel=1e-6)
    assert ref_short.gain == pytest.approx(fb_short.gain, rel=1e-6)


def test_detector_needs_jitter():
    for spread in (0.0, -1e-12, math.nan):
        with pytest.raises(ValueError):
            detector.detector(linear_corner(), spread)


# jitter integrals

def test_integral_of_inverse_square():
    frequency = noise.grid()
    level = 3e-24
    expected = math.sqrt(level * (1 / noise.LOW - 1 / noise.HIGH))
    assert noise.integrate(frequency, level / frequency**2) == pytest.approx(expected, rel=1e-3)

    # a ring of c2 / f^2 alone, in edge time at its carrier
    source = {"c3": 0.0, "c2": 100.0}
    rms = noise.integrate(frequency, noise.free_running(source, frequency, 600e6))
    assert rms == pytest.approx(math.sqrt(2 * 100.0 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * 600e6), rel=1e-3)


def test_integral_refuses_a_short_or_broken_spectrum():
    frequency = noise.grid(20e3, 50e6)
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.ones_like(frequency))
    frequency = noise.grid()
    broken = np.ones_like(frequency)
    broken[10] = math.nan
    with pytest.raises(ValueError):
        noise.integrate(frequency, broken)


def test_residue_lines():
    def flat(frequency):
        return np.ones_like(frequency, dtype=complex)

    # every line passed whole gives the pattern's own rms, its mean excluded
    for pattern in ([1, 0, -1, 0], [1, -1, 1, -1], [3, -1, -1, -1]):
        values = np.array(pattern, dtype=float) * 1e-12
        assert noise.residue_rms(values, flat) == pytest.approx(np.std(values), rel=1e-9)
    with pytest.raises(ValueError):
        noise.residue_rms([1e-12, math.nan, 0, 0], flat)


def test_noise_data_is_checked():
    good = load_case("noise_tt.json")
    noise.check_noise(good)
    for broken in ({"l1m_dbc": -98.0, "sources": {}},
                   {"sources": good["sources"]},
                   {"l1m_dbc": -98.0, "sources": {"ring": {"c3": 1e7}}},
                   {"l1m_dbc": -98.0, "sources": {"ring": {"c3": 1e7, "c2": math.nan}}},
                   {"l1m_dbc": -98.0, "sources": {"ring": {"c3": -1e7, "c2": 100.0}}},
                   {"l1m_dbc": -98.0, "sources": {"t2d": {"c3": 1e7, "c2": 100.0}}}):
        with pytest.raises(ValueError):
            noise.check_noise(broken)


# rows

def test_bandwidth_at_the_design_values():
    # G*Kp = 0.076, Ki/Kp = 0.03, four samples, 30 MHz pole
    nominal = loop.discrete_bandwidth(0.076, 0.03, latency=4, pole_hz=30e6)
    hand = hand_figures(0.076, 0.03, latency=4)
    assert nominal.bandwidth == pytest.approx(hand[0], rel=0.01)
    assert nominal.bandwidth == pytest.approx(2.43e6, rel=0.01)
    assert nominal.crossover == pytest.approx(1.30e6, rel=0.01)
    assert nominal.phase_margin == pytest.approx(51, abs=0.5)
    assert nominal.peaking_db == pytest.approx(2.5, abs=0.05)

    # the gain error of the budget, against fref/40
    high = loop.discrete_bandwidth(0.076 * 1.17, 0.03, latency=4, pole_hz=30e6)
    low = loop.discrete_bandwidth(0.076 * 0.83, 0.03, latency=4, pole_hz=30e6)
    assert high.bandwidth / 2.5e6 - 1 == pytest.approx(0.19, abs=0.01)
    assert low.bandwidth / 2.5e6 - 1 == pytest.approx(-0.22, abs=0.01)


def test_rows_of_a_linear_corner():
    corner = linear_corner()
    result = rows.figures(corner, load_case("noise_tt.json"))

    # M = 6: one period of 41.67 d0 reads as bin 20 (39.09 to 44.58 d0), LUT 334
    assert result["count_q_m6"] == 334
    detector_gain = result["detector_gain_m6"]
    alpha = fixed.ALPHA_Q[result["band_m6"]] / 256
    g_kp = fixed.KN / 2**19 * (1 / (600e6 * D0)) / (334 / 8) / alpha * detector_gain
    hand = hand_figures(g_kp, 0.03, latency=4)
    assert result["bw_mhz_m6"] * 1e6 == pytest.approx(hand[0], rel=0.01)
    assert 0.9 < detector_gain < 1.05

    bandwidths = [result[f"bw_mhz_m{m}"] for m in range(4, 9)]
    assert result["bw_error_pct"] == pytest.approx(100 * max(abs(b / 2.5 - 1) for b in bandwidths))
    jitters = [result[f"jitter_m{m}_ps"] for m in range(4, 9)]
    assert result["jitter_ps"] == max(jitters)
    parts = [value for name, value in result.items()
             if name.startswith("jitter_") and name[7:-3] in ("ring", "dac", "t2d", "code", "ref")]
    assert len(parts) == 5
    assert math.sqrt(sum(p**2 for p in parts)) == pytest.approx(result["jitter_ps"], rel=1e-3)


def test_rows_follow_the_ring_noise():
    corner = linear_corner()
    quiet = load_case("noise_tt.json")
    loud = json.loads(json.dumps(quiet))
    for source in loud["sources"].values():
        source["c3"] *= 4
        source["c2"] *= 4
    low = rows.figures(corner, quiet)
    high = rows.figures(corner, loud)
    assert high["jitter_ring_ps"] > 1.8 * low["jitter_ring_ps"]
    assert high["jitter_ps"] > low["jitter_ps"]


@pytest.mark.parametrize("order", [1, -1])
def test_rows_pick_the_worst_m(monkeypatch, order):
    bandwidths = dict(zip(range(4, 9), [2.4e6, 3.1e6, 2.5e6, 1.8e6, 2.6e6][::order]))
    jitters = dict(zip(range(4, 9), [7e-12, 9e-12, 8e-12, 6e-12, 8.5e-12][::order]))

    def fake(corner, dco_noise, m, dither=True, positions=None):
        found = detector.Detector(0.0, 8 / D0, 0.0, np.zeros(8))
        parts = {"ring": jitters[m], "total": jitters[m]}
        return rows.Point(m, 5, 512, 334, (100, 3), found, 0.076, 0.03, bandwidths[m], 2.5, parts)

    monkeypatch.setattr(rows, "operating_point", fake)
    result = rows.figures(linear_corner(), load_case("noise_tt.json"))
    worst = max(bandwidths, key=lambda m: abs(bandwidths[m] / 2.5e6 - 1))
    assert result["bw_error_pct"] == pytest.approx(100 * abs(bandwidths[worst] / 2.5e6 - 1))
    assert result["jitter_worst_m"] == max(jitters, key=jitters.get)
    assert result["jitter_ps"] == pytest.approx(9.0)


def test_rows_refuse_a_table_short_of_the_range():
    table = load_case("band_table.json")["table"]
    corner = loop.Corner(table=table, d0=D0)
    with pytest.raises(ValueError):
        rows.figures(corner, load_case("noise_tt.json"))
    with pytest.raises(ValueError):
        rows.figures(linear_corner(), {"l1m_dbc": -98.0})


def test_jitter_is_seeded():
    corner = linear_corner()
    first = loop.simulate(corner, 6, 5, 512, 60, jitter=5e-12, seed=3)
    again = loop.simulate(corner, 6, 5, 512, 60, jitter=5e-12, seed=3)
    other = loop.simulate(corner, 6, 5, 512, 60, jitter=5e-12, seed=4)
    assert np.array_equal(first.code, again.code)
    assert not np.array_equal(first.code, other.code)
    with pytest.raises(ValueError):
        loop.simulate(corner, 6, 5, 512, 60, jitter=-5e-12)


def test_rows_pass_the_measured_positions(monkeypatch):
    seen = []
    real = detector.detector

    def spy(corner, sigma, dither=True, positions=None):
        seen.append(positions)
        return real(corner, sigma, dither, positions)

    monkeypatch.setattr(detector, "detector", spy)
    measured = [0.0, 0.63, 1.26, 1.88, 2.51, 3.13, 3.76, 4.39]
    rows.operating_point(linear_corner(), load_case("noise_tt.json"), 6, positions=measured)
    assert seen and all(positions == measured for positions in seen)


def test_dither_correction_cancels_each_position():
    # the correction restores each DIT's sample, so the pattern it leaves is small and the lock point
    # stays near zero; a correction of the wrong sign would leave 2.9 d0 rms and a 4.4 d0 offset
    found = detector.detector(linear_corner(), 0.3 * D0)
    assert abs(found.lock_point) < 0.1 * D0
    assert np.std(found.residue) < 0.1 * D0

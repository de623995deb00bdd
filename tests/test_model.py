import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import fixed, loop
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

def hand_figures(g_kp, ki_over_kp):
    period = 10e-9
    tau = 1 / (2 * math.pi * 30e6)
    a = math.exp(-period / tau)
    frequency = np.arange(1e3, 20e6, 1e3)
    zi = np.exp(-2j * math.pi * frequency * period)

    # zero-order hold of 1 / (s^2 (1 + s tau)) by partial fractions, over one period
    dco = (period * zi / (1 - zi) - tau + tau * (1 - zi) / (1 - a * zi)) / period
    open_loop = g_kp * (1 + ki_over_kp / (1 - zi)) * zi**2 * dco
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
    base = loop.discrete_bandwidth(0.085)
    assert loop.discrete_bandwidth(0.085, latency=4).peaking_db > base.peaking_db
    assert loop.discrete_bandwidth(0.17).bandwidth > 1.5 * base.bandwidth
    assert not loop.discrete_bandwidth(-0.085).stable
    assert not loop.discrete_bandwidth(0.085, latency=40).stable


def test_loop_gain_of_ideal_corner():
    # period 1/600 MHz = 138.9 d0 reads as bin 29, count 1089/8; alpha is 1 against the table's 0.95
    corner = ideal_corner()
    assert loop.calibration_count(corner, 5, 512) == 1089
    g_kp, ki_over_kp = loop.loop_gain(corner, 6, 5, 512)
    expected = 0.085 * (1 / (600e6 * 12e-12)) / (0.95 * 1089 / 8)
    assert g_kp == pytest.approx(expected, rel=0.01)
    assert ki_over_kp == pytest.approx(0.03, rel=0.01)
    assert loop.bandwidth_ratio_error(corner, 6, 5, 512) > 0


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
    # the code of edge 100 moves the DAC at edge 102, before that only the limit cycle
    assert abs(trace.fine[101] - trace.fine[99]) <= 1
    assert direction * (trace.fine[102] - trace.fine[101]) >= 20
    assert abs(trace.error[103]) < abs(trace.error[102]) - 10e-12

    assert np.abs(trace.error[-100:]).max() < 3 * corner.d0
    assert trace.lock[-1]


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
        if n >= 2:
            integral += ki_over_kp * g_kp * error[n - 2]
            code[n] = g_kp * error[n - 2] + integral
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


@pytest.mark.parametrize("target", [390e6, 403e6, 806e6, 900e6])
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

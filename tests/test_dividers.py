import pathlib

import numpy as np
import pytest

from benches import dividers, measure

spice = dividers.spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "dividers"
NS = 1e-9
PS = 1e-12


def fb_train(first, m, period, count):
    return [first + k * m * period for k in range(count)]


# restart error

def test_restart_error_late():
    ref = [0.0, 10 * NS, 20 * NS]
    assert dividers.restart_error([10.2 * NS, 20.2 * NS], ref, 0.5 * NS) == pytest.approx(0.2 * NS)


def test_restart_error_early():
    ref = [0.0, 10 * NS, 20 * NS]
    assert dividers.restart_error([9.7 * NS, 19.7 * NS], ref, 0.5 * NS) == pytest.approx(-0.3 * NS)


def test_restart_error_ignores_edges_before_release():
    ref = [0.0, 10 * NS, 20 * NS]
    assert dividers.restart_error([0.3 * NS, 9.9 * NS], ref, 0.5 * NS) == pytest.approx(-0.1 * NS)


def test_restart_error_due_edge_is_the_next_reference_edge():
    ref = [0.0, 10 * NS, 20 * NS, 30 * NS]
    assert dividers.restart_error([20.1 * NS], ref, 10.4 * NS) == pytest.approx(0.1 * NS)


@pytest.mark.parametrize("fb, ref, release", [
    ([0.2 * NS], [0.0, 10 * NS], 0.5 * NS),
    ([10.2 * NS], [10 * NS, 20 * NS], 0.5 * NS),
    ([10.2 * NS], [0.0], 0.5 * NS),
])
def test_restart_error_broken_input_fails(fb, ref, release):
    with pytest.raises(ValueError):
        dividers.restart_error(fb, ref, release)


def test_release_is_the_last_fall():
    time = np.array([0.0, 1, 2, 3, 4, 5]) * NS
    restart = np.array([1.8, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert dividers.release_time(time, restart, 0.9) == pytest.approx(3.5 * NS)


def test_release_missing_fails():
    with pytest.raises(ValueError):
        dividers.release_time(np.array([0.0, 1 * NS]), np.array([1.8, 1.8]), 0.9)


# token count

def test_count_one_token():
    period = 10 * NS / 6
    fb = fb_train(20.3 * NS, 6, period, 3)
    assert dividers.count_ok(fb, 10.5 * NS, 42 * NS, 6, period, due=20 * NS)


def test_count_double_token_fails():
    period = 10 * NS / 6
    fb = sorted(fb_train(20.3 * NS, 6, period, 3) + fb_train(25.3 * NS, 6, period, 3))
    assert not dividers.count_ok(fb, 10.5 * NS, 42 * NS, 6, period, due=20 * NS)


def test_count_lost_token_fails():
    period = 10 * NS / 6
    assert not dividers.count_ok([20.3 * NS], 10.5 * NS, 42 * NS, 6, period, due=20 * NS)


def test_count_missing_last_edge_fails():
    period = 10 * NS / 6
    fb = fb_train(20.3 * NS, 6, period, 2)
    assert not dividers.count_ok(fb, 10.5 * NS, 42 * NS, 6, period, due=20 * NS)


def test_count_wrong_modulus_fails():
    period = 10 * NS / 6
    fb = fb_train(20.3 * NS, 5, period, 4)
    assert not dividers.count_ok(fb, 10.5 * NS, 42 * NS, 6, period, due=20 * NS)


@pytest.mark.parametrize("first", [20 * NS + 1.7 * NS, 20 * NS - 1.7 * NS])
def test_count_first_edge_a_period_off_fails(first):
    period = 10 * NS / 6
    fb = fb_train(first, 6, period, 3)
    assert not dividers.count_ok(fb, 10.5 * NS, first + 21 * NS, 6, period, due=20 * NS)


def test_count_without_due_edge():
    period = 1 / 1.5e9
    fb = fb_train(8 * NS, 8, period, 4)
    assert dividers.count_ok(fb, 4 * NS, fb[-1] + 2 * NS, 8, period)


def test_count_bad_window_fails():
    with pytest.raises(ValueError):
        dividers.count_ok([1 * NS, 2 * NS], 5 * NS, 4 * NS, 6, 1 * NS)


def single_release(path):
    """Result of a waveform with one release, its FB edges counted to the end of the file."""
    data = dividers.waves(path)
    time = data["time"]
    release = dividers.release_time(time, data["v(restart)"], 0.9)
    edges = (measure.edges(time, data["v(ckref)"], 0.9), measure.edges(time, data["v(fb)"], 0.9))
    return dividers.restart_result(edges, 6, release, float(time[-1]))


def test_restart_result_from_file():
    result = single_release(CASES / "restart_m6.txt")
    assert result["release"] == pytest.approx(10.5 * NS, abs=2 * PS)
    assert result["error"] == pytest.approx(0.3 * NS, abs=2 * PS)
    assert result["ok"]


def test_restart_result_double_token_from_file():
    result = single_release(CASES / "restart_m6_double.txt")
    assert result["error"] == pytest.approx(0.3 * NS, abs=2 * PS)
    assert not result["ok"]


def test_restart_waveform_missing_file_fails():
    with pytest.raises(ValueError):
        single_release(CASES / "no_such_case.txt")


# runs of releases

def test_run_known_answer():
    results = dividers.restart_run(CASES / "restart_run_m6.txt", [6, 6], 0.9, 2)
    assert [r["release"] for r in results] == pytest.approx([10.5 * NS, 40.5 * NS], abs=2 * PS)
    assert results[0]["error"] == pytest.approx(0.3 * NS, abs=2 * PS)
    assert results[1]["error"] == pytest.approx(-0.8 * NS, abs=2 * PS)
    assert all(r["ok"] for r in results)


def test_run_double_token_fails_its_own_release_only():
    results = dividers.restart_run(CASES / "restart_run_m6_double.txt", [6, 6], 0.9, 2)
    assert results[0]["ok"]
    assert not results[1]["ok"]


def test_run_longer_count_than_the_window_fails():
    with pytest.raises(ValueError):
        dividers.restart_run(CASES / "restart_run_m6.txt", [6, 6], 0.9, 3)


def test_run_restart_set_inside_a_count_fails():
    with pytest.raises(ValueError):
        dividers.restart_run(CASES / "restart_run_m6_short.txt", [6, 6], 0.9, 2)


@pytest.mark.parametrize("ms", [[6], [6, 6, 6]])
def test_run_release_count_mismatch_fails(ms):
    with pytest.raises(ValueError):
        dividers.restart_run(CASES / "restart_run_m6.txt", ms, 0.9, 2)


def test_run_missing_file_fails():
    with pytest.raises(ValueError):
        dividers.restart_run(CASES / "no_such_run.txt", [6, 6], 0.9, 2)


def test_sweep_cases_not_in_runs_of_four_fail(tmp_path):
    ctx = spice.Context(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 1.8, 27)
    with pytest.raises(ValueError):
        dividers.restart_sweep(ctx, dividers.APERTURE_CASES[:6], 2, "sweep")
    assert not (tmp_path / "sweep").exists()


# restart bounds

def sawtooth(offsets, centre, period):
    """Error of a release with a CKV edge at each offset from the aperture: late before it, early after."""
    return [(offset, offset + centre + (period / 2 if offset < 0 else -period / 2)) for offset in offsets]


@pytest.mark.parametrize("centre", [40 * PS, -250 * PS])
def test_bounds_known_answer(centre):
    period = 1.25 * NS
    early, late = dividers.restart_bounds(sawtooth([-12 * PS, 12 * PS, -128 * PS, 128 * PS], centre, period), period)
    assert early == pytest.approx(centre - period / 2 - 12 * PS)
    assert late == pytest.approx(centre + period / 2 + 12 * PS)


def test_bounds_widen_by_the_gap_around_the_aperture():
    period = 1.25 * NS
    samples = sawtooth([-30 * PS, 8 * PS, 30 * PS], 0.0, period)
    early, late = dividers.restart_bounds(samples, period)
    assert early == pytest.approx(-period / 2 - 30 * PS)
    assert late == pytest.approx(period / 2 + 8 * PS)


def test_bounds_take_the_extremes_in_either_order():
    period = 2.5 * NS
    samples = [(-2 * PS, 1.30 * NS), (-16 * PS, 1.31 * NS), (2 * PS, -1.21 * NS), (16 * PS, -1.20 * NS)]
    for order in (samples, samples[::-1]):
        early, late = dividers.restart_bounds(order, period)
        assert early == pytest.approx(-1.218 * NS)
        assert late == pytest.approx(1.328 * NS)


def test_bounds_one_side_only_fails():
    period = 1.25 * NS
    with pytest.raises(ValueError):
        dividers.restart_bounds([(1 * PS, 0.1 * NS), (8 * PS, 0.107 * NS)], period)


def test_bounds_error_against_the_edge_fails():
    period = 1.25 * NS
    samples = [(offset, -error) for offset, error in sawtooth([-12 * PS, 12 * PS, -128 * PS, 128 * PS], 0.0, period)]
    with pytest.raises(ValueError):
        dividers.restart_bounds([(o, e - 2 * o) for o, e in samples], period)


def test_bounds_no_samples_fail():
    with pytest.raises(ValueError):
        dividers.restart_bounds([], 1.25 * NS)


# divide-by-L pulses

def square(widths, level=1.8, step=1 * PS):
    """A waveform whose successive pulse widths, alternately high and low, are given."""
    time, value, t, high = [0.0], [0.0], 0.0, False
    for width in widths:
        t += width
        time += [t - step, t]
        value += [level if high else 0.0, 0.0 if high else level]
        high = not high
    return np.array(time), np.array(value)


def test_shortest_pulse_finds_a_runt():
    period = 2.5 * NS
    time, wave = square([10 * NS, 1.25 * NS, 1.25 * NS, 0.3 * NS, 1.25 * NS, 1.25 * NS, 10 * NS])
    shortest, ratio, count = dividers.shortest_pulses(time, wave, 0.9, [(0.0, 30 * NS, 1)], period)
    assert shortest == pytest.approx(0.3 * NS, abs=3 * PS)
    assert ratio == pytest.approx(0.3 / 1.25, abs=0.01)
    assert count == 6


def test_shortest_pulse_clean_train():
    period = 2.5 * NS
    time, wave = square([10 * NS] + [1.25 * NS] * 8 + [10 * NS])
    shortest, ratio, _ = dividers.shortest_pulses(time, wave, 0.9, [(0.0, 30 * NS, 1)], period)
    assert ratio == pytest.approx(1.0, abs=0.01)


def test_shortest_pulse_judged_against_the_smaller_l():
    period = 2.5 * NS
    time, wave = square([10 * NS, 5 * NS, 5 * NS, 10 * NS])
    _, ratio_l4, _ = dividers.shortest_pulses(time, wave, 0.9, [(0.0, 30 * NS, 4)], period)
    _, ratio_both, _ = dividers.shortest_pulses(time, wave, 0.9, [(0.0, 30 * NS, 4), (12 * NS, 30 * NS, 2)], period)
    assert ratio_l4 == pytest.approx(1.0, abs=0.01)
    assert ratio_both == pytest.approx(2.0, abs=0.01)


def test_shortest_pulse_broken_wave_fails():
    with pytest.raises(ValueError):
        dividers.shortest_pulses(np.array([0.0, 1 * NS]), np.array([0.0, np.nan]), 0.9, [(0.0, 1 * NS, 1)], 1 * NS)


# deck settings

def test_deck_setting_missing_fails(tmp_path):
    ctx = spice.Context(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 1.8, 27)
    with pytest.raises(spice.SimError):
        dividers.deck(ctx, "divm_restart", {"let no_such_setting =": "1"})


def test_deck_setting_replaced(tmp_path):
    ctx = spice.Context(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 1.8, 27)
    text = dividers.deck(ctx, "divm_restart", {"let cycles =": "2"})
    assert "let cycles = 2" in text.splitlines()
    assert text.splitlines()[0].startswith("rodac divide-by-M")


def pulses(time, edges, width):
    """A 0/1.8 V wave that is high for width after each edge."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 1.8
    return wave


def restart_wave(release, fb_edge, period=1.6e-9):
    time = np.arange(0, 20e-9, 1e-12)
    ckv = np.arange(0.5e-9, 20e-9, period)
    return {"time": time, "v(restart)": np.where(time < release, 1.8, 0.0),
            "v(ckv)": pulses(time, ckv, period / 2), "v(fb)": pulses(time, [fb_edge], 2e-9)}


def test_restart_rule_known_answer():
    # CKV edges at 0.5 + 1.6 k ns; release at 3.0 ns, six edges up to 11.7 ns, FB 350 ps after
    rule = dividers.restart_rule(restart_wave(3.0e-9, 12.05e-9), 0.9)
    assert rule[0][0] == 6
    assert rule[0][1] == pytest.approx(350e-12, abs=3e-12)


def test_restart_rule_fewer_edges_before_the_aperture():
    rule = dividers.restart_rule(restart_wave(3.0e-9, 10.45e-9), 0.9)
    assert rule[0][0] == 5


def test_restart_rule_without_fb_fails():
    wave = restart_wave(3.0e-9, 12.05e-9)
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        dividers.restart_rule(wave, 0.9)


def test_restart_rule_without_release_fails():
    wave = restart_wave(3.0e-9, 12.05e-9)
    wave["v(restart)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        dividers.restart_rule(wave, 0.9)

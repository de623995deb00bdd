import math
import pathlib

import numpy as np
import pytest

from benches import ring_noise, spice

SPLIT = """Title: rodac ring current noise at one band and fine code
Date: Mon Dec 21 05:14:44  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 9
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise.m.xdco.xring.xmd1.xm.msky130_fd_pr__nfet_01v8\tvoltage-density
\t3\tonoise.m.xdco.xring.xmd1.xm.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t4\tonoise.m.xdco.xring.xmd1.xm.msky130_fd_pr__nfet_01v8.id\tvoltage-density
\t5\tonoise_r.xdco.xring.xmd1.xr.x0.rend1\tvoltage-density
\t6\tonoise_r.xdco.xring.xmd1.xr.x0.rend1_thermal\tvoltage-density
\t7\tonoise.m.xdco.xdac.xc0.xs.msky130_fd_pr__pfet_01v8_lvt\tvoltage-density
\t8\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+04
\t1.0e-3
\t3.0e-8
\t2.9e-8
\t0.77e-8
\t4.0e-8
\t4.0e-8
\t1.0e-8
\t5.1e-8
 1\t1.000000000000000e+06
\t1.0e-3
\t1.0e-8
\t0.6e-8
\t0.8e-8
\t2.0e-8
\t2.0e-8
\t2.0e-8
\t3.0e-8
"""


def write_split(folder, points=2):
    """The hand-written noise summary, written where the test reads it; a wrong point count makes it short."""
    path = folder / "split.raw"
    path.write_text(SPLIT.replace("No. Points: 2", f"No. Points: {points}"))
    return path


def _edges(f_start, f_end, tau, t_step, stop, delay=0.0):
    """Edge times of a clock whose frequency settles with one pole after t_step plus a delay."""
    t = np.arange(0, stop, 1e-12)
    late = np.maximum(t - t_step - delay, 0)
    freq = np.where(t < t_step + delay, f_start, f_end + (f_start - f_end) * np.exp(-late / tau))
    phase = np.cumsum(freq) * 1e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


# element split of a noise summary
def test_read_raw_known_file(tmp_path):
    vectors = ring_noise.read_raw(write_split(tmp_path))
    assert vectors["frequency"] == pytest.approx([1e4, 1e6])
    assert vectors["onoise_spectrum"] == pytest.approx([5.1e-8, 3.0e-8])
    assert len(vectors) == 9


def test_read_raw_short_file_fails(tmp_path):
    with pytest.raises(spice.SimError):
        ring_noise.read_raw(write_split(tmp_path, points=3))


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimError):
        ring_noise.read_raw(tmp_path / "absent.raw")


def test_element_contributions_keep_totals_only(tmp_path):
    elements = ring_noise.element_contributions(ring_noise.read_raw(write_split(tmp_path)))
    assert sorted(elements) == ["xdco.xdac.xc0.xs.msky130_fd_pr__pfet_01v8_lvt",
                                "xdco.xring.xmd1.xm.msky130_fd_pr__nfet_01v8",
                                "xdco.xring.xmd1.xr.x0.rend1"]
    assert elements["xdco.xring.xmd1.xm.msky130_fd_pr__nfet_01v8"] == pytest.approx([9e-16, 1e-16])
    assert elements["xdco.xring.xmd1.xr.x0.rend1"] == pytest.approx([16e-16, 4e-16])


def test_group_contributions_sums_by_instance(tmp_path):
    elements = ring_noise.element_contributions(ring_noise.read_raw(write_split(tmp_path)))
    groups = ring_noise.group_contributions(elements, 3)
    assert groups["xdco.xring.xmd1"] == pytest.approx([25e-16, 5e-16])
    assert groups["xdco.xdac.xc0"] == pytest.approx([1e-16, 4e-16])
    # the dac cell leads at 1 MHz and the diode at 10 kHz, so the order must follow the column
    assert max(groups, key=lambda key: groups[key][0]) == "xdco.xring.xmd1"


def test_element_contributions_without_elements_fails():
    with pytest.raises(spice.SimError):
        ring_noise.element_contributions({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1e-8])})


# current-node pole from edge times
@pytest.mark.parametrize("f_end", [620e6, 580e6])
@pytest.mark.parametrize("pole", [30e6, 90e6])
def test_settling_pole_fast_and_both_signs(f_end, pole):
    edges = _edges(600e6, f_end, 1 / (2 * math.pi * pole), 20e-9, 70e-9)
    assert ring_noise.settling_pole(edges, 20e-9) == pytest.approx(pole, rel=0.03)


def test_settling_pole_delay_does_not_raise_the_pole():
    edges = _edges(600e6, 620e6, 1 / (2 * math.pi * 60e6), 20e-9, 70e-9, delay=0.5e-9)
    assert ring_noise.settling_pole(edges, 20e-9) <= 60e6 * 1.01


def test_settling_pole_too_few_cycles_fails():
    edges = _edges(600e6, 620e6, 2e-9, 20e-9, 30e-9)
    with pytest.raises(ValueError):
        ring_noise.settling_pole(edges, 20e-9)


# swing gain from the two probe runs
def _probe(f_up, f_down, swing_up, swing_down, periods=ring_noise.SWING_PERIODS):
    return {"swing_ta_up": 10e-9, "swing_tb_up": 10e-9 + periods / f_up, "swing_up": swing_up,
            "swing_ta_down": 10e-9, "swing_tb_down": 10e-9 + periods / f_down, "swing_down": swing_down}


def test_swing_gain_known_answer():
    # the frequency falls 1% for a swing 2% larger
    figures = _probe(600e6 * 0.99, 600e6, 0.459, 0.45)
    assert ring_noise.swing_gain(figures) == pytest.approx(math.log(0.99) / math.log(1.02), rel=1e-6)


def test_swing_gain_sign_follows_the_runs():
    rising = ring_noise.swing_gain(_probe(606e6, 600e6, 0.459, 0.45))
    falling = ring_noise.swing_gain(_probe(600e6, 606e6, 0.459, 0.45))
    assert rising > 0 > falling
    assert rising == pytest.approx(-falling, rel=1e-6)


def test_swing_gain_missing_measurement_fails():
    figures = _probe(600e6, 606e6, 0.459, 0.45)
    del figures["swing_tb_down"]
    with pytest.raises(spice.SimError):
        ring_noise.swing_gain(figures)


def test_swing_gain_unmoved_swing_fails():
    with pytest.raises(spice.SimError):
        ring_noise.swing_gain(_probe(600e6, 606e6, 0.45, 0.45))

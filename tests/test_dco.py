import math
import pathlib
import re

import numpy as np
import pytest

from benches import dco, ring_noise, spice
from model import fixed

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "dco"


# flicker fit of a relative current noise spectrum (1e-10/f + 1e-17 per Hz)
def test_fit_flicker_known_spectrum():
    freqs, density = ring_noise.read_columns(CASES / "spectrum.txt")
    a, b = ring_noise.fit_flicker(freqs, density)
    assert a == pytest.approx(1e-10, rel=0.02)
    assert b == pytest.approx(1e-17, rel=0.05)


def test_fit_flicker_garbled_file_fails():
    with pytest.raises(spice.SimError):
        ring_noise.read_columns(CASES / "spectrum_garbled.txt")


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimError):
        ring_noise.read_columns(tmp_path / "absent.txt")


def test_fit_flicker_too_few_points_fails():
    with pytest.raises(ValueError):
        ring_noise.fit_flicker([1e3, 1e8], [1e-7, 1e-9])


# phase noise terms: 600 MHz, alpha 0.9, S = 1e-13/Hz at 1 MHz gives -78 dBc/Hz
def test_phase_noise_terms_flicker():
    c3, c2 = ring_noise.phase_noise_terms(1e-7, 0.0, 600e6, 0.9)
    assert c3 == pytest.approx(600e6 ** 2 * 0.81 * 1e-7 / 2)
    assert c2 == 0.0
    assert ring_noise.l_dbc(c3, c2, 1e6) == pytest.approx(-78.36, abs=0.02)


def test_l_dbc_terms_in_both_orders():
    assert ring_noise.l_dbc(1e9, 0.0, 1e6) == pytest.approx(-90.0)
    assert ring_noise.l_dbc(0.0, 1e3, 1e6) == pytest.approx(-90.0)
    assert ring_noise.l_dbc(1e9, 1e3, 1e6) == pytest.approx(-90.0 + 10 * math.log10(2))


def test_l_dbc_zero_fails():
    with pytest.raises(ValueError):
        ring_noise.l_dbc(0.0, 0.0, 1e6)


# edges and first-order settling of the cycle frequency
def _edges(f_start, f_end, tau, t_step, stop):
    edges, t = [], 0.0
    while t < stop:
        f = f_start if t < t_step else f_end + (f_start - f_end) * math.exp(-(t - t_step) / tau)
        t += 1 / f
        edges.append(t)
    return np.array(edges)


def test_rising_edges_interpolates():
    t = np.linspace(0, 4e-9, 401)
    wave = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * t)
    edges = ring_noise.rising_edges(t, wave, 0.9)
    assert np.diff(edges) == pytest.approx([1e-9] * (len(edges) - 1), rel=1e-3)
    falling = ring_noise.rising_edges(t, -wave + 1.8, 0.9)
    assert falling[0] == pytest.approx(0.5e-9, rel=1e-3)
    assert edges[0] == pytest.approx(1e-9, rel=1e-3)


@pytest.mark.parametrize("f_end", [620e6, 580e6])
def test_settling_pole_both_signs(f_end):
    tau = 1 / (2 * math.pi * 30e6)
    edges = _edges(600e6, f_end, tau, 20e-9, 60e-9)
    assert ring_noise.settling_pole(edges, 20e-9, skip=0) == pytest.approx(30e6, rel=0.05)


def test_settling_pole_slow_step():
    tau = 1 / (2 * math.pi * 12e6)
    edges = _edges(600e6, 620e6, tau, 20e-9, 80e-9)
    assert ring_noise.settling_pole(edges, 20e-9, skip=0) == pytest.approx(12e6, rel=0.05)


def test_settling_pole_no_step_fails():
    edges = _edges(600e6, 600e6, 1e-9, 20e-9, 60e-9)
    with pytest.raises(ValueError):
        ring_noise.settling_pole(edges, 20e-9)


# dac ratios and the gain table
def _currents(unit=8e-9, base=1600, per_band=790):
    table = {}
    for band in range(16):
        table[(band, 0)] = (base + per_band * band) * unit
        table[(band, 1023)] = (base + per_band * band + 1023) * unit
    return table


def test_dac_units_known():
    unit, x_b = dco.dac_units(_currents())
    assert unit == pytest.approx(8e-9)
    assert x_b[0] == pytest.approx(1600)
    assert x_b[15] == pytest.approx(1600 + 15 * 790)


def test_dac_units_reversed_span_fails():
    currents = {key: -value for key, value in _currents().items()}
    with pytest.raises(spice.SimError):
        dco.dac_units(currents)


def _table(alpha, x_b, f_bottom=250.0):
    scale = f_bottom / x_b[0] ** alpha
    return {(band, code): scale * (x_b[band] + code) ** alpha for band in x_b for code in (0, 1023)}


def test_band_alpha_known():
    _, x_b = dco.dac_units(_currents())
    table = _table(0.85, x_b)
    assert dco.band_alpha(table, x_b, 3) == pytest.approx(0.85)
    assert dco.band_alpha(_table(1.1, x_b), x_b, 3) == pytest.approx(1.1)


def test_gain_table_error_sign():
    # the logic's table holds alpha and X_b by band
    x_b = {band: fixed.XB[band] for band in range(16)}
    low = dco.gain_table(_table(0.80, x_b), x_b)
    high = dco.gain_table(_table(1.10, x_b), x_b)
    for m in dco.MULTIPLIERS:
        assert low[m]["gain_error_pct"] == pytest.approx(100 * (fixed.ALPHA_Q[low[m]["band"]] / 256 / 0.80 - 1))
        assert high[m]["gain_error_pct"] == pytest.approx(100 * (fixed.ALPHA_Q[high[m]["band"]] / 256 / 1.10 - 1))
        assert low[m]["alpha"] == pytest.approx(0.80)
    assert all(row["gain_error_pct"] > 0 for row in low.values())
    assert all(row["gain_error_pct"] < 0 for row in high.values())


def _band_table(alphas, x_b, f_bottom=250.0):
    # each band starts on one curve and rises with its own alpha across the fine range
    table = {}
    for band in x_b:
        table[(band, 0)] = f_bottom * (x_b[band] / x_b[0]) ** 0.9
        table[(band, 1023)] = table[(band, 0)] * ((x_b[band] + 1023) / x_b[band]) ** alphas[band]
    return table


def test_gain_table_follows_the_band():
    # a DCO with the logic's own alpha in every band: no gain error at any M
    x_b = {band: fixed.XB[band] for band in range(16)}
    rows = dco.gain_table(_band_table([alpha / 256 for alpha in fixed.ALPHA_Q], x_b), x_b)
    assert len({row["band"] for row in rows.values()}) >= 4
    for row in rows.values():
        assert row["alpha"] == pytest.approx(fixed.ALPHA_Q[row["band"]] / 256)
        assert row["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_gain_table_out_of_range_fails():
    x_b = {band: fixed.XB[band] for band in range(16)}
    with pytest.raises(spice.SimError):
        dco.gain_table(_table(0.80, x_b, f_bottom=50.0), x_b)


def test_worst_keeps_sign_in_both_orders():
    assert dco.worst([3.0, -5.0, 4.0]) == -5.0
    assert dco.worst([-5.0, 3.0, 6.0]) == 6.0
    with pytest.raises(ValueError):
        dco.worst([])


# impulse sensitivity: edges delayed by a known amount after each kick
@pytest.mark.parametrize("shift", [3e-12, -2e-12])
def test_kick_shifts_known(shift):
    period = 1 / 600e6
    edges = np.arange(0, 60) * period + 0.1e-9
    kicks = [10.3 * period, 20.7 * period, 30.5 * period]
    for t_kick in kicks:
        edges[edges > t_kick] += shift
    shifts, phases = ring_noise.kick_shifts(edges, kicks, period)
    assert shifts == pytest.approx([shift] * 3, abs=1e-15)
    assert phases == pytest.approx([0.3 - 0.1e-9 / period + 0.0, 0.7 - 0.1e-9 / period, 0.5 - 0.1e-9 / period],
                                   abs=1e-2)


def test_kick_shifts_missing_edges_fails():
    period = 1 / 600e6
    edges = np.arange(0, 5) * period
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(edges, [10.3 * period], period)


# line sources of the decks: levels against the logic's code split
BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def _level(expression, band, fine, vdd=1.8):
    text = expression.strip("{}").replace("floor", "math.floor")
    condition = re.fullmatch(r"\((.*)\) \? vdd : 0", text)
    if condition:
        return vdd if eval(condition.group(1), {"math": math, "band": band, "fine": fine}) else 0.0
    return eval(text, {"math": math, "band": band, "fine": fine, "vdd": vdd})


def _sources(path):
    sources = {}
    for line in path.read_text().splitlines():
        match = re.match(r"vs_(\w+) (\S+) 0 (.*)$", line)
        if match:
            assert match.group(1) not in sources
            sources[match.group(1)] = (match.group(2), match.group(3))
    return sources


@pytest.mark.parametrize("band, fine", [(0, 0), (5, 415), (15, 1023), (9, 32), (3, 31)])
def test_static_lines_follow_the_code(band, fine):
    sources = _sources(BENCHES / "dco_lines.sp")
    assert sorted(sources) == sorted(dco.LINES)
    levels = dco.line_levels(band, fine)
    for line, (node, value) in sources.items():
        assert node == line
        assert _level(value, band, fine) == (1.8 if levels[line] else 0.0)


@pytest.mark.parametrize("band, fine, step", [(5, 415, 128), (2, 980, -128), (0, 0, 128)])
def test_pole_lines_step_only_thermometer_cells(band, fine, step):
    sources = _sources(BENCHES / "dco_pole.sp")
    assert sorted(sources) == sorted(dco.LINES)
    before, after = dco.line_levels(band, fine), dco.line_levels(band, fine + step)
    deck = (BENCHES / "dco_pole.sp").read_text()
    for line, (node, value) in sources.items():
        if line.startswith("F") and not line.startswith("FB"):
            # through a kit buffer, from the level before the step to the level after it
            assert node == f"s_{line}"
            assert f"xbuf_{line} s_{line} 0 0 VDD VDD {line} sky130_fd_sc_hd__buf_2" in deck
            points = re.fullmatch(r"pwl\(0 (\{.*?\}) \{t_step\} (\{.*?\}) \{t_step\+30p\} (\{.*?\})\)", value)
            assert points
            start, hold, end = (_level(points.group(k).replace("fine_step", str(step)), band, fine)
                                for k in (1, 2, 3))
            assert start == hold == (1.8 if before[line] else 0.0)
            assert end == (1.8 if after[line] else 0.0)
        else:
            assert node == line
            assert _level(value, band, fine) == (1.8 if before[line] else 0.0) == (1.8 if after[line] else 0.0)


def test_pole_step_off_the_thermometer_fails():
    with pytest.raises(spice.SimError):
        ring_noise.pole(None, 5, 415, step=100)


def test_pole_step_on_the_thermometer_reaches_the_run(monkeypatch, tmp_path):
    class Reached(Exception):
        pass

    def run(deck, workdir, name):
        assert ".param band=5 fine=415 fine_step=-128" in deck
        raise Reached

    class Context:
        workdir = tmp_path

        def preamble(self):
            return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(Reached):
        ring_noise.pole(Context(), 5, 415, step=-128)


# tuning points: static drivers, and a window that fails a point far slower than predicted
def test_tuning_drivers_are_static_sources():
    rows = dco._drivers(None).splitlines()
    assert rows == [f"vs_{line} {line} VSS 0" for line in dco.LINES]


def _window(fprev, units=1.0, previous=1.0):
    rows = dco._measure_block("x", units, previous, dco.COUNT_PERIODS, 1.8)
    values = {"fprev": fprev}
    for row in rows:
        match = re.fullmatch(r"let (\w+) = (.*)", row)
        if match and match.group(1) in ("fpred", "tstep", "tstop"):
            values[match.group(1)] = eval(match.group(2).replace("$fprev", "fprev"), {}, values)
    return values


@pytest.mark.parametrize("speed, covered", [(1.0, True), (0.92, True), (1.25, True), (0.8, False)])
def test_tuning_window_against_the_point_speed(speed, covered):
    # the last counted rise of a ring that starts at phase zero falls at that many of its own periods
    values = _window(600e6)
    assert values["fpred"] == pytest.approx(600e6)
    assert values["tstep"] == pytest.approx(1 / (57.5 * 600e6))
    last_rise = (dco.SETTLE_PERIODS + dco.COUNT_PERIODS + 0.3) / (600e6 * speed)
    assert (last_rise < values["tstop"]) is covered


def test_tuning_window_scales_with_current():
    assert _window(500e6, units=1.2, previous=1.0)["fpred"] == pytest.approx(600e6)
    assert _window(600e6, units=1.0, previous=1.2)["fpred"] == pytest.approx(500e6)


def test_missing_or_bad_measurement_fails():
    with pytest.raises(spice.SimError):
        dco._get({}, "f_b0c0")
    with pytest.raises(spice.SimError):
        dco._get({"f_b0c0": -1.0}, "f_b0c0")
    assert dco._get({"f_b0c0": 2.0}, "f_b0c0") == 2.0


def test_isf_deck_without_its_window_line_fails(monkeypatch, tmp_path):
    deck = tmp_path / "ring_isf.sp"
    deck.write_text((BENCHES / "ring_isf.sp").read_text().replace(ring_noise.ISF_TRAN, "tran 20p 50n"))

    class Context:
        workdir = tmp_path

        def preamble(self):
            return ""

    monkeypatch.setattr(ring_noise, "ISF_DECK", deck)
    monkeypatch.setattr(spice, "run", lambda *args: pytest.fail("the deck ran"))
    with pytest.raises(spice.SimError):
        ring_noise.isf(Context(), 5, 415, 600e6)
    assert ring_noise.ISF_TRAN in (BENCHES / "ring_isf.sp").read_text()


# start-up from the operating point: edges of a ring that settles to its period after the code step
def _settling_edges(t_begin, f_start, f_end, tau, stop, glitch=None):
    edges, t = [], t_begin
    while t < stop:
        f = f_end + (f_start - f_end) * math.exp(-(t - t_begin) / tau)
        t += 1 / f
        if glitch is not None and abs(t - glitch) < 0.5 / f_end:
            t += 0.3 / f_end
        edges.append(t)
    return np.array(edges)


@pytest.mark.parametrize("f_start", [400e6, 800e6])
def test_start_time_settling_both_signs(f_start):
    # 2% of 600 MHz is reached ln(|f_start - 600|/12) time constants after the ring starts
    tau, t_step, t_begin = 5e-9, 5e-9, 8e-9
    edges = _settling_edges(t_begin, f_start, 600e6, tau, 125e-9)
    start = dco.start_time(edges, 1 / 600e6, t_step)
    expected = t_begin - t_step + tau * math.log(abs(f_start - 600e6) / 12e6)
    assert start == pytest.approx(expected, abs=1.7e-9)
    assert dco.start_verdict(start) == 1


def test_start_time_counts_from_the_last_bad_period():
    edges = _settling_edges(6e-9, 600e6, 600e6, 5e-9, 125e-9, glitch=50e-9)
    start = dco.start_time(edges, 1 / 600e6, 5e-9)
    assert start == pytest.approx(45e-9, abs=2e-9)
    assert dco.start_verdict(start) == 0


def test_start_time_stuck_ring():
    assert dco.start_time([0.2e-9], 1 / 600e6, 5e-9) is None
    assert dco.start_verdict(None) == 0


def test_start_time_fast_small_mode_is_no_start():
    # the ring running at 1.63 GHz instead of 600 MHz has edges but never the right period
    edges = np.arange(1, 190) / 1.63e9 + 5e-9
    assert dco.start_time(edges, 1 / 600e6, 5e-9) is None


def test_start_verdict_limit():
    assert dco.start_verdict(dco.START_LIMIT_NS * 1e-9) == 1
    assert dco.start_verdict(dco.START_LIMIT_NS * 1.01e-9) == 0


@pytest.mark.parametrize("edges, period", [([1e-9, 3e-9, 2e-9, 4e-9], 1e-9), ([1e-9, float("nan"), 3e-9], 1e-9),
                                           ([1e-9, 2e-9, 3e-9], 0.0)])
def test_start_time_broken_input_fails(edges, period):
    with pytest.raises(ValueError):
        dco.start_time(edges, period, 0.0)


def _start_context(tmp_path):
    class Context:
        workdir = tmp_path
        vdd = 1.8

        def preamble(self):
            return ""
    return Context()


def _flat_table():
    return {(band, code): 400.0 + 25 * band + 0.03 * code for band in range(16) for code in (0, 1023)}


def test_start_check_without_trace_fails(monkeypatch, tmp_path):
    # a trace left by an earlier run must not stand in for this one
    (tmp_path / "dco_start.txt").write_text("0 0\n1e-9 1.8\n")
    monkeypatch.setattr(spice, "run", lambda deck, workdir, name: {})
    monkeypatch.setattr(dco, "tuning", lambda ctx, codes, bands: {(bands[0], codes[0]): 600.0})
    with pytest.raises(spice.SimError):
        dco.start_check(_start_context(tmp_path), _flat_table())


def test_start_check_reads_the_run(monkeypatch, tmp_path):
    table = _flat_table()
    band, code = dco.lock_code(table, dco.POWER_TARGET)
    expected = 603.0e6
    monkeypatch.setattr(dco, "tuning", lambda ctx, codes, bands: {(bands[0], codes[0]): expected / 1e6})

    def run(deck, workdir, name):
        assert f".param band={band} fine={code} band0=0 fine0=0 t_step=5.0n" in deck
        times = np.arange(0, 125e-9, 20e-12)
        phase = np.where(times > 12e-9, (times - 12e-9) * expected, 0.0)
        wave = np.where(phase % 1 < 0.5, 1.8, 0.0) * (times > 12e-9)
        columns = [times, wave]
        for level in (1.05, 0.99, 1.55, 0.75, 1.33, 1.7, 1.7):
            columns += [times, np.full_like(times, level)]
        np.savetxt(pathlib.Path(workdir) / "dco_start.txt", np.column_stack(columns))
        return {}

    monkeypatch.setattr(spice, "run", run)
    result = dco.start_check(_start_context(tmp_path), table)
    assert result["dco_start_ok"] == 1
    assert result["dco_start_ns"] == pytest.approx(7.0, abs=1 / expected * 1e9 + 0.05)
    assert result["dco_start_late_mhz"] == pytest.approx(expected / 1e6, rel=1e-3)
    assert (result["dco_op_vpb_v"], result["dco_op_vnb_v"], result["dco_op_vref_v"]) == (1.05, 0.99, 1.55)


@pytest.mark.parametrize("text", ["0 0 0 1\n1e-9 1.8 1e-9 1\n", "0 0\nabc 1\n", ""])
def test_read_trace_short_or_garbled_fails(tmp_path, text):
    (tmp_path / "trace.txt").write_text(text)
    with pytest.raises(spice.SimError):
        dco.read_trace(tmp_path / "trace.txt")


def test_start_deck_without_its_parameter_line_fails(monkeypatch, tmp_path):
    deck = tmp_path / "dco_start.sp"
    deck.write_text((BENCHES / "dco_start.sp").read_text().replace(".param band=", ".param bandx="))
    monkeypatch.setattr(dco, "START_DECK", deck)
    with pytest.raises(spice.SimError):
        dco.start_deck(_start_context(tmp_path), 4, 314)


@pytest.mark.parametrize("band, fine", [(4, 314), (15, 1023), (0, 31), (9, 32)])
def test_start_lines_step_from_the_reset_code(band, fine):
    sources = _sources(BENCHES / "dco_start.sp")
    assert sorted(sources) == sorted(dco.LINES)
    before, after = dco.line_levels(0, 0), dco.line_levels(band, fine)
    deck = (BENCHES / "dco_start.sp").read_text()
    for line, (node, value) in sources.items():
        assert node == f"s_{line}"
        assert f"xbuf_{line} s_{line} 0 0 VDD VDD {line} sky130_fd_sc_hd__buf_2" in deck
        points = re.fullmatch(r"pwl\(0 (\{.*?\}) \{t_step\} (\{.*?\}) \{t_step\+30p\} (\{.*?\})\)", value)
        assert points
        start, hold = (_level(points.group(k).replace("band0", "0").replace("fine0", "0"), band, fine)
                       for k in (1, 2))
        end = _level(points.group(3), band, fine)
        assert start == hold == (1.8 if before[line] else 0.0)
        assert end == (1.8 if after[line] else 0.0)


@pytest.mark.parametrize("frequency", [1.63e9, 0.0])
def test_start_check_wrong_mode_or_stuck_ring_fails(monkeypatch, tmp_path, frequency):
    monkeypatch.setattr(dco, "tuning", lambda ctx, codes, bands: {(bands[0], codes[0]): 603.0})

    def run(deck, workdir, name):
        times = np.arange(0, 125e-9, 20e-12)
        wave = np.where(((times - 12e-9) * frequency) % 1 < 0.5, 1.8, 0.0) * (times > 12e-9)
        columns = [times, wave]
        for level in (0.35, 0.71, 1.8, 0.9, 0.8, 1.7, 1.7):
            columns += [times, np.full_like(times, level)]
        np.savetxt(pathlib.Path(workdir) / "dco_start.txt", np.column_stack(columns))
        return {}

    monkeypatch.setattr(spice, "run", run)
    result = dco.start_check(_start_context(tmp_path), _flat_table())
    assert result["dco_start_ok"] == 0
    assert result["dco_start_ns"] == dco.START_RUN_NS
    if frequency:
        assert result["dco_start_late_mhz"] == pytest.approx(1630.0, rel=2e-3)
    else:
        # one edge, then CKV stuck high
        assert result["dco_start_edges"] == 1 and "dco_start_late_mhz" not in result


# operating point of the DCO alone, every node, as the larger decks start from it
def _operating_point(name="operating_point.txt"):
    return spice.parse_figures((CASES / name).read_text())


def test_dco_nodes_known_listing():
    nodes = dco.dco_nodes(_operating_point(), 1.89)
    assert len(nodes) == 332
    assert nodes["vpb"] == pytest.approx(1.04997)
    assert nodes["xdac.xc5.s"] == pytest.approx(1.57705)
    assert nodes["xdac.xu4.c"] > 0
    # nodes outside the dco and branch currents stay out
    assert "ckv" not in nodes and not any("#" in node or node.startswith("xdco") for node in nodes)


def test_dco_nodes_missing_cell_node_fails():
    values = _operating_point()
    del values["xdco.xdac.xt17.s"]
    with pytest.raises(spice.SimError, match="xdac.xt17.s"):
        dco.dco_nodes(values, 1.89)


@pytest.mark.parametrize("value", [1.89 + 0.2, -0.2])
def test_dco_nodes_outside_the_rails_fails(value):
    values = _operating_point()
    values["xdco.xring.a1p"] = value
    with pytest.raises(spice.SimError, match="xring.a1p"):
        dco.dco_nodes(values, 1.89)


def test_dco_nodes_at_the_rails_pass():
    values = _operating_point()
    values["xdco.xring.a1p"], values["xdco.xring.a1n"] = 1.89 + 0.04, -0.04
    assert dco.dco_nodes(values, 1.89)["xring.a1n"] == -0.04


def test_dco_nodes_garbled_listing_fails():
    with pytest.raises(spice.SimError):
        dco.dco_nodes(_operating_point("operating_point_garbled.txt"), 1.89)


def test_bias_point_reads_the_run(monkeypatch, tmp_path):
    decks = []

    def run(deck, workdir, name):
        decks.append(deck)
        return _operating_point()

    monkeypatch.setattr(spice, "run", run)
    context = _start_context(tmp_path)
    context.vdd = 1.89
    nodes = dco.bias_point(context)
    assert nodes["vref"] == pytest.approx(1.549361)
    assert decks[0].splitlines()[0] == dco.BIAS_DECK.read_text().splitlines()[0]
    assert "print all" in decks[0]


def test_bias_point_empty_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, workdir, name: {})
    with pytest.raises(spice.SimError):
        dco.bias_point(_start_context(tmp_path))

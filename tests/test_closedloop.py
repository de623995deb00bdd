import pathlib
import subprocess

import numpy as np
import pytest

from benches import closedloop, loop, measure, spice
from model import fixed
from model import loop as model


def test_vector_lists_the_top_bit_first():
    assert closedloop.vector(["clk", "rst_n", "a0"], "d_") == "[d_a0 d_rst_n d_clk]"


def test_chunks_of_at_most_32_bits():
    assert closedloop.chunks(47, "din") == [("din1", 46, 32), ("din0", 31, 0)]
    assert closedloop.chunks(64, "x") == [("x1", 63, 32), ("x0", 31, 0)]
    assert closedloop.chunks(65, "x")[0] == ("x2", 64, 64)


def test_wrapper_ports_cover_every_bit():
    text = closedloop.bench_wrapper(frozenset())
    width_in = len(closedloop.LOGIC_IN) + len(closedloop.BEHAV_T2D_IN)
    assert f"wire [{width_in - 1}:0] din" in text
    assert "input [31:0] din0" in text
    width_out = len(closedloop.LOGIC_OUT)
    assert f"rodac_ctrl_cosim control (.din(din[46:0]), .dout(dout[{width_out - 1}:0]))" in text
    logic_only = closedloop.bench_wrapper(closedloop.ALL_BLOCKS)
    assert "rodac_behav" not in logic_only


def test_top_fits_ngspice_port_limit():
    # ngspice drops subcircuit ports past the hundredth without a word
    ports = closedloop.subckt_ports(closedloop.ROOT / "circuits" / "rodac_top.sp", "rodac_top")
    assert len(ports) <= 100
    assert ports[:4] == ["VDD", "VSS", "REF_IN", "RST_N"]


def test_logic_out_layouts():
    assert closedloop.logic_out(71)[54:63] == ["restart", "cal", "ls0", "ls1", "adc_en", "lock",
                                                "dit0", "dit1", "dit2"]
    assert closedloop.logic_out(68)[60:] == [f"rd{i}" for i in range(8)]
    for width in (69, 70):
        with pytest.raises(spice.SimError):
            closedloop.logic_out(width)


CASES = pathlib.Path(__file__).parent / "cases"


def write_fit(workdir, table_hz, pole_hz, fb_delay, preload):
    lines = ["task fit;", "    begin", f"        pole_tau_ps = {1e12 / (2 * np.pi * pole_hz):.3f};",
             f"        fb_delay_ps = {fb_delay * 1e12:.3f};", f"        preload = {int(preload)};"]
    lines += [f"        code_point[{index}] = {int(code)};" for index, code in enumerate(model.TABLE_CODES)]
    for band in range(16):
        for index in range(len(model.TABLE_CODES)):
            lines.append(f"        table_mhz[{band * len(model.TABLE_CODES) + index}] = {table_hz[band][index] / 1e6:.6f};")
    lines += ["    end", "endtask"]
    (pathlib.Path(workdir) / "rodac_behav_fit.vh").write_text("\n".join(lines) + "\n")


def behavioural_run(tmp_path, low=260, high=291, pole=30e6, fit=True):
    """FB edge times of the behavioural oscillator and divider bench in Icarus."""
    table = np.array([[500e6 + code * 200e6 / 1023 + 20e6 * (band - 6) for code in model.TABLE_CODES]
                      for band in range(16)])
    if fit:
        write_fit(tmp_path, table, pole, 150e-12, -1)
    closedloop.compile_verilog(tmp_path, "behav", [closedloop.ROOT / "benches" / "rodac_behav.v",
                                                   CASES / "behav" / "behav_tb.v"], tmp_path, top="behav_tb")
    result = subprocess.run(["vvp", "-n", "behav.vvp", f"+low={low}", f"+high={high}"], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=True)
    return np.array([int(line.split()[1]) * 1e-12 for line in result.stdout.splitlines() if line.startswith("fb ")])


def test_behavioural_divider_period(tmp_path):
    # a code that does not change: FB every M CKV periods at the table's frequency
    fb = behavioural_run(tmp_path, low=512, high=512)
    frequency = 500e6 + 512 * 200e6 / 1023
    assert np.diff(fb[5:]) == pytest.approx(6 / frequency, rel=1e-4)


def test_behavioural_code_change_at_every_phase(tmp_path):
    fb = behavioural_run(tmp_path)
    intervals = np.diff(fb[5:])
    fast, slow = 6 / (500e6 + 291 * 200e6 / 1023), 6 / (500e6 + 260 * 200e6 / 1023)
    # no FB edge lost or doubled, whatever the phase of the change
    assert intervals.min() > fast * (1 - 1e-3)
    assert intervals.max() < slow * (1 + 1e-3)
    assert len(fb) > 700
    # the two codes move the period both ways
    assert intervals.max() - intervals.min() > 0.5 * (slow - fast)


def test_behavioural_needs_its_fit(tmp_path):
    with pytest.raises(spice.SimError):
        behavioural_run(tmp_path, fit=False)


def divider_run(tmp_path, m, preload):
    """CKV and FB rising edges of the settling run's behavioural divider in a small XSPICE deck, with
    RESTART released at 10.45 ns."""
    deck = "\n".join([
        "* behavioural divider",
        ".param vdd=1.8",
        f".include {closedloop.ROOT / 'benches' / 'rodac_behav.sp'}",
        "vrestart restart 0 pwl(0 1.8 10.4n 1.8 10.5n 0)",
        "vcal cal 0 0",
        "vref ref 0 pulse(0 1.8 5n 10p 10p 5n 10n)",
        "aadc [restart cal ref] [d_restart d_cal d_ckref] adc",
        ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)",
        "vcontrol control 0 0.625",
        "aosc control ckv_d oscillator",
        ".model oscillator d_osc(cntl_array=[0 0.01 1] freq_array=[1e6 1e7 1e9] duty_cycle=0.5 init_phase=0)",
        f"xdivm ckv_d d_restart fb_d 0 rodac_behav_divm m={m} preload={preload} fb_delay=350p",
        "adac [fb_d ckv_d] [fb ckv] dac",
        ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)",
        "rfb fb 0 1k", "rckv ckv 0 1k",
        ".tran 10p 100n",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata divider.txt v(ckv) v(fb)", ".endc",
        ".end"]) + "\n"
    spice.run(deck, tmp_path, "divider")
    data = measure.read_wrdata(tmp_path / "divider.txt")
    return measure.edges(data["time"], data["v(ckv)"], 0.9), measure.edges(data["time"], data["v(fb)"], 0.9)


@pytest.mark.parametrize("m, preload", [(6, -1), (6, 0), (5, 2), (8, -1), (4, 0), (7, 3), (4, 3)])
def test_behavioural_divider_restart(tmp_path, m, preload):
    ckv, fb = divider_run(tmp_path, m, preload)
    released = ckv[ckv > 10.5e-9]
    # the first FB edge M - preload CKV edges after the release, then one every M edges
    assert np.sum(released < fb[0] - 0.1e-9) == m - preload
    assert np.diff(fb) == pytest.approx(m * np.diff(ckv).mean(), rel=1e-3)
    assert len(fb) > 5
    # the fb delay after its ckv edge
    assert fb[0] - released[released < fb[0]][-1] == pytest.approx(0.35e-9, abs=10e-12)


def test_behavioural_divider_preload_range():
    assert loop.divider_edges(6, 0) == 6
    assert loop.divider_edges(8, -1) == 9
    assert loop.divider_edges(4, -5) == 9
    with pytest.raises(ValueError):
        loop.divider_edges(6, 6)
    with pytest.raises(ValueError):
        loop.divider_edges(6, -4)
    with pytest.raises(ValueError):
        loop.divider_edges(9, 0)


def test_count_verdict():
    thresholds = [40e-12 * 1.1 ** n for n in range(31)]
    period = 0.3e-9
    expected = sum(t <= period for t in thresholds)
    lut = [8 * (n + 1) for n in range(32)]
    # COUNT holds whole delays, the LUT value over 8
    assert loop.count_verdict(expected + 1, period, thresholds, lut) == (expected, expected, 1)
    assert loop.count_verdict(expected + 2, period, thresholds, lut) == (expected + 1, expected, 1)
    assert loop.count_verdict(expected + 3, period, thresholds, lut)[2] == 0
    assert loop.count_verdict(expected - 1, period, thresholds, lut)[2] == 0
    # a count that no bin gives
    assert loop.count_verdict(200, period, thresholds, lut) == (None, expected, 0)


def test_count_verdict_broken_input():
    with pytest.raises(ValueError):
        loop.count_verdict(10, float("nan"), [40e-12])
    with pytest.raises(ValueError):
        loop.count_verdict(10, 1.6e-9, [])


def test_correction_verdict_signs():
    # REF late: FB leads (error falls), the DCO must slow down (period rises), and the reverse
    assert loop.correction_verdict([(-0.6e-9, 2e-12), (1.1e-9, -3.5e-12)]) == 1
    assert loop.correction_verdict([(1.1e-9, -3.5e-12), (-0.6e-9, 2e-12)]) == 1
    # a sign stuck one way moves the period the same way after both steps
    assert loop.correction_verdict([(-0.6e-9, 2e-12), (1.1e-9, 2e-12)]) == 0
    assert loop.correction_verdict([(-0.6e-9, -2e-12), (1.1e-9, 3.5e-12)]) == 0
    # both steps one way cannot show the sign
    assert loop.correction_verdict([(-0.6e-9, 2e-12), (-0.5e-9, 2e-12)]) == 0
    # a period that does not move
    assert loop.correction_verdict([(-0.6e-9, 0.0), (1.1e-9, -3.5e-12)]) == 0


def test_correction_verdict_broken_input():
    with pytest.raises(ValueError):
        loop.correction_verdict([(-0.6e-9, 2e-12)])
    with pytest.raises(ValueError):
        loop.correction_verdict([(-0.6e-9, float("nan")), (1.1e-9, -3.5e-12)])
    with pytest.raises(ValueError):
        loop.correction_verdict([1.0, 2.0])


def test_lock_verdict():
    step = 1.6e-6
    early = [(0.0, 0), (1.3e-6, 1)]
    assert loop.lock_verdict(early, step) == 1
    # rose 8 ns before the step: no margin
    assert loop.lock_verdict([(0.0, 0), (step - 8e-9, 1)], step) == 0
    # fell after the step
    assert loop.lock_verdict(early + [(1.7e-6, 0), (1.9e-6, 1)], step) == 0
    assert loop.lock_verdict([(0.0, 0)], step) == 0


def test_settled_window():
    times = 2e-9 + 10e-9 * np.arange(235)
    step = times[160] - 5e-9
    window = loop.settled_window(times, step, 150e-9)
    assert window[0] == pytest.approx(times[-32])
    # settled too late for 32 cycles
    with pytest.raises(ValueError):
        loop.settled_window(times, step, 500e-9)
    with pytest.raises(ValueError):
        loop.settled_window(times[:20], step, 0.0)


def test_bit_changes():
    trace = [(0.0, None), (1e-9, 0b01), (2e-9, 0b11), (3e-9, 0b10)]
    assert loop.bit_changes(trace, 0) == [(0.0, None), (1e-9, 1), (3e-9, 0)]
    assert loop.bit_changes(trace, 1) == [(0.0, None), (1e-9, 0), (2e-9, 1)]


def write_cosim_vcd(path, changes, width):
    lines = ["$timescale 1fs $end", f"$var wire {width} ! dout [{width - 1}:0] $end", "$enddefinitions $end"]
    for time, value in changes:
        lines += [f"#{int(round(time * 1e15))}", f"b{value:0{width}b} !"]
    path.write_text("\n".join(lines) + "\n")


def test_lost_outputs(tmp_path):
    width = len(closedloop.LOGIC_OUT)
    restart = 1 << closedloop.LOGIC_OUT.index("restart")
    cal = 1 << closedloop.LOGIC_OUT.index("cal")
    write_cosim_vcd(tmp_path / "cosim.vcd", [(0.0, restart), (10e-9, 0), (20e-9, cal), (25e-9, 0)], width)
    delay = loop.COSIM_DELAY
    traces = {"d_restart": [(0.0, 1), (10e-9 + delay, 0)],
              "d_cal": [(0.0, 0), (20e-9 + delay, 1), (25e-9 + delay, 0)]}
    assert loop.lost_outputs(tmp_path, traces, ["restart", "cal"]) == []
    # a release that never reached its node, and a CAL that fell late
    traces["d_restart"] = [(0.0, 1)]
    traces["d_cal"] = [(0.0, 0), (20e-9 + delay, 1), (26e-9 + delay, 0)]
    lost = loop.lost_outputs(tmp_path, traces, ["restart", "cal"])
    assert [(name, level) for _, name, level in lost] == [("restart", 0), ("cal", 0)]
    assert lost[0][0] == pytest.approx(10e-9)


def test_lost_outputs_broken_input(tmp_path):
    width = len(closedloop.LOGIC_OUT)
    write_cosim_vcd(tmp_path / "cosim.vcd", [(0.0, 0)], width)
    with pytest.raises(spice.SimError):
        loop.lost_outputs(tmp_path, {}, ["restart"])
    (tmp_path / "cosim.vcd").write_text("")
    with pytest.raises(ValueError):
        loop.lost_outputs(tmp_path, {"d_restart": []}, ["restart"])


def test_require_outputs(tmp_path):
    width = len(closedloop.LOGIC_OUT)
    restart = 1 << closedloop.LOGIC_OUT.index("restart")
    write_cosim_vcd(tmp_path / "cosim.vcd", [(0.0, restart), (10e-9, 0)], width)
    arrived = {"d_restart": [(0.0, 1), (10e-9 + loop.COSIM_DELAY, 0)]}
    loop.require_outputs(tmp_path, arrived, ["restart"], "a run")
    with pytest.raises(spice.SimError, match="restart to 0 at 10.0000 ns"):
        loop.require_outputs(tmp_path, {"d_restart": [(0.0, 1)]}, ["restart"], "a run")


BIAS = {"vpb": 1.05, "vnb": 0.99, "vref": 1.55}


def bias_data(vpb=1.05, vnb=0.99, vref=1.55, late_vpb=None):
    """Bias traces at 0, 400 and 500 ns; late_vpb moves VPB from 400 ns on."""
    late = vpb if late_vpb is None else late_vpb
    return {"time": np.array([0.0, 400e-9, 500e-9]),
            "v(xtop.xdco.vpb)": np.array([vpb, late, 0.5]), "v(xtop.xdco.vnb)": np.array([vnb, vnb, 0.5]),
            "v(xtop.xdco.vref)": np.array([vref, vref, 0.5])}


def test_bias_verdict_accepts_the_dco_alone_state():
    loop.bias_verdict(bias_data(vpb=1.06, vref=1.54), BIAS)


@pytest.mark.parametrize("node, value", [("vpb", 0.354), ("vnb", 0.714), ("vref", 7e-5), ("vpb", 1.08)])
def test_bias_verdict_names_a_false_start(node, value):
    with pytest.raises(spice.SimError, match=node):
        loop.bias_verdict(bias_data(**{node: value}), BIAS)


def test_bias_verdict_names_a_bias_that_drifts_before_the_step():
    loop.bias_verdict(bias_data(late_vpb=1.06), BIAS, at=(0.0, 400e-9))
    with pytest.raises(spice.SimError, match="vpb at 1.0070 V at 400.0 ns"):
        loop.bias_verdict(bias_data(late_vpb=1.007), BIAS, at=(0.0, 400e-9))


def test_bias_verdict_judges_only_the_nodes_it_is_given():
    data = bias_data()
    data["v(xtop.xdco.vnb)"] = np.array([0.99, 1.02, 0.5])
    loop.bias_verdict(data, BIAS, at=(400e-9,), nodes=("vpb", "vref"))
    with pytest.raises(spice.SimError, match="vnb"):
        loop.bias_verdict(data, BIAS, at=(400e-9,))


def test_bias_verdict_without_the_trace_fails():
    data = bias_data()
    del data["v(xtop.xdco.vref)"]
    with pytest.raises(spice.SimError):
        loop.bias_verdict(data, BIAS)


# ten-cycle check waveforms: a 200 MHz CKV, REF steps at edges 27 and 32, RESTART falling after
# edge 21 and CAL high over edges 14 to 18; the CKV period moves 20 ps longer 2 ns after the late
# step's latency window opens and then 30 ps shorter, or the wrong way, after the early step
CHECK_CASES = CASES / "loop"
CHECK_D0 = 100e-12
CHECK_THRESHOLDS = [CHECK_D0 * fixed.stage_time(n) for n in range(1, fixed.STAGES + 1)]
CHECK_PERIODS = {"right": (5.0e-9, 5.02e-9, 4.99e-9), "wrong": (5.0e-9, 5.02e-9, 5.04e-9),
                 "stuck": (5.0e-9, 4.98e-9, 4.96e-9)}


def square(edges, width, rise=20e-12):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, 1.8), (edge + width - rise / 2, 1.8),
                   (edge + width + rise / 2, 0.0)]
    return points


def level(changes, rise=20e-12):
    points, value = [(0.0, changes[0][1] * 1.8)], changes[0][1]
    for time, new in changes[1:]:
        points += [(time, value * 1.8), (time + rise, new * 1.8)]
        value = new
    return points


def check_waveform(periods, count_bin):
    tref, delay, steps = 10e-9, 2e-9, (1.2e-9, -2.4e-9)
    ref = np.array([delay + k * tref + (steps[0] if k >= 27 else 0) + (steps[1] if k >= 32 else 0)
                    for k in range(38)])
    fb = delay + tref * np.arange(22, 38) + 0.1e-9
    ckv, time = [], 1e-9
    while time < ref[-1] + 5e-9:
        ckv.append(time)
        time += periods[0] if time < ref[30] else periods[1] if time < ref[35] else periods[2]
    count = fixed.LUT[count_bin] >> 3
    release, end = ref[21] + 0.4e-9, ref[-1] + 5e-9
    columns = {
        "v(xtop.ckv)": square(ckv, 2.5e-9),
        "v(xtop.fb)": square(fb, 5e-9),
        "v(xtop.ckref_d)": square(ref, 5e-9),
        "v(xtop.restart)": level([(0.0, 1), (release, 0)]),
        "v(xtop.cal)": level([(0.0, 0), (ref[14] + 0.4e-9, 1), (ref[18] + 0.4e-9, 0)]),
        "v(lock)": level([(0.0, 0), (release, 1)]),
    }
    for bit in range(8):
        columns[f"v(reg_rdata{bit})"] = level([(0.0, 0), (ref[10], (count >> bit) & 1)])
    grid = np.unique(np.concatenate([[point[0] for point in points] for points in columns.values()] + [[end]]))
    lines = ["time " + " ".join(columns)]
    values = [np.interp(grid, *zip(*points)) for points in columns.values()]
    for index, time in enumerate(grid):
        lines.append(f"{time:.6e} " + " ".join(f"{value[index]:.4g}" for value in values))
    return "\n".join(lines) + "\n"


def write_check_cases():
    CHECK_CASES.mkdir(parents=True, exist_ok=True)
    expected = int(np.sum(np.asarray(CHECK_THRESHOLDS) <= 5e-9))
    for name, periods in CHECK_PERIODS.items():
        (CHECK_CASES / f"check_{name}.txt").write_text(check_waveform(periods, expected))
    (CHECK_CASES / "check_count_off.txt").write_text(check_waveform(CHECK_PERIODS["right"], expected + 3))
    # the run stopped short of the early step
    text = check_waveform(CHECK_PERIODS["right"], expected).splitlines()
    (CHECK_CASES / "check_short.txt").write_text("\n".join(text[:len(text) * 3 // 4]) + "\n")


def check_case(name, m=2):
    # the cases divide a 200 MHz CKV by 2
    return loop.check_verdicts(measure.read_wrdata(CHECK_CASES / f"check_{name}.txt"), 1.8, CHECK_THRESHOLDS, m)


def test_check_waveform_right_way():
    figures = check_case("right")
    assert figures["late_error_ps"] == pytest.approx(-1200, abs=1)
    assert figures["early_error_ps"] == pytest.approx(2400, abs=1)
    assert figures["late_period_fs"] == pytest.approx(20000, rel=0.02)
    assert figures["early_period_fs"] == pytest.approx(-30000, rel=0.02)
    assert figures["correction_ok"] == 1
    assert figures["count_ok"] == 1 and figures["count_n"] == figures["count_expected_n"]
    assert figures["cal_ckv_mhz"] == pytest.approx(200, rel=1e-3)
    assert figures["lock_held"] == 1


def test_check_waveform_wrong_way():
    # after the early step the period keeps rising: the sign of one step is wrong
    figures = check_case("wrong")
    assert figures["early_period_fs"] == pytest.approx(20000, rel=0.02)
    assert figures["correction_ok"] == 0
    # shorter after both steps, the late one the wrong way
    figures = check_case("stuck")
    assert figures["late_period_fs"] < 0 and figures["early_period_fs"] < 0
    assert figures["correction_ok"] == 0


def test_check_waveform_count_off():
    figures = check_case("count_off")
    assert figures["count_n"] == figures["count_expected_n"] + 3
    assert figures["count_ok"] == 0
    assert figures["correction_ok"] == 1


def test_check_waveform_wrong_divide_ratio():
    # the divider at the reset value of M where the run set another
    with pytest.raises(spice.SimError, match="CKV periods an FB period"):
        check_case("right", m=6)


def test_divide_ratio_of_logic():
    traces = {"d_ms0": [(0.0, 0)], "d_ms1": [(0.0, 1), (30e-9, 0)], "d_ms2": [(0.0, 0)]}
    assert loop.divide_ratio_of_logic(traces, 10e-9) == 6
    assert loop.divide_ratio_of_logic(traces, 40e-9) == 4
    with pytest.raises(spice.SimError):
        loop.divide_ratio_of_logic({"d_ms0": [(0.0, None)], "d_ms1": [(0.0, 0)], "d_ms2": [(0.0, 0)]}, 1e-9)
    with pytest.raises(spice.SimError):
        loop.divide_ratio_of_logic({}, 1e-9)


def test_check_waveform_broken():
    with pytest.raises(spice.SimError):
        check_case("short")
    data = measure.read_wrdata(CHECK_CASES / "check_right.txt")
    del data["v(xtop.cal)"]
    with pytest.raises(spice.SimError):
        loop.check_verdicts(data, 1.8, CHECK_THRESHOLDS, 2)
    with pytest.raises(ValueError):
        measure.read_wrdata(CHECK_CASES / "check_missing.txt")



def test_undithered_reference_known_delays():
    # a 300 ps buffer and positions of 15 ps a code, codes stepping 0, 4, 2, 6, 1, 5, 3, 7
    ref_in = 2e-9 + 10e-9 * np.arange(16)
    codes = np.array([0, 4, 2, 6, 1, 5, 3, 7] * 2)
    ref_pfd = ref_in + 300e-12 + 15e-12 * codes
    edges, positions = loop.undithered_reference(ref_in, ref_pfd, codes)
    assert edges == pytest.approx(ref_in + 300e-12, abs=1e-15)
    assert positions[7] == pytest.approx(105e-12, abs=1e-15) and positions[0] == 0.0
    # a buffer that adds a code's delay the wrong way still reads as measured
    _, positions = loop.undithered_reference(ref_in, ref_in + 300e-12 - 15e-12 * codes, codes)
    assert positions[7] == pytest.approx(-105e-12, abs=1e-15)


def test_undithered_reference_broken():
    ref_in = 2e-9 + 10e-9 * np.arange(8)
    codes = np.array([0, 4, 2, 6, 1, 5, 3, 7])
    ref_pfd = ref_in + 300e-12
    # an edge lost at the PFD
    with pytest.raises(ValueError, match="no edge at the PFD"):
        loop.undithered_reference(ref_in, np.delete(ref_pfd, 3), codes)
    # no edge without dither
    with pytest.raises(ValueError, match="DIT 0"):
        loop.undithered_reference(ref_in, ref_pfd, codes + 1)
    with pytest.raises(ValueError):
        loop.undithered_reference(ref_in, ref_pfd, codes[:-1])


def test_dither_codes_before_each_edge():
    # DIT goes to 4 just after the edge at 12 ns, so the edge at 22 ns carries it
    traces = {"d_dit0": [(0.0, 0)], "d_dit1": [(0.0, 0)], "d_dit2": [(0.0, 0), (12.3e-9, 1)]}
    assert list(loop.dither_codes(traces, [12e-9, 22e-9])) == [0, 4]
    with pytest.raises(spice.SimError):
        loop.dither_codes({"d_dit0": [(0.0, None)]}, [12e-9])


if __name__ == "__main__":
    write_check_cases()


def wire_loads(path, name):
    text = pathlib.Path(path).read_text()
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    loads = {}
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].startswith("cw_"):
            loads[words[0]] = words[-1]
        elif words and "rodac_top_drive" in words:
            loads[words[0]] = [word for word in words if word.startswith("cw=")][0]
    return loads


def test_settling_top_carries_the_top_level_wire_loads():
    top = wire_loads(closedloop.ROOT / "circuits" / "rodac_top.sp", "rodac_top")
    settling = wire_loads(closedloop.ROOT / "benches" / "settling.sp", "rodac_settling_top")
    # the output dividers are left out of the settling run, and their route with them
    assert {name: load for name, load in top.items() if name != "cw_ckd"} == settling
    assert len(settling) > 100


def test_behavioural_dco_follows_its_table(tmp_path):
    # a bridge stands in for the kit buffer at the dco's output
    codes = {"band": 5, "fine": 300}
    lines = ["* behavioural dco", ".param vdd=1.8", f".include {closedloop.ROOT / 'benches' / 'rodac_behav.sp'}",
             ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X", "bx X 0 v = v(A)", ".ends"]
    for i in range(15):
        lines.append(f"vb{i} b{i} 0 {1.8 if i < codes['band'] else 0}")
    for i in range(31):
        lines.append(f"vf{i} f{i} 0 {1.8 if i < codes['fine'] // 32 else 0}")
    for i in range(5):
        lines.append(f"vbin{i} fbin{i} 0 {1.8 if (codes['fine'] % 32) >> i & 1 else 0}")
    ports = " ".join([f"b{i}" for i in range(15)] + [f"f{i}" for i in range(31)] + [f"fbin{i}" for i in range(5)])
    lines += [
        "vcal cal 0 pwl(0 0 20n 0 20.1n 1.8 40n 1.8 40.1n 0)", "vref ref 0 pulse(0 1.8 2n 0.1n 0.1n 4.9n 10n)",
        "aadc [cal ref] [d_cal d_ckref] adc",
        ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)",
        f"xdco {ports} d_cal d_ckref ckv_d ckv 1 0 rodac_behav_dco band=5 p0=0.5 p1=0.55 p2=0.6 p3=0.65 p4=0.7"
        " tau=2.4n", "vsupply 1 0 1.8", "adac [ckv_d] [free] dac",
        ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)", "rfree free 0 1k", "rckv ckv 0 1k",
        ".tran 20p 120n", ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata dco.txt v(free) v(ckv)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path, "dco")
    data = measure.read_wrdata(tmp_path / "dco.txt")
    free = measure.edges(data["time"], data["v(free)"], 0.9)
    gated = measure.edges(data["time"], data["v(ckv)"], 0.9)
    # code 300 between the table's 0.55 GHz at 118 and 0.6 GHz at 512
    expected = 0.55e9 + 0.05e9 * (300 - 118) / (512 - 118)
    assert 1 / np.diff(free[free > 30e-9]).mean() == pytest.approx(expected, rel=1e-3)
    # the t2d's ckv runs from the cal request to the third reference edge after cal falls
    assert gated[0] == pytest.approx(20e-9, abs=2e-9)
    assert gated[-1] == pytest.approx(62e-9, abs=2e-9)


def preset_lock_run(tmp_path, test, gain=27):
    sources = [str(path) for path in closedloop.logic_sources() if path.name != "rodac_ctrl_cosim.v"]
    image = tmp_path / "preset_lock.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(CASES / "loop" / "tb_preset_lock.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    result = subprocess.run(["vvp", "-n", str(image), f"+test={test}", f"+gain={gain}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [[int(word) for word in line.split()[1:]] for line in result.stdout.splitlines() if line.startswith("C ")]
    assert rows, result.stdout
    names = ("cycle", "state", "restart", "cal", "lock", "band", "fine", "kp", "ki", "rdata")
    return [dict(zip(names, row)) for row in rows]


def test_preset_locked_state(tmp_path):
    rows = preset_lock_run(tmp_path, 6, gain=27)
    release = next(index for index, row in enumerate(rows) if index and rows[index - 1]["restart"] and not row["restart"])
    cal = [index for index, row in enumerate(rows) if row["cal"]]
    # the count is taken under cal, and the divider released four cycles after it
    assert len(cal) == 4 and release - cal[-1] == 4
    at = rows[release]
    assert at["lock"] == 1 and at["band"] == 5 and at["fine"] == 114
    assert at["kp"] == 27 * 16 and at["ki"] == (27 * 16 * 983) >> 10
    # LOCK held from the release, and GAIN reads back the preset
    assert all(row["lock"] for row in rows[release:])
    assert rows[release + 2]["rdata"] == 27
    # a steady REF-first code of 4 with the dither off: the proportional step of kp e / 2048 = 7
    # codes, then the integral path drifts ki e / 65536 = 0.23 codes a cycle
    fine = np.array([row["fine"] for row in rows[release:]])
    jump = int(np.argmax(np.diff(fine))) + 1
    assert fine[jump] - fine[jump - 1] == pytest.approx(27 * 16 * fixed.LUT[4] / 2048, abs=1.5)
    drift = (fine[-1] - fine[jump]) / (len(fine) - 1 - jump)
    assert drift == pytest.approx(((27 * 16 * 983) >> 10) * fixed.LUT[4] / 65536, abs=0.1)
    assert rows[-1]["rdata"] == 6


def test_preset_start_keeps_its_division(tmp_path):
    rows = preset_lock_run(tmp_path, 2)
    release = next(index for index, row in enumerate(rows) if index and rows[index - 1]["restart"] and not row["restart"])
    cal = [index for index, row in enumerate(rows) if row["cal"]]
    # the gains divided from the count take far longer, and LOCK waits for its detector
    assert release - cal[-1] > 10
    assert rows[release]["lock"] == 0
    assert rows[release]["kp"] != 27 * 16


def test_register_program_clears_the_reset_synchronizer():
    # rodac_reset holds the registers through the two reference edges after RST_N rises, so the
    # first write must be sampled on the third edge after it or later
    import math
    import re
    text = (closedloop.ROOT / "benches" / "loop_writes.sp").read_text()
    reset = float(re.search(r"vrst src_rst 0 pwl\(0 0 \{ref_delay \+ ([0-9.]+) \* tref\}", text).group(1))
    first = float(re.search(r"write0=\{ref_delay \+ ([0-9.]+) \* tref\}", text).group(1))
    assert math.ceil(first) >= math.ceil(reset) + 2


def test_step_figures_time_the_response_against_its_own_lock_point():
    # a decaying step response that settles 20 ps early: timed against zero, its tail would be timed
    # into a band offset by a third of its width
    times = np.arange(300) * closedloop.TREF
    t_step = times[100]
    offset = -20e-12
    after = times >= t_step
    errors = np.full_like(times, offset)
    tau = 10 * closedloop.TREF
    errors[after] = offset - loop.STEP * np.exp(-(times[after] - t_step) / tau)
    settle, overshoot = loop.step_figures(times, errors, t_step)
    expected = tau * np.log(loop.STEP / (loop.SETTLE_TOLERANCE * loop.STEP))
    assert settle == pytest.approx(expected, abs=closedloop.TREF)
    assert overshoot == pytest.approx(0.0, abs=0.5)
    against_zero, _ = loop.step_figures(times, errors, t_step, final=0.0)
    assert against_zero == pytest.approx(tau * np.log(loop.STEP / (0.1 * loop.STEP + offset)), abs=closedloop.TREF)
    assert against_zero > settle + 3 * closedloop.TREF


def test_settling_length_holds_a_model_that_fits_and_names_one_that_does_not():
    # 280 cycles hold the step at 150, 1.25 times up to 768 ns, and 34 more
    needed, short = loop.settling_length(729e-9)
    assert needed == 150 + 92 + 34 and short is None
    needed, short = loop.settling_length(767e-9)
    assert needed == 150 + 96 + 34 and short is None
    needed, short = loop.settling_length(770e-9)
    assert needed == 150 + 97 + 34 and "longer than its 280" in short


@pytest.mark.parametrize("settle", [float("nan"), 0.0, -1e-9])
def test_settling_length_refuses_a_model_without_a_settling_time(settle):
    with pytest.raises(ValueError):
        loop.settling_length(settle)

import pathlib

import pytest

from flow import logic_power

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "power"
LOCKED = "ckv_mhz = 600.000\nunlocked_edges = 0\ndither_codes = 11111111\n"


def report():
    return (CASES / "sta_report.log").read_text()


def test_locked_run_with_every_code():
    assert logic_power.check_run(LOCKED) == pytest.approx(600.0)


def test_lock_low_fails():
    with pytest.raises(ValueError, match="lock is low on 3"):
        logic_power.check_run(LOCKED.replace("unlocked_edges = 0", "unlocked_edges = 3"))


@pytest.mark.parametrize("rate", ["598.500", "601.500", "nan"])
def test_rate_off_either_way_fails(rate):
    with pytest.raises(ValueError, match="DCO runs at"):
        logic_power.check_run(LOCKED.replace("600.000", rate))


def test_dither_stopped_fails():
    with pytest.raises(ValueError, match=r"dither code \[1, 2, 3, 4, 5, 6, 7\]"):
        logic_power.check_run(LOCKED.replace("11111111", "00000001"))


def test_one_code_missing_fails():
    with pytest.raises(ValueError, match=r"dither code \[6\]"):
        logic_power.check_run(LOCKED.replace("11111111", "10111111"))


@pytest.mark.parametrize("broken", [
    "",
    LOCKED.replace("dither_codes = 11111111\n", ""),
    LOCKED.replace("11111111", "111x1111"),
    LOCKED.replace("unlocked_edges = 0", "unlocked_edges = x"),
])
def test_broken_run_printout_fails(broken):
    with pytest.raises(ValueError):
        logic_power.check_run(broken)


def test_report_known_answer():
    power = logic_power.read_report(report())
    assert power["total"] == pytest.approx(5.207338, rel=1e-6)
    assert power["internal"] == pytest.approx(4.215316, rel=1e-6)
    assert power["switching"] == pytest.approx(0.9919978, rel=1e-6)
    assert power["leakage"] == pytest.approx(2.491287e-5, rel=1e-6)
    assert power["sequential"] == pytest.approx(3.604828, rel=1e-6)
    assert power["combinational"] == pytest.approx(1.602519, rel=1e-6)
    assert power["annotated"] == 28911 and power["pins"] == 28911
    assert power["clock_pf"] == pytest.approx(1.6199)


@pytest.mark.parametrize("cut", [
    " Total capacitance: 1.4856-1.6199\n",
    "vcd         28911\nunannotated     0\n",
])
def test_report_missing_line_fails(cut):
    text = report()
    assert cut in text
    with pytest.raises(ValueError, match="no power table, annotation count or clock load"):
        logic_power.read_report(text.replace(cut, ""))


@pytest.mark.parametrize("row", ["Total", "Combinational", "Sequential"])
def test_report_missing_power_row_fails(row):
    text = "\n".join(line for line in report().splitlines() if not line.startswith(row + " "))
    with pytest.raises(ValueError):
        logic_power.read_report(text)


def test_report_error_fails():
    with pytest.raises(ValueError, match="error"):
        logic_power.read_report("Error: power.tcl, 6 cannot open 'activity.vcd'.\n" + report())


def test_report_vcd_clock_mismatch_fails():
    with pytest.raises(ValueError, match="VCD clock"):
        logic_power.read_report("Warning: clk vcd period 20 differs from SDC period 10\n" + report())


def test_clock_net_known_answer():
    assert logic_power.clock_net_mw(1.6199) == pytest.approx(1.6199 * 1.8**2 / 10.0)
    assert logic_power.clock_net_mw(1.0, vdd=1.0, period_ns=1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("load", [0.0, -1.5, float("nan")])
def test_clock_net_without_load_fails(load):
    with pytest.raises(ValueError):
        logic_power.clock_net_mw(load)

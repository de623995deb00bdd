"""Tests of the logic bench's harness, its corner files and the Python that reads its output."""

import math
import os
import pathlib
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic, logic_model  # noqa: E402
from model import fixed, loop  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def harness(*arguments, stdin=None):
    logic_model.check_binary()
    return subprocess.run([str(logic_model.BINARY), *map(str, arguments)], input=stdin, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)


def linear_corner(scale=1.0, d0=40e-12, name="linear"):
    """f = 100 kHz x (X_b + code), bands 0 to 15 from 141 to 1,399 MHz."""
    table = [[scale * 1e5 * (fixed.XB[band] + code) for code in loop.TABLE_CODES] for band in range(16)]
    return loop.Corner(table=table, d0=d0, restart_error={m: -0.5e-9 for m in range(4, 9)}, name=name,
                       pfd_reset=0.6e-9)


# lock lines

def test_parse_lock_known_answer():
    text = "lock 4 700\nlock 5 701\nlock 6 1200\nlock 7 699\nlock 8 2000\n"
    times = logic_model.parse_lock(text)
    assert times == {4: pytest.approx(7.0e-6), 5: pytest.approx(7.01e-6), 6: pytest.approx(12.0e-6),
                     7: pytest.approx(6.99e-6), 8: pytest.approx(20.0e-6)}


def test_parse_lock_no_lock_is_infinite():
    times = logic_model.parse_lock("lock 4 none cal_fail\nlock 5 none\n", ratios=[4, 5])
    assert times == {4: math.inf, 5: math.inf}


@pytest.mark.parametrize("text", [
    "lock 4 70x\nlock 5 1\nlock 6 1\nlock 7 1\nlock 8 1\n",
    "lock 4 1\nlock 5 1\nlock 6 1\nlock 7 1\n",
    "lock 4 1\nlock 4 2\nlock 5 1\nlock 6 1\nlock 7 1\nlock 8 1\n",
    "lock 9 1\nlock 4 1\nlock 5 1\nlock 6 1\nlock 7 1\nlock 8 1\n",
    "",
])
def test_parse_lock_garbled(text):
    with pytest.raises(ValueError):
        logic_model.parse_lock(text)


# failures line

def test_bench_failures_counts_misses():
    text = "case a: pass (lock at 1 us)\ncase b: miss (cal_fail set)\ncase c: miss (x)\nfailures = 2\n"
    failures, cases = logic.bench_failures(text)
    assert failures == 2 and len(cases) == 3


def test_bench_failures_all_pass():
    assert logic.bench_failures("case a: pass\ncase b: pass\nfailures = 0\n")[0] == 0


@pytest.mark.parametrize("text", [
    "case a: miss\nfailures = 0\n",
    "case a: pass\n",
    "case a: pass\nfailures = 0\nfailures = 0\n",
    "failures = 0\n",
    "case a: maybe\nfailures = 0\n",
])
def test_bench_failures_garbled(text):
    with pytest.raises(RuntimeError):
        logic.bench_failures(text)


# corner files

def test_corner_text_fields():
    corner = linear_corner()
    lines = {line.split()[0] + (" " + line.split()[1] if line.split()[0] in ("dco", "restart") else ""): line.split()
             for line in logic_model.corner_text(corner).splitlines()}
    assert float(lines["dco 3"][2]) == pytest.approx(1e5 * fixed.XB[3])
    assert float(lines["dco 15"][6]) == pytest.approx(1e5 * (fixed.XB[15] + 1023))
    assert float(lines["t2d_up"][1]) == pytest.approx(40e-12)
    assert lines["t2d_up"][1:] == lines["t2d_dn"][1:]
    assert [float(value) for value in lines["dither"][1:]] == pytest.approx([25e-12 * k for k in range(8)])
    assert float(lines["pfd_reset"][1]) == pytest.approx(0.6e-9)
    assert float(lines["restart 7"][2]) == pytest.approx(-0.5e-9)


def test_corner_text_without_dither_or_reset_fields():
    full = linear_corner(d0=48e-12)
    corner = types.SimpleNamespace(name="older", dco_table=full.dco_table, t2d_thresholds=full.t2d_thresholds,
                                   d0=full.d0, pole_hz=full.pole_hz, restart=full.restart)
    lines = {line.split()[0]: line.split() for line in logic_model.corner_text(corner).splitlines()}
    assert [float(value) for value in lines["dither"][1:]] == pytest.approx([30e-12 * k for k in range(8)])
    assert float(lines["pfd_reset"][1]) == pytest.approx(0.7e-9)
    assert lines["t2d_dn"][1:] == lines["t2d_up"][1:]


def test_corner_text_refuses_an_unmeasured_band():
    corner = linear_corner()
    corner._table = corner.dco_table.copy()
    corner._table[5] = np.nan
    with pytest.raises(ValueError):
        logic_model.corner_text(corner)


def test_check_binary(tmp_path):
    source = tmp_path / "rtl"
    source.mkdir()
    binary = tmp_path / "bench"
    with pytest.raises(RuntimeError, match="missing"):
        logic_model.check_binary(binary, [source])
    binary.write_text("")
    (source / "top.sv").write_text("")
    os.utime(binary, (1000, 1000))
    with pytest.raises(RuntimeError, match="older"):
        logic_model.check_binary(binary, [source])
    os.utime(binary, None)
    os.utime(source / "top.sv", (1000, 1000))
    logic_model.check_binary(binary, [source])


@pytest.mark.parametrize("name", ["missing_band", "garbled_number"])
def test_harness_refuses_a_broken_corner(name):
    result = harness("lock", CASES / f"{name}.corner", 6)
    assert result.returncode != 0 and "error" in result.stderr


# phase detector and digitizer of the harness

def test_probe_known_codes():
    # tt: 49.2 ps REF first, 31.8 ps FB first, 711 ps reset, 31 stages end at 8.15 and 5.27 ns
    result = harness("probe", CASES / "tt.corner", stdin=(CASES / "probe_edges.txt").read_text())
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "code 2 sign 1",     # 100 ps REF first
        "code 1 sign 1",     # 50 ps REF first
        "code 9 sign 0",     # 300 ps FB first, past stage 9 at 9.14 d0
        "code 31 sign 0",    # 9.9 ns FB first, chain end
        "code 31 sign 1",    # 9 ns REF first, chain end
        "lost 2",            # a REF edge 200 ps and an FB edge 100 ps into the reset
    ]


def test_probe_refuses_garbled_edges():
    result = harness("probe", CASES / "tt.corner", stdin="ref 0\nfb 1e-10\nfb soon\n")
    assert result.returncode != 0


# whole loop

def test_lock_times_linear_corner(tmp_path):
    times = logic_model.lock_times(linear_corner(), tmp_path)
    assert sorted(times) == [4, 5, 6, 7, 8]
    assert all(2e-6 < value < 20e-6 for value in times.values())


def test_lock_times_out_of_reach(tmp_path):
    # band 0 starts at 852 MHz, so no M may lock
    times = logic_model.lock_times(linear_corner(scale=6.0), tmp_path)
    assert times == {m: math.inf for m in range(4, 9)}


# start-up record of the DCO

def test_corner_text_with_startup():
    corner = linear_corner()
    corner.startup = ([0.0, 1e-6, 2e-6], [0.0, 0.5, 1.0])
    lines = [line.split() for line in logic_model.corner_text(corner).splitlines() if line.startswith("startup")]
    assert len(lines) == 1
    assert [float(value) for value in lines[0][1:]] == pytest.approx([0.0, 0.0, 1e-6, 0.5, 2e-6, 1.0])


def test_corner_text_without_startup_has_no_line():
    assert "startup" not in logic_model.corner_text(linear_corner())


@pytest.mark.parametrize("startup", [
    ([0.0], [1.0]),
    ([0.0, 1e-6], [1.0]),
    ([0.0, 1e-6, 1e-6], [0.0, 0.5, 1.0]),
    ([-1e-6, 1e-6], [0.0, 1.0]),
    ([0.0, 1e-6], [-0.1, 1.0]),
    ([0.0, 1e-6], [0.0, math.nan]),
])
def test_corner_text_refuses_a_broken_startup(startup):
    corner = linear_corner()
    corner.startup = startup
    with pytest.raises(ValueError):
        logic_model.corner_text(corner)


@pytest.mark.parametrize("name", ["startup_odd", "startup_one_point", "startup_falling", "startup_negative",
                                  "startup_early", "startup_infinite", "startup_twice"])
def test_harness_refuses_a_broken_startup(name):
    result = harness("lock", CASES / f"{name}.corner", 6)
    assert result.returncode != 0 and f"{name}.corner:" in result.stderr


def test_harness_reads_a_valid_startup():
    # settled inside the sequencer's wait, so the lock times are those of the plain corner
    result = harness("lock", CASES / "startup_valid.corner")
    assert result.returncode == 0, result.stderr
    plain = harness("lock", CASES / "tt.corner")
    assert logic_model.parse_lock(result.stdout) == logic_model.parse_lock(plain.stdout)
    assert all(math.isfinite(value) for value in logic_model.parse_lock(result.stdout).values())


def test_lock_times_settled_startup_matches_no_record(tmp_path):
    corner = linear_corner()
    without = logic_model.lock_times(corner, tmp_path / "without")
    corner.startup = ([0.0, 30e-6], [1.0, 1.0])
    assert logic_model.lock_times(corner, tmp_path / "settled") == without


def test_lock_stopped_ring_is_cal_fail(tmp_path):
    corner = linear_corner()
    corner.startup = ([0.0, 30e-6], [0.0, 0.0])
    path = logic_model.write_corner(corner, tmp_path / "stopped.corner")
    result = harness("lock", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"lock {m} none cal_fail" for m in range(4, 9)]
    assert logic_model.lock_times(corner, tmp_path) == {m: math.inf for m in range(4, 9)}


def _late_start(corner, delay):
    """A ring stopped until delay past the sequencer's wait from the release, then settled at once."""
    wait = fixed.SETTLE_CYCLES * logic_model.T_REF
    corner.startup = ([0.0, wait + delay, wait + delay + 10e-9], [0.0, 0.0, 1.0])
    return corner


def test_lock_start_by_the_end_of_the_wait_matches_no_record(tmp_path):
    without = logic_model.lock_times(linear_corner(), tmp_path / "without")
    assert logic_model.lock_times(_late_start(linear_corner(), 0.0), tmp_path / "started") == without


def test_lock_start_after_the_wait_is_cal_fail(tmp_path):
    path = logic_model.write_corner(_late_start(linear_corner(), 1e-6), tmp_path / "late.corner")
    result = harness("lock", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"lock {m} none cal_fail" for m in range(4, 9)]


# lock held to the end of the start-up record

def test_parse_lock_lost_is_no_value():
    text = "lock 4 700\nlock 5 lost 30000\nlock 6 1200\nlock 7 none\nlock 8 none cal_fail\n"
    times = logic_model.parse_lock(text)
    assert times[4] == pytest.approx(7.0e-6) and times[6] == pytest.approx(12.0e-6)
    assert times[5] == times[7] == times[8] == math.inf


@pytest.mark.parametrize("line", ["lock 5 lost", "lock 5 lost soon", "lock 5 lost -3"])
def test_parse_lock_refuses_a_broken_lost_line(line):
    with pytest.raises(ValueError):
        logic_model.parse_lock("lock 4 700\n" + line + "\nlock 6 1\nlock 7 1\nlock 8 1\n")


def test_harness_holds_lock_to_a_settled_record_end():
    result = harness("lock", CASES / "startup_long.corner")
    assert result.returncode == 0, result.stderr
    plain = harness("lock", CASES / "tt.corner")
    assert logic_model.parse_lock(result.stdout) == logic_model.parse_lock(plain.stdout)


def test_harness_loses_lock_on_a_drifting_record():
    # the DCO drifts 10% slow over 380 us after lock, past the fine code's reach
    result = harness("lock", CASES / "startup_drift.corner")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 5 and all(" lost " in line for line in lines), lines
    assert all(int(line.split()[-1]) < 40000 for line in lines)
    assert logic_model.parse_lock(result.stdout) == {m: math.inf for m in range(4, 9)}

import math
import os
import pathlib
import subprocess

import pytest

from benches import spice

RC_DECK = """* rc step
v1 in 0 pulse(0 1 1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.tran 1p 6n
.control
set num_threads=1
run
meas tran t_half when v(out)=0.5 rise=1
print t_half
.endc
.end
"""


def test_parse_figures():
    text = "\n".join([
        "t_half              =  1.693147e-09 targ=  1.693e-09 trig= 0",
        "gain = -12.5",
        "count = 7",
        "No. of Data Rows : 4032",
        "Error: measure  tb  when(WHEN) : out of interval",
        "x = nan",
    ])
    figures = spice.parse_figures(text)
    assert figures == {"t_half": pytest.approx(1.693147e-09), "gain": -12.5, "count": 7.0}


def test_run_measures_an_rc_step(tmp_path):
    figures = spice.run(RC_DECK, tmp_path, "rc")
    # 1 ns of delay, then tau ln 2 with tau = 1 ns
    assert figures["t_half"] == pytest.approx(1e-9 + 1e-9 * math.log(2), rel=2e-3)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SimError):
        spice.run(RC_DECK.replace("c1 out 0 1p", "x1 out 0 missing_subcircuit"), tmp_path, "broken")


def test_kit_root_from_header(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.include /kits/here/sky130A/libs.tech/combined/corners/tt.spice\n")
    assert spice.kit_root(header) == pathlib.Path("/kits/here/sky130A")


def test_kit_root_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n")
    with pytest.raises(spice.SimError):
        spice.kit_root(header)
    with pytest.raises(spice.SimError):
        spice.kit_root()


def test_background_run_gives_figures_and_its_own_cpu(tmp_path):
    before = spice.cpu_seconds()
    run = spice.Background(RC_DECK, tmp_path, "rc")
    figures = run.wait()
    assert figures["t_half"] == pytest.approx(1e-9 + 1e-9 * math.log(2), rel=2e-3)
    assert figures["cpu_s"] > 0
    # once awaited, its CPU counts for this process's children too
    assert spice.cpu_seconds() - before >= figures["cpu_s"] * 0.99
    run.stop()
    with pytest.raises(spice.SimError):
        run.wait()


def test_background_run_fails_on_a_broken_deck(tmp_path):
    run = spice.Background(RC_DECK.replace("c1 out 0 1p", "x1 out 0 missing_subcircuit"), tmp_path, "broken")
    with pytest.raises(spice.SimError):
        run.wait()


def test_background_run_fails_when_stopped(tmp_path):
    # a run ended by stop() is a failed run, never a pass
    run = spice.Background(RC_DECK.replace(".tran 1p 6n", ".tran 1p 60u"), tmp_path, "long")
    run.stop()
    assert run.process.returncode is not None
    with pytest.raises(spice.SimError):
        run.wait()


def test_background_run_at_a_lower_priority(tmp_path):
    run = spice.Background(RC_DECK.replace(".tran 1p 6n", ".tran 1p 60u"), tmp_path, "long", nice=spice.GIVE_WAY_NICE)
    try:
        # nice execs ngspice in the same process, so the run's own priority is read
        for _ in range(100):
            out = subprocess.run(["ps", "-o", "ni=,comm=", "-p", str(run.process.pid)], capture_output=True, text=True).stdout.split()
            if out and out[1] == "ngspice":
                break
        own = os.nice(0)
        assert out[1] == "ngspice" and int(out[0]) == min(own + spice.GIVE_WAY_NICE, 19)
    finally:
        run.stop()

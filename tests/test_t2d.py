import os
import pathlib

import numpy as np
import pytest

from benches import t2d
from model import fixed

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "t2d"
VDD = 1.8


def ladder(d0, t1, widths=None, ratio=fixed.RATIO):
    """Thresholds of a digitizer whose first threshold is t1, linear stages 2 to 8 of widths (in d0)."""
    thresholds = [t1]
    for n in range(2, fixed.STAGES + 1):
        if n <= fixed.LINEAR_STAGES:
            width = d0 * (widths[n] if widths else 1.0)
        else:
            width = d0 * ratio ** (n - fixed.LINEAR_STAGES)
        thresholds.append(thresholds[-1] + width)
    return thresholds


def code(thresholds, dt):
    return sum(1 for t in thresholds if t <= dt)


def sweep(thresholds, step, far=True):
    """(|interval|, code, lead) points of one side: every linear threshold bracketed within step, one
    interval a bin beyond, and the chain end."""
    intervals = [0.0]
    for t in thresholds[:fixed.LINEAR_STAGES]:
        intervals += [t - step / 2, t + step / 2]
    if far:
        edges = thresholds[fixed.LINEAR_STAGES - 1:] + [thresholds[-1] * 1.2]
        intervals += [(a + b) / 2 for a, b in zip(edges, edges[1:])]
    intervals.append(9e-9)
    return [(dt, code(thresholds, dt), True) for dt in sorted(intervals)]


# one side's staircase

@pytest.mark.parametrize("d0, t1", [(30e-12, 30e-12), (37e-12, 33e-12), (22e-12, 25e-12), (45e-12, 50e-12)])
def test_staircase_recovers_a_known_t1_and_d0(d0, t1):
    side = t2d.staircase(sweep(ladder(d0, t1), d0 / 20))
    assert side["faults"] == []
    assert side["t1"] == pytest.approx(t1, abs=1e-15)
    assert side["d0"] == pytest.approx(d0, rel=1e-9)
    assert side["resolution"] == pytest.approx(d0 / 20, rel=1e-6)
    assert all(width == pytest.approx(1.0, rel=1e-6) for width in side["bins"].values())
    assert side["ratio"] == pytest.approx(fixed.RATIO, rel=0.02)
    assert t2d.judge(side, "up") == []


def test_staircase_rejects_a_factor_of_two():
    side = t2d.staircase(sweep(ladder(30e-12, 30e-12), 3e-12))
    assert side["d0"] != pytest.approx(60e-12, rel=0.2)
    assert side["d0"] != pytest.approx(15e-12, rel=0.2)


@pytest.mark.parametrize("odd, even", [(1.2, 0.8), (0.8, 1.2)])
def test_odd_and_even_stages_apart(odd, even):
    widths = {k: odd if k % 2 else even for k in range(2, 9)}
    d0 = 40e-12
    side = t2d.staircase(sweep(ladder(d0, d0, widths), 2e-12))
    assert side["faults"] == []
    bins = t2d.parity_bins(side["bins"])
    # d0 is the slope of thresholds 1 to 8, which the skew moves a little
    scale = d0 / side["d0"]
    assert bins["bin_odd_max_d0"] == pytest.approx(odd * scale, rel=1e-6)
    assert bins["bin_odd_min_d0"] == pytest.approx(odd * scale, rel=1e-6)
    assert bins["bin_even_max_d0"] == pytest.approx(even * scale, rel=1e-6)
    assert bins["bin_even_min_d0"] == pytest.approx(even * scale, rel=1e-6)
    assert t2d.judge(side, "up") == []


def test_skew_beyond_the_window_fails():
    widths = {k: 1.3 if k % 2 else 0.7 for k in range(2, 9)}
    side = t2d.staircase(sweep(ladder(40e-12, 40e-12, widths), 2e-12))
    faults = t2d.judge(side, "dn")
    assert any("stage 3 bin" in fault for fault in faults)
    assert any("stage 2 bin" in fault for fault in faults)


@pytest.mark.parametrize("t1, fails", [(0.84, True), (0.86, False), (1.14, False), (1.16, True)])
def test_first_threshold_window(t1, fails):
    d0 = 40e-12
    side = t2d.staircase(sweep(ladder(d0, t1 * d0), 0.5e-12))
    faults = t2d.judge(side, "up")
    assert any("t1" in fault for fault in faults) == fails


def test_missing_slot_fails():
    points = sweep(ladder(30e-12, 30e-12), 2e-12)
    # the interval just above threshold 4 is lost, so threshold 4 is bracketed only by a bin
    thresholds = ladder(30e-12, 30e-12)
    kept = [p for p in points if not thresholds[3] < p[0] < thresholds[3] + 2e-12]
    side = t2d.staircase(kept)
    assert any("threshold 4 bracketed only" in fault for fault in t2d.judge(side, "up"))


def test_missing_chain_end_fails():
    points = [p for p in sweep(ladder(30e-12, 30e-12), 2e-12) if p[0] < 5e-9]
    side = t2d.staircase(points)
    assert "thresholds" not in side
    assert any("not bracketed" in fault for fault in side["faults"])


def test_missed_code_fails():
    thresholds = ladder(30e-12, 30e-12)
    # code 5 is skipped: the interval in its bin reads 6
    points = [(dt, 6 if c == 5 else c, lead) for dt, c, lead in sweep(thresholds, 2e-12)]
    side = t2d.staircase(points)
    assert any("code 5 never read" in fault for fault in side["faults"])


def test_non_monotonic_code_fails():
    points = sweep(ladder(30e-12, 30e-12), 2e-12)
    points.append((100e-12, 1, True))
    side = t2d.staircase(points)
    assert any("not monotonic" in fault for fault in side["faults"])


def test_wrong_sign_fails():
    points = sweep(ladder(30e-12, 30e-12), 2e-12)
    points = [(dt, c, c != 3) for dt, c, _ in points]
    assert any("other side's sign" in fault for fault in t2d.staircase(points, sign_up=True)["faults"])
    # read as the FB-first side, every code but 3 carries the wrong sign
    assert any("other side's sign" in fault for fault in t2d.staircase(points, sign_up=False)["faults"])


def test_expected_codes():
    side = t2d.staircase(sweep(ladder(30e-12, 30e-12), 2e-12))
    assert t2d.expected_codes(side, 75e-12) == (2, 2)
    # inside a bracket either code is allowed
    assert t2d.expected_codes(side, 90e-12) == (2, 3)
    assert t2d.expected_codes(side, 9e-9) == (31, 31)


# the pass plan

def test_refine_splits_each_linear_gap_until_d0_over_10():
    d0 = 40e-12
    thresholds = ladder(d0, d0)
    points = [(dt, code(thresholds, dt), True) for dt in [0.0] + [k * 40e-12 for k in range(1, 17)] + [9e-9]]
    total = sorted(points)
    for _ in range(t2d.PASSES):
        new = t2d.refine(total, 1)
        if not new:
            break
        assert all(dt > 0 for dt in new)
        total = sorted(total + [(dt, code(thresholds, dt), True) for dt in new])
    else:
        pytest.fail("the plan did not finish")
    side = t2d.staircase(total)
    assert side["faults"] == []
    assert side["resolution"] <= d0 / 10
    assert side["t1"] == pytest.approx(d0, abs=d0 / 20)
    assert {c for _, c, _ in total} == set(range(fixed.STAGES + 1))


def test_refine_on_the_fb_side_gives_negative_intervals():
    thresholds = ladder(30e-12, 30e-12)
    points = [(dt, code(thresholds, dt), False) for dt in (0.0, 40e-12, 80e-12, 9e-9)]
    new = t2d.refine(points, -1)
    assert new and all(dt < 0 for dt in new)


def test_refine_leaves_a_non_monotonic_gap():
    new = t2d.refine([(0.0, 0, True), (40e-12, 3, True), (80e-12, 2, True)], 1)
    assert new and all(0 < dt < 40e-12 for dt in new)


def plan(thresholds):
    """Points of one side after the coarse pass and every refinement the plan asks for."""
    slots = [s for s in t2d.first_pass(transfer_only=True) if s.dt > 0] + [t2d.Slot("zero", 0.0)]
    total = sorted((s.dt, code(thresholds, s.dt), True) for s in slots)
    passes = 1
    while passes < t2d.PASSES:
        new = t2d.refine(total, 1)
        if not new:
            break
        total = sorted(total + [(dt, code(thresholds, dt), True) for dt in new])
        passes += 1
    return total, passes


@pytest.mark.parametrize("d0, t1, odd", [(31e-12, 35e-12, 1.0), (45e-12, 53e-12, 1.0), (25e-12, 9e-12, 1.0),
                                         (40e-12, 40e-12, 1.2), (40e-12, 40e-12, 0.8)])
def test_plan_resolves_every_threshold(d0, t1, odd):
    widths = {k: odd if k % 2 else 2 - odd for k in range(2, 9)}
    thresholds = ladder(d0, t1, widths)
    total, passes = plan(thresholds)
    assert passes < t2d.PASSES
    side = t2d.staircase(total)
    assert side["faults"] == []
    assert side["resolution"] <= t2d.RESOLUTION * side["d0"]
    assert {c for _, c, _ in total} == set(range(fixed.STAGES + 1))
    # the linear thresholds take three to four intervals each beyond the coarse pass, the far codes one
    assert len(total) <= 9 + 4 * fixed.LINEAR_STAGES + (fixed.STAGES - fixed.LINEAR_STAGES) + 4


def test_first_pass_and_cases():
    slots = t2d.first_pass(transfer_only=False)
    assert [s.f_ckv for s in slots if s.f_ckv] == list(t2d.FREQUENCIES)
    assert {s.dt for s in slots if s.name == "saturated"} == {9e-9, -9e-9}
    assert all(s.length >= abs(s.dt) + 4e-9 for s in slots)
    assert not any(s.f_ckv for s in t2d.first_pass(transfer_only=True))
    cases = t2d.case_slots(40e-12)
    assert [s.dt for s in cases] == [9e-9, 1e-9, 9.5e-9, 1e-9]
    # the second reference edge comes 7 steps of 5 d0/8 early
    assert cases[0].length == pytest.approx(10e-9 - 35 / 8 * 40e-12)
    assert cases[1].length >= 5e-9


def test_stimulus_edges_and_cal():
    slots = t2d.first_pass(transfer_only=False)[:6]
    sources, stop = t2d.stimulus(slots)
    rises = [t for (t, a), (_, b) in zip(sources["vref"], sources["vref"][1:]) if a == 0 and b == 1]
    # the pulse whose falling edge releases the PFD ends before the first slot
    assert rises == pytest.approx([t2d.RELEASE_PULSE] + [s.ref for s in slots])
    assert t2d.RELEASE_PULSE + t2d.REF_PULSE + t2d.EDGE < slots[0].ref
    fb = [t for (t, a), (_, b) in zip(sources["vfb"], sources["vfb"][1:]) if a == 0 and b == 1]
    assert fb == pytest.approx([s.fb for s in slots])
    assert stop > slots[-1].start + slots[-1].length
    # cal is high across the falling reference edge before each calibration slot and low after the last
    cal = sources["vcal"]
    high = [(a[0], b[0]) for a, b in zip(cal, cal[1:]) if a[1] == 1 and b[1] == 1]
    assert len(high) == 1
    assert high[0][0] < slots[0].ref + t2d.REF_PULSE < high[0][1] < slots[3].ref + t2d.REF_PULSE
    with pytest.raises(t2d.BenchError):
        t2d.stimulus([t2d.Slot("cal", f_ckv=600e6, length=10e-9)])


def test_alter_commands():
    sources, _ = t2d.stimulus([t2d.Slot("zero", 0.0, length=10e-9)])
    lines = t2d.alterations(sources, 1.71)
    assert any(line.startswith("alter @vref[pwl] = [ 0.000000e+00 0 ") for line in lines)
    assert "1.71" in lines[0]


# the deck

class Context:
    def __init__(self, netlist):
        self.netlist = CASES / netlist

    def preamble(self):
        return ".include header\n.include cells\n"


def test_deck_splits_circuit_and_control():
    text, control = t2d.deck(Context("cells_with_pfd.spice"))
    assert ".control" not in text and text.rstrip().endswith(".end")
    assert "rodac_pfd.sp" not in text
    assert any(line.startswith("wrdata") for line in control)
    commands = t2d.pass_commands(control, 123e-9, "t2d_pass3.txt")
    assert "let stop = 1.230000e-07" in commands
    assert "set passfile = t2d_pass3.txt" in commands
    assert not any(line.startswith("*") for line in commands)


def test_deck_adds_the_pfd_when_the_netlist_has_none():
    text, _ = t2d.deck(Context("cells_without_pfd.spice"))
    assert "rodac_pfd.sp" in text


def test_deck_reads_only_ports():
    text = t2d.DECK.read_text()
    assert "xt2d." not in text.lower()


def test_deck_without_a_source_fails(monkeypatch, tmp_path):
    broken = tmp_path / "t2d.sp"
    broken.write_text(t2d.DECK.read_text().replace("vcal cal_src", "vcalx cal_src"))
    monkeypatch.setattr(t2d, "DECK", broken)
    with pytest.raises(t2d.BenchError, match="vcal"):
        t2d.deck(Context("cells_with_pfd.spice"))


# reading a pass from the ports

def synthetic(slots, codes, signs, overlap=400e-12, capture=600e-12, step=20e-12):
    """Waveforms of the pass file for slots whose codes and signs are given, written at capture after the
    second edge; returns the columns as load() gives them."""
    t2d.place(slots)
    end = slots[-1].start + slots[-1].length + 1e-9
    time = np.arange(0.0, end, step)
    columns = {name: np.zeros_like(time) for name in t2d.COLUMNS}
    columns["time"] = time
    delay = 100e-12

    def pulse(name, start, width):
        rise = np.clip((time - start) / 50e-12, 0, 1)
        fall = np.clip((start + width + 50e-12 - time) / 50e-12, 0, 1)
        columns[name] = np.maximum(columns[name], VDD * rise * fall)

    word = np.zeros_like(time)
    sign = np.zeros_like(time)
    for slot, n, lead in zip(slots, codes, signs):
        ref, fb = slot.ref + delay, slot.fb + delay
        pulse("ref", ref, 3e-9)
        pulse("fb", fb, 1e-9)
        second = max(ref, fb)
        pulse("up", ref, second - ref + overlap)
        pulse("dn", fb, second - fb + overlap)
        write = second + capture
        word[time >= write] = (1 << n) - 1
        sign[time >= write] = VDD if lead else 0.0
    columns["low"] = word % 65536
    columns["high"] = word // 65536
    columns["sign"] = sign
    return columns


def write_pass(path, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(t2d.COLUMNS) + "\n")
        for row in zip(*(columns[name] for name in t2d.COLUMNS)):
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def two_slots():
    return [t2d.Slot("fine", 100e-12), t2d.Slot("fine", -60e-12)]


def test_read_pass_known_answer():
    slots = two_slots()
    entries = t2d.read_pass(t2d.load(CASES / "two_slots_pass.txt"), slots, VDD)
    assert [e["signed"] for e in entries] == [3, -2]
    assert entries[0]["dt"] == pytest.approx(100e-12, abs=3e-12)
    assert entries[1]["dt"] == pytest.approx(-60e-12, abs=3e-12)
    assert all(e["held"] and e["clean"] and e["levels"] == 0 and not e["faults"] for e in entries)
    assert entries[0]["overlap"] == pytest.approx(400e-12, abs=6e-12)


def test_read_pass_matches_its_source():
    # the stored case is the synthetic pass of two_slots, so a change of either shows here
    stored = t2d.load(CASES / "two_slots_pass.txt")
    made = synthetic(two_slots(), [3, 2], [True, False])
    assert np.allclose(stored["time"], made["time"], atol=1e-15)
    assert np.allclose(stored["low"], made["low"])


def test_late_write_is_not_held():
    slots = two_slots()
    # the first code is written after the next slot's first edge, so the read sees the old word
    columns = synthetic(slots, [3, 2], [True, False], capture=4.2e-9)
    entries = t2d.read_pass(columns, slots, VDD)
    assert entries[0]["code"] == 0 or not entries[0]["held"]


def test_bubble_and_mid_level_are_faults():
    slots = two_slots()
    columns = synthetic(slots, [3, 2], [True, False])
    near = abs(columns["time"] - slots[1].start) < 1e-9
    columns["low"][near] = 0b1011
    columns["mid"][columns["time"] > slots[1].start + slots[1].length - 1e-9] = 1
    entries = t2d.read_pass(columns, slots, VDD)
    outcome = t2d.evaluate(entries, transfer_only=True)
    assert any("no thermometer" in fault for fault in outcome["faults"])
    assert any("between the logic levels" in fault for fault in outcome["faults"])


def test_lost_edge_is_a_fault():
    slots = two_slots()
    columns = synthetic(slots, [3, 2], [True, False])
    columns["dn"][:] = 0.0
    entries = t2d.read_pass(columns, slots, VDD)
    assert any("lost the DN edge" in fault for e in entries for fault in e["faults"])


@pytest.mark.parametrize("name", ["garbled_pass.txt", "short_pass.txt", "missing_pass.txt"])
def test_garbled_pass_fails(name):
    with pytest.raises(t2d.BenchError):
        t2d.load(CASES / name)


# a whole run of an ideal digitizer

def entries_of(up, dn, cases=None, cal=(25, 20, 17)):
    """Entries of a run over ideal thresholds each way, as read_pass gives them."""
    entries = []

    def add(name, dt, n, lead, f_ckv=0.0, case=None, order=None):
        e = {"name": name, "dt": dt, "dt_nominal": dt, "f_ckv": f_ckv, "faults": [], "code": n, "lead": lead,
             "signed": n if lead else -n, "held": True, "clean": True, "word": (1 << n) - 1, "levels": 0,
             "overlap": 400e-12}
        if case:
            e["case"], e["order"] = case, order
        entries.append(e)

    for f, n in zip(t2d.FREQUENCIES, cal):
        add("cal", 0.0, n, True, f_ckv=f)
    for thresholds, sign in ((up, 1), (dn, -1)):
        for dt, n, _ in sweep(thresholds, 2e-12):
            add("fine", sign * dt, n, sign > 0 or (dt == 0.0))
    for first, second, required in t2d.LONG_CASES:
        codes = cases.get(first) if cases else None
        head = codes[0] if codes else code(up, first)
        tail = codes[1] if codes else code(up, second)
        add("case", first, head, True, case=(first, second, required), order=0)
        add("case", second, tail, True, case=(first, second, required), order=1)
    return entries


def test_whole_run_known_answer():
    up, dn = ladder(30e-12, 29e-12), ladder(34e-12, 36e-12)
    outcome = t2d.evaluate(entries_of(up, dn))
    assert outcome["faults"] == [] and outcome["misses"] == []
    assert outcome["sides"]["up"]["d0"] == pytest.approx(30e-12, rel=1e-9)
    assert outcome["sides"]["dn"]["d0"] == pytest.approx(34e-12, rel=1e-9)
    assert t2d.worse_d0(outcome["sides"]) == pytest.approx(34e-12, rel=1e-9)
    assert outcome["counts"] == {400e6: 25, 600e6: 20, 800e6: 17}


def test_worse_side_in_either_order():
    up, dn = ladder(34e-12, 34e-12), ladder(30e-12, 30e-12)
    outcome = t2d.evaluate(entries_of(up, dn))
    assert t2d.worse_d0(outcome["sides"]) == pytest.approx(34e-12, rel=1e-9)


def test_first_case_is_required_and_second_is_listed():
    up, dn = ladder(30e-12, 30e-12), ladder(30e-12, 30e-12)
    # the short interval after 9 ns is lost
    outcome = t2d.evaluate(entries_of(up, dn, cases={9e-9: (31, 0)}))
    assert any("9.0 ns then 1.0 ns" in fault for fault in outcome["faults"])
    assert outcome["misses"] == []
    # after 9.5 ns it is a listed miss, not a failure
    outcome = t2d.evaluate(entries_of(up, dn, cases={9.5e-9: (31, 0)}))
    assert outcome["faults"] == []
    assert any("9.5 ns then 1.0 ns" in miss for miss in outcome["misses"])


def test_calibration_without_count_fails():
    up = ladder(30e-12, 30e-12)
    outcome = t2d.evaluate(entries_of(up, up, cal=(25, 0, 17)))
    assert any("600 MHz gave no count" in fault for fault in outcome["faults"])


def test_figures_from_a_run():
    up, dn = ladder(30e-12, 29e-12), ladder(34e-12, 36e-12)
    outcome = t2d.evaluate(entries_of(up, dn))
    outcome.update(passes=[{"slots": 10, "cpu_s": 1.0}], cpu_s=12.0)
    values = t2d.figures(None, outcome)
    assert values["t2d_d0_ps"] == pytest.approx(34.0, rel=1e-6)
    assert values["t2d_t1_up_d0"] == pytest.approx(29 / 30, abs=0.04)
    assert values["t2d_t1_dn_d0"] == pytest.approx(36 / 34, abs=0.04)
    assert len(values["t2d_thresholds"]) == 31 and len(values["t2d_thresholds_dn"]) == 31
    assert values["t2d_cal_n_600"] == 20
    assert values["t2d_case_9000_code_1"] == 31
    assert values["t2d_faults"] == 0 and values["t2d_cpu_s"] == 12.0


def test_a_lost_edge_in_the_recorded_case_is_only_listed():
    up = ladder(30e-12, 30e-12)
    entries = entries_of(up, up)
    tail = [e for e in entries if e.get("case") and e["case"][0] == 9.5e-9][1]
    tail["faults"].append("case 1000.0 ps: lost the UP edge")
    outcome = t2d.evaluate(entries)
    assert outcome["faults"] == []
    assert any("lost the UP edge" in miss for miss in outcome["misses"])
    required = [e for e in entries if e.get("case") and e["case"][0] == 9e-9][1]
    required["faults"].append("case 1000.0 ps: lost the UP edge")
    assert any("lost the UP edge" in fault for fault in t2d.evaluate(entries)["faults"])


FAKE = """#!/usr/bin/env python3
import sys
for line in sys.stdin:
    line = line.strip()
    if line == "quit":
        break
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("tran"):
        print("Error: timestep too small" if "fail" in open("mode").read() else "tran done", flush=True)
"""


@pytest.mark.parametrize("mode", ["pass", "fail"])
def test_session_reads_to_its_marker_and_fails_on_a_fatal_line(tmp_path, monkeypatch, mode):
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text(FAKE)
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    work = tmp_path / "run"
    work.mkdir()
    (work / "mode").write_text(mode)

    class Ctx:
        workdir = work
        vdd = 1.8

    session = t2d.Session(Ctx(), "* deck\n.end\n", [])
    try:
        if mode == "pass":
            assert any("tran done" in line for line in session.send(["tran 1n 10n"]))
        else:
            with pytest.raises(t2d.spice.SimError, match="timestep too small"):
                session.send(["tran 1n 10n"])
    finally:
        session.close()
    assert "pass_done_2" in (work / "t2d.log").read_text()


def test_split_shares_the_slots_in_order_and_keeps_each_case_whole():
    slots = t2d.interleave([k * 10e-12 for k in range(1, 8)] + [-k * 10e-12 for k in range(1, 8)])
    slots += t2d.case_slots(30e-12)
    for parts in (1, 2, 3):
        runs = t2d.split(slots, parts)
        assert len(runs) == parts
        assert [slot for part in runs for slot in part] == slots
        assert max(map(len, runs)) - min(map(len, runs)) <= 2
        for part in runs:
            assert getattr(part[0], "order", 0) != 1


def test_split_leaves_a_session_idle_with_one_slot_and_gives_none_for_none():
    assert [len(part) for part in t2d.split([t2d.Slot("fine", 10e-12)], 2)] == [1]
    assert t2d.split([], 2) == []

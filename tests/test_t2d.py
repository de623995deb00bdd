import math
import pathlib

import pytest

from benches import t2d
from model import fixed

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "t2d"


def staircase(d0, t1, ratio=fixed.RATIO):
    """Thresholds of an ideal digitizer whose first bin is t1 wide."""
    thresholds = [t1]
    for n in range(2, fixed.STAGES + 1):
        width = d0 if n <= fixed.LINEAR_STAGES else d0 * ratio ** (n - fixed.LINEAR_STAGES)
        thresholds.append(thresholds[-1] + width)
    return thresholds


def crossings_of(thresholds, offset):
    return [0.0] + [t + offset for t in thresholds]


def code(thresholds, dt):
    return sum(1 for t in thresholds if t <= dt)


def points_for(thresholds, intervals):
    return [(dt, code(thresholds, dt)) for dt in intervals]


INTERVALS = [dt for dt in t2d.NEAR if dt > 0] + [0.12e-9, 1e-9]


def entry(name, dt, signed, crossings=None):
    result = {"name": name, "dt": dt, "f_ckv": 0.0, "code": abs(signed), "lead": signed > 0 or (signed == 0 and dt > 0),
              "signed": signed, "held": True, "capture": 600e-12, "write_margin": 1e-9,
              "reset_after_capture": 80e-12, "rearm": 2e-9, "overlap": 500e-12,
              "release_margin": 1e-9, "start_margin": 1.3e-9, "start_idle": 0.4e-9}
    if crossings is not None:
        result["crossings"] = crossings
    return result


def results_for(up, dn, offset_up=0.4e-9, offset_dn=0.45e-9):
    """A bench run of an ideal digitizer with the given thresholds each way."""
    rows = [entry("saturated_ref", 9e-9, 31, crossings_of(up, offset_up)),
            entry("after_saturated", 1e-9, code(up, 1e-9)),
            entry("saturated_fb", -9e-9, -31, crossings_of(dn, offset_dn))]
    for dt in t2d.NEAR + list(t2d.FAR):
        rows.append(entry("near" if abs(dt) < 0.5e-9 else "far", dt, code(up, dt) if dt > 0 else -code(dn, -dt)))
    rows += [entry("recovery", 8.6e-9, 31), entry("after_recovery", 0.11e-9, code(up, 0.11e-9))]
    return rows


# the fit of one side

@pytest.mark.parametrize("d0, t1", [(30e-12, 30e-12), (37e-12, 33e-12), (22e-12, 25e-12)])
def test_fit_recovers_known_staircase(d0, t1):
    thresholds = staircase(d0, t1)
    fit = t2d.fit_side(crossings_of(thresholds, 0.4e-9), points_for(thresholds, INTERVALS))
    assert fit["d0"] == pytest.approx(d0, rel=1e-9)
    assert fit["ratio"] == pytest.approx(fixed.RATIO, rel=1e-6)
    assert abs(fit["t1"] - t1) <= fit["spread"] + 1e-15
    assert fit["spread"] < 15e-12
    assert abs(fit["offset"] - 0.4e-9) <= fit["spread"] + 1e-15


def test_fit_rejects_a_factor_of_two():
    thresholds = staircase(30e-12, 30e-12)
    fit = t2d.fit_side(crossings_of(thresholds, 0.4e-9), points_for(thresholds, INTERVALS))
    assert fit["d0"] != pytest.approx(60e-12, rel=0.2)
    assert fit["d0"] != pytest.approx(15e-12, rel=0.2)


def test_empty_interval_fails():
    thresholds = staircase(30e-12, 30e-12)
    points = points_for(thresholds, INTERVALS)
    points.append((50e-12, 4))
    with pytest.raises(t2d.BenchError, match="empty fit interval"):
        t2d.fit_side(crossings_of(thresholds, 0.4e-9), points)


def test_crossings_out_of_order_fail():
    thresholds = staircase(30e-12, 30e-12)
    crossings = crossings_of(thresholds, 0.4e-9)
    crossings[3], crossings[4] = crossings[4], crossings[3]
    with pytest.raises(t2d.BenchError, match="not in order"):
        t2d.fit_side(crossings, points_for(thresholds, INTERVALS))


def test_incomplete_crossings_fail():
    thresholds = staircase(30e-12, 30e-12)
    with pytest.raises(t2d.BenchError, match="incomplete"):
        t2d.fit_side(crossings_of(thresholds, 0.4e-9)[:20], points_for(thresholds, INTERVALS))


def test_unbounded_offset_fails():
    thresholds = staircase(30e-12, 30e-12)
    with pytest.raises(t2d.BenchError, match="do not bound"):
        t2d.fit_side(crossings_of(thresholds, 0.4e-9), [(10e-12, 0)])


# both sides

def test_both_sides_known_answer():
    up, dn = staircase(30e-12, 29e-12), staircase(34e-12, 36e-12)
    sides, faults = t2d.evaluate(results_for(up, dn))
    assert faults == []
    assert sides["up"]["d0"] == pytest.approx(30e-12, rel=1e-9)
    assert sides["dn"]["d0"] == pytest.approx(34e-12, rel=1e-9)
    assert t2d.worse_d0(sides) == pytest.approx(34e-12, rel=1e-9)


def test_worse_side_in_either_order():
    up, dn = staircase(34e-12, 34e-12), staircase(30e-12, 30e-12)
    sides, faults = t2d.evaluate(results_for(up, dn))
    assert faults == []
    assert t2d.worse_d0(sides) == pytest.approx(34e-12, rel=1e-9)


def test_first_bin_too_wide_fails():
    up, dn = staircase(30e-12, 45e-12), staircase(30e-12, 30e-12)
    _, faults = t2d.evaluate(results_for(up, dn))
    assert any(fault.startswith("up: t1") for fault in faults)
    assert not any(fault.startswith("dn: t1") for fault in faults)


def test_swapped_sign_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    for row in rows:
        if row["name"] == "far":
            row["lead"] = not row["lead"]
            row["signed"] = -row["signed"]
    _, faults = t2d.evaluate(rows)
    assert any("other side's sign" in fault for fault in faults)


def test_non_monotonic_code_near_zero_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    near = [row for row in rows if row["name"] == "near" and row["dt"] > 0]
    near[1]["signed"], near[2]["signed"] = near[2]["signed"], near[1]["signed"]
    near[1]["code"], near[2]["code"] = near[2]["code"], near[1]["code"]
    _, faults = t2d.evaluate(rows)
    assert any("not monotonic" in fault for fault in faults)


def test_lost_stop_at_saturation_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    rows[0]["code"], rows[0]["signed"] = 27, 27
    _, faults = t2d.evaluate(rows)
    assert any(fault.startswith("saturated_ref") for fault in faults)


def test_late_capture_and_early_reset_fail():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    rows[4]["capture"] = 250e-12
    rows[5]["reset_after_capture"] = -20e-12
    rows[6]["write_margin"] = -0.1e-9
    _, faults = t2d.evaluate(rows)
    assert any("captured 250 ps" in fault for fault in faults)
    assert any("before the capture" in fault for fault in faults)
    assert any("written after the read edge" in fault for fault in faults)


def test_monotonic():
    assert t2d.monotonic([(-20e-12, -1), (5e-12, 0), (40e-12, 1)]) is None
    assert t2d.monotonic([(-20e-12, -1), (5e-12, 1), (40e-12, 0)]) == ((5e-12, 1), (40e-12, 0))


# stimulus and log

def test_slots_follow_the_interval():
    slots = [t2d.Slot("saturated_ref", 9e-9), t2d.Slot("after_saturated", 1e-9),
             t2d.Slot("recovery", 8.6e-9, length=10e-9), t2d.Slot("after_recovery", 0.12e-9)]
    t2d.stimulus(slots)
    assert slots[1].start - slots[0].start == pytest.approx(13e-9)
    assert slots[2].start - slots[1].start == pytest.approx(10e-9)
    fb_recovery = slots[2].start + t2d.LEAD + 8.6e-9
    ref_next = slots[3].start + t2d.LEAD
    assert ref_next - fb_recovery == pytest.approx(1.4e-9)


def test_every_slot_has_the_interval_plus_4ns():
    for slot in t2d.sequence():
        if slot.name != "recovery":
            assert slot.length >= abs(slot.dt) + 4e-9 - 1e-15


def test_parse_known_log():
    slots, crossings = t2d.parse((CASES / "two_slots.log").read_text(), 2)
    assert slots[2]["code"] == 3 and slots[2]["sign"] == 0
    assert slots[1]["write"] == pytest.approx(2.7e-9)
    assert crossings[1][2] == pytest.approx(1.95e-9)


@pytest.mark.parametrize("name, message", [("garbled.log", "not a number"), ("missing_slot.log", "slot 2 printed"),
                                           ("missing_key.log", "has no write"),
                                           ("missing_release.log", "has no release")])
def test_parse_broken_log_fails(name, message):
    with pytest.raises(t2d.BenchError, match=message):
        t2d.parse((CASES / name).read_text(), 2)


def test_measurements_reject_a_lost_edge():
    figures, crossings = t2d.parse((CASES / "two_slots.log").read_text(), 2)
    figures[2]["up"] = 0.0
    slots = [t2d.Slot("near", 100e-12), t2d.Slot("near", -100e-12)]
    with pytest.raises(t2d.BenchError, match="lost the UP edge"):
        t2d.measurements(slots, figures, crossings)


def test_measurements_known_answer():
    figures, crossings = t2d.parse((CASES / "two_slots.log").read_text(), 2)
    slots = [t2d.Slot("near", 100e-12), t2d.Slot("near", -100e-12)]
    first, second = t2d.measurements(slots, figures, crossings)
    assert first["dt"] == pytest.approx(100e-12) and first["signed"] == 2
    assert second["dt"] == pytest.approx(-100e-12) and second["signed"] == -3
    assert first["capture"] == pytest.approx(1.2e-9)
    assert first["overlap"] == pytest.approx(0.6e-9)
    assert math.isclose(second["reset_after_capture"], 0.1e-9, rel_tol=1e-6)


def test_release_margin_known_answer_each_sign():
    figures, crossings = t2d.parse((CASES / "two_slots.log").read_text(), 2)
    slots = [t2d.Slot("near", 100e-12), t2d.Slot("near", -100e-12)]
    first, second = t2d.measurements(slots, figures, crossings)
    assert first["release_margin"] == pytest.approx(1.0e-9)
    assert first["start_margin"] == pytest.approx(1.2e-9)
    assert second["release_margin"] == pytest.approx(-0.1e-9)
    assert second["start_margin"] == pytest.approx(0.6e-9)


def test_missing_release_is_a_fault():
    figures, crossings = t2d.parse((CASES / "two_slots.log").read_text(), 2)
    figures[1]["release"] = 0.0
    slots = [t2d.Slot("near", 100e-12), t2d.Slot("near", -100e-12)]
    first, _ = t2d.measurements(slots, figures, crossings)
    assert first["release_margin"] is None and first["start_margin"] == pytest.approx(1.2e-9)
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    rows[4]["release_margin"] = None
    _, faults = t2d.evaluate(rows)
    assert f"{rows[4]['name']} {rows[4]['dt'] * 1e12:.0f} ps: no freeze or no arbiter release" in faults
    assert "t2d_release_margin_min_ps" not in t2d.margins(rows, rows)


def test_release_before_the_freeze_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    rows[4]["release_margin"] = -11e-12
    rows[5]["release_margin"] = t2d.RELEASE_MIN + 5e-12
    rows[6]["start_margin"] = t2d.RELEASE_MIN - 5e-12
    _, faults = t2d.evaluate(rows)
    assert [fault for fault in faults if "released" in fault] == [
        f"{rows[4]['name']} {rows[4]['dt'] * 1e12:.0f} ps: arbiter released -11 ps after the freeze",
        f"{rows[6]['name']} {rows[6]['dt'] * 1e12:.0f} ps: start released 145 ps after the freeze"]


def test_chain_released_before_its_start_fell_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    rows[4]["start_idle"] = -30e-12
    rows[5]["start_idle"] = 10e-12
    _, faults = t2d.evaluate(rows)
    assert [fault for fault in faults if "before its start fell" in fault] == [
        f"{rows[4]['name']} {rows[4]['dt'] * 1e12:.0f} ps: chain released 30 ps before its start fell"]


def test_start_idle_known_answer():
    figures, crossings = t2d.parse((CASES / "two_slots.log").read_text(), 2)
    slots = [t2d.Slot("near", 100e-12), t2d.Slot("near", -100e-12)]
    first, second = t2d.measurements(slots, figures, crossings)
    assert first["start_idle"] == pytest.approx(0.5e-9)
    assert second["start_idle"] == pytest.approx(1.1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_release_margin_figure_is_the_least(order):
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    rows[3]["release_margin"], rows[9]["release_margin"] = [400e-12, 250e-12][::order]
    for row in rows:
        row["release_margin"] = min(row["release_margin"], 500e-12)
    outcome = {"results": rows, "faults": [], "counts": {}, "cpu_s": 1.0, "slopes": {}}
    outcome["sides"], _ = t2d.evaluate(rows)
    values = t2d.figures(None, outcome)
    assert values["t2d_release_margin_min_ps"] == pytest.approx(250)
    assert values["t2d_start_margin_min_ps"] == pytest.approx(1300)
    assert values["t2d_start_idle_min_ps"] == pytest.approx(400)


def test_wrong_code_after_recovery_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    assert t2d.evaluate(rows)[1] == []
    rows[-1]["code"] += 2
    rows[-1]["signed"] += 2
    _, faults = t2d.evaluate(rows)
    assert any(fault.startswith("after_recovery") for fault in faults)


# sequences and the deck

def test_transfer_sequence_has_only_what_the_fit_needs():
    slots = t2d.sequence(transfer_only=True)
    names = [slot.name for slot in slots]
    assert names[:2] == ["saturated_ref", "saturated_fb"]
    assert set(names[2:]) == {"near", "far"}
    assert len(slots) == 2 + len(t2d.NEAR) + len(t2d.FAR)
    assert t2d.chain_sources(slots) == {"up": "saturated_ref", "dn": "saturated_fb"}


def test_whole_sequence_takes_the_ref_chain_from_recovery():
    slots = t2d.sequence()
    names = [slot.name for slot in slots]
    assert "saturated_ref" not in names
    assert names.count("cal") == len(t2d.FREQUENCIES)
    assert names.index("after_recovery") == names.index("recovery") + 1
    assert t2d.chain_sources(slots) == {"up": "recovery", "dn": "saturated_fb"}


def test_chain_source_missing_fails():
    with pytest.raises(t2d.BenchError, match="dn chain"):
        t2d.chain_sources([t2d.Slot("saturated_ref", 9e-9), t2d.Slot("near", 30e-12)])


def test_last_slot_is_read_where_the_next_edge_would_come():
    slots = [t2d.Slot("near", 30e-12), t2d.Slot("cal", f_ckv=600e6)]
    _, last_read, stop = t2d.stimulus(slots)
    assert last_read == pytest.approx(slots[-1].start + slots[-1].length + t2d.LEAD)
    assert stop > last_read + t2d.HOLD


class Context:
    def __init__(self, netlist):
        self.netlist = CASES / netlist

    def preamble(self):
        return "* corner\n"


def test_deck_sets_counts_times_and_chain_slots():
    slots = t2d.sequence()
    text = t2d.deck(Context("cells_with_pfd.spice"), slots)
    _, last_read, stop = t2d.stimulus(slots)
    assert f".csparam slots={len(slots)}" in text
    assert f".csparam last_read={last_read:.6e}" in text
    assert f".csparam stop={stop:.6e}" in text
    names = [slot.name for slot in slots]
    assert f".csparam chain_up={names.index('recovery') + 1}" in text
    assert f".csparam chain_dn={names.index('saturated_fb') + 1}" in text
    assert "rodac_pfd.sp" not in text


def test_deck_adds_the_pfd_when_the_netlist_has_none():
    text = t2d.deck(Context("cells_without_pfd.spice"), t2d.sequence(transfer_only=True))
    assert "rodac_pfd.sp" in text
    assert ".csparam chain_up=1" in text and ".csparam chain_dn=2" in text


def test_deck_without_a_parameter_line_fails(monkeypatch, tmp_path):
    broken = tmp_path / "t2d.sp"
    broken.write_text(t2d.DECK.read_text().replace(".csparam last_read=31n\n", ""))
    monkeypatch.setattr(t2d, "DECK", broken)
    with pytest.raises(t2d.BenchError, match="last_read"):
        t2d.deck(Context("cells_with_pfd.spice"), t2d.sequence())


# the transfer alone and the whole run without a saturated REF slot

def transfer_rows(up, dn):
    return [row for row in results_for(up, dn) if row["name"] in ("saturated_ref", "saturated_fb", "near", "far")]


def test_transfer_known_answer():
    up, dn = staircase(31e-12, 30e-12), staircase(28e-12, 29e-12)
    sides, faults = t2d.evaluate(transfer_rows(up, dn), transfer_only=True)
    assert faults == []
    assert sides["up"]["d0"] == pytest.approx(31e-12, rel=1e-9)
    assert sides["dn"]["d0"] == pytest.approx(28e-12, rel=1e-9)


def test_transfer_without_a_saturated_slot_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = [row for row in transfer_rows(up, dn) if row["name"] != "saturated_ref"]
    sides, faults = t2d.evaluate(rows, transfer_only=True)
    assert "up" not in sides
    assert any(fault.startswith("saturated_ref") for fault in faults)


def test_whole_run_fits_the_ref_side_from_recovery():
    up, dn = staircase(30e-12, 29e-12), staircase(34e-12, 36e-12)
    rows = results_for(up, dn)
    recovery = next(row for row in rows if row["name"] == "recovery")
    recovery["crossings"] = rows[0]["crossings"]
    rows = rows[1:]
    sides, faults = t2d.evaluate(rows)
    assert faults == []
    assert sides["up"]["d0"] == pytest.approx(30e-12, rel=1e-9)
    assert t2d.chain_slopes(rows)["up"] == pytest.approx(30e-12, rel=1e-9)


def test_whole_run_without_recovery_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = [row for row in results_for(up, dn)[1:] if not row["name"].endswith("recovery")]
    sides, faults = t2d.evaluate(rows)
    assert "up" not in sides
    assert any(fault == "recovery: no measurement" for fault in faults)
    assert any(fault == "after_recovery: no measurement" for fault in faults)


def test_parse_times_from_the_ref_edge_known_answer():
    absolute = t2d.parse((CASES / "two_slots.log").read_text(), 2)
    relative = t2d.parse((CASES / "two_slots_from_ref.log").read_text(), 2)
    for index in (1, 2):
        for key, value in absolute[0][index].items():
            assert relative[0][index][key] == pytest.approx(value, abs=1e-18)
    for stage, value in absolute[1][1].items():
        assert relative[1][1][stage] == pytest.approx(value, abs=1e-18)


def test_parse_garbled_base_fails():
    text = (CASES / "two_slots_from_ref.log").read_text().replace("base = 1.1E-09", "base = 1.1E-0x", 1)
    with pytest.raises(t2d.BenchError, match="not a number"):
        t2d.parse(text, 2)


def test_recovery_check_without_a_ref_fit_fails():
    up, dn = staircase(30e-12, 30e-12), staircase(30e-12, 30e-12)
    rows = results_for(up, dn)
    rows[0]["crossings"] = rows[0]["crossings"][:20]
    _, faults = t2d.evaluate(rows)
    assert "after_recovery: no REF-first staircase to hold it to" in faults


def test_bounds_crossing_by_less_than_the_solver_error_fit():
    thresholds = staircase(30e-12, 30e-12)
    crossings = crossings_of(thresholds, 0.4e-9)
    low, high = t2d.offset_interval(crossings, [(60e-12, 2), (60.5e-12, 1)])
    assert low - high == pytest.approx(0.5e-12)
    fit = t2d.fit_side(crossings, [(60e-12, 2), (60.5e-12, 1)] + points_for(thresholds, [1e-9]))
    assert fit["spread"] == 0.0


def test_bounds_crossing_by_more_than_the_solver_error_fail():
    crossings = crossings_of(staircase(30e-12, 30e-12), 0.4e-9)
    with pytest.raises(t2d.BenchError, match="empty fit interval"):
        t2d.offset_interval(crossings, [(60e-12, 2), (62e-12, 1)])

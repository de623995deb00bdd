import pathlib

import pytest

from benches import vcd

CASES = pathlib.Path(__file__).parent / "cases" / "vcd"


@pytest.fixture(scope="module")
def traces():
    return vcd.read_vcd(CASES / "lock_trace.txt")


def test_times_in_seconds(traces):
    times = [time for time, _ in traces["d_lock"]]
    assert times == pytest.approx([0.0, 3.5e-9, 4e-9, 5e-9], abs=1e-18)
    assert [level for _, level in traces["d_lock"]] == [0, 1, 0, 1]
    assert traces["d_cal"][0] == (0.0, None)


def test_value_at(traces):
    assert vcd.value_at(traces["d_f0"], 1.9e-9) == 0
    assert vcd.value_at(traces["d_f0"], 2e-9) == 1
    assert vcd.value_at(traces["d_cal"], 0.5e-9) is None


def test_held_after_rise(traces):
    # rose at 3.5 ns, fell at 4 ns: not held, though high at the end
    assert vcd.held_after_rise(traces["d_lock"]) == 0
    assert vcd.held_after_rise([(0.0, 0), (1e-9, 1)]) == 1
    assert vcd.held_after_rise([(0.0, 1), (1e-9, 0)]) == 0
    assert vcd.held_after_rise([(0.0, 0)]) == 0
    assert vcd.held_after_rise([(0.0, None), (1e-9, 1)]) == 0
    with pytest.raises(ValueError):
        vcd.held_after_rise([])


def test_fine_code():
    traces = {f"d_f{i}": [(0.0, 0), (1e-9, int(i < 3))] for i in range(31)}
    traces.update({f"d_fbin{i}": [(0.0, 0), (1e-9, int(i == 4 or i == 0))] for i in range(5)})
    assert vcd.fine_code(traces, 2e-9) == 3 * 32 + 17
    assert vcd.fine_code(traces, 0.5e-9) == 0
    traces["d_fbin2"] = [(0.0, None)]
    with pytest.raises(ValueError):
        vcd.fine_code(traces, 2e-9)


def test_bad_files(tmp_path):
    with pytest.raises(ValueError):
        vcd.read_vcd(CASES / "garbled_trace.txt")
    with pytest.raises(ValueError):
        vcd.read_vcd(tmp_path / "missing.vcd")
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    with pytest.raises(ValueError):
        vcd.read_vcd(empty)


def test_vectors_and_reals():
    traces = vcd.read_vcd(CASES / "model_trace.txt")
    assert traces["fb_out"] == [(0.0, 0), (pytest.approx(1.5e-12), 1), (pytest.approx(2.5e-12), 0)]
    assert [value for _, value in traces["count"]] == [0, 5, 0xFFFFFFFE]
    assert [value for _, value in traces["frequency"]] == [0.0, pytest.approx(6.01e8)]
    # an unknown bit makes the whole vector unknown
    assert [value for _, value in traces["code"]] == [None, 10]


def test_vector_value_of_unknown_signal(tmp_path):
    text = (CASES / "model_trace.txt").read_text().replace('b101 "', 'b101 %')
    broken = tmp_path / "broken.vcd"
    broken.write_text(text)
    with pytest.raises(ValueError):
        vcd.read_vcd(broken)
    broken.write_text((CASES / "model_trace.txt").read_text().replace("r6.01e8", "r6.0x1e8"))
    with pytest.raises(ValueError):
        vcd.read_vcd(broken)

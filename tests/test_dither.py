import pathlib

import pytest

from benches import dither, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "dither"
VDD = 1.8
PS = 1e-12
ORDER = [0, 0, 4, 2, 6, 1, 5, 3, 7, 0]


def case(name):
    return dither.results(spice.parse_figures((CASES / name).read_text()), VDD)


def test_high_position_known_answer():
    result = case("steps_high.log")
    assert result["d0"] == pytest.approx(30 * PS, rel=1e-6)
    assert result["delays"][0] == pytest.approx(300 * PS, rel=1e-9)
    assert result["positions"][4] == pytest.approx(2.5, abs=1e-6)
    expected = [0.0] * 8
    expected[7] = 0.02
    expected[3] = -0.01
    assert result["errors"] == pytest.approx(expected, abs=1e-6)
    assert result["worst"] == pytest.approx(0.02, abs=1e-6)
    assert result["history"] == pytest.approx(0.004, abs=1e-6)
    assert result["power"] == pytest.approx(1.2e-4 * VDD, rel=1e-9)


def test_low_position_wins_over_a_smaller_high_one():
    result = case("steps_low.log")
    assert result["errors"][2] == pytest.approx(-0.015, abs=1e-6)
    assert result["errors"][5] == pytest.approx(0.012, abs=1e-6)
    assert result["worst"] == pytest.approx(-0.015, abs=1e-6)
    assert result["history"] == pytest.approx(0.0, abs=1e-6)


def test_worst_error_in_either_order():
    nominal = [300 + 18.75 * code for code in range(8)]
    high = nominal[:]
    high[6] += 0.45
    high[1] -= 0.3
    edges = [(code, high[code] * PS) for code in ORDER]
    assert dither.evaluate(edges, 30 * PS)["worst"] == pytest.approx(0.015, abs=1e-6)
    low = nominal[:]
    low[6] -= 0.45
    low[1] += 0.3
    edges = [(code, low[code] * PS) for code in ORDER]
    assert dither.evaluate(edges, 30 * PS)["worst"] == pytest.approx(-0.015, abs=1e-6)


def test_figures_and_limit():
    values = {"dither.worst_error_d0": 0.019, "dither.history_d0": 0.001}
    assert not dither.failed(values)
    assert dither.failed({**values, "dither.worst_error_d0": -0.021})
    assert dither.failed({**values, "dither.history_d0": 0.006})


def test_swapped_code_bits_fail():
    with pytest.raises(ValueError, match="running edges"):
        case("codes_swapped.log")


@pytest.mark.parametrize("name", ["missing_edge.log", "failed_measure.log", "mid_rail.log", "garbled_span.log"])
def test_broken_log_fails(name):
    with pytest.raises(spice.SimError):
        case(name)


def test_empty_log_fails():
    with pytest.raises(spice.SimError):
        dither.results({}, VDD)


def test_bad_stage_delay_fails():
    edges = [(code, 300 * PS) for code in ORDER]
    with pytest.raises(ValueError):
        dither.evaluate(edges, 0.0)
    with pytest.raises(ValueError):
        dither.evaluate(edges[:-1], 30 * PS)


def test_mismatch_known_answer():
    nominal = {"d0": 30 * PS}
    first = [(300 + 18.75 * code) * PS for code in range(8)]
    second = first[:]
    second[7] += 0.9 * PS
    second[2] -= 0.3 * PS
    third = first[:]
    third[5] -= 1.2 * PS
    spread = dither.mismatch(nominal, [first, second, third])
    assert spread["sample_worst"] == pytest.approx([0.0, 0.03, -0.04], abs=1e-6)
    assert spread["worst"] == pytest.approx(-0.04, abs=1e-6)
    assert dither.mismatch(nominal, [first, second])["worst"] == pytest.approx(0.03, abs=1e-6)


def test_mismatch_needs_samples_and_a_stage_delay():
    delays = [(300 + 18.75 * code) * PS for code in range(8)]
    with pytest.raises(ValueError):
        dither.mismatch({"d0": 30 * PS}, [])
    with pytest.raises(ValueError):
        dither.mismatch({"d0": 30 * PS}, [delays[:7]])
    with pytest.raises(ValueError):
        dither.mismatch({"d0": 0.0}, [delays])


def test_mismatch_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n.temp 27\n"
    switched = dither.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1\n" in switched and ".option seed=7\n" in switched
    assert ".param MC_PR_SWITCH=0\n" in switched
    with pytest.raises(spice.SimError):
        dither.mismatch_header(header.replace(".option seed=1\n", ""), 7)

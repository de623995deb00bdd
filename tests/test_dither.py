import pathlib

import pytest

from benches import dither, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "dither"
VDD = 1.8
PS = 1e-12


def case(name):
    return dither.results(spice.parse_figures((CASES / name).read_text()), VDD)


def test_high_step_known_answer():
    result = case("steps_high.log")
    assert result["d0"] == pytest.approx(30 * PS, rel=1e-6)
    assert result["quarter"] == pytest.approx(7.5 * PS, rel=1e-6)
    assert [step / PS for step in result["steps"]] == pytest.approx([7.5, 7.8, 7.35], abs=1e-6)
    assert result["delays"][0] == pytest.approx(300 * PS, rel=1e-9)
    assert result["error_pct"] == pytest.approx(4.0, abs=1e-6)
    assert result["history_pct"] == pytest.approx(0.4, abs=1e-6)
    assert result["power"] == pytest.approx(1.2e-4 * VDD, rel=1e-9)


def test_low_step_wins_over_a_smaller_high_one():
    result = case("steps_low.log")
    assert [step / PS for step in result["steps"]] == pytest.approx([7.65, 7.2, 7.5], abs=1e-6)
    assert result["error_pct"] == pytest.approx(-4.0, abs=1e-6)
    assert result["history_pct"] == pytest.approx(0.0, abs=1e-6)


def test_worst_error_in_either_order():
    edges = [(code, 300 * PS + delay * PS) for code, delay in
             zip([0, 0, 2, 1, 3, 3, 1, 2, 0], [0, 0, 15.3, 7.5, 22.65, 22.65, 7.5, 15.3, 0])]
    assert dither.evaluate(edges, 30 * PS)["error_pct"] == pytest.approx(4.0, abs=1e-6)
    mirrored = [(code, 300 * PS + delay * PS) for code, delay in
                zip([0, 0, 2, 1, 3, 3, 1, 2, 0], [0, 0, 14.85, 7.65, 22.35, 22.35, 7.65, 14.85, 0])]
    assert dither.evaluate(mirrored, 30 * PS)["error_pct"] == pytest.approx(-4.0, abs=1e-6)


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
    edges = [(code, 300 * PS) for code in [0, 0, 2, 1, 3, 3, 1, 2, 0]]
    with pytest.raises(ValueError):
        dither.evaluate(edges, 0.0)
    with pytest.raises(ValueError):
        dither.evaluate(edges[:-1], 30 * PS)

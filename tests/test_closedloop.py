import pytest

from benches import closedloop


def test_vector_lists_the_top_bit_first():
    assert closedloop.vector(["clk", "rst_n", "a0"], "d_") == "[d_a0 d_rst_n d_clk]"


def test_chunks_of_at_most_32_bits():
    assert closedloop.chunks(47, "din") == [("din1", 46, 32), ("din0", 31, 0)]
    assert closedloop.chunks(64, "x") == [("x1", 63, 32), ("x0", 31, 0)]
    assert closedloop.chunks(65, "x")[0] == ("x2", 64, 64)


def test_wrapper_ports_cover_every_bit():
    text = closedloop.bench_wrapper(frozenset())
    width_in = len(closedloop.LOGIC_IN) + len(closedloop.BEHAV_DCO_IN) + len(closedloop.BEHAV_T2D_IN)
    assert f"wire [{width_in - 1}:0] din" in text
    assert "input [31:0] din0" in text
    assert "rodac_ctrl_cosim control (.din(din[46:0]), .dout(dout[67:0]))" in text
    logic_only = closedloop.bench_wrapper(closedloop.ALL_BLOCKS)
    assert "rodac_behav" not in logic_only


def test_level_pwl():
    assert closedloop.level_pwl([(1e-9, 1), (3e-9, 0)], 1.8) == \
        "pwl(0 0.0 1.000000e-09 0.0 1.100000e-09 1.8 3.000000e-09 1.8 3.100000e-09 0.0)"
    assert closedloop.level_pwl([(5e-9, 0)], 1.8, initial=1) == "pwl(0 1.8 5.000000e-09 1.8 5.100000e-09 0.0)"
    # a repeated level adds no point
    assert closedloop.level_pwl([(1e-9, 0)], 1.8) == "pwl(0 0.0)"


def test_reference_step_delays_later_edges_only():
    edges = closedloop.reference_edges(4, 2, 0.6e-9)
    assert edges[1] - edges[0] == pytest.approx(10e-9)
    assert edges[2] - edges[1] == pytest.approx(10.6e-9)
    assert edges[3] - edges[2] == pytest.approx(10e-9)


def test_register_program():
    levels = closedloop.register_program([("div", 6), ("ctrl", 1)], reset_cycles=3)
    write_div, write_ctrl = levels["we"][0][0], levels["we"][0][0] + closedloop.TREF
    assert levels["rst_n"] == [(closedloop.REF_DELAY + 2.5 * closedloop.TREF, 1)]
    assert [time for time, _ in levels["we"]] == pytest.approx([write_div, write_ctrl, write_ctrl + closedloop.TREF])
    assert [value for _, value in levels["we"]] == [1, 1, 0]
    # DIV is address 1 with data 6, CTRL address 0 with data 1
    assert [value for _, value in levels["a0"]] == [1, 0]
    assert [value for _, value in levels["wd1"]] == [1, 0]
    assert [value for _, value in levels["wd0"]] == [0, 1]


def test_top_fits_ngspice_port_limit():
    # ngspice drops subcircuit ports past the hundredth without a word
    assert len(closedloop.TOP_PORTS) <= 100
    assert closedloop.TOP_PORTS[:2] == ["VDD", "VSS"]

"""Stimulus writer tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import stimulus  # noqa: E402


def test_checkerboard_alternates_in_rows_and_columns():
    print("checking the physical checkerboard")
    assert stimulus.checkerboard(0) == [0, 0, 0, 0]
    assert stimulus.checkerboard(1) == [1, 1, 1, 1]
    assert stimulus.checkerboard(16) == [1, 1, 1, 1]
    assert stimulus.checkerboard(17) == [0, 0, 0, 0]
    assert stimulus.checkerboard(17, inverse=True) == [1, 1, 1, 1]


def test_cell_of_interleaves_bits():
    print("checking the address map")
    assert stimulus.cell_of(0, 0) == (0, 0)
    assert stimulus.cell_of(16 * 3 + 5, 2) == (5, 11)
    assert stimulus.cell_of(5, 3) == (5, 12)


def test_pwl_edges_follow_steps():
    print("checking PWL edges")
    text = stimulus.pwl([(0, "0"), (10, "{vdd}"), (20, "{vdd}"), (30, "0")])
    assert text == "pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)"


def test_inputs_change_while_clock_is_high():
    print("checking input timing")
    operations = [("write", 0, [1, 0, 0, 0]), ("read", 5, None)]
    waves = stimulus.pins(operations, ((0, 0),) * 4)
    assert waves["we"] == [(0, "{vdd}"), (stimulus.edge(0) + 1, "0")]
    assert waves["addr0"][1] == (stimulus.edge(0) + 1, "{vdd}")
    assert waves["addr2"][1] == (stimulus.edge(0) + 1, "{vdd}")
    clock = waves["clk"]
    assert clock[1] == (stimulus.edge(0), "{vdd}")
    assert clock[2] == (stimulus.edge(0) + 10, "0")


def test_trim_bits_follow_sign_and_code():
    print("checking trim pins")
    waves = stimulus.pins([("idle", 0, None)], ((0, 6), (1, 1), (0, 0), (1, 7)))
    assert [waves[f"trim{bit}"][0][1] for bit in range(4)] == ["0", "{vdd}", "{vdd}", "0"]
    assert [waves[f"trim{bit}"][0][1] for bit in range(4, 8)] == ["{vdd}", "0", "0", "{vdd}"]


def test_array_ic_pulls_the_low_node():
    print("checking the array's starting state")
    lines = stimulus.array_ic(stimulus.checkerboard)
    assert len(lines) == 256
    assert ".ic v(xdut.xarray.xcell_0_0.q)=0" in lines
    assert ".ic v(xdut.xarray.xcell_1_0.qb)=0" in lines


def test_unknown_operation_is_refused():
    print("checking a garbled operation")
    with pytest.raises(ValueError):
        stimulus.pins([("erase", 0, None)], ((0, 0),) * 4)


def test_pause_holds_the_clock_low():
    print("checking a stopped clock")
    operations = [("read", 0, None), ("pause", 0, None), ("test", 0, 1), ("read", 0, None)]
    rising = [time for time, value in stimulus.pins(operations, ((0, 0),) * 4)["clk"] if value == "{vdd}"]
    assert rising == [stimulus.edge(0), stimulus.edge(2), stimulus.edge(3)]


def test_test_enable_rises_while_the_clock_is_stopped():
    print("checking test_en against the stopped clock")
    operations = [("read", 0, None), ("pause", 0, None), ("test", 0, 1), ("read", 0, None)]
    waves = stimulus.pins(operations, ((0, 0),) * 4)
    assert waves["test_en"] == [(0, "0"), (stimulus.edge(0) + 1, "0"), (stimulus.edge(1) + 1, "{vdd}"),
                                (stimulus.edge(2) + 1, "0")]
    falling = [time for time, value in waves["clk"][1:] if value == "0"]
    assert falling[0] < stimulus.edge(1) + 1 < stimulus.edge(2)
    assert waves["ce"][1] == (stimulus.edge(0) + 1, "0")


def test_tester_pins_split_by_sign_while_clock_is_low():
    print("checking the tester differential")
    operations = [("read", 0, None), ("test", 0, 1), ("test", 0, -1), ("read", 0, None)]
    waves = stimulus.tester(operations)
    half_period = stimulus.PERIOD_NS / 2
    assert waves["ta_p"] == [(0, "{vdd - 0.05}"), (stimulus.edge(0) + half_period, "{vdd}"),
                             (stimulus.edge(1) + half_period, "{vdd - 0.1}"),
                             (stimulus.edge(2) + half_period, "{vdd - 0.05}")]
    assert waves["ta_n"] == [(0, "{vdd - 0.05}"), (stimulus.edge(0) + half_period, "{vdd - 0.1}"),
                             (stimulus.edge(1) + half_period, "{vdd}"),
                             (stimulus.edge(2) + half_period, "{vdd - 0.05}")]


def test_tester_pins_have_their_own_sources():
    print("checking the tester drive")
    text = stimulus.stimulus("title", [("idle", 0, None)], stimulus.checkerboard)
    assert "r_ta_p source_ta_p pad_ta_p 50" in text
    assert "r_ta_n source_ta_n pad_ta_n 50" in text
    assert "v_ta_p_meter pad_ta_p ta_p 0" in text
    assert "v_ta_n_meter pad_ta_n ta_n 0" in text


def test_test_cycle_without_a_sign_is_refused():
    print("checking a test cycle with a garbled sign")
    for sign in (None, 0, 2, [1, 0, 1, 0]):
        with pytest.raises(ValueError):
            stimulus.pins([("test", 0, sign)], ((0, 0),) * 4)


def test_read_keeps_q_through_a_read_for_both_values():
    print("checking the held reads of the read stimulus")
    operations = stimulus.read_operations()
    contents = {word: stimulus.checkerboard(word) for word in range(stimulus.WORDS)}
    q, held, kinds = None, {0: set(), 1: set()}, []
    for kind, word, data in operations:
        if kind == "write":
            contents[word] = data
        elif kind == "read":
            value = contents[word]
            if value == q:
                for bit in range(stimulus.BITS):
                    held[value[bit]].add(bit)
            q = value
        kinds.append(kind)
    assert held == {0: set(range(4)), 1: set(range(4))}
    assert [cycle for cycle, kind in enumerate(kinds) if kind == "read"] == [2, 4, 7, 9, 10, 12]


def test_read_uses_full_trim_code():
    print("checking the read stimulus trim")
    text = stimulus.read()
    for amplifier, sign in enumerate((0, 1, 0, 1)):
        for bit in range(3):
            assert f"v_trim{4 * amplifier + bit} source_trim{4 * amplifier + bit} 0 pwl(0 {{vdd}})" in text
        level = "{vdd}" if sign else "0"
        assert f"v_trim{4 * amplifier + 3} source_trim{4 * amplifier + 3} 0 pwl(0 {level})" in text


def test_committed_stimulus_is_current(tmp_path):
    print("checking the committed stimulus files")
    stimulus.main(tmp_path)
    for built in tmp_path.iterdir():
        committed = pathlib.Path(stimulus.HERE) / built.name
        assert committed.read_text() == built.read_text(), built.name


def test_host_registers_take_each_value_before_its_edge():
    print("checking the host registers' data")
    operations = [("idle", 0, None), ("write", 5, [1, 1, 1, 1]), ("read", 5, None)]
    text = stimulus.registered("title", operations, stimulus.checkerboard)
    lines = text.splitlines()
    setup = stimulus.INPUT_DELAY_NS + stimulus.PERIOD_NS / 4

    # The write's data is taken at the first edge, the read's at the second
    we = next(line for line in lines if line.startswith("v_we "))
    assert we.endswith(f"pwl(0 0 {stimulus.edge(0) + 1 - setup:g}n 0 {stimulus.edge(0) + 1 - setup + 0.2:g}n {{vdd}} "
                       f"{stimulus.edge(1) + 1 - setup:g}n {{vdd}} {stimulus.edge(1) + 1 - setup + 0.2:g}n 0)")
    assert "v_rst_n source_rst_n 0 pwl(0 {vdd})" in lines

    # Clocked pins pass a register and a buffer, static pins a buffer alone
    assert "xhost_addr0 clk source_addr0 host_reset 0 0 vio vio host_addr0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xbuffer_addr0 host_addr0 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2" in lines
    assert "xbuffer_trim0 source_trim0 0 0 vio vio trim0 sky130_fd_sc_hd__buf_2" in lines
    assert not any(line.startswith("xhost_trim") or line.startswith("xhost_clk") for line in lines)


def test_registered_stimulus_needs_an_idle_first_cycle():
    print("checking a registered stimulus that starts with a write")
    with pytest.raises(ValueError):
        stimulus.registered("title", [("write", 0, [0, 0, 0, 0]), ("idle", 0, None)], stimulus.checkerboard)
    with pytest.raises(ValueError):
        stimulus.registered("title", [], stimulus.checkerboard)


def test_write_read_pairs_step_rows_by_three_and_groups_by_one():
    print("checking the write and read pattern")
    operations = stimulus.write_read_operations()
    assert operations[0] == ("idle", 0, None)
    pairs = list(zip(operations[1::2], operations[2::2]))
    assert len(pairs) == stimulus.WRITE_READ_PAIRS
    assert pairs[0] == (("write", 0, [0, 0, 0, 0]), ("read", 0, None))
    assert pairs[1] == (("write", 3 + 16, [1, 1, 1, 1]), ("read", 3 + 16, None))
    assert pairs[5] == (("write", 15 + 16, [1, 1, 1, 1]), ("read", 15 + 16, None))
    assert pairs[6] == (("write", 2 + 32, [0, 0, 0, 0]), ("read", 2 + 32, None))

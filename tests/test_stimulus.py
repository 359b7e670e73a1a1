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


def test_committed_stimulus_is_current(tmp_path):
    print("checking the committed stimulus files")
    stimulus.main(tmp_path)
    for built in tmp_path.iterdir():
        committed = pathlib.Path(stimulus.HERE) / built.name
        assert committed.read_text() == built.read_text(), built.name

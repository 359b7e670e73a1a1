"""Real-number model tests in Icarus"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402
import model_params as mp  # noqa: E402
import stimulus  # noqa: E402
from model_params import ModelError  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_small.params"
OPERATIONS = [("write", 5, [1, 0, 1, 0]), ("read", 5, None), ("write", 6, [0, 1, 1, 0]), ("read", 6, None),
              ("read", 7, None), ("idle", 0, None)]
STOP_NS = 120.0


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    print("compiling the model with the sequencer and the kit's cells")
    return model.compile_model(str(tmp_path_factory.mktemp("model")))


def run(image, folder, params, operations=OPERATIONS, trim=((0, 0),) * 4):
    events = folder / "events.txt"
    events.write_text(model.model_events(operations, trim, 1.8, STOP_NS))
    return model.run_model(image, str(params), str(events))


def value_after(changes, when):
    """q (as printed, q3 first) at the end of the 20 ns after a time."""
    return [value for time, value in changes if time <= when + 20.0][-1]


def test_write_then_read(image, tmp_path):
    print("checking a write, a read of it, a second word and an unwritten one")
    clocks, changes = run(image, tmp_path, PARAMS)
    edges = [stimulus.edge(cycle) + stimulus.EDGE_NS / 2 for cycle in (1, 3, 4)]
    assert value_after(changes, edges[0]) == "0101"
    assert value_after(changes, edges[1]) == "0110"
    assert value_after(changes, edges[2]) == "xxxx"


def test_read_time_follows_the_equations(image, tmp_path):
    print("checking the time of a read against the model's equations")
    values = mp.read_params(str(PARAMS))
    clocks, changes = run(image, tmp_path, PARAMS)
    edge = stimulus.edge(1) + stimulus.EDGE_NS / 2
    open_ns = values["rclk_sae_ns"] - values["rclk_wl_en_ns"] - values["wl_en_wordline_ns"]
    split = min(values["cell_current_ua"] / values["line_capacitance_ff"] * open_ns,
                values["vdd_v"] - 1e-3 * values["line_floor_mv"])
    resolve = mp.resolution_time(split, values["resolve_t0_ns"], values["resolve_tau_ns"],
                                 1e-3 * values["resolve_v1_mv"])
    base = edge + values["clk_rclk_ns"] + values["rclk_sae_ns"] + resolve
    rises = [time for time, value in changes if edge < time < edge + 10 and value[3] == "1"]
    falls = [time for time, value in changes if edge < time < edge + 10 and value[2] == "0"]
    assert rises[0] == pytest.approx(base + values["latch_rise_ns"], abs=1e-5)
    assert falls[0] == pytest.approx(base + values["latch_fall_ns"], abs=1e-5)
    assert model.model_access(clocks, changes, [edge]) == pytest.approx(
        base - edge + max(values["latch_rise_ns"], values["latch_fall_ns"]), abs=1e-5)


def split_tester(text, half):
    """Events with the tester pins split by +-half (V) about their read common mode after time 0."""
    rows = []
    for line in text.splitlines():
        time, pin, value = line.split()
        if pin in ("ta_p", "ta_n") and float(time) > 0:
            value = f"{1.75 + (half if pin == 'ta_p' else -half):g}"
        rows.append(f"{time} {pin} {value}")
    return "\n".join(rows) + "\n"


def test_test_mode_follows_offset(image, tmp_path):
    print("checking test-mode decisions against the trimmed offset of sign 0, code 7")
    values = mp.read_params(str(PARAMS))
    taps = {code: 1e-3 * values[f"tap{code}_mv"] for code in range(1, 8)}
    offset = mp.trim_offset(0, 7, 1e-3 * values["offset_own_mv"], values["body_slope_positive"],
                            values["body_slope_negative"], values["body_curvature_per_v"], taps)
    assert 0.03 < offset < 0.045
    operations = [("write", 0, [0, 0, 0, 0]), ("test", 0, 1), ("idle", 0, None)]
    text = model.model_events(operations, ((0, 7),) * 4, 1.8, STOP_NS)
    for half, expected in ((0.5 * offset + 0.002, "1111"), (0.5 * offset - 0.002, "0000")):
        path = tmp_path / "test_events.txt"
        path.write_text(split_tester(text, half))
        clocks, changes = model.run_model(image, str(PARAMS), str(path))
        assert value_after(changes, stimulus.edge(1) + 0.1) == expected


def test_missing_parameter_stops_the_model(image, tmp_path):
    print("checking that a missing, garbled or absent parameter file stops the model")
    lines = PARAMS.read_text().splitlines()
    missing = tmp_path / "missing.params"
    missing.write_text("\n".join(line for line in lines if not line.startswith("rclk_sae_ns")) + "\n")
    garbled = tmp_path / "garbled.params"
    garbled.write_text("\n".join("rclk_sae_ns = soon" if line.startswith("rclk_sae_ns") else line
                                 for line in lines) + "\n")
    for params in (missing, garbled, tmp_path / "absent.params"):
        with pytest.raises(ModelError):
            run(image, tmp_path, params)


def test_events_follow_the_stimulus():
    print("checking that model events sit at the middle of each PWL edge and in order")
    text = model.model_events(OPERATIONS, ((0, 0),) * 4, 1.8, STOP_NS)
    rows = [line.split() for line in text.splitlines()]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times)
    assert rows[-1] == [f"{STOP_NS:.6f}", "end", "0"]
    clock = [float(row[0]) for row in rows if row[1] == "clk" and row[2] == "1"]
    assert clock[:2] == [pytest.approx(stimulus.edge(0) + 0.1), pytest.approx(stimulus.edge(1) + 0.1)]
    assert not math.isnan(sum(times))


def test_model_access_takes_the_worst_bit_in_either_order():
    print("checking the model's access picks the slowest bit of either read")
    clocks = [20.1, 40.1]
    changes = [(21.8, "0101"), (22.3, "1101"), (41.7, "1001"), (42.0, "1010"), (42.4, "0010")]
    assert model.model_access(clocks, changes, [20.1, 40.1]) == pytest.approx(2.3)
    assert model.model_access(clocks, changes, [40.1, 20.1]) == pytest.approx(2.3)
    slow_first = [(21.8, "x101"), (24.0, "1101"), (41.7, "1001"), (42.0, "1010"), (42.4, "0010")]
    assert model.model_access(clocks, slow_first, [20.1, 40.1]) == pytest.approx(3.9)
    with pytest.raises(ModelError):
        model.model_access(clocks, changes[:2], [20.1, 40.1])
    with pytest.raises(ModelError):
        model.model_access(clocks, [(21.8, "01x1")], [20.1])


def test_transistor_deck_parts():
    print("checking the top level alone and the read bench's circuit without its measures")
    top = model.top_level()
    assert top[0].startswith(".subckt sram64x4 ") and top[-1].startswith(".ends sram64x4")
    assert not any(line.startswith(".include") for line in top)
    body = model.read_body()
    assert any(line.startswith("xdut ") for line in body)
    assert any(line.startswith(".option method=gear") for line in body)
    assert not any(line.split()[:1] in ([".meas"], [".tran"], [".save"], [".include"]) for line in body)
    assert not any(line.startswith("+ v(xdut.pwa0)") for line in body)


def test_path_splits_cover_each_size_with_both_signs():
    print("checking the path run's splits: every q toggles, each size once with each sign")
    splits = model.path_splits()
    assert len(splits) == 3 and all(len(row) == model.AMPLIFIERS for row in splits)
    assert splits[0][0] == pytest.approx(0.04) and splits[0][1] == pytest.approx(-1.0)
    for earlier, later in zip(splits, splits[1:]):
        assert all((a > 0) != (b > 0) for a, b in zip(earlier, later))
    positive = sorted(round(1e3 * split) for row in splits for split in row if split > 0)
    negative = sorted(round(-1e3 * split) for row in splits for split in row if split < 0)
    assert positive == negative == [40, 80, 150, 300, 600, 1000]
    assert model.path_stop_ns() == pytest.approx(stimulus.edge(3) - 10.0 + 12.0)


def test_path_pins_come_earlier_after_the_reset():
    print("checking that the path run's pins move 10 ns earlier, and the reset does not")
    points = [(0, "0"), (5, "{vdd}"), (20, "{vdd}"), (30.2, "0")]
    assert model.advanced(points, 10.0) == [(0, "0"), (5, "{vdd}"), (10.0, "{vdd}"), (20.2, "0")]
    lines = model.pin_sources([("write", 1, [1, 0, 1, 0]), ("read", 1, None), ("idle", 0, None)], [(0, 0)] * 4, 10.0)
    clock = next(line for line in lines if line.startswith("v_clk "))
    assert "10n 0 10.2n {vdd} 20n {vdd} 20.2n 0" in clock and " 30n 0 30.2n {vdd}" in clock
    reset = next(line for line in lines if line.startswith("v_rst_n "))
    assert "5n 0 5.2n {vdd}" in reset
    split = next(line for line in model.split_sources(model.path_splits(), 1.8) if line.startswith("v_inn0 "))
    assert "22n 1.8 22.2n 1.76" in split


def test_transistor_stimulus_keeps_the_timed_reads():
    print("checking the transistor read's stimulus: the read bench's sources, far word at A, q at B")
    operations = model.TRANSISTOR_OPERATIONS
    full = stimulus.read_operations()
    for mine, theirs in zip(model.TRANSISTOR_TIMED_READS, model.TIMED_READS):
        assert operations[mine] == full[theirs]
        assert operations[mine - 1] == full[theirs - 1]
    assert full[0] == ("write", model.FAR, model.TRANSISTOR_START_WORD)
    text = model.transistor_stimulus()
    assert ".ic v(xdut.xlatch0.held)={vdd} v(xdut.xlatch0.held_b)=0" in text
    assert ".ic v(xdut.xlatch1.held)=0 v(xdut.xlatch1.held_b)={vdd}" in text
    assert ".ic v(xdut.xarray.xcell_15_3.q)=0" in text
    assert ".ic v(xdut.xarray.xcell_15_7.qb)=0" in text
    assert ".ic v(xdut.xarray.xcell_15_6.qb)=0" in text
    assert "xbuffer_clk source_clk 0 0 vio vio clk sky130_fd_sc_hd__buf_2" in text
    assert model.transistor_stop_ns() == pytest.approx(stimulus.edge(4) + 10.0)


def test_start_q_checked():
    print("checking that q must hold B before the first timed read")
    times = [0.0, 60e-9]
    held = [(times, [1.8, 1.8]), (times, [0.0, 0.0]), (times, [1.8, 1.8]), (times, [0.0, 0.0])]
    model.check_start_q(held, 1.8, 59e-9)
    swapped = [held[1], held[0], held[2], held[3]]
    with pytest.raises(ModelError):
        model.check_start_q(swapped, 1.8, 59e-9)
    middle = [(times, [0.9, 0.9])] + held[1:]
    with pytest.raises(ModelError):
        model.check_start_q(middle, 1.8, 59e-9)
    with pytest.raises(ModelError):
        model.check_start_q(held, 1.8, 80e-9)

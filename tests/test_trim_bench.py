"""Sense slice run tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "trim"))
import bench_env  # noqa: E402
import simulator  # noqa: E402
import slice_bench  # noqa: E402


def test_setting_bits():
    print("checking trim bits")
    assert slice_bench.setting_bits(1, 6) == [0, 1, 1, 1]
    assert slice_bench.setting_bits(0, 1) == [1, 0, 0, 0]
    with pytest.raises(ValueError):
        slice_bench.setting_bits(0, 8)


def test_decisions_from_waveforms():
    print("checking decisions read from out and outb")
    times = [0.0, 1e-9, 2e-9, 3e-9]
    out = [1.8, 1.8, 0.0, 0.0]
    outb = [1.8, 1.8, 1.8, 1.8]
    assert slice_bench.decisions_at(times, out, outb, [2.5e-9]) == [False]
    assert slice_bench.decisions_at(times, outb, out, [2.5e-9]) == [True]
    assert slice_bench.decisions_at(times, out, outb, [0.5e-9]) == [None]


def test_decision_interpolates_between_points():
    print("checking interpolation between time points")
    times = [0.0, 2e-9]
    out = [1.8, 1.8]
    outb = [1.8, 0.0]
    assert slice_bench.decisions_at(times, out, outb, [0.04e-9]) == [None]
    assert slice_bench.decisions_at(times, out, outb, [1.0e-9]) == [True]


def test_decision_outside_waveform_fails():
    print("checking a sample after the end of the run")
    with pytest.raises(simulator.SimulationError):
        slice_bench.decisions_at([0.0, 1e-9], [1.8, 0.0], [1.8, 1.8], [2e-9])


def test_decision_unequal_waveforms_fail():
    print("checking waveforms of unequal length")
    with pytest.raises(simulator.SimulationError):
        slice_bench.decisions_at([0.0, 1e-9], [1.8, 0.0, 0.0], [1.8, 1.8], [0.5e-9])


def test_search_wave_levels_and_edges():
    print("checking the tester staircase of a first round")
    period, move, stop = slice_bench.PERIOD_NS, slice_bench.INPUT_MOVE_NS, slice_bench.STOP_NS
    points = slice_bench.search_wave([0.001, 0.001, -0.002], 1.75, 1, 0)
    assert points[0] == (0.0, pytest.approx(1.751))
    assert points[1] == (pytest.approx(period + move), pytest.approx(1.751))
    assert points[2] == (pytest.approx(period + move + 4 * slice_bench.EDGE_NS), pytest.approx(1.748))
    assert points[-1] == (pytest.approx(2 * period + stop), pytest.approx(1.748))
    assert len(points) == 4


def test_input_moves_after_sample_and_before_next_sense():
    print("checking that the input settles between evaluations")
    assert slice_bench.SAMPLE_NS < slice_bench.SAE_FALL_NS < slice_bench.INPUT_MOVE_NS
    assert slice_bench.INPUT_MOVE_NS + 4 * slice_bench.EDGE_NS < slice_bench.PERIOD_NS + slice_bench.SAE_RISE_NS


def test_sae_pulse_every_fourth_cycle():
    print("checking the sense enable pulse")
    low, high, delay, rise, fall, width, period = slice_bench.sae_pulse(4, 1.8)
    assert (low, high) == (0.0, 1.8)
    assert delay == pytest.approx((3 * slice_bench.PERIOD_NS + slice_bench.SAE_RISE_NS) * 1e-9)
    assert period == pytest.approx(4 * slice_bench.PERIOD_NS * 1e-9)


def test_missing_setting_fails(monkeypatch):
    print("checking a missing signoff setting")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench_env.setting("SIGNOFF_DIR")


def test_garbled_deck_fails(tmp_path):
    print("checking that a garbled deck stops the run")
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nv1 a 0 1\nr1 a 0 notanumber\n.end\n")
    session = simulator.Session(str(tmp_path / "ngspice.log"))
    with pytest.raises(simulator.SimulationError):
        session.load(str(deck))
        session.command("op")


def test_warmup_covers_the_well_settling():
    print("checking the warm-up length at each sense rate")
    assert slice_bench.warmup_evaluations(1) == 8
    assert slice_bench.warmup_evaluations(4) == 2
    for every in (1, 2, 4, 7):
        assert slice_bench.warmup_evaluations(every) * every * slice_bench.PERIOD_NS >= slice_bench.WARMUP_NS


class FakeSession:
    """Records commands and runs a transient to each stop in 0.5 ns steps, with out above outb."""

    def __init__(self, overshoot=0.0):
        self.commands = []
        self.times = []
        self.stop = None
        self.overshoot = overshoot

    def command(self, text):
        self.commands.append(text)
        if text.startswith("stop when time >= "):
            self.stop = float(text.split()[-1])
        elif text == "status":
            return ["1    save out0"] + ([f"2    stop when time >= {self.stop}"] if self.stop is not None else [])
        elif text == "delete 2":
            self.stop = None
        elif text.startswith("delete"):
            raise AssertionError(f"{text} would drop a save")
        elif text.startswith("tran") or text == "resume":
            if text.startswith("tran"):
                self.times = [0.0]
                end = float(text.split()[2].rstrip("n")) * 1e-9
            if self.stop is not None:
                end = self.stop
            end += self.overshoot
            while self.times[-1] + 0.5e-9 < end:
                self.times.append(self.times[-1] + 0.5e-9)
            self.times.append(end)
        return []

    def vector(self, name, start=0):
        values = self.times if name == "time" else [1.8 if name.startswith("out") and "outb" not in name else 0.0
                                                    for _ in self.times]
        return values[start:]


def fake_run(monkeypatch, session):
    run = object.__new__(slice_bench.SliceRun)
    run.vdd = 1.8
    run.common = 1.75
    run.session = session
    run.settings = [(0, 0)] * slice_bench.AMPLIFIERS
    run.cycles_run = 0
    run.transients = 0
    run.trim_changes = 0
    sampled = []
    original = slice_bench.decisions_at

    def recording(times, out, outb, sample_times, split=0.05):
        sampled.append([round(t * 1e9, 6) for t in sample_times])
        return original(times, out, outb, sample_times, split)
    monkeypatch.setattr(slice_bench, "decisions_at", recording)
    return run, sampled


def test_search_rounds_continue_one_transient(monkeypatch):
    print("checking the sample times of a search that continues its transient")
    session = FakeSession()
    run, sampled = fake_run(monkeypatch, session)
    evaluate = run.search_evaluation()
    first = evaluate([1.0, 2.0, 3.0])
    assert first == [[True] * 3] * slice_bench.AMPLIFIERS
    assert sampled[0] == [169.5, 189.5, 209.5]
    second = evaluate([2.5, 2.75])
    assert len(second[0]) == 2
    assert sampled[-1] == [229.5, 249.5]
    assert sum(c.startswith("tran") for c in session.commands) == 1
    assert session.commands.count("resume") == 1
    assert session.commands.count("delete 2") == 2 and session.stop is None
    assert run.cycles_run == 11 + 2
    assert session.times[-1] == pytest.approx(251.999e-9)


def test_search_every_fourth_cycle_samples_last_cycle_of_each_group(monkeypatch):
    print("checking the sample times of a search with sae every fourth cycle")
    run, sampled = fake_run(monkeypatch, FakeSession())
    evaluate = run.search_evaluation(every=4)
    evaluate([0.5, 1.0])
    assert sampled[0] == [229.5, 309.5]
    evaluate([0.75])
    assert sampled[-1] == [389.5]


def test_search_rounds_that_start_afresh(monkeypatch):
    print("checking a search whose rounds each start from the operating point")
    session = FakeSession()
    run, sampled = fake_run(monkeypatch, session)
    evaluate = run.search_evaluation(continued=False)
    evaluate([1.0, 2.0, 3.0])
    evaluate([2.5, 2.75])
    assert sampled[0] == [169.5, 189.5, 209.5]
    assert sampled[-1] == [169.5, 189.5]
    assert [c for c in session.commands if c.startswith("tran")] == ["tran 1n 212n", "tran 1n 192n"]
    assert not any(c.startswith("stop") or c == "resume" for c in session.commands)
    assert run.cycles_run == 11 + 10


def test_search_after_a_new_setting_fails(monkeypatch):
    print("checking a search that continues after its setting changed")
    run, _ = fake_run(monkeypatch, FakeSession())
    evaluate = run.search_evaluation()
    evaluate([1.0])
    run.set_trim([(1, 1)] * slice_bench.AMPLIFIERS)
    with pytest.raises(simulator.SimulationError):
        evaluate([2.0])


def test_search_after_another_transient_fails(monkeypatch):
    print("checking a search whose transient was replaced")
    run, _ = fake_run(monkeypatch, FakeSession())
    evaluate = run.search_evaluation()
    evaluate([1.0])
    run.search_evaluation()([3.0])
    with pytest.raises(simulator.SimulationError):
        evaluate([2.0])


def test_search_round_that_runs_past_its_stop_fails(monkeypatch):
    print("checking a round that stops late")
    run, _ = fake_run(monkeypatch, FakeSession(overshoot=0.3e-9))
    with pytest.raises(simulator.SimulationError):
        run.search_evaluation()([1.0])


def test_search_wave_continues_from_the_held_level():
    print("checking the tester staircase of a continued round")
    period, move, stop = slice_bench.PERIOD_NS, slice_bench.INPUT_MOVE_NS, slice_bench.STOP_NS
    points = slice_bench.search_wave([0.002, 0.002, -0.001], 1.75, 1, 10, held=0.0005)
    assert points[0] == (pytest.approx(9 * period + stop), pytest.approx(1.7505))
    assert points[1] == (pytest.approx(9 * period + move), pytest.approx(1.7505))
    assert points[2] == (pytest.approx(9 * period + move + 4 * slice_bench.EDGE_NS), pytest.approx(1.752))
    assert points[3] == (pytest.approx(11 * period + move), pytest.approx(1.752))
    assert points[4][1] == pytest.approx(1.749)
    assert points[-1] == (pytest.approx(12 * period + stop), pytest.approx(1.749))
    times = [t for t, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_search_wave_moves_in_the_last_cycle_of_each_group():
    print("checking the tester staircase of a first round with sae every fourth cycle")
    period, move = slice_bench.PERIOD_NS, slice_bench.INPUT_MOVE_NS
    points = slice_bench.search_wave([0.001, 0.001, -0.002, 0.0005], 1.75, 4, 0)
    assert [t for t, _ in points[1:-1]] == [pytest.approx(t) for t in
                                            (7 * period + move, 7 * period + move + 4 * slice_bench.EDGE_NS,
                                             11 * period + move, 11 * period + move + 4 * slice_bench.EDGE_NS)]
    assert [v for _, v in points] == [pytest.approx(v) for v in (1.751, 1.751, 1.748, 1.748, 1.7505, 1.7505)]
    assert points[-1][0] == pytest.approx(15 * period + slice_bench.STOP_NS)


def test_search_wave_first_round_must_start_at_zero():
    print("checking a first round that does not start the transient")
    with pytest.raises(ValueError):
        slice_bench.search_wave([0.001], 1.75, 1, 3)

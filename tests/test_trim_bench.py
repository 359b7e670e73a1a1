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


def test_input_wave_levels_and_edges():
    print("checking the tester staircase")
    points = slice_bench.input_wave([0.001, 0.001, -0.002], 1.75)
    assert points[0] == (0.0, pytest.approx(1.751))
    move = slice_bench.PERIOD_NS + slice_bench.INPUT_MOVE_NS
    assert points[1] == (pytest.approx(move), pytest.approx(1.751))
    assert points[2][1] == pytest.approx(1.748)
    assert points[-1] == (pytest.approx(3 * slice_bench.PERIOD_NS), pytest.approx(1.748))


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

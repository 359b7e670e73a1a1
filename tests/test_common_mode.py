"""Common-mode bench tests"""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "trim"))
import common_mode  # noqa: E402
import search  # noqa: E402
import slice_bench  # noqa: E402
from test_trim_bench import FakeSession, fake_run  # noqa: E402

VDD = 1.8
TESTER = VDD - 0.05


class FakeRun:
    """Ideal latches whose offset follows the setting and moves by a known amount at vdd."""

    def __init__(self, untrimmed, shifts):
        self.vdd = VDD
        self.common = TESTER
        self.untrimmed = untrimmed
        self.shifts = shifts
        self.settings = [(0, 0)] * len(untrimmed)
        self.searches = []

    def set_trim(self, settings):
        self.settings = list(settings)

    def offset(self, i, common):
        index = search.SETTINGS.index(self.settings[i])
        value = self.untrimmed[i] + common_mode.NOMINAL_MV[index] - common_mode.NOMINAL_MV[common_mode.ZERO]
        return value + (self.shifts[i] if common == self.vdd else 0.0)

    def search_evaluation(self, every=1, continued=True, common=None):
        common = self.common if common is None else common
        self.searches.append((list(self.settings), continued, common))
        offsets = [self.offset(i, common) for i in range(len(self.settings))]
        return lambda probes: [[p > value for p in probes] for value in offsets]


def test_near_setting_from_the_flip():
    print("checking the nearer setting either side of the flip")
    zero = common_mode.ZERO
    assert common_mode.near_setting(zero, 4.4375) == zero - 1
    assert common_mode.near_setting(zero, 1.0) == zero
    assert common_mode.near_setting(zero + 1, -4.3125) == zero + 1
    assert common_mode.near_setting(0, -40.0) == 0


def test_near_setting_bounded_by_the_scan():
    print("checking an estimate that disagrees with the scan")
    zero = common_mode.ZERO
    # the nominal table puts the flip's offset below zero, which the scan rules out
    assert common_mode.near_setting(zero, -3.0) == zero


def test_near_setting_outside_the_range_fails():
    print("checking a setting index beyond the range")
    with pytest.raises(search.SearchError):
        common_mode.near_setting(len(search.SETTINGS), 0.0)


def test_measure_finds_known_shifts():
    print("checking the figures of four ideal latches with known common-mode shifts")
    untrimmed = [4.4, -12.3, 0.2, 17.9]
    shifts = [1.1, -0.6, 2.9, 0.3]
    run = FakeRun(untrimmed, shifts)
    figures = common_mode.measure(run, 1, "fake")
    assert list(figures) == common_mode.FIGURES
    for found, target in zip(figures["offset_untrimmed_mv"], untrimmed):
        assert found == pytest.approx(target, abs=0.13)
    for name in ("shift_untrimmed_mv", "shift_near_mv"):
        for found, target in zip(figures[name], shifts):
            assert found == pytest.approx(target, abs=0.26)
    assert figures["setting_near"] == [6.0, 9.0, 7.0, 3.0]
    for value in figures["offset_near_mv"]:
        assert abs(value) < 2.8

    # untrimmed searches continue one transient, the searches near the trim do not
    commons = {(continued, common) for _, continued, common in run.searches}
    assert (True, TESTER) in commons and (True, VDD) in commons
    assert (False, VDD) in commons
    near = run.searches[-2:]
    assert [s[2] for s in near] == [TESTER, VDD]
    assert near[0][0] == near[1][0] == [search.SETTINGS[6], search.SETTINGS[9], search.SETTINGS[7],
                                        search.SETTINGS[3]]


def test_search_at_another_common_mode(monkeypatch):
    print("checking the tester staircase at vdd and at the default common mode")
    session = FakeSession()
    run, _ = fake_run(monkeypatch, session)
    run.search_evaluation(common=VDD)([2.0])
    run.search_evaluation()([2.0])
    waves = [c for c in session.commands if c.startswith("alter @vtest_p[pwl]")]
    first = [float(re.search(r"\[ \S+ (\S+)", wave)[1]) for wave in waves]
    assert first == [pytest.approx(VDD + 0.001), pytest.approx(TESTER + 0.001)]


def test_continued_round_keeps_its_common_mode(monkeypatch):
    print("checking that a continued round stays at its search's common mode")
    session = FakeSession()
    run, _ = fake_run(monkeypatch, session)
    evaluate = run.search_evaluation(common=VDD)
    evaluate([2.0])
    evaluate([-4.0])
    wave = [c for c in session.commands if c.startswith("alter @vtest_p[pwl]")][-1]
    levels = [float(v) for v in re.findall(r"n (\S+)", wave)]
    assert levels[0] == pytest.approx(VDD + 0.001)
    assert levels[-1] == pytest.approx(VDD - 0.002)


def test_deck_default_common_mode(tmp_path):
    print("checking the tester sources of the deck")
    deck = tmp_path / "deck.sp"
    slice_bench.write_deck(str(deck), "header.spice", "netlist.spice", VDD, VDD - 0.05)
    text = deck.read_text()
    assert "vtest_p source_p 0 1.75\n" in text and "vtest_n source_n 0 1.75\n" in text


def write_log(folder, sample, shifts_untrimmed, shifts_near, cpu, drop=None, extra=""):
    path = folder / "spec" / "common_mode" / f"tt_sample_{sample}" / "command.log"
    path.parent.mkdir(parents=True)
    values = {name: [0.5, -0.5, 1.0, 2.0] for name in common_mode.FIGURES}
    values["shift_untrimmed_mv"] = shifts_untrimmed
    values["shift_near_mv"] = shifts_near
    lines = [f"sample {sample}: untrimmed at 1.750 V 0.5 -0.5 1.0 2.0 mV"]
    for name in common_mode.FIGURES:
        count = 3 if name == drop else 4
        lines += [f"{name} = {v:.4f}" for v in values[name][:count]]
    lines.append(f"sample {sample}: 200 cycles, {cpu} s CPU")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_summary_of_two_samples(tmp_path):
    print("checking the summary of two sample logs")
    write_log(tmp_path, 1, [1.0, 0.5, -0.25, 2.875], [1.25, 1.0, 1.5, 3.0], 106.3)
    write_log(tmp_path, 2, [-0.625, -1.25, 0.625, 2.75], [-0.75, -1.25, 0.5, 2.75], 113.2)
    text, totals = common_mode.summarize(str(tmp_path), expected=2)
    assert totals["shift_untrimmed_mv"]["largest"] == pytest.approx(2.875)
    assert totals["shift_near_mv"]["largest"] == pytest.approx(3.0)
    assert totals["shift_near_mv"]["mean"] == pytest.approx(8.0 / 8)
    assert totals["shift_near_mv"]["positive"] == 6 and totals["shift_near_mv"]["negative"] == 2
    assert totals["cpu_s"]["mean"] == pytest.approx(109.75)
    assert "| tt_sample_2 | +2.7500 | +2.7500 | 113.2 |" in text


def test_summary_with_missing_value_fails(tmp_path):
    print("checking a sample log with a value missing")
    write_log(tmp_path, 1, [1.0] * 4, [1.0] * 4, 100.0, drop="shift_near_mv")
    with pytest.raises(search.SearchError):
        common_mode.summarize(str(tmp_path))


def test_summary_with_garbled_value_fails(tmp_path):
    print("checking a sample log with a garbled value")
    write_log(tmp_path, 1, [1.0] * 4, [1.0] * 4, 100.0, extra="shift_near_mv = 1.2.3\n")
    with pytest.raises(search.SearchError):
        common_mode.summarize(str(tmp_path))


def test_summary_with_stray_line_fails(tmp_path):
    print("checking a sample log with an error line")
    write_log(tmp_path, 1, [1.0] * 4, [1.0] * 4, 100.0, extra="error: ngspice failed on 'tran'\n")
    with pytest.raises(search.SearchError):
        common_mode.summarize(str(tmp_path))


def test_summary_without_cpu_fails(tmp_path):
    print("checking a sample log that stopped before its CPU line")
    path = write_log(tmp_path, 1, [1.0] * 4, [1.0] * 4, 100.0)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "CPU" not in line))
    with pytest.raises(search.SearchError):
        common_mode.summarize(str(tmp_path))


def test_summary_of_a_short_or_empty_run_fails(tmp_path):
    print("checking a run with too few sample logs, and one with none")
    with pytest.raises(search.SearchError):
        common_mode.summarize(str(tmp_path))
    write_log(tmp_path, 1, [1.0] * 4, [1.0] * 4, 100.0)
    with pytest.raises(search.SearchError):
        common_mode.summarize(str(tmp_path), expected=30)

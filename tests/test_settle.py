"""Well settling bench tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "trim"))
import settle  # noqa: E402

WELLS = ["pwa0", "pwb0"]


def phase_of(values_a, values_b):
    return {"pwa0": values_a, "pwb0": values_b}


def test_probe_maps_points_and_settings():
    print("checking half-way points and settings as sign, code and half")
    assert settle.probe("point", 1) == (1, 7, 1)
    assert settle.probe("point", 7) == (1, 1, 1)
    assert settle.probe("point", 8) == (0, 1, 1)
    assert settle.probe("point", 14) == (0, 7, 1)
    assert settle.probe("setting", 0) == (1, 7, 0)
    assert settle.probe("setting", 7) == (0, 0, 0)
    assert settle.probe("setting", 14) == (0, 7, 0)
    for kind, index in (("point", 0), ("point", 15), ("setting", -1), ("setting", 15)):
        with pytest.raises(settle.SettleError):
            settle.probe(kind, index)


def test_probes_need_one_target_an_amplifier():
    print("checking the targets of the four amplifiers")
    assert settle.probes(("point", 12)) == [(0, 5, 1)] * 4
    with pytest.raises(settle.SettleError):
        settle.probes([("point", 12)] * 3)


def test_settle_cycles_counts_to_the_window():
    print("checking the count of cycles to 2 mV")
    tail = [0.100] * 60
    slow = [0.130, 0.110, 0.1025, 0.1015] + tail
    fast = [0.103, 0.1005] + tail
    cycles, worst, step, drift = settle.settle_cycles(phase_of(slow, fast), WELLS)
    assert (cycles, worst) == (3, "pwa0")
    assert drift == pytest.approx(0.0)

    # The slower well wins in either order
    cycles, worst, _, _ = settle.settle_cycles(phase_of(fast, slow), WELLS)
    assert (cycles, worst) == (3, "pwb0")


def test_settle_cycles_reports_step_and_drift():
    print("checking the step from the phase before and the drift at the end")
    values = [0.050] * 10 + [0.050 + 0.00012 * k for k in range(50)]
    before = phase_of([0.010], [0.0])
    cycles, _, step, drift = settle.settle_cycles(phase_of(values, [0.0] * 60), WELLS, before)
    assert step == pytest.approx(1e3 * abs(0.010 - values[-1]))
    assert drift == pytest.approx(5.88, abs=1e-6)
    assert cycles == 43


def test_settle_cycles_of_a_lone_late_excursion():
    print("checking that a late excursion counts")
    values = [0.100] * 40 + [0.104] + [0.100] * 20
    cycles, _, _, _ = settle.settle_cycles(phase_of(values, values), WELLS)
    assert cycles == 41

"""Model parameter extraction tests"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_params as mp  # noqa: E402
from model_params import ModelError  # noqa: E402

VDD = 1.8
NS = 1e-9


def steps(edges, start=0.0, stop=200.0, rise_ns=0.1, high=VDD):
    """(times, values) of a wave that starts at start level and ramps to each (time ns, level)."""
    times, values, level = [0.0], [start], start
    for when, new in edges:
        times += [when * NS, (when + rise_ns) * NS]
        values += [level, new]
        level = new
    times.append(stop * NS)
    values.append(level)
    return times, values


def pulse(rise, fall, rise_ns=0.1):
    return steps([(rise, VDD), (fall, 0.0)], rise_ns=rise_ns)


def test_crossings_of_a_ramp():
    print("checking crossings of a known ramp in each direction")
    wave = steps([(10.0, VDD), (20.0, 0.0)], rise_ns=1.0)
    assert mp.crossings(*wave, VDD / 2, "rise") == pytest.approx([10.5 * NS])
    assert mp.crossings(*wave, VDD / 2, "fall") == pytest.approx([20.5 * NS])
    assert mp.crossings(*wave, VDD / 4, "either") == pytest.approx([10.25 * NS, 20.75 * NS])


def test_missing_crossing_raises():
    print("checking that a wave that never rises raises")
    with pytest.raises(ModelError):
        mp.first_crossing(steps([]), VDD / 2, "rise", 0.0)
    with pytest.raises(ModelError):
        mp.first_crossing(pulse(10.0, 20.0), VDD / 2, "rise", 11e-9, 30e-9)


def timer_waves(swap=False):
    """A write at 20 ns and a read at 40 ns with known delays (ns)."""
    waves = {
        "clk": steps([(20.0, VDD), (30.0, 0.0), (40.0, VDD), (50.0, 0.0)]),
        "wclk": pulse(20.2, 30.2),
        "rclk": pulse(40.25, 50.25),
        "wl_en": steps([(20.5, VDD), (22.0, 0.0), (40.45, VDD), (41.3, 0.0)]),
        "sae": pulse(41.25, 50.3),
        "wl": steps([(40.8, VDD), (41.6, 0.0)]),
    }
    if swap:
        waves["sae"], waves["wl"] = waves["wl"], waves["sae"]
    return waves


def test_timer_delays_known():
    print("checking sequencer, timer and decoder delays of known edges")
    delays = mp.timer_delays(timer_waves(), VDD, [39 * NS], [19 * NS])
    assert delays["clk_rclk_ns"] == pytest.approx(0.25, abs=1e-6)
    assert delays["rclk_wl_en_ns"] == pytest.approx(0.2, abs=1e-6)
    assert delays["wl_en_wordline_ns"] == pytest.approx(0.35, abs=1e-6)
    assert delays["rclk_sae_ns"] == pytest.approx(1.0, abs=1e-6)
    assert delays["wclk_wl_en_ns"] == pytest.approx(0.3, abs=1e-6)
    assert delays["write_pulse_ns"] == pytest.approx(1.5, abs=1e-6)


def test_timer_delays_swapped_edges():
    print("checking that swapped sae and wordline change both delays")
    delays = mp.timer_delays(timer_waves(swap=True), VDD, [39 * NS], [19 * NS])
    assert delays["rclk_sae_ns"] == pytest.approx(0.55, abs=1e-6)
    assert delays["wl_en_wordline_ns"] == pytest.approx(0.8, abs=1e-6)


def test_timer_without_read_raises():
    print("checking that a timer run without a gated read clock raises")
    waves = timer_waves()
    waves["rclk"] = steps([])
    with pytest.raises(ModelError):
        mp.timer_delays(waves, VDD, [39 * NS], [19 * NS])
    with pytest.raises(ModelError):
        mp.timer_delays(timer_waves(), VDD, [], [19 * NS])


def amplifier_waves(split, resolve_ns, latch_ns, q_before):
    """One read at sae 10 ns: the losing output falls through a quarter of vdd at 10 + resolve_ns."""
    sense = steps([(10.0, VDD), (20.0, 0.0)], rise_ns=0.0)
    # a linear fall over 0.4 ns crosses a quarter of vdd at three quarters of the ramp
    start = 10.0 + resolve_ns - 0.3
    losing = steps([(start, 0.0), (20.0, VDD)], start=VDD, rise_ns=0.4)
    holding = steps([], start=VDD)
    decided = 10.0 + resolve_ns
    high = split > 0
    q_after = VDD if high else 0.0
    q = steps([(decided + latch_ns - 0.05, q_after)], start=q_before, rise_ns=0.1)
    waves = {"sae": sense, "q0": q}
    waves["out0"], waves["outb0"] = (holding, losing) if high else (losing, holding)
    return waves


def test_decisions_known_times():
    print("checking resolution and latch delays of a known decision of each sign")
    for split, direction, before in ((0.2, "rise", 0.0), (-0.05, "fall", VDD)):
        waves = amplifier_waves(split, 0.6, 0.3, before)
        points, latch = mp.decisions(waves, VDD, [9 * NS], [[split]])
        assert points == [(split, pytest.approx(0.6, abs=1e-6))]
        assert latch[direction] == [pytest.approx(0.3, abs=1e-6)]
        assert latch["rise" if direction == "fall" else "fall"] == []


def test_decisions_held_q_gives_no_latch_delay():
    print("checking that a q that keeps its value gives no latch delay")
    waves = amplifier_waves(0.2, 0.6, 0.3, VDD)
    points, latch = mp.decisions(waves, VDD, [9 * NS], [[0.2]])
    assert len(points) == 1 and latch == {"rise": [], "fall": []}


def test_decision_against_split_raises():
    print("checking that a decision against the sign of the split raises")
    waves = amplifier_waves(0.2, 0.6, 0.3, 0.0)
    with pytest.raises(ModelError):
        mp.decisions(waves, VDD, [9 * NS], [[-0.2]])


def test_undecided_amplifier_raises():
    print("checking that an amplifier with both outputs high raises")
    waves = amplifier_waves(0.2, 0.6, 0.3, 0.0)
    waves["outb0"] = waves["out0"]
    with pytest.raises(ModelError):
        mp.decisions(waves, VDD, [9 * NS], [[0.2]])


def test_resolution_fit_recovers_known_law():
    print("checking the resolution fit on times from a known law")
    t0, tau, v1 = 0.35, 0.12, 0.08
    points = [(split, mp.resolution_time(split, t0, tau, v1)) for split in (0.02, 0.05, 0.1, 0.2, 0.4, 0.8)]
    fitted = mp.fit_resolution(points)
    assert fitted[0] == pytest.approx(t0, rel=0.01)
    assert fitted[1] == pytest.approx(tau, rel=0.01)
    assert fitted[2] == pytest.approx(v1, rel=0.02)


def test_resolution_fit_needs_three_splits():
    print("checking that two distinct splits are refused")
    with pytest.raises(ModelError):
        mp.fit_resolution([(0.1, 0.5), (0.1, 0.51), (0.2, 0.45)])


def test_resolution_fit_refuses_rising_time():
    print("checking that a time that grows with the split is refused")
    with pytest.raises(ModelError):
        mp.fit_resolution([(0.02, 0.3), (0.1, 0.4), (0.5, 0.6)])


def test_line_capacitance_of_known_ramp():
    print("checking the capacitance of a line falling at I / C")
    current, capacitance = 20e-6, 30e-15
    slope_ns = current / capacitance * NS
    wave = steps([(2.0, VDD - slope_ns * 4.0)], start=VDD, rise_ns=4.0)
    assert mp.line_capacitance(wave, current, VDD, after=1 * NS) == pytest.approx(capacitance, rel=1e-6)
    with pytest.raises(ModelError):
        mp.line_capacitance(steps([], start=VDD), current, VDD)


def test_settled_current():
    print("checking a settled current and one that still moves")
    times = [k * 0.1 * NS for k in range(50)]
    assert mp.settled_current((times, [-140e-6] * 50), 1 * NS, 4 * NS) == pytest.approx(140e-6)
    with pytest.raises(ModelError):
        mp.settled_current((times, [-100e-6 - k * 2e-6 for k in range(50)]), 1 * NS, 4 * NS)


def trim_offsets(own, positive, negative, curvature, taps):
    return {setting: mp.trim_offset(*setting, own, positive, negative, curvature, taps)
            for setting in ((0, 0), (0, 4), (0, 7), (1, 7))}


def test_body_effect_recovers_slopes():
    print("checking the body-effect slopes and curvature from offsets of a known trim")
    taps = {code: 0.034 * code for code in range(1, 8)}
    offsets = trim_offsets(0.0005, 0.15, 0.13, 0.2, taps)
    own, positive, negative, curvature = mp.body_effect(offsets, taps)
    assert own == pytest.approx(0.0005)
    assert positive == pytest.approx(0.15, rel=1e-6)
    assert negative == pytest.approx(0.13, rel=1e-6)
    assert curvature == pytest.approx(0.2, rel=1e-6)


def test_body_effect_refuses_reversed_trim():
    print("checking that a trim moving the wrong way, or a missing setting, raises")
    taps = {code: 0.034 * code for code in range(1, 8)}
    offsets = trim_offsets(0.0, 0.15, 0.15, 0.0, taps)
    reversed_offsets = {(sign, code): -value for (sign, code), value in offsets.items()}
    with pytest.raises(ModelError):
        mp.body_effect(reversed_offsets, taps)
    del offsets[(0, 4)]
    with pytest.raises(ModelError):
        mp.body_effect(offsets, taps)


def test_wrdata_reading(tmp_path):
    print("checking a wrdata file, and garbled, short and missing ones")
    good = tmp_path / "good.txt"
    good.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n")
    waves = mp.read_wrdata(str(good), ["a", "b"])
    assert waves["b"] == ([0.0, 1e-9], [2.0, 2.5])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.0 0 2.0\n1e-9 x 1e-9 2.5\n")
    short = tmp_path / "short.txt"
    short.write_text("0 1.0 0\n1e-9 1.5 1e-9\n")
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("0 1.0 0 2.0\n1e-9 1.5 2e-9 2.5\n")
    for path in (garbled, short, skewed, tmp_path / "missing.txt"):
        with pytest.raises(ModelError):
            mp.read_wrdata(str(path), ["a", "b"])


def test_params_round_trip_and_faults(tmp_path):
    print("checking the parameter file round trip, and missing, repeated and garbled values")
    values = {name: float(k) + 0.5 for k, name in enumerate(mp.NAMES)}
    path = tmp_path / "model.params"
    mp.write_params(str(path), values, "test values")
    assert path.read_text().splitlines()[0] == "# test values"
    assert mp.read_params(str(path)) == values
    text = path.read_text()
    for bad in (text.replace("rclk_sae_ns = ", "rclk_sae = "),
                text + "vdd_v = 1.8\n",
                text.replace(f"latch_rise_ns = {values['latch_rise_ns']:g}", "latch_rise_ns = fast"),
                text.replace("tap3_mv = ", "tap3_mv "),
                "\n".join(line for line in text.splitlines() if not line.startswith("half4_mv"))):
        path.write_text(bad)
        with pytest.raises(ModelError):
            mp.read_params(str(path))
    with pytest.raises(ModelError):
        mp.read_params(str(tmp_path / "none.params"))
    with pytest.raises(ModelError):
        mp.write_params(str(path), {"vdd_v": 1.8}, "incomplete")


def test_access_takes_the_worst_bit_in_either_order():
    print("checking that the worst bit is found whichever read or bit it is in")
    clock = steps([(20.0, VDD), (30.0, 0.0), (40.0, VDD), (50.0, 0.0)], rise_ns=0.0)
    fast = steps([(21.5, VDD), (41.5, 0.0)], rise_ns=0.0)
    slow = steps([(21.8, 0.0), (42.1, VDD)], start=VDD, rise_ns=0.0)
    assert mp.access_times(clock, [fast, slow], VDD, [19 * NS, 39 * NS]) == pytest.approx(2.1)
    assert mp.access_times(clock, [slow, fast], VDD, [19 * NS, 39 * NS]) == pytest.approx(2.1)
    assert mp.access_times(clock, [slow, fast], VDD, [39 * NS, 19 * NS]) == pytest.approx(2.1)
    with pytest.raises(ModelError):
        mp.access_times(clock, [fast, steps([])], VDD, [19 * NS])


def test_resolution_law_shape():
    print("checking that the resolution law is slower for a smaller split")
    assert mp.resolution_time(0.01, 0.3, 0.1, 0.1) > mp.resolution_time(0.1, 0.3, 0.1, 0.1)
    assert mp.resolution_time(-0.1, 0.3, 0.1, 0.1) == pytest.approx(0.3 + 0.1 * math.log(2))


def test_line_floor_takes_the_highest_line():
    print("checking that the floor is the highest data line, in either order")
    times = [0.0, 10 * NS]
    low, high = (times, [VDD, 0.60]), (times, [VDD, 0.75])
    assert mp.line_floor([low, high], 10 * NS) == pytest.approx(0.75)
    assert mp.line_floor([high, low], 10 * NS) == pytest.approx(0.75)
    with pytest.raises(ModelError):
        mp.line_floor([], 10 * NS)
    with pytest.raises(ModelError):
        mp.line_floor([low], 20 * NS)


def test_half_way_voltages_follow_the_taps():
    print("checking that the names give a half-way voltage after the taps for every code")
    taps = [f"tap{code}_mv" for code in range(1, 8)]
    halves = [f"half{code}_mv" for code in range(1, 8)]
    assert mp.NAMES[-14:] == taps + halves


def test_committed_half_way_voltages_lie_mid_segment():
    print("checking model/tt.params: each half-way voltage sits midway between its tap and the one below")
    values = mp.read_params(str(ROOT / "model" / "tt.params"))
    below = 0.0
    for code in range(1, 8):
        tap, half = values[f"tap{code}_mv"], values[f"half{code}_mv"]
        assert below < half < tap
        assert half == pytest.approx((tap + below) / 2, abs=0.5)
        below = tap

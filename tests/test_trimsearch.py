"""Trim search bench tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "trim"))
import simulator  # noqa: E402
import trimsearch  # noqa: E402

VDD = 1.8


def word(settings, halves=0):
    """trim_q word of (sign, code) a amplifier."""
    value = 0
    for i, (sign, code) in enumerate(settings):
        value |= (code | sign << 3) << (4 * i)
    return value, halves


def test_well_nodes():
    print("checking the string node on each well")
    trim_q, halves = word([(0, 1), (1, 4), (0, 0), (1, 7)], halves=0b0011)
    assert trimsearch.well_nodes(trim_q, halves) == [(None, "m1"), ("m4", None), (None, None), ("t7", None)]


def test_logic_word():
    print("checking bits read from levels")
    assert trimsearch.logic_word([1.8, 0.0, 1.79, 0.01], VDD) == 0b0101
    with pytest.raises(simulator.SimulationError):
        trimsearch.logic_word([1.8, 0.9], VDD)


def test_settle_errors_at_first_decision():
    print("checking the well error at the first decision after each change")
    settled = {f"{kind}{k}": 0.034 * k - (0.017 if kind == "m" else 0.0) for kind in "tm" for k in range(1, 8)}
    probe_a = word([(0, 1)] * 4, halves=0b1111)
    probe_b = word([(0, 5)] * 4, halves=0b1111)
    final = word([(0, 4)] * 4)
    selections = [word([(0, 0)] * 4)] + [probe_a] * 5 + [probe_b] * 6 + [final] * 4
    samples = []
    for cycle, (trim_q, halves) in enumerate(selections):
        wells = {f"pwa{i}": 0.0 for i in range(4)}
        wells.update({f"pwb{i}": 0.0 for i in range(4)})
        samples.append(wells)

    # Wells on target except one lagging by 1.5 mV at the first decision of probe b,
    # and one by 3 mV at trim_done
    for cycle in range(1, 6):
        samples[cycle].update({f"pwb{i}": settled["m1"] for i in range(4)})
    for cycle in range(6, 12):
        samples[cycle].update({f"pwb{i}": settled["m5"] for i in range(4)})
    samples[8]["pwb2"] = settled["m5"] - 0.0015
    for cycle in range(12, 16):
        samples[cycle].update({f"pwb{i}": settled["t4"] for i in range(4)})
    samples[15]["pwb0"] = settled["t4"] + 0.003

    errors = trimsearch.settle_errors(selections, samples, settled)
    assert [(change, first) for change, first, _ in errors] == [(1, 3), (6, 9), (12, 15)]
    assert errors[0][2] == pytest.approx(0.0)
    assert errors[1][2] == pytest.approx(0.0)
    assert errors[2][2] == pytest.approx(0.003)

    # The lagging well two cycles later is not the first decision
    samples[9]["pwb2"] = settled["m5"] - 0.0015
    assert trimsearch.settle_errors(selections, samples, settled)[1][2] == pytest.approx(0.0015)


def test_settle_errors_refuse_short_probe():
    print("checking that a probe shorter than its decisions fails")
    probe_a = word([(0, 1)] * 4, halves=0b1111)
    probe_b = word([(0, 5)] * 4, halves=0b1111)
    selections = [word([(0, 0)] * 4), probe_a, probe_b, probe_b]
    samples = [{f"pw{w}{i}": 0.0 for w in "ab" for i in range(4)}] * 4
    settled = {f"{kind}{k}": 0.0 for kind in "tm" for k in range(1, 8)}
    with pytest.raises(simulator.SimulationError):
        trimsearch.settle_errors(selections, samples, settled)


def test_sequencer_ports(tmp_path):
    print("checking the routed sequencer's ports")
    netlist = tmp_path / "sequencer.spice"
    ports = ["clk", "rst_n", "trim_auto", "trim_en", "cal", "trim_done", "vdd", "vss"]
    ports += [f"trim_q{bit}" for bit in range(16)] + [f"half{i}" for i in range(4)] + [f"q{i}" for i in range(4)]
    netlist.write_text(".subckt sequencer " + " ".join(ports[:10]) + "\n+ " + " ".join(ports[10:]) + "\n.ends\n")
    found = trimsearch.sequencer_ports(str(netlist))
    assert found == ports
    assert trimsearch.sequencer_line(found).startswith("xsequencer clk rst_n")
    with pytest.raises(simulator.SimulationError):
        trimsearch.sequencer_line(found[:-1])
    netlist.write_text("* no subcircuit\n")
    with pytest.raises(simulator.SimulationError):
        trimsearch.sequencer_ports(str(netlist))
    with pytest.raises(simulator.SimulationError):
        trimsearch.sequencer_ports(str(tmp_path / "missing.spice"))


def test_waveform_levels_between_and_at_the_ends():
    print("checking waveform levels between and at the time points, as the search record reads them")
    times, values = [0.0, 1e-9, 2e-9], [0.0, 1.0, 3.0]
    assert trimsearch.batch.value_at(times, values, 1.5e-9, simulator.SimulationError) == pytest.approx(2.0)
    assert trimsearch.batch.value_at(times, values, 2e-9, simulator.SimulationError) == pytest.approx(3.0)
    with pytest.raises(simulator.SimulationError):
        trimsearch.batch.value_at(times, values, 2.5e-9, simulator.SimulationError)
    with pytest.raises(simulator.SimulationError):
        trimsearch.batch.value_at(times, values, -1e-9, simulator.SimulationError)


def test_static_codes_on_the_pins():
    print("checking the static pins for measurement at given codes")
    search = trimsearch.pin_lines(VDD)
    static = trimsearch.pin_lines(VDD, codes=0x9001)
    assert [line.split()[0] for line in search] == [line.split()[0] for line in static]
    assert "v_trim_auto source_trim_auto 0 pwl(0 1.8)" in search
    assert "v_trim_auto source_trim_auto 0 pwl(0 0)" in static
    assert "v_trim0 source_trim0 0 pwl(0 1.8)" in static
    assert "v_trim1 source_trim1 0 pwl(0 0)" in static
    assert "v_trim12 source_trim12 0 pwl(0 1.8)" in static
    assert "v_trim15 source_trim15 0 pwl(0 1.8)" in static
    assert "v_trim0 source_trim0 0 pwl(0 0)" in search

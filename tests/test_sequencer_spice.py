"""Routed sequencer netlist writer tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import sequencer_spice  # noqa: E402

SPEF = ROOT / "tests" / "cases" / "sequencer" / "routed.spef"


def small_design():
    """A sequencer-like module with a bus port, an internal net and a dangling output."""
    module = {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "a": {"direction": "output", "bits": [3, 4]}},
        "netnames": {"clk": {"bits": [2]}, "a": {"bits": [3, 4]}, "net7": {"bits": [5]}},
        "cells": {
            "buffer": {"type": "kit__buf", "connections": {"A": [2], "X": [5]}},
            "load": {"type": "kit__buf", "port_directions": {"A": "input"}, "connections": {"A": [5]}},
        },
    }
    cell = {"ports": {"A": {"direction": "input", "bits": [2]}, "X": {"direction": "output", "bits": [3]}}}
    return {"modules": {"top": module, "kit__buf": cell}}


def test_spef_loads_follow_the_name_map_and_unit():
    print("reading the wire loads of a known SPEF")
    loads = sequencer_spice.read_spef_loads(SPEF)
    assert loads == pytest.approx({"a[0]": 0.9e-15, "net7": 4.2e-15, "clk": 11.5e-15}, rel=1e-9)


def test_spef_in_femtofarads_scales(tmp_path):
    print("reading a SPEF in fF")
    text = SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    path = tmp_path / "routed_ff.spef"
    path.write_text(text)
    assert sequencer_spice.read_spef_loads(path)["clk"] == pytest.approx(11.5e-18)


@pytest.mark.parametrize("damage", ["*C_UNIT 1 PF", "*D_NET *2 0.0042"])
def test_garbled_spef_fails(damage, tmp_path):
    print(f"reading a SPEF without '{damage}'")
    text = SPEF.read_text().replace(damage, "*C_UNIT 1 XF" if damage.startswith("*C_UNIT") else "*D_NET *2")
    path = tmp_path / "garbled.spef"
    path.write_text(text)
    with pytest.raises(SystemExit):
        sequencer_spice.read_spef_loads(path)


def test_missing_spef_fails(tmp_path):
    print("reading a missing SPEF")
    with pytest.raises(OSError):
        sequencer_spice.read_spef_loads(tmp_path / "none.spef")


def test_loads_land_on_their_nets():
    print("placing wire loads on bus bits and internal nets")
    design = small_design()
    names = sequencer_spice.bit_names(design["modules"]["top"])
    lines = sequencer_spice.load_lines(design["modules"]["top"], names, {"a[1]": 2e-15, "net7": 4e-15})
    assert "cwire0 a1 vss 2e-15" in lines
    assert "cwire1 net7 vss 4e-15" in lines


def test_load_on_an_unknown_net_fails():
    print("placing a wire load on a net that the netlist lacks")
    design = small_design()
    names = sequencer_spice.bit_names(design["modules"]["top"])
    with pytest.raises(SystemExit):
        sequencer_spice.load_lines(design["modules"]["top"], names, {"net99": 1e-15})


def test_unconnected_output_takes_its_direction_from_the_cell():
    print("reading the direction of a clock-tree load's dangling output")
    design = small_design()
    load = design["modules"]["top"]["cells"]["load"]
    assert sequencer_spice.direction(design, load, "X") == "output"
    assert sequencer_spice.direction(design, load, "A") == "input"
    assert sequencer_spice.direction(design, load, "Z") is None


def port_design(missing=()):
    """A module with one single-bit port for every sequencer pin but the missing ones, and no cells."""
    pins = [pin for pin in sequencer_spice.PORTS if pin not in ("vdd", "vss") and pin not in missing]
    ports = {pin: {"direction": "input", "bits": [bit]} for bit, pin in enumerate(pins, 2)}
    return {"modules": {"sequencer": {"ports": ports, "netnames": {pin: {"bits": info["bits"]} for pin, info in ports.items()},
                                      "cells": {}}}}


def test_subcircuit_carries_the_search_pins():
    print("writing a netlist with the search's pins")
    text = sequencer_spice.write_netlist(port_design(), {}, "sequencer")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    pins = header.split()[2:]
    for pin in ["trim_auto", "trim_en", "trim15", "q3", "cal", "half3", "trim_q0", "trim_q15", "trim_done"]:
        assert pin in pins
    assert pins[-2:] == ["vdd", "vss"]
    assert len(pins) == len(set(pins)) == 75


@pytest.mark.parametrize("pin", ["trim_done", "half2", "q0"])
def test_netlist_without_a_search_pin_fails(pin):
    print(f"writing a netlist that lacks {pin}")
    with pytest.raises(SystemExit):
        sequencer_spice.write_netlist(port_design(missing=(pin,)), {}, "sequencer")

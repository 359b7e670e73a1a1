"""Kit cell check tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import kit_cells  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "kit_cells"


def test_only_cells_extracted_with_capacitance_count():
    print("checking which kit cells the configuration extracts")
    assert kit_cells.extracted_cells(CASES / "config.toml") == {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dlrtn_1"}


def test_cells_left_to_the_kit_are_listed():
    print("checking the kit cells that a netlist uses")
    gaps = kit_cells.missing(CASES / "config.toml", [CASES / "netlist.spice"])
    assert sorted(gaps) == ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1"]


def test_every_cell_found_in_either_order(tmp_path):
    print("checking files in both orders")
    other = tmp_path / "deck.sp"
    other.write_text("xload q 0 0 vio vio qn sky130_fd_sc_hd__dfrtp_1\n")
    forward = kit_cells.missing(CASES / "config.toml", [CASES / "netlist.spice", other])
    backward = kit_cells.missing(CASES / "config.toml", [other, CASES / "netlist.spice"])
    assert sorted(forward) == sorted(backward) == ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_1",
                                                  "sky130_fd_sc_hd__inv_1"]


def test_missing_file_fails(tmp_path):
    print("checking a missing netlist")
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.missing(CASES / "config.toml", [tmp_path / "none.spice"])


def test_garbled_configuration_fails(tmp_path):
    print("checking a garbled configuration")
    config = tmp_path / "config.toml"
    config.write_text("[[cell]\nname = \n")
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.missing(config, [CASES / "netlist.spice"])


def test_included_configuration_adds_its_cells():
    print("checking cells of an included configuration")
    gaps = kit_cells.missing(CASES / "search.toml", [CASES / "netlist.spice"], root=CASES)
    assert sorted(gaps) == ["sky130_fd_sc_hd__inv_1"]

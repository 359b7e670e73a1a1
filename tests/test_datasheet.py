"""Datasheet table and plot readers"""

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import datasheet_tables  # noqa: E402
import plot_read  # noqa: E402
import runlogs  # noqa: E402


def edited(tmp_path, case, old, new, name=None):
    """A copy of a case with one piece of text replaced."""
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / (name or case)
    path.write_text(text.replace(old, new, 1))
    return path


# Trim logs

def test_trim_sample_known_log():
    print("checking a trim sample log")
    sample = runlogs.read_trim_sample(CASES / "trim_sample_23.log")
    assert sample["sample"] == 23
    assert sample["settings"] == [(1, 2), (0, 1), (0, 1), (0, 1)]
    assert sample["before"] == pytest.approx([8.5625, -2.5625, -4.1875, -3.8125])
    assert sample["after"] == pytest.approx([-1.6621, 2.6250, 0.9512, 1.3535])
    assert sample["rate"][0] == pytest.approx(-0.0767)


def test_trim_word_puts_amplifier_zero_low():
    print("checking trim[15:0] of four settings")
    assert runlogs.trim_word([(1, 2), (0, 1), (0, 1), (0, 1)]) == 0x111A
    assert runlogs.trim_word([(0, 1), (0, 1), (0, 1), (1, 2)]) == 0xA111
    assert runlogs.trim_word([(1, 7), (0, 0), (0, 0), (0, 0)]) == 0x000F


@pytest.mark.parametrize("old, new", [
    ("settings (sign, code) [(1, 2), (0, 1), (0, 1), (0, 1)]", "settings (sign, code) [(1, 2), (0, 1), (0, 1)]"),
    ("settings (sign, code) [(1, 2),", "settings (sign, code) [(2, 2),"),
    ("settings (sign, code) [(1, 2),", "settings (sign, code) [(1, 8),"),
    ("offset_after_mv = 2.6250", "offset_after_mv = 2.6x50"),
    ("offset_after_mv = 2.6250\n", ""),
    ("sample 23: trimmed -1.662", "sample 23: trimmed -1.962"),
    ("sample 23: untrimmed", "sample 24: untrimmed"),
    ("sample 23: settings", "sample 23: settled"),
])
def test_trim_sample_garbled_log_fails(tmp_path, old, new):
    print(f"checking a trim log with {old!r} made {new!r}")
    with pytest.raises(runlogs.LogError):
        runlogs.read_trim_sample(edited(tmp_path, "trim_sample_23.log", old, new))


def test_trim_sample_missing_log_fails(tmp_path):
    print("checking a missing trim log")
    with pytest.raises(runlogs.LogError):
        runlogs.read_trim_sample(tmp_path / "command.log")


def test_trim_run_needs_every_sample(tmp_path):
    print("checking the sample folders of a trim run")
    for n in (1, 3):
        folder = tmp_path / "spec" / "trim" / f"tt_sample_{n}"
        folder.mkdir(parents=True)
        shutil.copyfile(CASES / "trim_sample_23.log", folder / "command.log")
    with pytest.raises(runlogs.LogError, match="not 1 to 2"):
        runlogs.read_trim_run(tmp_path)


def test_trim_run_checks_sample_numbers(tmp_path):
    print("checking a log filed under the wrong sample")
    folder = tmp_path / "spec" / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / "trim_sample_23.log", folder / "command.log")
    with pytest.raises(runlogs.LogError, match="sample 23"):
        runlogs.read_trim_run(tmp_path)


# Trim range logs

def test_trimrange_known_log():
    print("checking a trim range log")
    corner = runlogs.read_trimrange_corner(CASES / "trimrange_ss.log")
    assert corner["corner"] == "ss"
    assert corner["settings"][0] == (1, 7) and corner["settings"][7] == (0, 0) and corner["settings"][-1] == (0, 7)
    assert corner["offsets"][0] == pytest.approx(-32.688)
    assert corner["offsets"][-1] == pytest.approx(33.438)
    assert corner["figures"]["step_max_mv"] == pytest.approx(5.0)
    assert corner["figures"]["step_min_mv"] == pytest.approx(4.5)
    positions = [runlogs.signed_code(*s) for s in corner["settings"]]
    assert positions == list(range(-7, 8))


@pytest.mark.parametrize("old, new", [
    ("ss: sign 1 code 4 offset -18.188 mV\n", ""),
    ("ss: sign 1 code 4 offset -18.188 mV", "ss: sign 1 code 4 offset -18.1.88 mV"),
    ("ss: sign 0 code 7 offset 33.438 mV", "ss: sign 0 code 7 offset 36.438 mV"),
    ("ss: sign 1 code 7 offset -32.688 mV", "ss: sign 0 code 7 offset -32.688 mV"),
    ("step_max_mv = 5.0000\n", ""),
    ("step_min_mv = 4.5000\n", ""),
    ("step_min_mv = 4.5000", "step_min_mv = -4.5000"),
    ("ss: sign 0 code 3", "tt: sign 0 code 3"),
])
def test_trimrange_garbled_log_fails(tmp_path, old, new):
    print(f"checking a trim range log with {old!r} made {new!r}")
    with pytest.raises(runlogs.LogError):
        runlogs.read_trimrange_corner(edited(tmp_path, "trimrange_ss.log", old, new))


def test_trimrange_run_checks_corner(tmp_path):
    print("checking a log filed under the wrong corner")
    folder = tmp_path / "spec" / "trimrange" / "tt"
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / "trimrange_ss.log", folder / "command.log")
    with pytest.raises(runlogs.LogError, match="corner ss"):
        runlogs.read_trimrange_run(tmp_path)


# Read access and waveforms

def test_worst_access_known_log():
    print("checking the slowest access of a read log")
    name, value = runlogs.worst_access(CASES / "read_ss_access.log")
    assert name in ("access_b0", "access_b2")
    assert value == pytest.approx(2.751069e-9)


def test_worst_access_either_order(tmp_path):
    print("checking the slowest access with unequal values in both orders")
    for first, second, slowest in (("1.5e-09", "2.5e-09", "access_a1"), ("2.5e-09", "1.5e-09", "access_a0")):
        path = tmp_path / "read.log"
        path.write_text(f"access_a0 = {first} targ= 1e-07\naccess_a1 = {second} targ= 1e-07\n")
        assert runlogs.worst_access(path) == (slowest, pytest.approx(2.5e-9))


@pytest.mark.parametrize("text", [
    "access_a0 = 1.5e-09\naccess_a1 = failed\n",
    "access_a0 = 1.5e-09\nError: measure  access_a1  :  no target\n",
    "access_ns = 2.75\n",
    "access_a0 = 2.5e-06\n",
    "",
])
def test_worst_access_garbled_log_fails(tmp_path, text):
    print(f"checking a read log that reads {text!r}")
    path = tmp_path / "read.log"
    path.write_text(text)
    with pytest.raises(runlogs.LogError):
        runlogs.worst_access(path)


def test_measure_line_and_word_of_read_deck():
    print("checking the read deck's slowest measure maps to its word")
    deck = (ROOT / "benches" / "read.sp").read_text()
    after, q = plot_read.measure_line(deck, "access_b0")
    assert after == pytest.approx(159e-9) and q == "q0"
    assert plot_read.read_word(after) == (7, 63)
    after, q = plot_read.measure_line(deck, "access_a3")
    assert after == pytest.approx(99e-9) and q == "q3"
    assert plot_read.read_word(after) == (4, 63)
    with pytest.raises(runlogs.LogError):
        plot_read.measure_line(deck, "access_c0")
    with pytest.raises(runlogs.LogError):
        plot_read.read_word(119e-9)


def test_crossing_interpolates():
    print("checking interpolated crossings")
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0]
    assert runlogs.crossing(time, values, 0.5, 0.0) == pytest.approx(1.5)
    assert runlogs.crossing(time, values, 0.25, 0.0) == pytest.approx(1.25)
    assert runlogs.crossing(time, values, 0.5, 2.0) == pytest.approx(3.5)
    with pytest.raises(runlogs.LogError):
        runlogs.crossing(time, values, 0.5, 3.6)


def test_raw_file_of_rc_step(tmp_path):
    print("checking the raw reader on an RC step from ngspice")
    shutil.copyfile(CASES / "rc_step.sp", tmp_path / "rc_step.sp")
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    vectors = runlogs.read_raw(tmp_path / "rc_step.raw")
    time = vectors["time"]
    start = runlogs.crossing(time, runlogs.vector(vectors, "in"), 0.5, 0.0)
    half = runlogs.crossing(time, runlogs.vector(vectors, "out"), 0.5, 0.0)

    # 1 kOhm and 1 pF reach half way after ln 2 of 1 ns
    assert start == pytest.approx(1.005e-9, abs=2e-12)
    assert half - start == pytest.approx(0.6931e-9, rel=0.02)


def test_raw_file_garbled_fails(tmp_path):
    print("checking truncated, missing and complex raw files")
    shutil.copyfile(CASES / "rc_step.sp", tmp_path / "rc_step.sp")
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = (tmp_path / "rc_step.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(runlogs.LogError, match="bytes of data"):
        runlogs.read_raw(tmp_path / "short.raw")
    (tmp_path / "complex.raw").write_bytes(data.replace(b"Flags: real", b"Flags: complex", 1))
    with pytest.raises(runlogs.LogError, match="real"):
        runlogs.read_raw(tmp_path / "complex.raw")
    with pytest.raises(runlogs.LogError):
        runlogs.read_raw(tmp_path / "none.raw")
    with pytest.raises(runlogs.LogError):
        runlogs.vector(runlogs.read_raw(tmp_path / "rc_step.raw"), "xdut.sae")


# Netlists of a run

def test_cells_extracted_and_schematic(tmp_path):
    print("checking which cells a run simulated extracted")
    for name, case in (("tt", "cells_extracted.spice"), ("ss", "cells_extracted.spice")):
        (tmp_path / "read" / name).mkdir(parents=True)
        shutil.copyfile(CASES / case, tmp_path / "read" / name / "cells.spice")
    extracted, schematic = runlogs.netlist_of_bench(tmp_path / "read")
    assert extracted == ["sense_columns"] and schematic == ["bitcell", "sense_timer"]
    assert runlogs.netlist_phrase(extracted, schematic) == "extracted sense_columns, the rest schematic"

    (tmp_path / "cell" / "tt_sample_1").mkdir(parents=True)
    shutil.copyfile(CASES / "cells_schematic.spice", tmp_path / "cell" / "tt_sample_1" / "cells.spice")
    assert runlogs.netlist_phrase(*runlogs.netlist_of_bench(tmp_path / "cell")) == "schematic"


def test_kit_cells_extracted_or_from_the_kit(tmp_path):
    print("checking how a run took the kit's standard cells")
    for name in ("tt", "ss"):
        (tmp_path / "read" / name).mkdir(parents=True)
        shutil.copyfile(CASES / "cells_extracted.spice", tmp_path / "read" / name / "cells.spice")
    assert runlogs.kit_cells_of_bench(tmp_path / "read") == "extracted"
    for name in ("tt", "ss"):
        edited(tmp_path / "read" / name, "cells_extracted.spice", "* sky130_fd_sc_hd__inv_1, extracted by Magic",
               "* sky130_fd_sc_hd__inv_1", "cells.spice")
    assert runlogs.kit_cells_of_bench(tmp_path / "read") == "spice"
    assert runlogs.netlist_phrase(["sense_columns"], ["bitcell"], "routed sequencer", "extracted") == \
        "extracted sense_columns and kit cells, routed sequencer, the rest schematic"
    assert runlogs.netlist_phrase(["sense_columns"], ["bitcell"], "routed sequencer", "spice") == \
        "extracted sense_columns, routed sequencer, kit cells from the kit's SPICE, the rest schematic"

    # One run extracted among runs with the kit's SPICE
    shutil.copyfile(CASES / "cells_extracted.spice", tmp_path / "read" / "ss" / "cells.spice")
    with pytest.raises(runlogs.LogError, match="some kit cells extracted"):
        runlogs.kit_cells_of_bench(tmp_path / "read")

    # No kit cell at all
    (tmp_path / "cell" / "tt_sample_1").mkdir(parents=True)
    edited(tmp_path / "cell" / "tt_sample_1", "cells_schematic.spice", "* sky130_fd_sc_hd__buf_2, extracted by Magic\n",
           "", "cells.spice")
    assert runlogs.kit_cells_of_bench(tmp_path / "cell") is None


def test_cells_mixed_or_missing_fail(tmp_path):
    print("checking a bench whose runs disagree, and one without cells")
    (tmp_path / "read" / "tt").mkdir(parents=True)
    (tmp_path / "read" / "ss").mkdir(parents=True)
    shutil.copyfile(CASES / "cells_extracted.spice", tmp_path / "read" / "tt" / "cells.spice")
    edited(tmp_path / "read" / "ss", "cells_extracted.spice", "* sense_columns, extracted by Magic",
           "* sense_columns", "cells.spice")
    with pytest.raises(runlogs.LogError, match="extracted in some runs"):
        runlogs.netlist_of_bench(tmp_path / "read")
    (tmp_path / "march" / "tt").mkdir(parents=True)
    with pytest.raises(runlogs.LogError):
        runlogs.netlist_of_bench(tmp_path / "march")


# Rows table

def test_worst_index_in_both_orders():
    print("checking the worst value against each kind of limit")
    assert datasheet_tables.worst_index([2.0, 5.0], None, 6.0) == 1
    assert datasheet_tables.worst_index([5.0, 2.0], None, 6.0) == 0
    assert datasheet_tables.worst_index([300.0, 280.0], 100.0, None) == 1
    assert datasheet_tables.worst_index([280.0, 300.0], 100.0, None) == 0
    assert datasheet_tables.worst_index([-2.5, 2.6], -6.0, 6.0) == 1
    assert datasheet_tables.worst_index([2.6, -2.7], -6.0, 6.0) == 1
    assert datasheet_tables.worst_index([2.6, -2.5], -6.0, 6.0) == 0
    assert datasheet_tables.worst_index([-17.5, 18.7], None, None) == 1
    assert datasheet_tables.worst_index([18.7, -17.5], None, None) == 0
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.worst_index([], None, 6.0)


def test_places_of_values():
    print("checking the places that signoff gives each value")
    place = datasheet_tables.parse_where("sf temp=-40 vdd=1.62, sigma/mean of 30 samples")
    assert (place["corner"], place["temp"], place["vdd"], place["samples"]) == ("sf", "-40", "1.62", 30)
    assert datasheet_tables.condition_text(place) == "sf at 1.62 V, -40 C"
    assert datasheet_tables.parse_where("tt sample 23")["sample"] == 23
    assert datasheet_tables.condition_text(datasheet_tables.parse_where("ss temp=85")) == "ss at 85 C"
    for garbled in ("", "tt sample x", "ss res=high", "tt, mean of samples"):
        with pytest.raises(datasheet_tables.TableError):
            datasheet_tables.parse_where(garbled)


def test_result_and_limit_text():
    print("checking the figures and limits of rows")
    access = {"name": "access_time", "max": 6, "unit": "ns"}
    assert datasheet_tables.limit_text(access) == "at most 6 ns"
    assert datasheet_tables.result_text(access, [("tt", 1.857, "ns"), ("ss", 2.751, "ns")]) == "1.857 tt, 2.751 ss (ns)"
    offset = {"name": "offset_trimmed", "min": -6, "max": 6, "unit": "mV"}
    assert datasheet_tables.limit_text(offset) == "-6 to 6 mV"
    found = [("tt sample 1", -2.502, "mV"), ("tt sample 23", 2.625, "mV"), ("tt sample 2", 0.5, "mV")]
    assert datasheet_tables.result_text(offset, found) == "-2.502 to 2.625 mV, worst at tt sample 23"
    well = {"name": "well_current", "max": 1, "unit": "uA"}
    assert datasheet_tables.result_text(well, [("ff", 0.000746865, "uA"), ("ff", 0.000379168, "uA")]) == \
        "0.3792 to 0.7469 nA"
    errors = {"name": "function", "max": 0}
    assert datasheet_tables.result_text(errors, [("tt", 0.0, ""), ("ss", 0.0, "")]) == "0 at every corner"
    snm = {"name": "cell_read_snm", "max": 0.25, "statistic": "sigma/mean"}
    assert datasheet_tables.limit_text(snm) == "sigma/mean at most 0.25"
    assert datasheet_tables.limit_text({"name": "offset_untrimmed", "stretch": True}) == "reported"
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.result_text(access, [("tt", 1.8, "ns"), ("ss", 2.7, "ps")])


def test_row_status_from_report():
    print("checking row status from a signoff report")
    report = {"checks": {"spec": {
        "items": [{"name": "access_time", "status": "pass"},
                  {"name": "model_agreement", "status": "fail", "pending": "not built yet"},
                  {"name": "odd", "status": "unknown"}],
        "notes": ["stretch row standby_current, met on the schematic: 8.4 uA (at most 10) at ff",
                  "stretch row offset_untrimmed, measured on the schematic: 4.4 mV (no limit)"]}}}
    assert datasheet_tables.row_status({"name": "access_time"}, report) == ("met", None)
    assert datasheet_tables.row_status({"name": "model_agreement"}, report) == ("missed", "not built yet")
    assert datasheet_tables.row_status({"name": "standby_current", "stretch": True}, report)[0] == "met (stretch)"
    assert datasheet_tables.row_status({"name": "offset_untrimmed", "stretch": True}, report)[0] == \
        "reported (stretch)"
    for spec in ({"name": "odd"}, {"name": "absent"}, {"name": "absent", "stretch": True}):
        with pytest.raises(datasheet_tables.TableError):
            datasheet_tables.row_status(spec, report)


def test_values_table_garbled_fails(tmp_path):
    print("checking a garbled and a missing values.csv")
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,1.857,ns,schematic\n")
    assert runlogs.read_values(tmp_path) == {"access_time": [("tt", 1.857, "ns")]}
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,fast,ns,schematic\n")
    with pytest.raises(runlogs.LogError):
        runlogs.read_values(tmp_path)
    path.write_text("row,where,value\naccess_time,tt,1.857\n")
    with pytest.raises(runlogs.LogError):
        runlogs.read_values(tmp_path)
    path.unlink()
    with pytest.raises(runlogs.LogError):
        runlogs.read_values(tmp_path)


def test_escaped_cell_text():
    print("checking table text escapes")
    assert datasheet_tables.escaped("a*b |c| `d`") == "a\\*b \\|c\\| \\`d\\`"
    assert datasheet_tables.escaped("name_ and trim_range") == "name\\_ and trim_range"


# A whole run folder

COMMAND = "cd /project && bash -e -o pipefail -c '{}'"


def bench_run(folder, command, log, files=()):
    """One run folder of a command bench, as signoff leaves it."""
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text(COMMAND.format(command))
    (folder / "cells.spice").write_text(f"* The cells of bench {folder.parent.name}")
    shutil.copyfile(CASES / log, folder / "command.log")
    for case, name in files:
        shutil.copyfile(CASES / case, folder / name)


def fake_run(tmp_path, extra_values="", skip=()):
    """A run folder of sram64x4 with the read, standby, trim, model and logic benches measured."""
    run = tmp_path / "sram64x4"
    spec = run / "spec"
    logs = {"flow": ("python3 flow/flow.py", "flow.log", []),
            "seqreset": ("python3 tb/run.py reset", "seqreset.log", []),
            "seqbench": ("python3 tb/run.py bench", "seqbench.log", []),
            "model": ("python3 model/model.py", "model_command.log",
                      [("model.params", "model.params"), ("model_read.sp", "model_read.sp"),
                       ("sequencer_routed.spice", "sequencer.spice"), ("cells_extracted.spice", "cells.spice")])}
    for bench in datasheet_tables.load_benches("sram64x4"):
        if bench in skip:
            continue
        if bench in logs:
            bench_run(spec / bench / "tt", *logs[bench])
        else:
            (spec / bench).mkdir(parents=True)
    for bench in ("read/tt", "read/ss", "standby/ff", "trim/tt_sample_1", "trim/tt_sample_2"):
        (spec / bench).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / "cells_extracted.spice", spec / bench / "cells.spice")
    for corner in ("tt", "ss"):
        shutil.copyfile(CASES / "read_deck_routed.sp", spec / "read" / corner / "run.sp")

    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "access_time,tt,1.857,ns,schematic\n"
                                             "access_time,ss,2.751,ns,schematic\n"
                                             "standby_current,ff,8.419,uA,schematic\n"
                                             "offset_untrimmed,tt sample 1,4.4,mV,schematic\n"
                                             "offset_untrimmed,tt sample 2,-17.6,mV,schematic\n"
                                             "model_agreement,tt,0.681416,%,schematic\n"
                                             "model_access_time,tt,2.04966,ns,schematic\n"
                                             "sequencer_bench,tt,0.0,,configured\n"
                                             "sequencer_reset,tt,0.0,,configured\n"
                                             "flow_setup_slack_slow,tt,0.857,ns,configured\n"
                                             "flow_hold_slack_fast,tt,0.165,ns,configured\n" + extra_values)
    specs = datasheet_tables.load_config("sram64x4")
    measured = {"access_time", "model_agreement", "model_access_time", "sequencer_bench", "sequencer_reset",
                "flow_setup_slack_slow", "flow_hold_slack_fast"}
    items = [{"name": spec["name"], "status": "pass" if spec["name"] in measured else "fail",
              "pending": "not built"} for spec in specs if not spec.get("stretch")]
    notes = ["stretch row standby_current, met on the schematic: 8.419 uA (at most 10) at ff",
             "stretch row offset_untrimmed, measured on the schematic: 4.4 mV (no limit) at tt sample 1"]
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items,
                                                                                       "notes": notes}}}))
    return run


def test_rows_of_a_run(tmp_path):
    print("checking the rows of a run with the macro, model and logic benches measured")
    report, rows = datasheet_tables.rows_of_run(fake_run(tmp_path))
    assert report["verdict"] == "OPEN"
    by_name = {row[0].strip("`"): row for row in rows}
    routed = "extracted sense_columns and kit cells, routed sequencer, the rest schematic"
    assert by_name["access_time"][1:] == ["specification", "at most 6 ns", "1.857 tt, 2.751 ss (ns)", "read at tt, ss",
                                          routed, "met"]
    assert by_name["standby_current"][3] == "8.419 uA" and by_name["standby_current"][6] == "met (stretch)"
    assert by_name["offset_untrimmed"][3:5] == ["-17.6 to 4.4 mV", "trim at tt, 2 samples"]
    assert by_name["offset_untrimmed"][5] == "extracted sense_columns and kit cells, the rest schematic"
    assert by_name["function"][3:] == ["not built", "march", "", "not measured in this run"]

    # Model rows, the specification's and the project's
    model = f"model from block runs at the same corner, and transistor read, both on {routed}"
    assert by_name["model_agreement"][1:] == ["specification", "-10 to 10 %", "0.6814 %", "model at tt", model, "met"]
    assert by_name["model_access_time"][1:] == ["project", "at most 6 ns", "2.05 ns", "model at tt", model, "met"]

    # Logic rows, each with what its bench ran
    assert by_name["flow_setup_slack_slow"][1:] == [
        "specification", "at least 0 ns", "0.857 ns", "flow at tt",
        "routed sequencer, timed with the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty", "met"]
    assert by_name["sequencer_reset"][3:6] == ["0", "seqreset at tt",
                                               "sequencer RTL with the kit's Verilog cell models, in Icarus"]
    assert by_name["sequencer_bench"][5] == \
        "sequencer RTL with the kit's Verilog cell models, around the model with model/tt.params, in Icarus"
    assert by_name["flow_hold_slack_slow"][6] == "not measured in this run"

    # Every row of the configuration once, the specification's first
    assert list(by_name) == [spec["name"] for spec in datasheet_tables.load_config("sram64x4")]
    assert len(rows) == len(by_name)
    origins = [row[1] for row in rows]
    assert origins == sorted(origins, key=lambda origin: origin != "specification")


def test_rows_of_a_run_that_does_not_match(tmp_path):
    print("checking a run with a row outside the configuration, and a report without a row")
    with pytest.raises(datasheet_tables.TableError, match="not in the configuration"):
        datasheet_tables.rows_of_run(fake_run(tmp_path / "a", "mystery,tt,1.0,,schematic\n"))
    run = fake_run(tmp_path / "b")
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet_tables.TableError, match="no row"):
        datasheet_tables.rows_of_run(run)
    (run / "report.json").write_text("{")
    with pytest.raises(datasheet_tables.TableError, match="not a signoff report"):
        datasheet_tables.rows_of_run(run)


@pytest.mark.parametrize("bench", ["march", "flow", "model"])
def test_rows_of_a_run_without_a_bench_fail(tmp_path, bench):
    print(f"checking a run folder that lacks the configured bench {bench}")
    with pytest.raises(datasheet_tables.TableError, match=f"configured benches {bench}"):
        datasheet_tables.rows_of_run(fake_run(tmp_path, skip={bench}))


@pytest.mark.parametrize("folder", ["read/ss", "trim/tt_sample_2", "model/tt"])
def test_rows_of_a_run_without_a_value_s_folder_fail(tmp_path, folder):
    print(f"checking a run whose values include one from the missing folder {folder}")
    run = fake_run(tmp_path)
    shutil.rmtree(run / "spec" / folder)
    with pytest.raises(datasheet_tables.TableError, match="no run folder"):
        datasheet_tables.rows_of_run(run)


def test_run_folders_of_places():
    print("checking the run folder named by each place of a value")
    assert datasheet_tables.run_folder_names("ss temp=85") == ("ss_temp_85", False)
    assert datasheet_tables.run_folder_names("tt sample 23") == ("tt_sample_23", False)
    assert datasheet_tables.run_folder_names("sf temp=-40 vdd=1.62 sample 4") == ("sf_temp_-40_vdd_1.62_sample_4", False)
    assert datasheet_tables.run_folder_names("sf temp=-40 vdd=1.62, sigma/mean of 30 samples") == \
        ("sf_temp_-40_vdd_1.62_sample_", True)


def test_rows_of_a_logic_run_without_its_log_fail(tmp_path):
    print("checking a measured flow row whose log is gone")
    run = fake_run(tmp_path)
    (run / "spec" / "flow" / "tt" / "command.log").unlink()
    with pytest.raises(runlogs.LogError):
        datasheet_tables.rows_of_run(run)


# Sequencer in the decks

def test_sequencer_routed_or_mapped(tmp_path):
    print("checking the sequencer that a deck holds or includes")
    assert runlogs.sequencer_of_deck(CASES / "read_deck_routed.sp") == "routed"
    for case, kind in (("sequencer_routed.spice", "routed"), ("sequencer_mapped.spice", "mapped")):
        folder = tmp_path / kind
        folder.mkdir()
        shutil.copyfile(CASES / case, folder / "sequencer.spice")
        shutil.copyfile(CASES / "model_read.sp", folder / "model_read.sp")
        assert runlogs.sequencer_of_deck(folder / "model_read.sp") == kind
    (tmp_path / "none.sp").write_text("* slice\n.include cells.spice\n.end\n")
    assert runlogs.sequencer_of_deck(tmp_path / "none.sp") is None


def test_sequencer_missing_or_mixed(tmp_path):
    print("checking a missing sequencer include, an empty sequencer and a bench with both kinds")
    shutil.copyfile(CASES / "model_read.sp", tmp_path / "model_read.sp")
    with pytest.raises(runlogs.LogError, match="no file"):
        runlogs.sequencer_of_deck(tmp_path / "model_read.sp")
    (tmp_path / "sequencer.spice").write_text(".subckt sequencer clk vdd vss\n.ends\n")
    with pytest.raises(runlogs.LogError, match="no cell"):
        runlogs.sequencer_of_deck(tmp_path / "model_read.sp")

    for corner, case in (("tt", "sequencer_routed.spice"), ("ss", "sequencer_mapped.spice")):
        folder = tmp_path / "read" / corner
        folder.mkdir(parents=True)
        shutil.copyfile(CASES / case, folder / "sequencer.spice")
        shutil.copyfile(CASES / "model_read.sp", folder / "run.sp")
    assert runlogs.sequencer_of_bench(tmp_path / "read") == "sequencer routed at tt and mapped at ss"
    shutil.copyfile(CASES / "read_deck_routed.sp", tmp_path / "read" / "ss" / "read.sp")
    with pytest.raises(runlogs.LogError, match="routed sequencer in some decks"):
        runlogs.sequencer_of_bench(tmp_path / "read")
    (tmp_path / "read" / "ss" / "read.sp").unlink()
    (tmp_path / "read" / "ss" / "run.sp").write_text("* slice\n.end\n")
    with pytest.raises(runlogs.LogError, match="some corners only"):
        runlogs.sequencer_of_bench(tmp_path / "read")


def test_netlist_phrases():
    print("checking the words for each mix of cells and sequencer")
    assert runlogs.netlist_phrase(["sense_columns"], ["bitcell"], "routed sequencer") == \
        "extracted sense_columns, routed sequencer, the rest schematic"
    assert runlogs.netlist_phrase(["sense_columns"], ["bitcell"]) == "extracted sense_columns, the rest schematic"
    assert runlogs.netlist_phrase([], ["bitcell"], "mapped sequencer") == "mapped sequencer, the rest schematic"
    assert runlogs.netlist_phrase([], ["bitcell"]) == "schematic"
    assert runlogs.netlist_phrase(["sense_columns"], []) == "extracted sense_columns"


def test_bench_of_two_kinds_fails(tmp_path):
    print("checking a bench whose runs are a flow and a logic simulation")
    bench_run(tmp_path / "flow" / "tt", "python3 flow/flow.py", "flow.log")
    bench_run(tmp_path / "flow" / "ss", "python3 tb/run.py reset", "seqreset.log")
    with pytest.raises(runlogs.LogError, match="different kinds"):
        runlogs.bench_netlist(tmp_path / "flow")


# Flow logs

def test_flow_log_known():
    print("checking the Liberty and input times of a flow log")
    log = runlogs.read_flow_log(CASES / "flow.log")
    assert log["liberty"] == [("slow", "ss_n40C_1v60"), ("fast", "ff_n40C_1v95")]
    assert log["inputs"] == ["addr", "din", "we", "ce", "test_en", "rst_n"]
    assert log["times"][("addr", "setup", "slow")] == pytest.approx(3.375)
    assert log["times"][("addr", "hold", "slow")] == pytest.approx(-0.633)
    assert log["times"][("test_en", "setup", "fast")] == pytest.approx(1.906)
    assert log["times"][("we", "hold", "fast")] == pytest.approx(-0.332)
    assert len(log["times"]) == 24
    assert runlogs.flow_phrase(log) == "routed sequencer, timed with the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty"


def test_flow_log_without_the_search(tmp_path):
    print("checking the flow log of the sequencer built without the search")
    path = edited(tmp_path, "flow.log", "flow: routed\n", "flow: top parameters POWER_UP_SEARCH=0\nflow: routed\n")
    assert runlogs.flow_phrase(runlogs.read_flow_log(path)) == \
        "routed sequencer without the power-up search, timed with the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty"
    path = edited(tmp_path, "flow.log", "flow: routed\n", "flow: top parameters POWER_UP_SEARCH=1\nflow: routed\n")
    assert runlogs.read_flow_log(path)["search"]


@pytest.mark.parametrize("old, new", [
    ("input_hold_ce_fast_ns = -0.339\n", ""),
    ("input_setup_din_slow_ns = 3.382", "input_setup_din_slow_ns = 3.3x82"),
    ("input_setup_din_slow_ns = 3.382", "input_setup_din_slow_ns = 3.382\ninput_setup_din_slow_ns = 3.382"),
    ("input_setup_din_slow_ns = 3.382", "input_setup_clk_slow_ns = 3.382"),
    ("input_setup_din_slow_ns = 3.382", "input_setup_din_typical_ns = 3.382"),
    ("flow: routed\n", ""),
    ("(sky130_fd_sc_hd__ss_n40C_1v60.lib)", "(nokit__ss_n40C_1v60.lib)"),
    ("flow: timing with the fast Liberty alone", "flow: timing with the slow Liberty alone"),
    ("flow: timing with the slow Liberty alone (sky130_fd_sc_hd__ss_n40C_1v60.lib)\n", ""),
])
def test_flow_log_garbled_fails(tmp_path, old, new):
    print(f"checking a flow log with {old!r} made {new!r}")
    with pytest.raises(runlogs.LogError):
        runlogs.read_flow_log(edited(tmp_path, "flow.log", old, new))


def test_flow_log_missing_fails(tmp_path):
    print("checking a missing flow log")
    with pytest.raises(runlogs.LogError):
        runlogs.read_flow_log(tmp_path / "command.log")


def test_timing_table_of_a_run(tmp_path):
    print("checking the input timing table, columns in Liberty order")
    bench_run(tmp_path / "spec" / "flow" / "tt", "python3 flow/flow.py", "flow.log")
    text = datasheet_tables.timing_table(tmp_path, "a test run")
    assert text.startswith(".. Generated by doc/plots/datasheet_tables.py from ")
    lines = text.splitlines()
    header = lines.index("   * - Input")
    assert lines[header + 1:header + 5] == ["     - Setup, ss_n40C_1v60 (ns)", "     - Hold, ss_n40C_1v60 (ns)",
                                            "     - Setup, ff_n40C_1v95 (ns)", "     - Hold, ff_n40C_1v95 (ns)"]
    row = lines.index("   * - ``addr``")
    assert lines[row + 1:row + 5] == ["     - 3.375", "     - -0.633", "     - 1.785", "     - -0.177"]
    row = lines.index("   * - ``rst_n``")
    assert lines[row + 1:row + 5] == ["     - 2.925", "     - -0.477", "     - 0.953", "     - -0.164"]


def test_timing_table_needs_one_flow_run(tmp_path):
    print("checking a run with no flow and one with two")
    (tmp_path / "spec" / "flow").mkdir(parents=True)
    with pytest.raises(runlogs.LogError):
        datasheet_tables.timing_table(tmp_path, "a test run")
    bench_run(tmp_path / "spec" / "flow" / "tt", "python3 flow/flow.py", "flow.log")
    bench_run(tmp_path / "spec" / "flow" / "ss", "python3 flow/flow.py", "flow.log")
    with pytest.raises(runlogs.LogError, match="2 runs"):
        datasheet_tables.timing_table(tmp_path, "a test run")


# Logic bench logs

def test_logic_logs_known():
    print("checking what the reset test and the testbench compiled and ran")
    reset = runlogs.read_logic_run(CASES / "seqreset.log")
    assert reset["sources"] == ["rtl/sequencer.sv", "tb/sequencer_reset_tb.sv"]
    assert reset["models"] == ["primitives.v", "sky130_fd_sc_hd.v"] and reset["plusargs"] == []
    assert runlogs.logic_phrase(reset) == "sequencer RTL with the kit's Verilog cell models, in Icarus"
    bench = runlogs.read_logic_run(CASES / "seqbench.log")
    assert bench["plusargs"] == ["+params=model/tt.params"]
    assert runlogs.logic_phrase(bench) == \
        "sequencer RTL with the kit's Verilog cell models, around the model with model/tt.params, in Icarus"


@pytest.mark.parametrize("case, old, new", [
    ("seqbench.log", " with +params=model/tt.params", ""),
    ("seqbench.log", "seqbench: simulating", "seqbench: simulating\nseqbench: simulating"),
    ("seqbench.log", "from model/sram64x4.sv, rtl/sequencer.sv,", "from model/sram64x4.sv,"),
    ("seqreset.log", "primitives.v, sky130_fd_sc_hd.v", "primitives.v"),
    ("seqreset.log", "seqreset: compiling", "seqreset: compiled"),
])
def test_logic_logs_garbled_fail(tmp_path, case, old, new):
    print(f"checking a logic log with {old!r} made {new!r}")
    with pytest.raises(runlogs.LogError):
        runlogs.logic_phrase(runlogs.read_logic_run(edited(tmp_path, case, old, new)))


def test_logic_log_missing_fails(tmp_path):
    print("checking a missing logic log")
    with pytest.raises(runlogs.LogError):
        runlogs.read_logic_run(tmp_path / "command.log")


# Model bench runs

def model_folder(tmp_path, corner="tt", skip=()):
    folder = tmp_path / corner
    folder.mkdir()
    for case, name in (("model.params", "model.params"), ("model_read.sp", "model_read.sp"),
                       ("model_command.log", "command.log")):
        if name not in skip:
            shutil.copyfile(CASES / case, folder / name)
    return folder


def test_model_run_known(tmp_path):
    print("checking the corner of a model run")
    assert runlogs.read_model_run(model_folder(tmp_path)) == "tt"


def test_model_run_before_the_move_known(tmp_path):
    print("checking a model run recorded when the bench was benches/model.py")
    folder = model_folder(tmp_path)
    edited(tmp_path, "model.params", "python3 model/model.py", "python3 benches/model.py")
    shutil.copyfile(tmp_path / "model.params", folder / "model.params")
    assert runlogs.read_model_run(folder) == "tt"


@pytest.mark.parametrize("corner, skip", [("ss", ()), ("tt", ("model_read.sp",)), ("tt", ("model.params",)),
                                          ("tt", ("command.log",))])
def test_model_run_wrong_or_missing_fails(tmp_path, corner, skip):
    print(f"checking a model run in folder {corner} without {skip}")
    with pytest.raises(runlogs.LogError):
        runlogs.read_model_run(model_folder(tmp_path, corner, skip))


@pytest.mark.parametrize("case, old, new", [
    ("model.params", "at corner tt:", "at corner ss:"),
    ("model.params", "# Generated by python3 model/model.py", "# Written by hand"),
    ("model_command.log", "transistor_access_ns = ", "transistor_access = "),
    ("model_command.log", "access_ns = 2.04966", "access_ns = 2.04966\naccess_ns = 2.1"),
])
def test_model_run_garbled_fails(tmp_path, case, old, new):
    print(f"checking a model run with {old!r} made {new!r} in {case}")
    folder = model_folder(tmp_path)
    edited(tmp_path, case, old, new)
    shutil.copyfile(tmp_path / case, folder / ("command.log" if case == "model_command.log" else case))
    with pytest.raises(runlogs.LogError):
        runlogs.read_model_run(folder)


# Model tables

def test_model_access_known():
    print("checking the model access table")
    curves = runlogs.read_model_access(CASES / "model_access.csv")
    assert sorted(curves) == [-40, 27, 85]
    assert curves[-40][0] == (1.62, pytest.approx(2.2053))
    assert curves[85][-1] == (1.98, pytest.approx(1.7055))
    assert dict(curves[27])[1.8] == pytest.approx(1.8725)
    assert all(len(curve) == 5 for curve in curves.values())
    points = runlogs.read_transistor_access(CASES / "model_transistor_access.csv")
    assert points[0] == (1.62, -40, pytest.approx(2.2053), pytest.approx(2.1951))
    assert points[2][3] == pytest.approx(1.6869)


@pytest.mark.parametrize("old, new", [
    ("process,vdd_v,temp_c,model_access_ns", "process,temp_c,vdd_v,model_access_ns"),
    ("# Generated by make model-sweep", "# Made by make model-sweep"),
    ("tt,1.8,27,1.8725", "tt,1.8,27,1.87x5"),
    ("tt,1.8,27,1.8725", "tt,1.8,27,18.725,1"),
    ("tt,1.8,27,1.8725", "tt,1.8,27,25.1"),
    ("tt,1.8,27,1.8725", "tt,1.71,27,1.8725"),
    ("tt,1.71,-40,1.9551\ntt,1.8,-40,1.7639\ntt,1.89,-40,1.6145\ntt,1.98,-40,1.4929\n", ""),
])
def test_model_access_garbled_fails(tmp_path, old, new):
    print(f"checking a model access table with {old!r} made {new!r}")
    with pytest.raises(runlogs.LogError):
        runlogs.read_model_access(edited(tmp_path, "model_access.csv", old, new))


@pytest.mark.parametrize("old, new", [
    ("tt,1.62,85,2.3409,2.3478,-0.29", "tt,1.62,85,2.3409,2.3478,0.29"),
    ("tt,1.62,85,2.3409,2.3478,-0.29", "tt,1.62,85,2.3478,2.3409,-0.29"),
    ("tt,1.62,85,2.3409,2.3478,-0.29", "tt,1.62,85,2.3409,,-0.29"),
])
def test_transistor_access_garbled_fails(tmp_path, old, new):
    print(f"checking a transistor point table with {old!r} made {new!r}")
    with pytest.raises(runlogs.LogError):
        runlogs.read_transistor_access(edited(tmp_path, "model_transistor_access.csv", old, new))


def test_transistor_access_without_typical_fails(tmp_path):
    print("checking a transistor point table with no point at tt")
    path = tmp_path / "points.csv"
    path.write_text((CASES / "model_transistor_access.csv").read_text().replace("\ntt,", "\nss,"))
    with pytest.raises(runlogs.LogError, match="no transistor point"):
        runlogs.read_transistor_access(path)


def test_trim_transfer_known():
    print("checking the model's trim transfer")
    settings, offsets = runlogs.read_trim_transfer(CASES / "model_trim_transfer.csv")
    assert settings[0] == (1, 7) and settings[7] == (0, 0) and settings[-1] == (0, 7)
    assert offsets[0] == pytest.approx(-36.187) and offsets[-1] == pytest.approx(37.065)
    assert offsets[7] == pytest.approx(0.435)


@pytest.mark.parametrize("old, new", [
    ("1,4,-20.190\n", ""),
    ("1,4,-20.190", "1,5,-20.190"),
    ("1,4,-20.190", "2,4,-20.190"),
    ("1,4,-20.190", "1,4.5,-20.190"),
    ("1,4,-20.190", "1,4,-20.1.90"),
    ("sign,code,offset_mv", "code,sign,offset_mv"),
])
def test_trim_transfer_garbled_fails(tmp_path, old, new):
    print(f"checking a trim transfer with {old!r} made {new!r}")
    with pytest.raises(runlogs.LogError):
        runlogs.read_trim_transfer(edited(tmp_path, "model_trim_transfer.csv", old, new))


@pytest.mark.parametrize("reader", [runlogs.read_model_access, runlogs.read_transistor_access,
                                    runlogs.read_trim_transfer])
def test_model_tables_missing_or_empty_fail(tmp_path, reader):
    print(f"checking {reader.__name__} on a missing and an empty table")
    with pytest.raises(runlogs.LogError):
        reader(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(runlogs.LogError):
        reader(tmp_path / "empty.csv")


def test_access_plot_written_and_refused(tmp_path):
    print("checking that the access plot is drawn, and refused for a point off the sweep")
    script = ROOT / "doc" / "plots" / "plot_access_model.py"
    done = subprocess.run([sys.executable, str(script), str(CASES / "model_access.csv"),
                           str(CASES / "model_transistor_access.csv"), str(tmp_path / "access.png")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "access.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "1.98 V, 85 C: model 1.706 ns, transistors 1.687 ns" in done.stdout
    points = edited(tmp_path, "model_transistor_access.csv", "tt,1.62,85,", "tt,1.62,100,")
    done = subprocess.run([sys.executable, str(script), str(CASES / "model_access.csv"), str(points),
                           str(tmp_path / "refused.png")], capture_output=True, text=True)
    assert done.returncode == 1 and "100 C" in done.stderr
    assert not (tmp_path / "refused.png").exists()

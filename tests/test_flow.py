"""Flow figure tests"""

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

LATCHES = {f"addr[{i}]": f"input_latch[{i}].latch" for i in range(6)}
LATCHES.update({f"din[{i}]": f"input_latch[{i + 6}].latch" for i in range(4)})
LATCHES["test_en"] = "input_latch[10].latch"


def probe_log(late=None, hold=None, through=None, skip=()):
    """STA probe lines: late slack -5, hold slack 0.5 and 3 through each latch unless given."""
    late = late or {}
    hold = hold or {}
    through = through or {}
    lines = ["worst slack max 0.8570", "worst slack min 0.1650"]
    for ports in flow.INPUT_GROUPS.values():
        for port in ports:
            if port in skip:
                continue
            endpoint = f"{LATCHES[port]}/D" if port in LATCHES else "write_gate/GATE"
            lines.append(f"late {port} {endpoint} {late.get(port, -5.0)}")
            lines.append(f"hold {port} {endpoint} {hold.get(port, 0.5)}")
    for port, latch in LATCHES.items():
        lines.append(f"open {latch} a[0] {through.get(port, 3.0)}")
    return "\n".join(lines)


def times_of(text):
    figures, probes, problems = flow.parse_sta(text)
    assert not problems
    return flow.input_times(probes)


def test_worst_slacks_keep_their_sign():
    print("checking worst setup and hold slack, one negative")
    figures, _, _ = flow.parse_sta("worst slack max 0.8570\nworst slack min -0.1200\n")
    assert figures == {"worst_setup": 0.857, "worst_hold": -0.12}


def test_setup_time_from_a_closing_latch():
    print("checking a setup time set by the latch closing: 20 - 25 + 6.5 = 1.5 ns")
    times = times_of(probe_log(late={p: -6.5 for p in flow.INPUT_GROUPS["din"]},
                               through={p: 10.0 for p in flow.INPUT_GROUPS["din"]}))
    assert times["din"][0] == pytest.approx(1.5)


def test_setup_time_through_an_open_latch():
    print("checking a setup time set by the path through the open latch: 20 - 14 - 2.25 = 3.75 ns")
    times = times_of(probe_log(through={"test_en": 2.25}))
    assert times["test_en"][0] == pytest.approx(3.75)


@pytest.mark.parametrize("first, second", [(-4.0, -7.0), (-7.0, -4.0)])
def test_setup_time_takes_the_worst_bit(first, second):
    print(f"checking the worst of two address bits with slack {first} and {second} ns")
    times = times_of(probe_log(late={"addr[0]": first, "addr[5]": second},
                               through={p: 20.0 for p in flow.INPUT_GROUPS["addr"]}))
    assert times["addr"][0] == pytest.approx(20.0 - 25.0 + 7.0)


@pytest.mark.parametrize("first, second", [(0.63, 0.21), (0.21, 0.63)])
def test_hold_time_takes_the_worst_bit(first, second):
    print(f"checking hold times from slacks {first} and {second} ns")
    times = times_of(probe_log(hold={"addr[1]": first, "addr[4]": second}))
    assert times["addr"][1] == pytest.approx(-0.21)


def test_negative_hold_slack_gives_a_positive_hold_time():
    print("checking that a hold miss of 0.2 ns asks the input to hold 0.2 ns")
    times = times_of(probe_log(hold={"we": -0.2}))
    assert times["we"][1] == pytest.approx(0.2)


def test_missing_input_fails():
    print("checking an input with no timed path")
    with pytest.raises(flow.FlowError):
        times_of(probe_log(skip={"rst_n"}))


def test_missing_latch_path_fails():
    print("checking a latch with no path to an output")
    text = "\n".join(line for line in probe_log().splitlines()
                     if not line.startswith("open input_latch[3]"))
    with pytest.raises(flow.FlowError):
        times_of(text)


@pytest.mark.parametrize("line", ["late addr[0] input_latch[0].latch/D INF",
                                  "hold addr[0] input_latch[0].latch/D",
                                  "worst slack max INF"])
def test_garbled_line_fails(line):
    print(f"checking the garbled line '{line}'")
    with pytest.raises(flow.FlowError):
        flow.parse_sta(probe_log() + "\n" + line)


def test_warnings_are_reported():
    print("checking that an OpenSTA warning is returned as a problem")
    _, _, problems = flow.parse_sta(probe_log() + "\nWarning: spef.spef line 3, net x not found.")
    assert problems == ["Warning: spef.spef line 3, net x not found."]


def router_files(folder, count, listed):
    logs = folder / "logs/sky130hd/sequencer/base"
    reports = folder / "reports/sky130hd/sequencer/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if count is not None:
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    entry = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)


@pytest.mark.parametrize("count", [0, 3])
def test_route_violations_counted(tmp_path, count):
    print(f"checking a router count of {count} that its report agrees with")
    router_files(tmp_path, count, count)
    assert flow.route_violations(tmp_path) == count


def test_route_report_disagreeing_fails(tmp_path):
    print("checking router metrics of 0 against a report of 2 violations")
    router_files(tmp_path, 0, 2)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_route_metrics_missing_fails(tmp_path):
    print("checking a run with no router metrics")
    router_files(tmp_path, None, 0)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)

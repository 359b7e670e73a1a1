#!/usr/bin/env python3
"""Sequencer place and route"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW_DIR = PROJECT / "flow"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB_DIR = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

CORNERS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
PERIOD_NS = float(re.search(r"^set period (\S+)", (FLOW_DIR / "constraint.sdc").read_text(),
                             re.M).group(1))

# Input groups quoted in the datasheet
INPUT_GROUPS = {
    "addr": [f"addr[{i}]" for i in range(6)],
    "din": [f"din[{i}]" for i in range(4)],
    "we": ["we"],
    "ce": ["ce"],
    "test_en": ["test_en"],
    "rst_n": ["rst_n"],
}

# Probe input delays for the setup and hold times. At 25 ns a latch input
# arrives after its latch has closed, so its slack follows the arrival. At
# 14 ns it arrives while the latch is open, so the path through the latch to
# its output carries the slack instead.
LATE_PROBE_NS = 25.0
OPEN_PROBE_NS = 14.0

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design sequencer
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]

# Worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose

# Probe each input
set inputs [get_ports {{{inputs}}}]
set_input_delay -clock clk -max {late} $inputs
set_input_delay -clock clk -min 0.0 $inputs
foreach port [get_ports {{{inputs}}}] {{
  set name [get_full_name $port]
  foreach path [find_timing_paths -from $port -path_delay max \\
                  -group_path_count 1000 -endpoint_path_count 1] {{
    set pin [get_property $path endpoint]
    puts "late $name [get_full_name $pin] [get_property $path slack]"
  }}
  foreach path [find_timing_paths -from $port -path_delay min \\
                  -group_path_count 1000 -endpoint_path_count 1] {{
    puts "hold $name [get_full_name [get_property $path endpoint]] [get_property $path slack]"
  }}
}}

# Follow open latches to their outputs
set_input_delay -clock clk -max {open} $inputs
foreach latch [get_cells -filter "ref_name =~ *dlrtn*" *] {{
  set q [get_pins -of_objects $latch -filter "direction == output"]
  foreach path [find_timing_paths -through $q -path_delay max \\
                  -group_path_count 1000 -endpoint_path_count 1] {{
    puts "open [get_full_name $latch] [get_full_name [get_property $path endpoint]] [get_property $path slack]"
  }}
}}
"""


class FlowError(Exception):
    pass


def run(command, log_path, cwd, env):
    """Run a command with its output in a log, and fail on a non-zero exit."""
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed")
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, log in {log_path}")


def flow_environment(work):
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env["FLOW_HOME"] = str(FLOW_HOME)
    env["PDK_ROOT"] = str(PDK_ROOT)

    # Give the tools a home of their own when HOME is empty or read-only
    home = env.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        env["HOME"] = str(work / "home")
        Path(env["HOME"]).mkdir(parents=True, exist_ok=True)
    return env


def route_violations(work):
    """Return the detailed router's violation count."""
    metrics = work / "logs/sky130hd/sequencer/base/5_2_route.json"
    report = work / "reports/sky130hd/sequencer/base/5_route_drc.rpt"
    if not metrics.is_file():
        raise FlowError(f"no router metrics in {metrics}")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError("the router metrics give no violation count")

    # Cross-check the router's own report
    if not report.is_file():
        raise FlowError(f"no router report in {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if listed != count:
        raise FlowError(f"router metrics give {count} violations, its report lists {listed}")
    return count


def parse_sta(text):
    """Return the worst slacks, probe slacks and problems of one STA log."""
    figures = {}
    probes = []
    problems = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("worst slack "):
            match = re.match(r"^worst slack (max|min) (-?\d+(\.\d+)?)$", line.strip())
            if not match:
                raise FlowError(f"unreadable worst slack: {line.strip()}")
            name = "worst_setup" if match.group(1) == "max" else "worst_hold"
            figures[name] = float(match.group(2))
        elif fields and fields[0] in ("late", "hold", "open"):
            if len(fields) != 4 or not re.match(r"^-?\d+(\.\d+)?(e-?\d+)?$", fields[3]):
                raise FlowError(f"unreadable probe: {line.strip()}")
            probes.append((fields[0], fields[1], fields[2], float(fields[3])))
        elif re.match(r"^\s*(Warning|Error)", line):
            problems.append(line.strip())
    return figures, probes, problems


def input_times(probes):
    """Return the setup and hold time of each input group against clk."""
    late = {}
    hold = {}
    latch_of = {}
    for kind, port, endpoint, slack in probes:
        if kind == "late":
            late[port] = min(late.get(port, slack), slack)
            if endpoint.endswith("/D"):
                latch_of[port] = endpoint[:-2]
        elif kind == "hold":
            hold[port] = min(hold.get(port, slack), slack)
    through = {}
    for kind, latch, endpoint, slack in probes:
        if kind == "open":
            through[latch] = min(through.get(latch, slack), slack)

    times = {}
    for group, ports in INPUT_GROUPS.items():
        setups = []
        holds = []
        for port in ports:
            if port not in late or port not in hold:
                raise FlowError(f"no timed path from input {port}")
            setups.append(PERIOD_NS - LATE_PROBE_NS - late[port])
            if port in latch_of:
                latch = latch_of[port]
                if latch not in through:
                    raise FlowError(f"no timed path through latch {latch}")
                setups.append(PERIOD_NS - OPEN_PROBE_NS - through[latch])
            holds.append(-hold[port])
        times[group] = (max(setups), max(holds))
    return times


def time_corner(work, corner, liberty):
    """Time the routed sequencer with one corner loaded."""
    results = work / "results/sky130hd/sequencer/base"
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (liberty, netlist, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    inputs = " ".join(port for ports in INPUT_GROUPS.values() for port in ports)
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, netlist=netlist, spef=spef, sdc=FLOW_DIR / "constraint.sdc",
        inputs=inputs, late=LATE_PROBE_NS, open=OPEN_PROBE_NS))
    log = work / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, work, os.environ.copy())

    figures, probes, problems = parse_sta(log.read_text())
    if problems:
        raise FlowError(f"OpenSTA at {corner}: " + "; ".join(problems))
    for name in ("worst_setup", "worst_hold"):
        if name not in figures:
            raise FlowError(f"OpenSTA at {corner} gave no {name}, log in {log}")
    return figures, input_times(probes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(PROJECT / "build/flow"),
                        help="folder for the flow's results (emptied first)")
    parser.add_argument("--cores", default="2", help="NUM_CORES for the flow")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="parameter of the top module, for example POWER_UP_SEARCH=0")
    args = parser.parse_args()
    params = []
    for text in args.param:
        name, equals, value = text.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
            raise FlowError(f"parameter {text!r} is not NAME=VALUE")
        params += [name, value]

    work = Path(args.work).resolve()

    # Start from an empty folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = flow_environment(work)

    # Run the stock flow to the final layout
    print(f"flow: OpenROAD flow on sky130hd in {work}", flush=True)
    make = ["make", "-f", str(FLOW_HOME / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={args.cores}", "finish"]
    if params:
        make.insert(-1, "VERILOG_TOP_PARAMS=" + " ".join(params))
        print(f"flow: top parameters {' '.join(args.param)}", flush=True)
    run(make, work / "flow.log", work, env)
    print("flow: routed", flush=True)

    violations = route_violations(work)
    print(f"route_violations = {violations}", flush=True)

    # Time each corner alone
    for corner, liberty in CORNERS.items():
        print(f"flow: timing with the {corner} Liberty alone ({liberty.name})", flush=True)
        figures, times = time_corner(work, corner, liberty)
        print(f"setup_slack_{corner}_ns = {figures['worst_setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['worst_hold']:.3f}")
        for group, (setup, hold) in times.items():
            print(f"input_setup_{group}_{corner}_ns = {setup:.3f}")
            print(f"input_hold_{group}_{corner}_ns = {hold:.3f}")
        sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)

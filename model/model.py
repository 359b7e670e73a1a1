"""Real-number model bench"""

import argparse
import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "spice"))
sys.path.insert(0, BENCHES)
sys.path.insert(0, HERE)

import batch  # noqa: E402
import bitcell_array  # noqa: E402
import model_params as mp  # noqa: E402
import stimulus  # noqa: E402
from model_params import ModelError  # noqa: E402
from search import SearchError, find_offsets  # noqa: E402
from simulator import SimulationError  # noqa: E402
from slice_bench import SliceRun  # noqa: E402

AMPLIFIERS = 4
FAR = stimulus.FAR
OFFSET_SETTINGS = [(1, 7), (0, 0), (0, 4), (0, 7)]

# Input splits of the path run (mV), a row a read and a column an amplifier. The signs
# alternate from read to read, so every q toggles, and each of the six sizes is seen once
# with each sign.
PATH_SPLITS_MV = [
    [40, -1000, 600, -150],
    [-300, 150, -40, 300],
    [1000, -80, 80, -600],
]
PATH_STEP = "20p"

# The path run's cycles come this much earlier than the macro benches' cycles, after the
# same reset, and the run stops PATH_TAIL_NS after the clock falls in its last read, once
# sae and rclk have fallen.
PATH_ADVANCE_NS = 10.0
PATH_TAIL_NS = 2.0

# The line run draws this current from each selected bitline, first to time the fall of
# its data line and then, once the bitline is clamped below vss, to find the lowest level
# that the read mux passes.
TEST_CURRENT = 20e-6
LINE_WINDOW_NS = (1.5, 8.0)
CELL_WINDOW_NS = (2.5, 4.0)

# The read bench's timed reads are those at cycles 4 and 7.
TIMED_READS = (4, 7)
READ_STOP_NS = 180

# The transistor read keeps the two timed reads of the read bench, each right after a write
# of the opposite value elsewhere, with the far word and q as the read bench leaves them.
# The far word starts as A and q as B from .ic lines, in place of the read bench's first
# three cycles, and the run stops when clk falls in the second timed read. The timed reads
# come 60 ns earlier than in the read bench, after one read fewer, and their access is 3 to
# 12 ps longer (design notes, Model bench cut for the CI budget).
TRANSISTOR_OPERATIONS = [
    ("write", 16, stimulus.B), ("read", FAR, None),
    ("write", FAR, stimulus.B), ("write", 16, stimulus.A), ("read", FAR, None), ("idle", 0, None),
]
TRANSISTOR_TIMED_READS = (1, 4)
TRANSISTOR_START_WORD = stimulus.A
TRANSISTOR_START_Q = stimulus.B

VERILOG_SOURCES = ["model/stimulus_bench.sv", "model/sram64x4.sv", "rtl/sequencer.sv"]
MODEL_LEVELS = {"{vdd}": 1, "0": 0}


def setting(name):
    return batch.setting(name, ModelError)


progress = batch.progress
report = batch.report


def kit_file(*parts):
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def run_ngspice(deck, outputs):
    """Run a deck in batch, fail on any error line or missing output."""
    batch.run_deck(deck, outputs, ModelError)


def write_deck(folder, body, title, includes, extra):
    """Deck from a committed body: its title, the includes, the body, then extra lines."""
    with open(os.path.join(HERE, body)) as handle:
        _, *lines = handle.read().splitlines()
    deck = os.path.join(folder, body)
    with open(deck, "w") as handle:
        handle.write("\n".join([title] + [f".include {path}" for path in includes] + lines + extra + [".end", ""]))
    return deck


def advanced(points, shift):
    """PWL points with every change after the reset release moved earlier by shift (ns)."""
    return [(when - shift if when > stimulus.RESET_RELEASE_NS else when, level) for when, level in points]


def pin_sources(operations, trim, shift=0.0):
    """PWL sources and kit buffers of the macro pins, from the macro benches' generator."""
    lines = []
    for name, points in stimulus.pins(operations, trim).items():
        lines.append(f"v_{name} source_{name} 0 {stimulus.pwl(advanced(points, shift))}")
        lines.append(f"xbuffer_{name} source_{name} 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    return lines


# Path run

def path_operations():
    return [("write", FAR, stimulus.A)] + [("read", FAR, None)] * len(PATH_SPLITS_MV) + [("idle", 0, None)]


def path_splits():
    """Input split (V) of each amplifier in each read of the path run."""
    return [[1e-3 * split for split in row] for row in PATH_SPLITS_MV]


def path_edge(cycle):
    return stimulus.edge(cycle) - PATH_ADVANCE_NS


def path_stop_ns():
    return path_edge(len(PATH_SPLITS_MV)) + stimulus.PERIOD_NS / 2 + PATH_TAIL_NS


def split_sources(splits, vdd):
    """One input falls by the split's size before each read, while clk is low."""
    lines = []
    for amplifier in range(AMPLIFIERS):
        for name, sign in ((f"inp{amplifier}", -1), (f"inn{amplifier}", 1)):
            points = [(0.0, vdd)]
            for read, row in enumerate(splits, 1):
                split = row[amplifier]
                level = vdd - abs(split) if (split > 0) == (sign > 0) else vdd
                points.append((path_edge(read) - 8.0, level))
            text, last = [f"0 {vdd:.6g}"], vdd
            for when, level in points[1:]:
                text.append(f"{when:g}n {last:.6g} {when + 0.2:g}n {level:.6g}")
                last = level
            lines.append(f"v_{name} source_{name} 0 pwl({' '.join(text)})")
    return lines


def latch_start(splits):
    """.ic of each output latch, q opposite to its first decision, so the first read moves it."""
    lines = []
    for amplifier, split in enumerate(splits[0]):
        high, low = ("0", "{vdd}") if split > 0 else ("{vdd}", "0")
        lines.append(f".ic v(xlatch{amplifier}.held)={high} v(xlatch{amplifier}.held_b)={low}")
    return lines


def path_run(folder, header, netlist, vdd):
    operations = path_operations()
    splits = path_splits()
    names = ["clk", "rclk", "wclk", "wl_en", "sae", "wl15"] + [f"{kind}{k}" for kind in ("out", "outb", "q")
                                                               for k in range(AMPLIFIERS)]
    stop = path_stop_ns()
    pins = pin_sources(operations, [(0, 0)] * AMPLIFIERS, PATH_ADVANCE_NS)
    extra = (["", "* pins"] + pins + ["", "* input splits"] + split_sources(splits, vdd) + ["", "* output latches"] + latch_start(splits)
             + ["", ".control", f"tran {PATH_STEP} {stop:g}n",
                "wrdata model_path.txt " + " ".join(f"v({name})" for name in names), ".endc"])
    includes = [header, netlist, os.path.join(ROOT, "build", "sequencer.spice")]
    deck = write_deck(folder, "model_path.sp", "* Read path blocks of the model bench", includes, extra)
    run_ngspice(deck, ["model_path.txt"])
    waves = mp.read_wrdata(os.path.join(folder, "model_path.txt"), names)
    waves["wl"] = waves["wl15"]

    # Each cycle is measured from 1 ns before its clock edge
    reads = [(path_edge(k) - 1) * 1e-9 for k, op in enumerate(operations) if op[0] == "read"]
    writes = [(path_edge(k) - 1) * 1e-9 for k, op in enumerate(operations) if op[0] == "write"]
    delays = mp.timer_delays(waves, vdd, reads, writes)
    points, latch = mp.decisions(waves, vdd, reads, splits)
    return delays, points, latch


# Line run

def column_lines():
    """The selected column of each bit: 16 cells with their wordlines off, settled, and the wire."""
    lines = ["* selected columns"]
    for bit in range(AMPLIFIERS):
        column = AMPLIFIERS * bit + 3
        for row in range(bitcell_array.ROWS):
            lines.append(f"xcell_{row}_{column} bl{column} blb{column} 0 vdd 0 bitcell")
            lines.append(f".ic v(xcell_{row}_{column}.q)=0 v(xcell_{row}_{column}.qb)={{vdd}}")
        lines.append(f"cwire_bl{column} bl{column} 0 {bitcell_array.BITLINE_WIRE_FF:g}f")
        lines.append(f"cwire_blb{column} blb{column} 0 {bitcell_array.BITLINE_WIRE_FF:g}f")
    return lines


def line_run(folder, header, netlist, vdd):
    lines = ["dl0", "dl1", "dl2", "dl3", "dlb0", "dlb1", "dlb2", "dlb3"]
    string = [f"{kind}{code}" for kind in ("t", "m") for code in range(1, 8)]
    names = lines + string + ["i(vcell_bl)"]
    extra = [f".param test_current={TEST_CURRENT:g}", ""] + column_lines()
    extra = (extra
             + ["", ".control", f"tran 10p {LINE_WINDOW_NS[1]}n",
                "wrdata model_line.txt " + " ".join(name if name.startswith("i(") else f"v({name})" for name in names),
                ".endc"])
    includes = [header, netlist]
    deck = write_deck(folder, "model_line.sp", "* Line capacitance, cell current and taps of the model bench",
                      includes, extra)
    run_ngspice(deck, ["model_line.txt"])
    waves = mp.read_wrdata(os.path.join(folder, "model_line.txt"), names)
    capacitances = [mp.line_capacitance(waves[name], TEST_CURRENT, vdd, after=LINE_WINDOW_NS[0] * 1e-9)
                    for name in lines]
    current = mp.settled_current(waves["i(vcell_bl)"], CELL_WINDOW_NS[0] * 1e-9, CELL_WINDOW_NS[1] * 1e-9)
    floor = mp.line_floor([waves[name] for name in lines], LINE_WINDOW_NS[1] * 1e-9)
    voltages = {code: mp.value_at(waves[f"t{code}"], 0.0) for code in range(1, 8)}
    halves = {code: mp.value_at(waves[f"m{code}"], 0.0) for code in range(1, 8)}
    return current, capacitances, floor, voltages, halves


# Offset run

def offset_run(folder, header, netlist, vdd):
    """Offsets (V) at OFFSET_SETTINGS, one an amplifier.

    The rounds of the search continue one transient, warmed up once. The wells keep some
    memory of the differentials before each round, which puts the offsets at full code
    up to 0.37 mV further out than rounds that each start from the operating point, and
    moved the model's access by 0.01 ps (design notes, Third cut of the CI time).
    """
    run = SliceRun(folder, header, netlist, vdd, log_name="model_slice.log")
    run.set_trim(OFFSET_SETTINGS)
    found = find_offsets(run.search_evaluation(), AMPLIFIERS)
    return {setting: 1e-3 * offset for setting, offset in zip(OFFSET_SETTINGS, found)}, run.cycles_run


# Model run

def level_of(text, vdd, analog):
    """A stimulus level: volts on the tester pins, 0 or 1 on the others."""
    if not analog and text in MODEL_LEVELS:
        return MODEL_LEVELS[text]
    if analog and text == "0":
        return 0.0
    if analog and text.startswith("{vdd") and text.endswith("}"):
        rest = text[4:-1].replace(" ", "")
        if not rest:
            return vdd
        if rest.startswith("-"):
            return vdd - float(rest[1:])
    raise ModelError(f"no model level for {text}")


def model_events(operations, trim, vdd, stop_ns):
    """Events 'time pin value' of the model, each at the 50 % point of its PWL edge."""
    waves = stimulus.pins(operations, trim)
    waves.update(stimulus.tester(operations))
    events = []
    for name, points in waves.items():
        for when, text in points:
            value = level_of(text, vdd, name in ("ta_p", "ta_n"))
            events.append((when + stimulus.EDGE_NS / 2 if when > 0 else 0.0, name, value))
    events = sorted((event for event in events if event[0] < stop_ns), key=lambda event: event[0])
    events.append((float(stop_ns), "end", 0.0))
    return "".join(f"{when:.6f} {name} {value:.6g}\n" for when, name, value in events)


def compile_model(folder):
    image = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, path) for path in VERILOG_SOURCES]
    sources += [kit_file("verilog", "primitives.v"), kit_file("verilog", "sky130_fd_sc_hd.v")]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", image] + sources
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + result.stderr.strip()[-500:])
    return image


def run_model(image, params, events):
    """Clock edges and q changes (time ns, bits) printed by the model's stimulus bench."""
    try:
        result = subprocess.run(["vvp", "-n", image, f"+params={params}", f"+events={events}"],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    text = result.stdout.splitlines()
    if result.returncode != 0 or any("FATAL" in line or "ERROR" in line for line in text):
        raise ModelError("the model run failed: " + " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:]))
    clocks, changes, ended = [], [], False
    for line in text:
        fields = line.split()
        if fields[:1] == ["clk"] and len(fields) == 2:
            clocks.append(float(fields[1]))
        elif fields[:1] == ["q"] and len(fields) == 3:
            changes.append((float(fields[1]), fields[2]))
        elif fields[:1] == ["end"]:
            ended = True
    if not ended:
        raise ModelError("the model run did not reach its end")
    return clocks, changes


def model_access(clocks, changes, edges_ns, bits=AMPLIFIERS):
    """Worst access (ns) of the model over reads at the given clock edges, every bit toggling."""
    worst = None
    for edge in edges_ns:
        clock = next((when for when in clocks if abs(when - edge) < 1.0), None)
        if clock is None:
            raise ModelError(f"no model clock edge near {edge:.1f} ns")
        before = [when_bits for when_bits in changes if when_bits[0] <= clock]
        held = before[-1][1] if before else "x" * bits
        after = [when_bits for when_bits in changes if clock < when_bits[0] < clock + 20.0]
        for bit in range(bits):
            column = bits - 1 - bit
            moved = next((when for when, value in after if value[column] != held[column]), None)
            if moved is None:
                raise ModelError(f"model q{bit} did not move after the edge at {clock:.1f} ns")
            final = [value for when, value in after if when >= moved][0][column]
            if final not in "01":
                raise ModelError(f"model q{bit} went to {final} after the edge at {clock:.1f} ns")
            worst = moved - clock if worst is None else max(worst, moved - clock)
    return worst


def read_pattern_access(folder, params):
    operations = stimulus.read_operations()
    for cycle in TIMED_READS:
        if operations[cycle][0] != "read":
            raise ModelError(f"cycle {cycle} of the read pattern is not a read")
    vdd = mp.read_params(params)["vdd_v"]
    events = os.path.join(folder, "model_read_events.txt")
    with open(events, "w") as handle:
        handle.write(model_events(operations, stimulus.FULL_CODE, vdd, READ_STOP_NS))
    clocks, changes = run_model(compile_model(folder), params, events)
    edges = [stimulus.edge(cycle) + stimulus.EDGE_NS / 2 for cycle in TIMED_READS]
    return model_access(clocks, changes, edges)


# Transistor read

def top_level():
    """The .subckt sram64x4 block alone, without the includes of its blocks."""
    with open(os.path.join(ROOT, "spice", "sram64x4.spice")) as handle:
        lines = handle.read().splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt sram64x4 ")), None)
    end = next((k for k, line in enumerate(lines) if line.lower().startswith(".ends sram64x4")), None)
    if start is None or end is None or end < start:
        raise ModelError("no .subckt sram64x4 in spice/sram64x4.spice")
    return lines[start:end + 1]


def read_body():
    """The read bench's circuit, without its includes, saves, transient and measures."""
    dropped = (".include", ".save", ".tran", ".meas", ".measure", ".end")
    with open(os.path.join(BENCHES, "read.sp")) as handle:
        lines = handle.read().splitlines()[1:]
    kept, dropping = [], False
    for line in lines:
        # a continuation line goes with its card
        if not line.startswith("+"):
            words = line.split()
            dropping = bool(words) and words[0].lower() in dropped
        if not dropping:
            kept.append(line)
    return kept


def transistor_contents(word):
    return list(TRANSISTOR_START_WORD) if word == FAR else stimulus.checkerboard(word)


def transistor_stimulus():
    """The read bench's sources and array state for the timed reads alone, and q held at B."""
    for cycle in TRANSISTOR_TIMED_READS:
        if TRANSISTOR_OPERATIONS[cycle][0] != "read":
            raise ModelError(f"cycle {cycle} of the transistor read is not a read")
    text = stimulus.stimulus("Timed reads of the read stimulus", TRANSISTOR_OPERATIONS, transistor_contents,
                             trim=stimulus.FULL_CODE)
    lines = ["* output latches holding q"]
    for bit, value in enumerate(TRANSISTOR_START_Q):
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        lines.append(f".ic v(xdut.xlatch{bit}.held)={high} v(xdut.xlatch{bit}.held_b)={low}")
    return text + "\n".join(lines) + "\n"


def transistor_stop_ns():
    return stimulus.edge(TRANSISTOR_TIMED_READS[-1]) + stimulus.PERIOD_NS / 2


def check_start_q(outputs, vdd, when):
    """Each q at its starting value just before the first timed read."""
    for bit, (wave, value) in enumerate(zip(outputs, TRANSISTOR_START_Q)):
        level = mp.value_at(wave, when)
        if abs(level - value * vdd) > 0.1 * vdd:
            raise ModelError(f"q{bit} is {level:.3f} V before the first timed read, not {value}")


def transistor_read(folder, header, netlist, vdd):
    top = os.path.join(folder, "model_top.spice")
    with open(top, "w") as handle:
        handle.write("\n".join(["* sram64x4 top level, taken from spice/sram64x4.spice"] + top_level()) + "\n")
    sources = os.path.join(folder, "model_read_stimulus.spice")
    with open(sources, "w") as handle:
        handle.write(transistor_stimulus())
    includes = [header, netlist, os.path.join(ROOT, "spice", "bitcell_array.spice"),
                os.path.join(ROOT, "build", "sequencer.spice"), top, sources]
    names = ["clk", "q0", "q1", "q2", "q3", "xdut.sae"] + [f"xdut.{line}{k}" for line in ("dl", "dlb")
                                                          for k in range(AMPLIFIERS)]
    deck = os.path.join(folder, "model_read.sp")
    # The read deck's options come with its body, and the step limit matches its .tran
    lines = (["* sram64x4 read access for the model bench", ".options klu"]
             + [f".include {path}" for path in includes] + read_body()
             + ["", ".control", "save " + " ".join(f"v({name})" for name in names),
                f"tran 0.1n {transistor_stop_ns():g}n 0 1n",
                "wrdata model_read.txt " + " ".join(f"v({name})" for name in names), ".endc", ".end", ""])
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    run_ngspice(deck, ["model_read.txt"])
    waves = mp.read_wrdata(os.path.join(folder, "model_read.txt"), names)
    edges = [(stimulus.edge(cycle) - 1) * 1e-9 for cycle in TRANSISTOR_TIMED_READS]
    check_start_q([waves[f"q{k}"] for k in range(AMPLIFIERS)], vdd, edges[0])

    # The data-line split at sae, for comparison with the model's line equation
    splits = []
    for edge in edges:
        sense = mp.first_crossing(waves["xdut.sae"], mp.HALF * vdd, "rise", edge, what="sae")
        splits += [abs(mp.value_at(waves[f"xdut.dl{k}"], sense) - mp.value_at(waves[f"xdut.dlb{k}"], sense))
                   for k in range(AMPLIFIERS)]
    progress(f"transistor read: data-line split at sae {1e3 * min(splits):.1f} to {1e3 * max(splits):.1f} mV")
    return mp.access_times(waves["clk"], [waves[f"q{k}"] for k in range(AMPLIFIERS)], vdd, edges)


# Bench

def block_params(folder, header, netlist, vdd, corner):
    start = cpu_seconds()
    current, capacitances, floor, taps, halves = line_run(folder, header, netlist, vdd)
    progress(f"{corner}: line run {cpu_seconds() - start:.1f} s CPU")
    capacitance = sum(capacitances) / len(capacitances)
    progress(f"{corner}: cell current {1e6 * current:.2f} uA, line capacitance {1e15 * capacitance:.2f} fF "
             f"({1e15 * min(capacitances):.2f} to {1e15 * max(capacitances):.2f}), line floor {1e3 * floor:.1f} mV, taps "
             + " ".join(f"{1e3 * taps[code]:.1f}" for code in range(1, 8)) + " mV, half-way "
             + " ".join(f"{1e3 * halves[code]:.1f}" for code in range(1, 8)) + " mV")

    start = cpu_seconds()
    offsets, cycles = offset_run(folder, header, netlist, vdd)
    progress(f"{corner}: offset run {cpu_seconds() - start:.1f} s CPU")
    progress(f"{corner}: offsets " + ", ".join(f"{setting} {1e3 * value:+.2f} mV" for setting, value in offsets.items())
             + f" ({cycles} slice cycles)")
    own, positive, negative, curvature = mp.body_effect(offsets, taps)

    start = cpu_seconds()
    delays, points, latch = path_run(folder, header, netlist, vdd)
    progress(f"{corner}: path run {cpu_seconds() - start:.1f} s CPU")
    progress(f"{corner}: " + ", ".join(f"{name} {value:.4f}" for name, value in delays.items()))
    t0, tau, v1 = mp.fit_resolution([(abs(split - own), spent) for split, spent in points])
    progress(f"{corner}: resolution t0 {t0:.4f} ns, tau {tau:.4f} ns, v1 {1e3 * v1:.1f} mV over {len(points)} decisions")
    if not latch["rise"] or not latch["fall"]:
        raise ModelError("the path run moved q only one way")

    values = {"vdd_v": vdd, "cell_current_ua": 1e6 * current, "line_capacitance_ff": 1e15 * capacitance,
              "line_floor_mv": 1e3 * floor,
              "resolve_t0_ns": t0, "resolve_tau_ns": tau, "resolve_v1_mv": 1e3 * v1,
              "latch_rise_ns": mp.median(latch["rise"]), "latch_fall_ns": mp.median(latch["fall"]),
              "offset_own_mv": 1e3 * own, "body_slope_positive": positive, "body_slope_negative": negative,
              "body_curvature_per_v": curvature}
    values.update(delays)
    values.update({f"tap{code}_mv": 1e3 * taps[code] for code in range(1, 8)})
    values.update({f"half{code}_mv": 1e3 * halves[code] for code in range(1, 8)})
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true", help="skip the transistor read")
    options = parser.parse_args()

    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    for path in (header, netlist, os.path.join(ROOT, "build", "sequencer.spice")):
        if not os.path.isfile(path):
            raise ModelError(f"no file {path}")
    os.makedirs(folder, exist_ok=True)

    # Block runs and parameters
    values = block_params(folder, header, netlist, vdd, corner)
    params = os.path.join(folder, "model.params")
    title = (f"Generated by python3 model/model.py at corner {corner}: "
             f"process {setting('SIGNOFF_PROCESS')}, {vdd:g} V, {setting('SIGNOFF_TEMP')} C")
    mp.write_params(params, values, title)
    progress(f"{corner}: parameters in {params}, {cpu_seconds():.1f} s CPU since the start")

    # Model on the read pattern
    start = cpu_seconds()
    access = read_pattern_access(folder, params)
    progress(f"{corner}: model compile and run {cpu_seconds() - start:.1f} s CPU")
    report("access_ns", access)
    if options.model_only:
        return

    # Transistor read
    progress(f"{corner}: transistor read")
    start = cpu_seconds()
    transistor = transistor_read(folder, header, netlist, vdd)
    progress(f"{corner}: transistor read {cpu_seconds() - start:.1f} s CPU")
    report("access_error_pct", 100 * (access - transistor) / transistor)
    report("transistor_access_ns", transistor)
    progress(f"{corner}: {cpu_seconds():.1f} s CPU since the start")


def cpu_seconds():
    """User and system time of this process and its finished children, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SimulationError, SearchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

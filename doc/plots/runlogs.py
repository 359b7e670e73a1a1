"""Readers of a recorded signoff run"""

import csv
import math
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "flow"))
import flow  # noqa: E402

AMPLIFIERS = 4
SIGNS = (0, 1)
CODES = range(8)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogError(RuntimeError):
    pass


def run_name(run):
    """The last three parts of a run folder, build/signoff/NAME."""
    return "/".join(pathlib.Path(run).resolve().parts[-3:])


def text_of(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogError(f"no file {path}")
    return path.read_text(errors="replace")


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise LogError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LogError(f"{where}: {text!r} is not finite")
    return value


def signed_code(sign, code):
    """Position of a setting on the offset axis: sign 1 moves the offset negative."""
    return -code if sign == 1 else code


# Trim logs

def _settings(text, where):
    pairs = re.findall(r"\(\s*(\d+)\s*,\s*(\d+)\s*\)", text)
    if len(pairs) != AMPLIFIERS or re.sub(r"\(\s*\d+\s*,\s*\d+\s*\)|[\s,\[\]]", "", text):
        raise LogError(f"{where}: {AMPLIFIERS} settings (sign, code) expected, not {text!r}")
    settings = []
    for sign, code in pairs:
        sign, code = int(sign), int(code)
        if sign not in SIGNS or code not in CODES:
            raise LogError(f"{where}: no trim setting ({sign}, {code})")
        settings.append((sign, code))
    return settings


def _offsets(text, where):
    words = text.split()
    if len(words) != AMPLIFIERS:
        raise LogError(f"{where}: {AMPLIFIERS} offsets expected, not {text!r}")
    return [number(word, where) for word in words]


def read_trim_sample(path):
    """Offsets and chosen settings of one trim sample, from its command.log."""
    text = text_of(path)
    found = {"before": [], "after": [], "rate": []}
    names = {"offset_before_mv": "before", "offset_after_mv": "after", "offset_rate_mv": "rate"}
    progress = {}
    samples = set()
    for line in text.splitlines():
        figure = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if figure and figure[1] in names:
            found[names[figure[1]]].append(number(figure[2], f"{path}: {figure[1]}"))
            continue
        step = re.fullmatch(r"sample (\d+): (outputs flip at|settings \(sign, code\)|untrimmed|trimmed) (.*)", line)
        if step:
            samples.add(int(step[1]))
            if step[2] in progress:
                raise LogError(f"{path}: '{step[2]}' printed twice")
            progress[step[2]] = step[3]

    # Check every part of the procedure is there
    for key, values in found.items():
        if len(values) != AMPLIFIERS:
            raise LogError(f"{path}: {len(values)} offset_{key} figures, {AMPLIFIERS} expected")
    for key in ("untrimmed", "settings (sign, code)", "trimmed"):
        if key not in progress:
            raise LogError(f"{path}: no '{key}' line")
    if len(samples) != 1:
        raise LogError(f"{path}: lines of samples {sorted(samples)}, one expected")
    if not progress["trimmed"].endswith(" mV") or not progress["untrimmed"].endswith(" mV"):
        raise LogError(f"{path}: offsets without their unit")

    # Cross-check the printed progress against the figures
    trimmed = _offsets(progress["trimmed"][:-3], f"{path}: trimmed")
    untrimmed = _offsets(progress["untrimmed"][:-3], f"{path}: untrimmed")
    for shown, figures, name in ((trimmed, found["after"], "trimmed"), (untrimmed, found["before"], "untrimmed")):
        if any(abs(a - b) > 0.0011 for a, b in zip(shown, figures)):
            raise LogError(f"{path}: {name} offsets {shown} disagree with the figures {figures}")
    return {"sample": samples.pop(), "settings": _settings(progress["settings (sign, code)"], str(path)),
            "before": found["before"], "after": found["after"], "rate": found["rate"]}


def sample_folders(folder):
    """Run folders CORNER_sample_N of a bench, in sample order."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise LogError(f"no folder {folder}")
    found = {}
    corners = set()
    for path in folder.iterdir():
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", path.name)
        if not match:
            raise LogError(f"{path}: not a sample folder")
        corners.add(match[1])
        found[int(match[2])] = path
    if not found:
        raise LogError(f"{folder}: no sample folder")
    if len(corners) != 1:
        raise LogError(f"{folder}: samples at corners {sorted(corners)}, one expected")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise LogError(f"{folder}: samples {sorted(found)} are not 1 to {len(found)}")
    return corners.pop(), [found[n] for n in sorted(found)]


def read_trim_run(run):
    """Every trim sample of a run folder, in sample order, with its corner."""
    corner, folders = sample_folders(pathlib.Path(run) / "spec" / "trim")
    samples = []
    for expected, folder in enumerate(folders, start=1):
        sample = read_trim_sample(folder / "command.log")
        if sample["sample"] != expected:
            raise LogError(f"{folder}: the log is of sample {sample['sample']}")
        samples.append(sample)
    return corner, samples


def trim_word(settings):
    """trim[15:0] of four settings: trim[4i+3] is the sign and trim[4i+2:4i] the code of amplifier i."""
    word = 0
    for i, (sign, code) in enumerate(settings):
        word |= (sign << 3 | code) << (4 * i)
    return word


# Trim range logs

def read_trimrange_corner(path):
    """Offset at each (sign, code) and the printed range figures of one corner."""
    text = text_of(path)
    offsets = {}
    figures = {}
    corners = set()
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+): sign (\d+) code (\d+) offset (\S+) mV", line)
        if match:
            corners.add(match[1])
            setting = (int(match[2]), int(match[3]))
            if setting[0] not in SIGNS or setting[1] not in CODES:
                raise LogError(f"{path}: no trim setting {setting}")
            if setting in offsets:
                raise LogError(f"{path}: setting {setting} printed twice")
            offsets[setting] = number(match[4], f"{path}: offset at {setting}")
            continue
        figure = re.fullmatch(r"\s*(shift_positive_mv|shift_negative_mv|step_max_mv|step_min_mv)\s*=\s*(\S+)\s*", line)
        if figure:
            if figure[1] in figures:
                raise LogError(f"{path}: {figure[1]} printed twice")
            figures[figure[1]] = number(figure[2], f"{path}: {figure[1]}")

    # Check all 15 settings and the four figures
    expected = [(1, code) for code in range(7, 0, -1)] + [(0, code) for code in range(8)]
    missing = [s for s in expected if s not in offsets]
    if missing or len(offsets) != len(expected):
        raise LogError(f"{path}: offsets missing at {missing or 'no setting'}, or at settings beyond the 15")
    if len(figures) != 4:
        raise LogError(f"{path}: figures {sorted(figures)}, four expected")
    if len(corners) != 1:
        raise LogError(f"{path}: lines of corners {sorted(corners)}, one expected")

    # Check the printed shifts and smallest step against the offsets
    ordered = [offsets[s] for s in expected]
    checks = {"shift_positive_mv": offsets[(0, 7)] - offsets[(0, 0)],
              "shift_negative_mv": offsets[(1, 7)] - offsets[(0, 0)],
              "step_min_mv": min(b - a for a, b in zip(ordered, ordered[1:]))}
    for name, value in checks.items():
        if abs(value - figures[name]) > 0.0021:
            raise LogError(f"{path}: {name} = {figures[name]} but the offsets give {value:.4f}")
    return {"corner": corners.pop(), "settings": expected, "offsets": ordered, "figures": figures}


CORNER_ORDER = ["tt", "ss", "ff", "sf", "fs"]


def corner_folders(folder):
    """Run folders of a bench without samples, the locked corners first."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise LogError(f"no folder {folder}")
    paths = [p for p in folder.iterdir() if p.is_dir()]
    if not paths:
        raise LogError(f"{folder}: no run folder")
    rank = {name: k for k, name in enumerate(CORNER_ORDER)}
    return sorted(paths, key=lambda p: (rank.get(p.name, len(rank)), p.name))


def read_trimrange_run(run):
    corners = []
    for folder in corner_folders(pathlib.Path(run) / "spec" / "trimrange"):
        corner = read_trimrange_corner(folder / "command.log")
        if corner["corner"] != folder.name:
            raise LogError(f"{folder}: the log is of corner {corner['corner']}")
        corners.append(corner)
    return corners


# ngspice logs

def read_measures(path):
    """Values printed as 'name = number' by .meas, and the names of failed measures."""
    values = {}
    failed = set()
    for line in text_of(path).splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name = match[1].lower()
        if match[2].lower() == "failed":
            failed.add(name)
        elif re.fullmatch(NUMBER, match[2]):
            values[name] = float(match[2])
    for line in text_of(path).splitlines():
        match = re.match(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", line, re.I)
        if match:
            failed.add((match[1] or match[2]).lower())
    return values, failed


def worst_access(path):
    """The slowest of the read bench's per-bit access measures: (name, seconds)."""
    values, failed = read_measures(path)
    bad = sorted(name for name in failed if re.fullmatch(r"access_[a-z]\d+", name))
    if bad:
        raise LogError(f"{path}: measures {bad} failed")
    access = {name: value for name, value in values.items() if re.fullmatch(r"access_[a-z]\d+", name)}
    if not access:
        raise LogError(f"{path}: no access measure")
    name = max(access, key=lambda k: access[k])
    if not 0 < access[name] < 20e-9:
        raise LogError(f"{path}: {name} = {access[name]} s is not a read within a cycle")
    return name, access[name]


def read_raw(path):
    """Vectors of the one transient plot in a binary ngspice raw file, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogError(f"no file {path}")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        end = data.find(b"Binary:\n", offset)
        if end < 0:
            raise LogError(f"{path}: no binary section after byte {offset}")
        header = data[offset:end].decode("ascii", errors="replace")
        fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*?)\s*$", header.split("Variables:\n")[0]))
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise LogError(f"{path}: header without its counts") from None
        if fields.get("Flags", "").split() != ["real"]:
            raise LogError(f"{path}: only real data is read, not {fields.get('Flags')!r}")
        names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", header.split("Variables:\n", 1)[-1])
        if [int(k) for k, _ in names] != list(range(count)):
            raise LogError(f"{path}: {len(names)} variables listed, {count} expected")
        size = 8 * count * points
        body = data[end + len(b"Binary:\n"):end + len(b"Binary:\n") + size]
        if len(body) != size:
            raise LogError(f"{path}: {len(body)} bytes of data, {size} expected")
        table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
        vectors = {name.lower(): table[:, k].copy() for k, (_, name) in enumerate(names)}
        plots.append((fields.get("Plotname", ""), vectors))
        offset = end + len(b"Binary:\n") + size
    transient = [vectors for name, vectors in plots if name.startswith("Transient")]
    if len(transient) != 1:
        raise LogError(f"{path}: {len(transient)} transient plots, one expected")
    vectors = transient[0]
    time = vectors.get("time")
    if time is None or len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise LogError(f"{path}: no rising time vector")
    return vectors


def vector(vectors, node):
    """A node voltage from read_raw, named with or without v()."""
    for name in (node.lower(), f"v({node.lower()})"):
        if name in vectors:
            return vectors[name]
    raise LogError(f"no vector {node}")


def crossing(time, values, level, after):
    """First time at or after 'after' at which values reach level, interpolated."""
    previous = None
    for k in range(len(time)):
        if time[k] < after:
            continue
        here = values[k] - level
        if here == 0:
            return float(time[k])
        if previous is not None and (values[previous] - level < 0) != (here < 0):
            start = values[previous] - level
            return float(time[previous] + (time[k] - time[previous]) * start / (start - here))
        previous = k
    raise LogError(f"no crossing of {level:g} after {after:g}")


# signoff tables

def read_values(run):
    """Rows of spec/values.csv: {row: [(where, value, unit)]}."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    text = text_of(path)
    rows = {}
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise LogError(f"{path}: header {header}")
    for line, fields in enumerate(reader, start=2):
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise LogError(f"{path}:{line}: {fields}")
        rows.setdefault(fields[0], []).append((fields[1], number(fields[2], f"{path}:{line}"), fields[3]))
    return rows


def cells_of_run(folder, kit=False):
    """Cells of one run's cells.spice, each True where its layout was extracted: the
    project's own cells, or with kit set the kit's standard cells."""
    path = pathlib.Path(folder) / "cells.spice"
    text = text_of(path)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise LogError(f"{path}: not a cells file of signoff")
    cells = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line)
        if match and match[1].startswith("sky130_") == kit:
            cells[match[1]] = bool(match[2])
    if not cells and not kit:
        raise LogError(f"{path}: no cell")
    return cells


def netlist_of_bench(folder):
    """What a bench simulated in every one of its runs: extracted cells and schematic ones."""
    folder = pathlib.Path(folder)
    runs = corner_folders(folder)
    seen = [cells_of_run(run) for run in runs]
    extracted = sorted({name for cells in seen for name, drawn in cells.items() if drawn})
    schematic = sorted({name for cells in seen for name, drawn in cells.items() if not drawn})
    both = set(extracted) & set(schematic)
    if both:
        raise LogError(f"{folder}: {sorted(both)} extracted in some runs and not in others")
    return extracted, schematic


def kit_kinds(folder):
    """How one run took its kit cells: a set of 'extracted' and 'spice'."""
    return {"extracted" if drawn else "spice" for drawn in cells_of_run(folder, kit=True).values()}


def kit_cells_of_bench(folder, runs=None):
    """'extracted' where every run took each kit cell from its layout, 'spice' where every run
    took them all from the kit's SPICE, None where no run held a kit cell."""
    folder = pathlib.Path(folder)
    kinds = set()
    for run in runs or corner_folders(folder):
        kinds |= kit_kinds(run)
    if len(kinds) > 1:
        raise LogError(f"{folder}: some kit cells extracted and others from the kit's SPICE")
    return kinds.pop() if kinds else None


def netlist_phrase(extracted, schematic, sequencer=None, kit=None):
    """Words for what a bench simulated, from netlist_of_bench, sequencer_of_bench and
    kit_cells_of_bench."""
    parts = []
    names = list(extracted) + (["kit cells"] if kit == "extracted" else [])
    if names:
        parts.append("extracted " + (", ".join(names[:-1]) + " and " if len(names) > 1 else "") + names[-1])
    if sequencer:
        parts.append(sequencer)
    if kit == "spice":
        parts.append("kit cells from the kit's SPICE")
    if schematic or not parts:
        parts.append("the rest schematic" if parts else "schematic")
    return ", ".join(parts)


# Sequencer netlist in the decks

SEQUENCER_BODY = re.compile(r"(?ims)^\.subckt\s+sequencer\s.*?^\.ends\b")
INCLUDE = re.compile(r"(?im)^\.include\s+\"?([^\s\"]+)\"?\s*$")


def sequencer_kind(body):
    """'routed' for a sequencer with its routed wire loads, 'mapped' for bare kit cells."""
    if not re.search(r"(?im)^\s*x\w*\s", body):
        raise LogError("a sequencer with no cell in it")
    return "routed" if re.search(r"(?im)^\s*c\w*\s+\S+\s+\S+\s+\S+", body) else "mapped"


def sequencer_of_deck(path):
    """Kind of the sequencer that a deck holds or includes as sequencer.spice, or None."""
    text = text_of(path)
    kinds = {sequencer_kind(body) for body in SEQUENCER_BODY.findall(text)}

    # Command benches include build/sequencer.spice by its path instead of copying it, so
    # the file is read as it stands now and must be the build that the run simulated
    for include in INCLUDE.findall(text):
        included = pathlib.Path(path).parent / include
        if included.name == "sequencer.spice":
            bodies = SEQUENCER_BODY.findall(text_of(included))
            if len(bodies) != 1:
                raise LogError(f"{included}: {len(bodies)} sequencer subcircuits, one expected")
            kinds.add(sequencer_kind(bodies[0]))
    if len(kinds) > 1:
        raise LogError(f"{path}: both a routed and a mapped sequencer")
    return kinds.pop() if kinds else None


def sequencer_of_bench(folder):
    """Words for the sequencer in the decks of every run of a bench, or None where none holds one."""
    runs = {}
    for run in corner_folders(folder):
        kinds = {sequencer_of_deck(deck) for deck in sorted(run.glob("*.sp"))} - {None}
        if len(kinds) > 1:
            raise LogError(f"{run}: a routed sequencer in some decks and a mapped one in others")
        runs[run.name] = kinds.pop() if kinds else None
    kinds = set(runs.values())
    if kinds == {None}:
        return None
    if None in kinds:
        raise LogError(f"{folder}: a sequencer in the runs of some corners only")
    if len(kinds) == 1:
        return f"{kinds.pop()} sequencer"

    # Runs of different commits can be joined in one folder, so say which corner had which
    where = {kind: [name for name, found in runs.items() if found == kind] for kind in sorted(kinds, reverse=True)}
    return "sequencer " + " and ".join(f"{kind} at {', '.join(names)}" for kind, names in where.items())


# Logic benches

def read_logic_run(path):
    """Sources, cell models and plusargs of one run of tb/run.py, from its log."""
    compiled = []
    simulated = []
    for line in text_of(path).splitlines():
        match = re.fullmatch(r"seq\w+: compiling (\w+) in Icarus from (.+) with the kit's cell models (.+) \((.*)\)",
                             line)
        if match:
            compiled.append(match)
        match = re.fullmatch(r"seq\w+: simulating((?: with \S+)*)", line)
        if match:
            simulated.append(match)
    if len(compiled) != 1 or len(simulated) != 1:
        raise LogError(f"{path}: {len(compiled)} compile and {len(simulated)} simulation lines, one of each expected")
    return {"top": compiled[0][1], "sources": compiled[0][2].split(", "), "models": compiled[0][3].split(", "),
            "defines": compiled[0][4].split(), "plusargs": simulated[0][1].split(" with ")[1:]}


def logic_phrase(run):
    """Words for what a run of tb/run.py simulated."""
    if "rtl/sequencer.sv" not in run["sources"]:
        raise LogError(f"{run['top']} was compiled without the sequencer RTL")
    if "sky130_fd_sc_hd.v" not in run["models"]:
        raise LogError(f"{run['top']} was compiled without the kit's cell models")
    text = "sequencer RTL with the kit's Verilog cell models"
    if "model/sram64x4.sv" in run["sources"]:
        params = [arg[len("+params="):] for arg in run["plusargs"] if arg.startswith("+params=")]
        if len(params) != 1:
            raise LogError(f"{run['top']} ran the model with parameters {params}, one file expected")
        text += f", around the model with {params[0]}"
    return text + ", in Icarus"


# Flow logs

def read_flow_log(path):
    """Liberty of each timing corner and the inputs' setup and hold times (ns) of a flow log."""
    routed = False
    search = True
    liberty = {}
    times = {}
    names = "|".join(map(re.escape, flow.INPUT_GROUPS))
    corners = "|".join(map(re.escape, flow.CORNERS))
    for line in text_of(path).splitlines():
        if line == "flow: routed":
            routed = True
            continue
        if line.startswith("flow: top parameters "):
            search = "POWER_UP_SEARCH=0" not in line.split()[3:]
            continue
        match = re.fullmatch(r"flow: timing with the (\w+) Liberty alone \((\S+)\)", line)
        if match:
            if match[1] not in flow.CORNERS or match[1] in liberty:
                raise LogError(f"{path}: timing corner {match[1]} unknown or timed twice")
            name = re.fullmatch(r"sky130_fd_sc_hd__(\w+)\.lib", match[2])
            if not name:
                raise LogError(f"{path}: {match[2]} is not a Liberty of the kit's cells")
            liberty[match[1]] = name[1]
            continue
        if line.startswith("input_"):
            match = re.fullmatch(rf"input_(setup|hold)_({names})_({corners})_ns = (\S+)", line)
            if not match:
                raise LogError(f"{path}: unreadable input timing {line!r}")
            key = (match[2], match[1], match[3])
            if key in times:
                raise LogError(f"{path}: {line.split(' =')[0]} printed twice")
            if match[3] not in liberty:
                raise LogError(f"{path}: {line.split(' =')[0]} before its corner was timed")
            times[key] = number(match[4], f"{path}: {line.split(' =')[0]}")

    # Check every input at both corners
    if not routed:
        raise LogError(f"{path}: the flow did not say that it routed")
    missing = [f"input_{kind}_{group}_{corner}_ns" for group in flow.INPUT_GROUPS for corner in flow.CORNERS
               for kind in ("setup", "hold") if (group, kind, corner) not in times]
    if missing:
        raise LogError(f"{path}: no {', '.join(missing)}")
    return {"liberty": [(corner, liberty[corner]) for corner in flow.CORNERS], "inputs": list(flow.INPUT_GROUPS),
            "times": times, "search": search}


def flow_phrase(log):
    names = " and ".join(name for _, name in log["liberty"])
    build = "" if log["search"] else " without the power-up search"
    return f"routed sequencer{build}, timed with the kit's {names} Liberty"


def read_flow_run(run, bench="flow"):
    """The flow log of a run folder, which holds one run of the flow bench."""
    folders = corner_folders(pathlib.Path(run) / "spec" / bench)
    if len(folders) != 1:
        raise LogError(f"{pathlib.Path(run) / 'spec' / bench}: {len(folders)} runs of the flow, one expected")
    return read_flow_log(folders[0] / "command.log")


# Model bench

# Runs recorded before the bench moved under model/ name benches/model.py
MODEL_COMMAND = re.compile(r"\b(?:benches|model)/model\.py\b")
MODEL_TITLE = re.compile(r"# Generated by python3 (?:benches|model)/model\.py at corner (\w+): process (\w+), (\S+) V, (\S+) C")


def read_model_run(folder):
    """Corner of one model bench run, checked against its folder and its transistor read."""
    folder = pathlib.Path(folder)
    lines = text_of(folder / "model.params").splitlines()
    title = MODEL_TITLE.fullmatch(lines[0]) if lines else None
    if not title:
        raise LogError(f"{folder / 'model.params'}: no title naming the corner")
    if title[1] != folder.name:
        raise LogError(f"{folder}: parameters of corner {title[1]}")
    text_of(folder / "model_read.sp")
    figures = re.findall(r"(?m)^(access_ns|transistor_access_ns|access_error_pct) = \S+$", text_of(folder / "command.log"))
    if sorted(figures) != ["access_error_pct", "access_ns", "transistor_access_ns"]:
        raise LogError(f"{folder / 'command.log'}: figures {sorted(figures)}, the model's, the transistors' and "
                       f"their error expected once each")
    return title[1]


# Netlist of any bench

def bench_netlist(folder):
    """Words for what every run of a bench simulated, from what its run folders hold."""
    folder = pathlib.Path(folder)
    phrases = set()
    for run in corner_folders(folder):
        command = run / "command.log.cmd"
        command = text_of(command) if command.is_file() else ""
        if "flow/flow.py" in command:
            phrases.add(flow_phrase(read_flow_log(run / "command.log")))
        elif "tb/run.py" in command:
            phrases.add(logic_phrase(read_logic_run(run / "command.log")))
        elif MODEL_COMMAND.search(command):
            read_model_run(run)
            phrases.add("model")
        else:
            phrases.add("cells")
    if len(phrases) != 1:
        raise LogError(f"{folder}: runs of different kinds, {sorted(phrases)}")
    phrase = phrases.pop()
    if phrase not in ("cells", "model"):
        return phrase
    cells = netlist_phrase(*netlist_of_bench(folder), sequencer_of_bench(folder), kit_cells_of_bench(folder))
    if phrase == "model":
        return f"model from block runs at the same corner, and transistor read, both on {cells}"
    return cells


# Model tables

def read_model_table(path, header):
    """Rows of a table that make model-sweep wrote, as dicts, and the command line of its title."""
    lines = text_of(path).splitlines()
    if not lines or not lines[0].startswith("# Generated by "):
        raise LogError(f"{path}: no '# Generated by' title")
    if len(lines) < 2 or lines[1].split(",") != list(header):
        raise LogError(f"{path}: header {lines[1] if len(lines) > 1 else None!r}, {','.join(header)} expected")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise LogError(f"{path}:{line_number}: {len(fields)} fields, {len(header)} expected")
        row = {}
        for name, field in zip(header, fields):
            row[name] = field if name == "process" else number(field, f"{path}:{line_number}: {name}")
        rows.append(row)
    if not rows:
        raise LogError(f"{path}: no row")
    return lines[0][len("# Generated by "):], rows


MODEL_TEMPERATURES = (-40, 27, 85)


def read_model_access(path, process="tt"):
    """Model access (ns) against vdd at each temperature of the sweep: {temp: [(vdd, ns)]}."""
    _, rows = read_model_table(path, ["process", "vdd_v", "temp_c", "model_access_ns"])
    curves = {}
    for row in rows:
        if row["process"] != process:
            continue
        points = curves.setdefault(row["temp_c"], {})
        if row["vdd_v"] in points:
            raise LogError(f"{path}: {row['vdd_v']} V at {row['temp_c']:g} C given twice")
        if not 0 < row["model_access_ns"] < 20:
            raise LogError(f"{path}: access {row['model_access_ns']} ns is not a read within a cycle")
        points[row["vdd_v"]] = row["model_access_ns"]
    for temp in MODEL_TEMPERATURES:
        if len(curves.get(temp, {})) < 2:
            raise LogError(f"{path}: fewer than two supplies at {process} and {temp} C")
    return {temp: sorted(points.items()) for temp, points in sorted(curves.items())}


def read_transistor_access(path, process="tt"):
    """Transistor points of the model bench: [(vdd, temp, model ns, transistor ns)]."""
    _, rows = read_model_table(path, ["process", "vdd_v", "temp_c", "model_access_ns", "transistor_access_ns",
                                      "error_pct"])
    points = []
    for row in rows:
        if row["process"] != process:
            continue
        model, transistor = row["model_access_ns"], row["transistor_access_ns"]
        if not 0 < transistor < 20 or not 0 < model < 20:
            raise LogError(f"{path}: access {model} or {transistor} ns is not a read within a cycle")
        if abs(100 * (model - transistor) / transistor - row["error_pct"]) > 0.02:
            raise LogError(f"{path}: error {row['error_pct']} % disagrees with {model} and {transistor} ns")
        points.append((row["vdd_v"], row["temp_c"], model, transistor))
    if not points:
        raise LogError(f"{path}: no transistor point at {process}")
    return points


def read_trim_transfer(path):
    """Model offset (mV) at each of the 15 settings, in the trimrange order."""
    _, rows = read_model_table(path, ["sign", "code", "offset_mv"])
    offsets = {}
    for row in rows:
        if row["sign"] != int(row["sign"]) or row["code"] != int(row["code"]):
            raise LogError(f"{path}: setting ({row['sign']}, {row['code']}) is not a pair of integers")
        setting = (int(row["sign"]), int(row["code"]))
        if setting[0] not in SIGNS or setting[1] not in CODES or setting in offsets:
            raise LogError(f"{path}: setting {setting} unknown or given twice")
        offsets[setting] = row["offset_mv"]
    expected = [(1, code) for code in range(7, 0, -1)] + [(0, code) for code in range(8)]
    if sorted(offsets) != sorted(expected):
        raise LogError(f"{path}: settings {sorted(offsets)}, the 15 distinct ones expected")
    return expected, [offsets[setting] for setting in expected]

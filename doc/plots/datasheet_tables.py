#!/usr/bin/env python3
"""Datasheet tables from recorded signoff runs"""

import argparse
import json
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import runlogs  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = "doc/plots/datasheet_tables.py"
PREFIXES = ["", "m", "u", "n", "p"]
CHECKS_SHOWN = ("drc", "lvs", "pex", "faults")
STRETCH_WORDS = {"met": "met (stretch)", "measured": "reported (stretch)", "missed": "missed (stretch)",
                 "not met": "missed (stretch)"}


class TableError(RuntimeError):
    pass


# Text helpers

def escaped(text):
    """Plain text made safe inside a reStructuredText table cell."""
    text = text.replace("\\", "\\\\")
    for mark in "*`|":
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def figure_text(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def list_table(header, rows, widths=None, title=""):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise TableError(f"table row {row} has {len(row)} cells, {len(header)} expected")
        for k, cell in enumerate(row):
            lines.append(("   * - " if k == 0 else "     - ") + cell if cell else ("   * -" if k == 0 else "     -"))
    return lines


# Conditions of a figure

def parse_where(where):
    """Corner, conditions, sample and statistic of one 'where' of values.csv."""
    match = re.fullmatch(r"(\w+)((?: \w+=\S+?)*)(?: sample (\d+))?(?:, (\S+) of (\d+) samples)?", where)
    if not match:
        raise TableError(f"cannot read the place {where!r}")
    conditions = dict(part.split("=") for part in match[2].split())
    for name in conditions:
        if name not in ("temp", "vdd"):
            raise TableError(f"unknown condition {name} in {where!r}")
    return {"corner": match[1], "temp": conditions.get("temp"), "vdd": conditions.get("vdd"),
            "sample": int(match[3]) if match[3] else None, "statistic": match[4],
            "samples": int(match[5]) if match[5] else None}


def condition_text(place):
    extra = []
    if place["vdd"]:
        extra.append(f"{place['vdd']} V")
    if place["temp"]:
        extra.append(f"{place['temp']} C")
    return place["corner"] + (" at " + ", ".join(extra) if extra else "")


def scaled(unit, values):
    """Values and unit with a smaller prefix where every value is below 0.1 of the unit."""
    if len(unit) < 2 or unit[0] not in PREFIXES[1:] or unit[1:] not in ("V", "A", "s", "F"):
        return unit, values
    prefix = PREFIXES.index(unit[0])
    largest = max(abs(v) for v in values)
    while 0 < largest < 0.1 and prefix + 1 < len(PREFIXES):
        prefix += 1
        values = [v * 1000 for v in values]
        largest *= 1000
    return PREFIXES[prefix] + unit[1:], values


def worst_index(values, low, high):
    """Index of the value nearest its limit, or of the largest magnitude where there is none."""
    if not values:
        raise TableError("no value to pick a worst from")
    if low is not None and high is not None:
        margins = [min(v - low, high - v) for v in values]
    elif low is not None:
        margins = [v - low for v in values]
    elif high is not None:
        margins = [high - v for v in values]
    else:
        margins = [-abs(v) for v in values]
    return min(range(len(values)), key=lambda k: margins[k])


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{suffix}"
    elif low is not None:
        text = f"at least {low:g}{suffix}"
    elif high is not None:
        text = f"at most {high:g}{suffix}"
    else:
        text = "reported"
    if spec.get("statistic") and text != "reported":
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch") and text != "reported":
        text += " (stretch)"
    return text


def result_text(spec, found):
    """Figure of one row over all its places, as the table shows it."""
    places = [(parse_where(where), value, unit) for where, value, unit in found]
    units = {unit for _, _, unit in places}
    if len(units) != 1:
        raise TableError(f"{spec['name']}: values in units {sorted(units)}")
    unit, values = scaled(units.pop(), [value for _, value, _ in places])
    suffix = f" {unit}" if unit else ""
    sampled = any(place["sample"] is not None for place, _, _ in places)
    conditions = list(dict.fromkeys(condition_text(place) for place, _, _ in places))

    if len(values) == 1:
        return f"{figure_text(values[0])}{suffix}"
    if len(set(values)) == 1:
        return f"{figure_text(values[0])}{suffix} " + ("in every sample" if sampled else "at every corner")
    if sampled:
        low, high = spec.get("min"), spec.get("max")
        worst = worst_index([value for _, value, _ in places], low, high)
        text = f"{figure_text(min(values))} to {figure_text(max(values))}{suffix}"
        if low is not None or high is not None:
            text += f", worst at {found[worst][0]}"
        return text

    # One figure a place, or a range where a place has several
    if len(conditions) == 1:
        return f"{figure_text(min(values))} to {figure_text(max(values))}{suffix}"
    parts = []
    for condition in conditions:
        here = [v for (place, _, _), v in zip(places, values) if condition_text(place) == condition]
        shown = figure_text(here[0]) if len(here) == 1 else f"{figure_text(min(here))} to {figure_text(max(here))}"
        parts.append(f"{shown} {condition}")
    return ", ".join(parts) + (f" ({unit})" if unit else "")


def run_text(bench, found):
    places = [parse_where(where) for where, _, _ in found]
    conditions = list(dict.fromkeys(condition_text(place) for place in places))
    text = f"{bench} at {', '.join(conditions)}"
    samples = {place["sample"] for place in places if place["sample"] is not None}
    counts = {place["samples"] for place in places if place["samples"]}
    if samples or counts:
        text += f", {max(counts) if counts else len(samples)} samples"
    return text


# Configuration and report

def read_config(name):
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise TableError(f"no configuration {path} for the run {name}")
    config = tomllib.loads(path.read_text())
    include = config.get("include")
    included = tomllib.loads((ROOT / include).read_text()) if include else {}
    return config, included


def load_config(name):
    """Rows of a configuration, the specification's first."""
    config, included = read_config(name)
    return ([dict(spec, origin="specification") for spec in included.get("spec", [])]
            + [dict(spec, origin="project") for spec in config.get("spec", [])])


def load_benches(name):
    config, included = read_config(name)
    return [bench["name"] for bench in included.get("bench", []) + config.get("bench", [])]


def load_report(run):
    path = pathlib.Path(run) / "report.json"
    try:
        report = json.loads(runlogs.text_of(path))
        report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report ({error})") from None
    return report


def row_status(spec, report):
    spec_check = report["checks"]["spec"]
    if spec.get("stretch"):
        for note in spec_check.get("notes", []):
            match = re.match(rf"stretch row {re.escape(spec['name'])}, (not met|met|measured|missed)\b", note)
            if match:
                return STRETCH_WORDS[match[1]], None
        raise TableError(f"the report says nothing of the stretch row {spec['name']}")
    for item in spec_check["items"]:
        if item.get("name") == spec["name"]:
            status = {"pass": "met", "fail": "missed"}.get(item.get("status"))
            if status is None:
                raise TableError(f"row {spec['name']} has status {item.get('status')!r}")
            return status, item.get("pending")
    raise TableError(f"the report has no row {spec['name']}")


def netlist_text(run, bench):
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise TableError(f"no run folder {folder} for the figures of bench {bench}")
    return runlogs.bench_netlist(folder)


def run_folder_names(where):
    """Folder of the run that gave a value, or the prefix of its sample folders for a statistic."""
    place = parse_where(where)
    conditions = re.findall(r" (\w+)=(\S+?)(?=,| |$)", where.split(" sample ")[0])
    name = place["corner"] + "".join(f"_{key}_{value}" for key, value in conditions)
    if place["sample"] is not None:
        return f"{name}_sample_{place['sample']}", False
    if place["samples"]:
        return f"{name}_sample_", True
    return name, False


def check_places(run, bench, found):
    """Every value of a row must have the run folder that gave it."""
    folder = pathlib.Path(run) / "spec" / bench
    names = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    for where, _, _ in found:
        name, prefix = run_folder_names(where)
        present = any(n.startswith(name) for n in names) if prefix else name in names
        if not present:
            raise TableError(f"{folder}: no run folder {name}{'N' if prefix else ''} for the value at {where}")


def check_benches(run, name):
    """Every bench of the configuration must have run, whatever its rows say."""
    missing = [bench for bench in load_benches(name) if not (pathlib.Path(run) / "spec" / bench).is_dir()]
    if missing:
        raise TableError(f"{run}: no run folder of the configured benches {', '.join(missing)}")


def rows_of_run(run):
    run = pathlib.Path(run)
    name = run.name
    report = load_report(run)
    values = runlogs.read_values(run)
    specs = load_config(name)
    check_benches(run, name)
    names = {spec["name"] for spec in specs}
    unknown = sorted(set(values) - names)
    if unknown:
        raise TableError(f"{run}: rows {unknown} are not in the configuration {name}")

    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        status, pending = row_status(spec, report)
        found = values.get(spec["name"], [])
        if found:
            check_places(run, bench, found)
            result, where, netlist = result_text(spec, found), run_text(bench, found), netlist_text(run, bench)
        elif status == "missed":
            status = "not measured in this run"
            result, where, netlist = pending or "no figure", bench, ""
        else:
            raise TableError(f"row {spec['name']} is {status} without a figure")
        print(f"datasheet_tables: {name} {spec['name']}: {result} ({status})", flush=True)
        rows.append([f"``{spec['name']}``", spec["origin"], escaped(limit_text(spec)), escaped(result),
                     escaped(where), escaped(netlist), status])
    return report, rows


def check_rows(run, report):
    rows = []
    for check in CHECKS_SHOWN:
        found = report["checks"].get(check)
        if not found:
            continue
        for item in found.get("items", []):
            rows.append([pathlib.Path(run).name, check, escaped(item.get("name", "")), item.get("status", ""),
                         escaped(item.get("text", ""))])
    return rows


# Tables

def heading(label, runs):
    folders = " and ".join(runlogs.run_name(run) for run in runs)
    return f".. Generated by {SCRIPT} from {folders} of {label}. Do not edit."


def rows_table(runs, label):
    lines = [heading(label, runs), ""]
    table = []
    checks = []
    verdicts = []
    for run in runs:
        report, rows = rows_of_run(run)
        table += rows
        checks += check_rows(run, report)
        verdicts.append(f"``{pathlib.Path(run).name}`` ended in {report.get('verdict')}")
    lines += [f"Figures from {escaped(label)}. Its signoff run of " + ", and that of ".join(verdicts) + ".", ""]
    lines += list_table(["Row", "Set by", "Limit", "Result", "Bench and corners", "Netlist", "Status"], table,
                        widths=[14, 9, 12, 25, 16, 14, 10])
    if checks:
        lines += ["", "The layout checks and planted faults of the same runs read as follows.", ""]
        lines += list_table(["Run", "Check", "Item", "Status", "signoff's words"], checks, widths=[12, 8, 16, 8, 56])
    return "\n".join(lines) + "\n"


def codes_table(run, label):
    corner, samples = runlogs.read_trim_run(run)
    lines = [heading(label, [run]), ""]
    rows = []
    for sample in samples:
        settings = ", ".join(f"({sign}, {code})" for sign, code in sample["settings"])
        rows.append([str(sample["sample"]), f"``{runlogs.trim_word(sample['settings']):04X}``", settings,
                     ", ".join(f"{v:.2f}" for v in sample["before"]),
                     ", ".join(f"{v:.2f}" for v in sample["after"])])
    lines += list_table(["Sample", "trim[15:0] (hex)", "Settings (sign, code), amplifiers 0 to 3",
                         "Untrimmed offsets (mV)", "Trimmed offsets (mV)"], rows, widths=[8, 12, 30, 25, 25],
                        title=f"Settings kept by the trim bench at {corner} ({netlist_text(run, 'trim')}), "
                              f"{escaped(label)}")
    print(f"datasheet_tables: trim codes of {len(samples)} samples at {corner}", flush=True)
    return "\n".join(lines) + "\n"


def range_table(run, label):
    corners = runlogs.read_trimrange_run(run)
    settings = corners[0]["settings"]
    if any(corner["settings"] != settings for corner in corners):
        raise TableError("corners with different settings")
    lines = [heading(label, [run]), ""]
    rows = []
    for k, (sign, code) in enumerate(settings):
        rows.append([f"{sign}, {code}"] + [f"{corner['offsets'][k]:.2f}" for corner in corners])
    rows.append(["largest step"] + [f"{corner['figures']['step_max_mv']:.2f}" for corner in corners])
    rows.append(["smallest signed step"] + [f"{corner['figures']['step_min_mv']:.2f}" for corner in corners])
    lines += list_table(["Setting (sign, code)"] + [f"{corner['corner']} (mV)" for corner in corners], rows,
                        title=f"Offset at each setting, trimrange bench ({netlist_text(run, 'trimrange')}), "
                              f"{escaped(label)}")
    print(f"datasheet_tables: offsets at {len(settings)} settings, corners "
          f"{', '.join(c['corner'] for c in corners)}", flush=True)
    return "\n".join(lines) + "\n"


def timing_table(run, label):
    log = runlogs.read_flow_run(run)
    lines = [heading(label, [run]), ""]
    rows = []
    for group in log["inputs"]:
        rows.append([f"``{group}``"] + [f"{log['times'][(group, kind, corner)]:.3f}"
                                         for corner, _ in log["liberty"] for kind in ("setup", "hold")])
    header = ["Input"] + [f"{kind}, {name} (ns)" for _, name in log["liberty"] for kind in ("Setup", "Hold")]
    lines += list_table(header, rows, widths=[16] + [21] * (len(header) - 1),
                        title=f"Setup and hold of each input against the rising edge of clk, flow bench "
                              f"({runlogs.flow_phrase(log)}), {escaped(label)}")
    print(f"datasheet_tables: setup and hold of {len(rows)} inputs with the "
          f"{' and '.join(name for _, name in log['liberty'])} Liberty", flush=True)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, nargs="+",
                        help="signoff run folders, the macro's first (build/signoff/sram64x4 ...)")
    parser.add_argument("--label", required=True, help="what made the runs, for the tables' first lines")
    parser.add_argument("--rows", type=pathlib.Path, help="rows of every run")
    parser.add_argument("--codes", type=pathlib.Path, help="trim codes of the first run")
    parser.add_argument("--range", type=pathlib.Path, help="offset at each trim setting of the first run")
    parser.add_argument("--timing", type=pathlib.Path, help="setup and hold of the inputs of the first run")
    options = parser.parse_args()
    makers = {"rows": lambda: rows_table(options.runs, options.label),
              "codes": lambda: codes_table(options.runs[0], options.label),
              "range": lambda: range_table(options.runs[0], options.label),
              "timing": lambda: timing_table(options.runs[0], options.label)}
    wanted = {getattr(options, table): make for table, make in makers.items() if getattr(options, table)}
    if not wanted:
        parser.error("no table asked for")

    # Build every table before writing any, so a failure leaves the old ones
    texts = {path: make() for path, make in wanted.items()}
    for path, text in texts.items():
        path.write_text(text)
        print(f"datasheet_tables: wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, runlogs.LogError) as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        sys.exit(1)

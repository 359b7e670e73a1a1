#!/usr/bin/env python3
"""Trim search in the model over random offsets, beside the tester procedure"""

import argparse
import concurrent.futures
import os
import random
import re
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, HERE)

import model_params as mp  # noqa: E402
import run as tb_run  # noqa: E402
from model_params import ModelError  # noqa: E402
from search import SETTINGS, half_point, nearer_settings  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
DISTRIBUTIONS = ["uniform", "normal"]
AMPLIFIERS = 4
SEED = 20260
SIGMA_MV = 8.0
LIMIT_MV = 4.0
JOBS = 2
PROCEDURES = ["search", "tester"]

TOP = "search_sweep_tb"
SOURCES = ["model/sram64x4.sv", "rtl/sequencer.sv", "tb/search_sweep_tb.sv"]
NUMBER = r"(-?\d+\.\d+)"
RESULT = re.compile(rf"^result search (\d+) amplifier (\d+) offset_mv {NUMBER} setting (\d+) trim_q ([0-9a-f]) "
                    rf"residual_mv {NUMBER}$")

# Printed values carry six decimals, so agreement is judged to a few of their steps
PRINT_TOLERANCE_MV = 5e-6


def progress(text):
    print(f"search_sweep: {text}", flush=True)


def taps_of(params, name="tap"):
    """{code: level (V)} of the taps or the half-way nodes."""
    return {code: params[f"{name}{code}_mv"] * 1e-3 for code in range(1, 8)}


def residual_mv(params, offset_mv, index, half=False):
    """Offset (mV) of an amplifier with untrimmed offset_mv at a signed setting index, by the model's equation.

    With half set, the well takes the half-way node below the setting's tap.
    """
    sign, code = SETTINGS[index]
    levels = taps_of(params, "half" if half else "tap")
    return 1e3 * mp.trim_offset(sign, code, offset_mv * 1e-3, params["body_slope_positive"],
                                params["body_slope_negative"], params["body_curvature_per_v"], levels)


def search_setting(params, offset_mv):
    """Setting that the search must keep: the number of half-way points at which the amplifier reads 1."""
    # An amplifier reads 1 where its offset is below zero
    return sum(1 for point in range(1, len(SETTINGS))
               if residual_mv(params, offset_mv, half_point(point), half=True) < 0.0)


def tester_setting(params, offset_mv):
    """(setting, inside) that the tester procedure keeps: the scan from the most negative setting
    up to the first that reads 0, then the nearer of that one and the one below it.

    inside is False where no setting reads 0, and the most positive setting is kept.
    """
    offsets = [residual_mv(params, offset_mv, index) for index in range(len(SETTINGS))]
    flipped = next((index for index, value in enumerate(offsets) if value >= 0.0), None)
    if flipped is None:
        return len(SETTINGS) - 1, False
    before = offsets[flipped - 1] if flipped > 0 else None
    return nearer_settings([flipped], [offsets[flipped]], [before])[0], True


def trim_range_mv(params):
    """Untrimmed offsets (mV) that the most positive and the most negative settings null exactly."""
    return -residual_mv(params, 0.0, len(SETTINGS) - 1), -residual_mv(params, 0.0, 0)


def draw_offsets(distribution, count, low_mv, high_mv, seed=SEED):
    """count untrimmed offsets (mV), uniform over [low_mv, high_mv] or normal with SIGMA_MV."""
    generator = random.Random(f"{seed}-{distribution}")
    if distribution == "uniform":
        return [low_mv + (high_mv - low_mv) * generator.random() for _ in range(count)]
    if distribution == "normal":
        return [generator.gauss(0.0, SIGMA_MV) for _ in range(count)]
    raise ModelError(f"no distribution {distribution}")


def summary(values):
    """Count, largest magnitude, mean, sigma and count beyond LIMIT_MV of a list of residuals (mV)."""
    if len(values) < 2:
        raise ModelError(f"{len(values)} residuals are too few for a sigma")
    return {"count": len(values),
            "largest_mv": max(abs(value) for value in values),
            "mean_mv": statistics.fmean(values),
            "sigma_mv": statistics.stdev(values),
            "beyond_limit": sum(1 for value in values if abs(value) > LIMIT_MV)}


def parse_results(output, offsets):
    """[(setting, residual_mv)] of each offset in order, from the testbench's output.

    Every offset must have exactly one well-formed result line, the echoed offset must
    match, and the closing counts must say every search ran without failure.
    """
    searches = len(offsets) // AMPLIFIERS
    results = {}
    for number, line in enumerate(output.splitlines(), 1):
        if not line.startswith("result"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise ModelError(f"testbench line {number} is garbled: {line!r}")
        search, amplifier, echoed, setting, _, residual = match.groups()
        key = (int(search), int(amplifier))
        echoed, residual = float(echoed), float(residual)
        if key in results:
            raise ModelError(f"testbench line {number}: search {key[0]} amplifier {key[1]} printed twice")
        if key[0] >= searches or key[1] >= AMPLIFIERS or int(setting) >= len(SETTINGS):
            raise ModelError(f"testbench line {number} is out of range: {line!r}")
        offset = offsets[AMPLIFIERS * key[0] + key[1]]
        if abs(echoed - offset) > PRINT_TOLERANCE_MV:
            raise ModelError(f"testbench line {number}: offset {echoed} mV, but {offset:.6f} mV was given")
        results[key] = (int(setting), residual)
    missing = [key for key in ((s, a) for s in range(searches) for a in range(AMPLIFIERS)) if key not in results]
    if missing:
        raise ModelError(f"no testbench result for {len(missing)} amplifiers, the first search {missing[0][0]} "
                         f"amplifier {missing[0][1]}")
    for name, expected in (("searches", searches), ("failures", 0)):
        values = re.findall(rf"^{name} = (\d+)\s*$", output, re.M)
        if len(values) != 1:
            raise ModelError(f"expected one '{name} = N' line from the testbench, found {len(values)}")
        if int(values[0]) != expected:
            raise ModelError(f"testbench reports {name} = {values[0]}, not {expected}")
    return [results[(s, a)] for s in range(searches) for a in range(AMPLIFIERS)]


def compile_bench(work):
    """Compile the testbench once with the kit's cell models."""
    image = os.path.join(work, f"{TOP}.vvp")
    if os.path.exists(image):
        os.remove(image)
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    for path in [*map(str, tb_run.KIT_MODELS), *sources]:
        if not os.path.isfile(path):
            raise ModelError(f"missing {path}")
    progress(f"compiling {TOP} in Icarus from {', '.join(SOURCES)} with the kit's cell models")
    result = subprocess.run(["iverilog", "-g2012", *tb_run.KIT_DEFINES, "-s", TOP, "-o", image,
                             *map(str, tb_run.KIT_MODELS), *sources],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(work, "compile.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or re.search(r"\berror\b", result.stdout, re.I):
        raise ModelError(f"iverilog failed; see {work}/compile.log")
    return image


def simulate(image, folder, params_path, offsets):
    """Run the testbench on the offsets and return its output."""
    os.makedirs(folder, exist_ok=True)
    offsets_path = os.path.join(folder, "offsets.txt")
    with open(offsets_path, "w") as handle:
        handle.write("".join(f"{value:.6f}\n" for value in offsets))
    result = subprocess.run(["vvp", "-n", image, f"+params={os.path.abspath(params_path)}",
                             f"+offsets={offsets_path}"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "simulation.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", result.stdout, re.M):
        raise ModelError(f"the testbench failed; see {folder}/simulation.log")
    return result.stdout


def params_paths(run, corners, extra):
    """{corner: parameter file} from a signoff sim folder of the model bench, with CORNER=FILE overrides."""
    paths = {}
    for corner in corners:
        if corner in extra:
            paths[corner] = extra[corner]
        elif run:
            paths[corner] = os.path.join(run, "spec", "model", corner, "model.params")
        else:
            raise ModelError(f"no parameter file for corner {corner}")
        if not os.path.isfile(paths[corner]):
            raise ModelError(f"no parameter file {paths[corner]}")
    return paths


def run_model_bench(work, corners):
    """Run the model bench at the corners, two at a time, and return its folder."""
    folder = os.path.join(work, "params")
    progress(f"running the model bench at {', '.join(corners)} into {folder}")
    result = subprocess.run(["signoff", "sim", "signoff/sram64x4.toml", "model", "--corner", ",".join(corners),
                             "-j", str(JOBS), "--out", folder], cwd=ROOT)
    if result.returncode != 0:
        raise ModelError(f"the model bench failed; see {folder}")
    return folder


def sweep_corner(image, work, corner, params_path, count):
    """Rows of the residual table for one corner: both distributions through the testbench and the tester procedure."""
    params = mp.read_params(params_path)
    low, high = trim_range_mv(params)
    offsets = {name: draw_offsets(name, count, low, high) for name in DISTRIBUTIONS}
    every = offsets["uniform"] + offsets["normal"]
    progress(f"{corner}: trim range {low:.2f} to {high:.2f} mV, {len(every)} offsets in "
             f"{len(every) // AMPLIFIERS} searches from {params_path}")
    output = simulate(image, os.path.join(work, corner), params_path, every)
    found = parse_results(output, every)

    # Check each chosen setting against the decision rule and the residual against the equation
    rows = []
    for position, (offset, (setting, residual)) in enumerate(zip(every, found)):
        expected = search_setting(params, offset)
        if setting != expected:
            raise ModelError(f"{corner}: the search kept setting {setting} for {offset:.6f} mV, "
                             f"where the half-way points give {expected}")
        equation = residual_mv(params, offset, setting)
        if abs(equation - residual) > PRINT_TOLERANCE_MV:
            raise ModelError(f"{corner}: testbench residual {residual} mV at setting {setting}, "
                             f"equation {equation:.6f} mV")
        tester, inside = tester_setting(params, offset)
        rows.append({"corner": corner, "distribution": DISTRIBUTIONS[position // count], "offset_mv": offset,
                     "search_setting": setting, "search_residual_mv": equation,
                     "tester_setting": tester, "tester_residual_mv": residual_mv(params, offset, tester),
                     "inside": inside})
    return rows


def write_tables(rows, tables, command):
    residual_path = os.path.join(tables, "model_search_residual.csv")
    summary_path = os.path.join(tables, "model_search_summary.csv")
    os.makedirs(tables, exist_ok=True)
    with open(residual_path, "w") as handle:
        handle.write(f"# Generated by {command}\n")
        handle.write("corner,distribution,offset_mv,search_setting,search_residual_mv,tester_setting,"
                     "tester_residual_mv\n")
        for row in rows:
            handle.write(f"{row['corner']},{row['distribution']},{row['offset_mv']:.3f},{row['search_setting']},"
                         f"{row['search_residual_mv']:.3f},{row['tester_setting']},{row['tester_residual_mv']:.3f}\n")

    lines = []
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for corner in corners:
        for distribution in DISTRIBUTIONS:
            group = [row for row in rows if row["corner"] == corner and row["distribution"] == distribution]
            for procedure in PROCEDURES:
                figures = summary([row[f"{procedure}_residual_mv"] for row in group])
                lines.append(f"{corner},{distribution},{procedure},{figures['count']},{figures['largest_mv']:.3f},"
                             f"{figures['mean_mv']:.3f},{figures['sigma_mv']:.3f},{figures['beyond_limit']}")
    with open(summary_path, "w") as handle:
        handle.write(f"# Generated by {command}\n")
        handle.write(f"corner,distribution,procedure,count,largest_mv,mean_mv,sigma_mv,beyond_{LIMIT_MV:g}mv\n")
        handle.write("\n".join(lines) + "\n")
    return residual_path, summary_path, lines


def override(text):
    corner, equals, path = text.partition("=")
    if not equals or corner not in CORNERS or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE with CORNER one of {', '.join(CORNERS)}")
    return corner, path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="signoff sim folder of the model bench; without it and without --params "
                                      "for every corner, the bench runs first")
    parser.add_argument("--params", type=override, action="append", default=[],
                        help="CORNER=FILE, a parameter file for one corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--count", type=int, default=2000, help="offsets a distribution and corner")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model_search"))
    parser.add_argument("--tables", default=os.path.join(ROOT, "doc", "tables"))
    args = parser.parse_args()

    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise ModelError(f"no corner {', '.join(unknown)}")
    if args.count < 2 or args.count % AMPLIFIERS:
        raise ModelError(f"--count must be a multiple of {AMPLIFIERS}, at least {AMPLIFIERS}")
    extra = dict(args.params)
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)

    # Find or make each corner's parameters
    run = args.run
    if not run and any(corner not in extra for corner in corners):
        run = run_model_bench(work, [corner for corner in corners if corner not in extra])
    paths = params_paths(run, corners, extra)

    # Simulate two corners at a time
    image = compile_bench(work)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(sweep_corner, image, work, corner, paths[corner], args.count) for corner in corners]
        rows = [row for future in futures for row in future.result()]

    outside = sum(1 for row in rows if not row["inside"])
    if outside:
        progress(f"{outside} offsets lie beyond the trim range, where the tester keeps the most positive setting")
    differ = [abs(row["search_residual_mv"]) - abs(row["tester_residual_mv"]) for row in rows
              if row["search_setting"] != row["tester_setting"]]
    progress(f"the search and the tester procedure keep different settings for {len(differ)} of {len(rows)} "
             f"offsets, where the search's residual is larger by at most {max(differ, default=0.0) * 1e3:.1f} uV")

    source = "model/search_sweep.py"
    if run:
        source += f" from the model bench in {os.path.relpath(run, ROOT)}"
    if extra:
        source += " with " + ", ".join(f"{corner} from {path}" for corner, path in extra.items())
    command = f"{source}, {args.count} offsets a distribution and corner, seed {SEED}"
    residual_path, summary_path, lines = write_tables(rows, args.tables, command)
    progress("corner, distribution, procedure, count, largest, mean, sigma (mV), beyond 4 mV")
    for line in lines:
        progress(line.replace(",", " "))
    progress(f"tables in {residual_path} and {summary_path}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, tb_run.BenchError) as error:
        print(f"search_sweep: error: {error}", file=sys.stderr)
        sys.exit(1)

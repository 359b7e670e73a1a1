"""Sense amplifier offsets at the tester's common mode and at vdd"""

import argparse
import glob
import os
import re
import time

from bench_env import bench_paths, progress, report, run_bench, setting
from search import SETTINGS, SearchError, find_offsets, scan_start, trim_scan, voted
from slice_bench import AMPLIFIERS, SliceRun
from trim import SCAN_MARGIN_MV, SCAN_STEP_MV, listed

# Offset at each setting in signed order, tt without mismatch, from the trimrange bench
# (datasheet, "Offset at each setting"). It only picks the nearer of the two settings
# on either side of the scan's flip, so a stale value costs at most a setting.
NOMINAL_MV = [-35.94, -30.56, -25.31, -19.94, -14.94, -9.81, -4.69, 0.44,
              5.44, 10.56, 15.81, 21.06, 26.06, 31.44, 36.81]
ZERO = SETTINGS.index((0, 0))

# The offset near the trimmed setting lies within a step of zero at either common mode,
# so this window closes to the search resolution in three rounds.
NEAR_WINDOW_MV = 8.0

FIGURES = ["offset_untrimmed_mv", "offset_untrimmed_vdd_mv", "shift_untrimmed_mv",
           "setting_near", "offset_near_mv", "offset_near_vdd_mv", "shift_near_mv"]


def near_setting(flipped, untrimmed_mv):
    """Setting index nearer zero offset, the scan's flip or the one below it.

    The estimate adds the nominal shift of each setting to the untrimmed offset, and
    the scan bounds it: at the flip the offset is at least zero, one setting lower it
    is below zero. A tie keeps the flip.
    """
    if not 0 <= flipped < len(SETTINGS):
        raise SearchError(f"no setting index {flipped}")
    if flipped == 0:
        return 0
    at_flip = max(untrimmed_mv + NOMINAL_MV[flipped] - NOMINAL_MV[ZERO], 0.0)
    below = min(untrimmed_mv + NOMINAL_MV[flipped - 1] - NOMINAL_MV[ZERO], 0.0)
    return flipped - 1 if abs(below) < abs(at_flip) else flipped


def measure(run, votes, label):
    """Offsets of the four amplifiers at both common modes, untrimmed and near the trim."""
    tester, held = run.common, run.vdd

    def offsets(indices, common, continued, windows=None):
        run.set_trim([SETTINGS[k] for k in indices])
        evaluate = run.search_evaluation(continued=continued, common=common)
        return find_offsets(voted(evaluate, votes), AMPLIFIERS, start=windows)

    # Measure the untrimmed offsets as the trim bench does, one transient a common mode
    untrimmed = offsets([ZERO] * AMPLIFIERS, tester, True)
    progress(f"{label}: untrimmed at {tester:.3f} V {listed(untrimmed)} mV")
    untrimmed_vdd = offsets([ZERO] * AMPLIFIERS, held, True)
    progress(f"{label}: untrimmed at {held:.3f} V {listed(untrimmed_vdd)} mV")

    # Step every amplifier up at zero differential, at the tester's common mode
    def decide(indices):
        run.set_trim([SETTINGS[k] for k in indices])
        evaluate = voted(run.search_evaluation(continued=False, common=tester), votes)
        return [row[0] for row in evaluate([0.0])]

    flipped = trim_scan(decide, AMPLIFIERS, scan_start(untrimmed, SCAN_STEP_MV, SCAN_MARGIN_MV))
    near = [near_setting(k, value) for k, value in zip(flipped, untrimmed)]
    progress(f"{label}: outputs flip at {[SETTINGS[k] for k in flipped]}, nearer {[SETTINGS[k] for k in near]}")

    # Measure the nearer settings from the same window at both common modes, every
    # round from the operating point as the trim bench's trimmed search
    windows = [(-NEAR_WINDOW_MV, NEAR_WINDOW_MV)] * AMPLIFIERS
    near_tester = offsets(near, tester, False, windows)
    progress(f"{label}: near the trim at {tester:.3f} V {listed(near_tester)} mV")
    near_vdd = offsets(near, held, False, windows)
    progress(f"{label}: near the trim at {held:.3f} V {listed(near_vdd)} mV")

    return {"offset_untrimmed_mv": untrimmed,
            "offset_untrimmed_vdd_mv": untrimmed_vdd,
            "shift_untrimmed_mv": [b - a for a, b in zip(untrimmed, untrimmed_vdd)],
            "setting_near": [float(k) for k in near],
            "offset_near_mv": near_tester,
            "offset_near_vdd_mv": near_vdd,
            "shift_near_mv": [b - a for a, b in zip(near_tester, near_vdd)]}


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CPU_LINE = re.compile(r"^sample (\d+): \d+ cycles, ([0-9.]+) s CPU$")


def read_sample(path):
    """Figures and CPU seconds of one sample from its command log."""
    figures = {name: [] for name in FIGURES}
    cpu = None
    with open(path) as log:
        for line in log:
            line = line.rstrip("\n")
            figure = FIGURE_LINE.match(line)
            timing = CPU_LINE.match(line)
            if figure:
                name, text = figure.groups()
                if name not in figures:
                    raise SearchError(f"{path}: unknown figure {name}")
                try:
                    figures[name].append(float(text))
                except ValueError:
                    raise SearchError(f"{path}: unreadable value in '{line}'") from None
            elif timing:
                cpu = float(timing[2])
            elif not line.startswith("sample ") and line.strip():
                raise SearchError(f"{path}: unexpected line '{line}'")
    short = [name for name, values in figures.items() if len(values) != AMPLIFIERS]
    if short:
        raise SearchError(f"{path}: not {AMPLIFIERS} values of {', '.join(short)}")
    if cpu is None:
        raise SearchError(f"{path}: no CPU time")
    return figures, cpu


def summarize(folder, expected=None):
    """Per-sample and overall common-mode shifts of a signoff sim run of this bench."""
    logs = glob.glob(os.path.join(folder, "spec", "common_mode", "*_sample_*", "command.log"))
    samples = sorted(logs, key=lambda path: int(re.search(r"_sample_(\d+)", path)[1]))
    if not samples:
        raise SearchError(f"no sample logs under {folder}")
    if expected is not None and len(samples) != expected:
        raise SearchError(f"{len(samples)} sample logs under {folder}, not {expected}")
    rows = []
    for path in samples:
        progress(f"reading {path}")
        figures, cpu = read_sample(path)
        label = os.path.basename(os.path.dirname(path))
        rows.append((label, figures, cpu))

    lines = ["| Sample | Largest shift untrimmed (mV) | Largest shift near the trim (mV) | CPU (s) |",
             "|---|---|---|---|"]
    for label, figures, cpu in rows:
        worst = [max(figures[name], key=abs) for name in ("shift_untrimmed_mv", "shift_near_mv")]
        lines.append(f"| {label} | {worst[0]:+.4f} | {worst[1]:+.4f} | {cpu:.1f} |")
    totals = {}
    for name in ("shift_untrimmed_mv", "shift_near_mv"):
        values = [v for _, figures, _ in rows for v in figures[name]]
        totals[name] = {"largest": max(values, key=abs),
                        "mean": sum(values) / len(values),
                        "mean_abs": sum(abs(v) for v in values) / len(values),
                        "positive": sum(1 for v in values if v > 0),
                        "negative": sum(1 for v in values if v < 0),
                        "count": len(values)}
    totals["cpu_s"] = {"mean": sum(cpu for *_, cpu in rows) / len(rows),
                       "largest": max(cpu for *_, cpu in rows)}
    lines.append("")
    for name in ("shift_untrimmed_mv", "shift_near_mv"):
        t = totals[name]
        lines.append(f"{name}: largest {t['largest']:+.4f}, mean {t['mean']:+.4f}, mean magnitude "
                     f"{t['mean_abs']:.4f}, {t['positive']} positive and {t['negative']} negative of {t['count']}")
    lines.append(f"CPU a sample: mean {totals['cpu_s']['mean']:.1f} s, largest {totals['cpu_s']['largest']:.1f} s")
    return "\n".join(lines), totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--votes", type=int, default=1, help="decisions a point, odd")
    parser.add_argument("--summary", metavar="RUN", help="summarize a signoff sim run of this bench and exit")
    parser.add_argument("--samples", type=int, help="with --summary, the number of samples the run must hold")
    options = parser.parse_args()

    if options.summary:
        text, _ = summarize(options.summary, options.samples)
        print(text)
        return

    folder, header, netlist = bench_paths()
    vdd = float(setting("SIGNOFF_VDD"))
    sample = setting("SIGNOFF_SEED")
    start = time.process_time()
    run = SliceRun(folder, header, netlist, vdd)

    figures = measure(run, options.votes, f"sample {sample}")
    for name in FIGURES:
        for value in figures[name]:
            report(name, value)
    progress(f"sample {sample}: {run.cycles_run} cycles, {time.process_time() - start:.1f} s CPU")


if __name__ == "__main__":
    run_bench(main)

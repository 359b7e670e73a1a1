"""Offset trim of the four sense amplifiers on one mismatch sample"""

import argparse
import time

from bench_env import bench_paths, progress, report, run_bench, setting
from search import SETTINGS, find_offsets, nearer_settings, scan_start, trim_scan, voted
from slice_bench import AMPLIFIERS, SliceRun

RATE_WINDOW_MV = 2.0
STEP_WINDOW_MV = 8.0

# The scan starts where every untrimmed offset, with SCAN_MARGIN_MV added, would still
# read 1 with steps of SCAN_STEP_MV. The steps at tt are 5.0 to 5.4 mV.
SCAN_STEP_MV = 5.0
SCAN_MARGIN_MV = 0.5


def listed(values):
    return " ".join(f"{v:.3f}" for v in values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # ngspice's transient is noiseless, so the bench takes one decision a point.
    # A tester takes an odd number, because a latch near balance decides by its noise.
    parser.add_argument("--votes", type=int, default=1, help="decisions a point, odd")
    options = parser.parse_args()

    folder, header, netlist = bench_paths()
    vdd = float(setting("SIGNOFF_VDD"))
    sample = setting("SIGNOFF_SEED")
    start = time.process_time()
    run = SliceRun(folder, header, netlist, vdd)

    # Start every round of these searches from the operating point. A round that
    # continued the last one's transient moved the trimmed offsets by a search step,
    # because the wells keep some memory of the differentials before them.
    def offsets_at(indices, windows=None, every=1):
        run.set_trim([SETTINGS[k] for k in indices])
        evaluate = run.search_evaluation(every, continued=False)
        return find_offsets(voted(evaluate, options.votes), AMPLIFIERS, start=windows)

    # Measure the untrimmed offsets, in one transient
    run.set_trim([(0, 0)] * AMPLIFIERS)
    before = find_offsets(voted(run.search_evaluation(), options.votes), AMPLIFIERS)
    progress(f"sample {sample}: untrimmed {listed(before)} mV")

    # Step every amplifier up at zero differential, from a setting where all read 1
    def decide(indices):
        run.set_trim([SETTINGS[k] for k in indices])
        return [row[0] for row in voted(run.search_evaluation(continued=False), options.votes)([0.0])]

    first = scan_start(before, SCAN_STEP_MV, SCAN_MARGIN_MV)
    progress(f"sample {sample}: scan from {SETTINGS[first]}")
    flipped = trim_scan(decide, AMPLIFIERS, first)
    progress(f"sample {sample}: outputs flip at {[SETTINGS[k] for k in flipped]}")

    # Measure the flipping setting and the one below it, and keep the nearer
    at_flip = offsets_at(flipped, [(-1.0, STEP_WINDOW_MV)] * AMPLIFIERS)
    lower = [max(k - 1, 0) for k in flipped]
    at_lower = offsets_at(lower, [(-STEP_WINDOW_MV, 1.0)] * AMPLIFIERS)
    below = [value if k > 0 else None for k, value in zip(flipped, at_lower)]
    progress(f"sample {sample}: at the flip {listed(at_flip)} mV, one setting lower {listed(at_lower)} mV")
    chosen = nearer_settings(flipped, at_flip, below)
    settings = [SETTINGS[k] for k in chosen]
    progress(f"sample {sample}: settings (sign, code) {settings}")

    # Measure the trimmed offsets, then again with sae on every fourth cycle
    expected = [f if k == c else b for k, c, f, b in zip(flipped, chosen, at_flip, at_lower)]
    windows = [(v - RATE_WINDOW_MV, v + RATE_WINDOW_MV) for v in expected]
    after = offsets_at(chosen, windows)
    progress(f"sample {sample}: trimmed {listed(after)} mV")
    windows = [(v - RATE_WINDOW_MV, v + RATE_WINDOW_MV) for v in after]
    slow = offsets_at(chosen, windows, every=4)
    progress(f"sample {sample}: trimmed, sae every fourth cycle {listed(slow)} mV")

    for value in before:
        report("offset_before_mv", value)
    for value in after:
        report("offset_after_mv", value)
    for fast, quiet in zip(after, slow):
        report("offset_rate_mv", fast - quiet)
    progress(f"sample {sample}: {run.cycles_run} cycles, {time.process_time() - start:.1f} s CPU")


if __name__ == "__main__":
    run_bench(main)

"""Offset trim of the four sense amplifiers on one mismatch sample"""

import time

from bench_env import bench_paths, progress, report, run_bench, setting
from search import SETTINGS, find_offsets, trim_scan
from slice_bench import AMPLIFIERS, SliceRun

RATE_WINDOW_MV = 2.0


def main():
    folder, header, netlist = bench_paths()
    vdd = float(setting("SIGNOFF_VDD"))
    sample = setting("SIGNOFF_SEED")
    start = time.process_time()
    run = SliceRun(folder, header, netlist, vdd)

    # Measure the untrimmed offsets
    run.set_trim([(0, 0)] * AMPLIFIERS)
    before = find_offsets(run.evaluate, AMPLIFIERS)
    progress(f"sample {sample}: untrimmed " + " ".join(f"{v:.3f}" for v in before) + " mV")

    # Step every amplifier up from the most negative setting at zero differential
    def decide(indices):
        run.set_trim([SETTINGS[k] for k in indices])
        return [row[0] for row in run.evaluate([0.0])]

    chosen = trim_scan(decide, AMPLIFIERS)
    settings = [SETTINGS[k] for k in chosen]
    progress(f"sample {sample}: settings (sign, code) {settings}")

    # Measure the trimmed offsets, then again with sae on every fourth cycle
    run.set_trim(settings)
    after = find_offsets(run.evaluate, AMPLIFIERS)
    progress(f"sample {sample}: trimmed " + " ".join(f"{v:.3f}" for v in after) + " mV")
    windows = [(v - RATE_WINDOW_MV, v + RATE_WINDOW_MV) for v in after]
    slow = find_offsets(lambda probes: run.evaluate(probes, every=4), AMPLIFIERS, start=windows)
    progress(f"sample {sample}: trimmed, sae every fourth cycle " + " ".join(f"{v:.3f}" for v in slow) + " mV")

    for value in before:
        report("offset_before_mv", value)
    for value in after:
        report("offset_after_mv", value)
    for fast, quiet in zip(after, slow):
        report("offset_rate_mv", fast - quiet)
    progress(f"sample {sample}: {run.cycles_run} cycles, {time.process_time() - start:.1f} s CPU")


if __name__ == "__main__":
    run_bench(main)

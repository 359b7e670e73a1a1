"""Trim range and step of the sense slice at one corner"""

import time

from bench_env import bench_paths, progress, report, run_bench, setting
from search import SETTINGS, find_offsets, range_figures
from slice_bench import AMPLIFIERS, SliceRun


def main():
    folder, header, netlist = bench_paths()
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    start = time.process_time()
    run = SliceRun(folder, header, netlist, vdd)

    # Measure four settings a pass, one on each amplifier. Without mismatch the
    # amplifiers are identical, so this covers the 15 settings in four passes.
    offsets = {}
    for first in range(0, len(SETTINGS), AMPLIFIERS):
        group = [SETTINGS[min(first + i, len(SETTINGS) - 1)] for i in range(AMPLIFIERS)]
        progress(f"{corner}: settings {group}")
        run.set_trim(group)
        evaluate = run.search_evaluation(continued=False)
        for setting_used, offset in zip(group, find_offsets(evaluate, AMPLIFIERS)):
            offsets[setting_used] = offset

    for sign, code in SETTINGS:
        progress(f"{corner}: sign {sign} code {code} offset {offsets[(sign, code)]:.3f} mV")
    for name, value in range_figures(offsets).items():
        report(name, value)
    progress(f"{corner}: {run.cycles_run} cycles, {time.process_time() - start:.1f} s CPU")


if __name__ == "__main__":
    run_bench(main)

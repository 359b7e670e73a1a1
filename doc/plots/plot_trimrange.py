#!/usr/bin/env python3
"""Offset against trim setting at each corner"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import runlogs  # noqa: E402


def plot(corners, png):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)

    # Give each corner its own marker and dash, because ff and sf nearly coincide
    styles = [("o", "-"), ("s", "--"), ("^", "-"), ("v", ":"), ("D", "-.")]
    for k, corner in enumerate(corners):
        marker, line = styles[k % len(styles)]
        positions = [runlogs.signed_code(sign, code) for sign, code in corner["settings"]]
        axis.plot(positions, corner["offsets"], marker=marker, markersize=4, linestyle=line, linewidth=1.0,
                  fillstyle="none", label=corner["corner"])
    ticks = list(range(-7, 8))
    axis.set_xticks(ticks)
    axis.set_xticklabels([f"1,{-t}" if t < 0 else f"0,{t}" for t in ticks], fontsize=7)
    axis.set_xlabel("setting (sign, code)")
    axis.set_ylabel("offset (mV)")
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8, frameon=False)
    axis.set_title("Offset of the sense slice at each trim setting (trimrange bench)", fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="signoff run folder, for example build/signoff/sram64x4")
    parser.add_argument("png", type=pathlib.Path)
    options = parser.parse_args()

    corners = runlogs.read_trimrange_run(options.run)
    for corner in corners:
        figures = corner["figures"]
        print(f"plot_trimrange: {corner['corner']} shift {figures['shift_negative_mv']:+.2f} to "
              f"{figures['shift_positive_mv']:+.2f} mV, largest step {figures['step_max_mv']:.2f} mV")
    plot(corners, options.png)
    print(f"plot_trimrange: wrote {options.png} ({options.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except runlogs.LogError as error:
        print(f"plot_trimrange: error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Offsets before and after trim on every sample"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import runlogs  # noqa: E402

LIMIT_MV = 6.0


def plot(corner, samples, png):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)

    # Spread the four amplifiers of a sample across its slot
    spread = [-0.24, -0.08, 0.08, 0.24]
    before_x, before_y, after_x, after_y = [], [], [], []
    for sample in samples:
        for shift, before, after in zip(spread, sample["before"], sample["after"]):
            before_x.append(sample["sample"] + shift)
            before_y.append(before)
            after_x.append(sample["sample"] + shift)
            after_y.append(after)
    axis.scatter(before_x, before_y, s=10, facecolors="none", edgecolors="0.5", linewidths=0.8, label="untrimmed")
    axis.scatter(after_x, after_y, s=10, color="C0", label="trimmed")
    for level in (-LIMIT_MV, LIMIT_MV):
        axis.axhline(level, color="C3", linestyle="--", linewidth=0.8)
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlim(0.4, len(samples) + 0.6)
    axis.set_xticks([n for n in range(1, len(samples) + 1) if n == 1 or n % 5 == 0])
    axis.set_xlabel("sample (four amplifiers each)")
    axis.set_ylabel("offset (mV)")
    axis.grid(True, axis="y", color="0.9")
    largest = max(abs(v) for v in before_y + after_y + [LIMIT_MV])
    axis.set_ylim(-1.15 * largest, 1.45 * largest)
    axis.legend(fontsize=8, frameon=False, loc="upper center", ncol=2)
    axis.set_title(f"Offset before and after trim at {corner} (trim bench), limit \u00b1{LIMIT_MV:g} mV", fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="signoff run folder, for example build/signoff/sram64x4")
    parser.add_argument("png", type=pathlib.Path)
    options = parser.parse_args()

    corner, samples = runlogs.read_trim_run(options.run)
    before = [v for s in samples for v in s["before"]]
    after = [v for s in samples for v in s["after"]]
    print(f"plot_trim: {len(samples)} samples at {corner}, untrimmed {min(before):+.2f} to {max(before):+.2f} mV, "
          f"trimmed {min(after):+.2f} to {max(after):+.2f} mV")
    plot(corner, samples, options.png)
    print(f"plot_trim: wrote {options.png} ({options.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except runlogs.LogError as error:
        print(f"plot_trim: error: {error}", file=sys.stderr)
        sys.exit(1)

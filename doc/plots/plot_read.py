#!/usr/bin/env python3
"""Read waveform of a recorded read run"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import runlogs  # noqa: E402
import stimulus  # noqa: E402

# Saving more nodes must not move the solution, but the recorded .meas and the interpolation
# here may pick neighbouring points
WAVEFORM_TOLERANCE_S = 5e-12


def measure_line(deck_text, name):
    """Trigger delay (s) and target node of one access measure of the read deck."""
    pattern = (rf"(?m)^\.meas tran {name} trig v\(clk\) val=\S+ td=(\S+)n rise=1 "
               rf"targ v\((\w+)\) val=\S+ td=\S+ cross=1\s*$")
    match = re.search(pattern, deck_text)
    if not match:
        raise runlogs.LogError(f"no measure {name} of the clock to a q in the deck")
    return float(match[1]) * 1e-9, match[2]


def read_word(after_s):
    """Word of the read whose clock edge is the first after after_s, from the stimulus."""
    operations = stimulus.read_operations()
    for cycle, (kind, word, _) in enumerate(operations):
        if stimulus.edge(cycle) * 1e-9 > after_s:
            if kind != "read":
                raise runlogs.LogError(f"cycle {cycle} after {after_s * 1e9:g} ns is a {kind}, not a read")
            return cycle, word
    raise runlogs.LogError(f"no cycle after {after_s * 1e9:g} ns")


def prepare(recorded, spice_init, work, nodes):
    """Copy the recorded deck into work with more nodes saved."""
    deck = runlogs.text_of(recorded / "run.sp")
    saves = [line for line in deck.splitlines() if line.startswith(".save ")]
    if len(saves) != 1:
        raise runlogs.LogError(f"{recorded / 'run.sp'}: {len(saves)} .save lines, one expected")
    extra = ".save " + " ".join(f"v({node})" for node in nodes)
    deck = deck.replace(saves[0], saves[0] + "\n" + extra, 1)

    # Keep the recorded start-up file, which holds one thread a run
    init = runlogs.text_of(spice_init)
    if "set num_threads=1" not in init.splitlines():
        raise runlogs.LogError(f"{spice_init}: no 'set num_threads=1'")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "run.sp").write_text(deck)
    shutil.copyfile(recorded / "cells.spice", work / "cells.spice")
    (work / ".spiceinit").write_text(init)


def simulate(work):
    print(f"plot_read: running ngspice in {work} (about 3 minutes at ss)", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "-r", "read.raw", "run.sp"], cwd=work, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    text = runlogs.text_of(work / "run.log")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise runlogs.LogError(f"ngspice failed in {work} (exit {done.returncode}): {errors[:2]}")


def plot(vectors, nodes, edge_s, access_s, title, png, vdd):
    time = vectors["time"] * 1e9
    start = edge_s * 1e9 - 0.5
    stop = edge_s * 1e9 + access_s * 1e9 + 2.0
    shown = (time >= start) & (time <= stop)
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    panels = [
        [("clk", nodes["clk"], "0.6"), ("wl", nodes["wl"], "C0")],
        [("dl", nodes["dl"], "C0"), ("dlb", nodes["dlb"], "C3")],
        [("sae", nodes["sae"], "C2")],
        [("q", nodes["q"], "C1")],
    ]
    for axis, traces in zip(axes, panels):
        for label, node, colour in traces:
            axis.plot(time[shown], runlogs.vector(vectors, node)[shown], color=colour, label=label, linewidth=1.2)
        axis.set_ylim(-0.15 * vdd, 1.15 * vdd)
        axis.set_ylabel("V")
        axis.legend(loc="center right", fontsize=8, frameon=False)
        axis.grid(True, color="0.9")

    # Mark the access from 50 % of clk to 50 % of q
    clock_at = edge_s * 1e9
    for axis in (axes[0], axes[3]):
        axis.axvline(clock_at, color="0.5", linestyle=":", linewidth=0.8)
        axis.axvline(clock_at + access_s * 1e9, color="0.5", linestyle=":", linewidth=0.8)
    axes[3].annotate("", xy=(clock_at + access_s * 1e9, 0.5 * vdd), xytext=(clock_at, 0.5 * vdd),
                     arrowprops={"arrowstyle": "<->", "color": "0.3"})
    axes[3].text(clock_at + access_s * 1e9 / 2, 0.6 * vdd, f"access {access_s * 1e9:.3f} ns", ha="center",
                 fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="signoff run folder, for example build/signoff/sram64x4")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--work", type=pathlib.Path, default=pathlib.Path("build/plots/read"))
    options = parser.parse_args()

    recorded = options.run / "spec" / "read" / options.corner
    deck = runlogs.text_of(recorded / "run.sp")
    heading = deck.splitlines()[0]
    vdd_match = re.search(r"(?m)^\.param vdd=(\S+)", deck)
    if not heading.startswith("* run at ") or not vdd_match:
        raise runlogs.LogError(f"{recorded / 'run.sp'}: no corner line or vdd")
    vdd = runlogs.number(vdd_match[1], "vdd")

    # Pick the slowest bit of the recorded run and find its word
    name, access = runlogs.worst_access(recorded / "run.log")
    after, q = measure_line(deck, name)
    cycle, word = read_word(after)
    bit = int(q[1:])
    row = word % stimulus.ROWS
    print(f"plot_read: {options.corner} slowest {name} = {access * 1e9:.3f} ns, read of word {word} "
          f"in cycle {cycle}, bit {bit}", flush=True)

    # Rerun the deck with the wordline and data lines saved
    nodes = {"clk": "clk", "wl": f"xdut.wl{row}", "dl": f"xdut.dl{bit}", "dlb": f"xdut.dlb{bit}",
             "sae": "xdut.sae", "q": q}
    prepare(recorded, options.run / "spice" / ".spiceinit", options.work, [nodes["wl"], nodes["dl"], nodes["dlb"]])
    simulate(options.work)

    # Check the rerun against the recorded run. ngspice -b -r skips every .meas, so the
    # access is taken from the waveforms.
    vectors = runlogs.read_raw(options.work / "read.raw")
    time = vectors["time"]
    edge = runlogs.crossing(time, runlogs.vector(vectors, "clk"), vdd / 2, after)
    output = runlogs.crossing(time, runlogs.vector(vectors, q), vdd / 2, after)
    if abs((output - edge) - access) > WAVEFORM_TOLERANCE_S:
        raise runlogs.LogError(f"waveform access {(output - edge) * 1e9:.4f} ns, recorded {access * 1e9:.4f} ns")
    print(f"plot_read: rerun agrees, access {(output - edge) * 1e9:.4f} ns from the waveforms", flush=True)

    corner_text = heading[len("* run at "):].split(", res")[0]
    cells = runlogs.cells_of_run(recorded)
    netlist = runlogs.netlist_phrase(sorted(k for k, drawn in cells.items() if drawn),
                                     sorted(k for k, drawn in cells.items() if not drawn))
    title = f"Read of word {word}, bit {bit}, at {corner_text}\nread bench, {netlist}"
    plot(vectors, nodes, edge, access, title, options.png, vdd)
    print(f"plot_read: wrote {options.png} ({options.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except runlogs.LogError as error:
        print(f"plot_read: error: {error}", file=sys.stderr)
        sys.exit(1)

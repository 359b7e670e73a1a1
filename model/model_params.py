"""Model parameters from block waveforms"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import batch  # noqa: E402

# Clocks, strobes and q count as switched at half of vdd. An amplifier has decided when its
# falling output reaches a quarter of vdd, near the output latch's trip point, so that the
# latch's own delay hardly depends on the input split.
HALF = 0.5
DECIDED = 0.25

# Names of the parameter file, in the order they are written, with their units.
NAMES = [
    "vdd_v",
    "clk_rclk_ns", "rclk_wl_en_ns", "wclk_wl_en_ns", "wl_en_wordline_ns", "rclk_sae_ns", "write_pulse_ns",
    "cell_current_ua", "line_capacitance_ff", "line_floor_mv",
    "resolve_t0_ns", "resolve_tau_ns", "resolve_v1_mv",
    "latch_rise_ns", "latch_fall_ns",
    "offset_own_mv", "body_slope_positive", "body_slope_negative", "body_curvature_per_v",
] + [f"tap{code}_mv" for code in range(1, 8)] + [f"half{code}_mv" for code in range(1, 8)]


class ModelError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Waveforms of an ngspice wrdata file, as {name: (times, values)}.

    wrdata writes a time column before every vector, so each row holds 2 * len(names)
    numbers and every time column must agree.
    """
    rows = batch.read_rows(path, 2 * len(names), ModelError)
    for number, row in enumerate(rows, 1):
        if any(row[2 * k] != row[0] for k in range(len(names))):
            raise ModelError(f"{path} row {number}: the time columns differ")
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ModelError(f"{path}: time does not rise")
    return {name: (times, [row[2 * k + 1] for row in rows]) for k, name in enumerate(names)}


def crossings(times, values, level, direction="either"):
    """Times at which values cross level, linearly interpolated, rising, falling or either."""
    if len(times) != len(values) or len(times) < 2:
        raise ModelError("a waveform of unequal or no length")
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if before < 0 <= after:
            kind = "rise"
        elif before >= 0 > after:
            kind = "fall"
        else:
            continue
        if direction in (kind, "either"):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def first_crossing(wave, level, direction, after, before=None, what="signal"):
    """First crossing of a (times, values) wave in (after, before), or an error."""
    for when in crossings(*wave, level, direction):
        if when > after and (before is None or when < before):
            return when
    window = f"{after * 1e9:.3f} ns" + (f" to {before * 1e9:.3f} ns" if before is not None else "")
    raise ModelError(f"{what} does not {direction} through {level:.3f} V after {window}")


def value_at(wave, when):
    return batch.value_at(*wave, when, ModelError)


def median(values):
    if not values:
        raise ModelError("no values to take a median of")
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def timer_delays(waves, vdd, read_edges, write_edges):
    """Sequencer, sense timer and decoder delays in ns, each the median over its cycles.

    read_edges and write_edges are the times (s) just before the clock edges of the read
    and write cycles. waves holds clk, rclk, wclk, wl_en, sae and wl, the selected wordline.
    """
    if not read_edges or not write_edges:
        raise ModelError("the timer needs at least one read and one write cycle")
    level = HALF * vdd
    delays = {"clk_rclk": [], "rclk_wl_en": [], "wl_en_wordline": [], "rclk_sae": [],
              "wclk_wl_en": [], "write_pulse": []}
    for edge in read_edges:
        clock = first_crossing(waves["clk"], level, "rise", edge, what="clk")
        gated = first_crossing(waves["rclk"], level, "rise", clock, clock + 5e-9, what="rclk")
        gated_fall = first_crossing(waves["rclk"], level, "fall", gated, what="rclk")
        enable = first_crossing(waves["wl_en"], level, "rise", gated, gated_fall, what="wl_en")
        wordline = first_crossing(waves["wl"], level, "rise", enable, gated_fall, what="the wordline")
        sense = first_crossing(waves["sae"], level, "rise", gated, gated_fall, what="sae")
        delays["clk_rclk"].append(gated - clock)
        delays["rclk_wl_en"].append(enable - gated)
        delays["wl_en_wordline"].append(wordline - enable)
        delays["rclk_sae"].append(sense - gated)
    for edge in write_edges:
        clock = first_crossing(waves["clk"], level, "rise", edge, what="clk")
        gated = first_crossing(waves["wclk"], level, "rise", clock, clock + 5e-9, what="wclk")
        gated_fall = first_crossing(waves["wclk"], level, "fall", gated, what="wclk")
        enable = first_crossing(waves["wl_en"], level, "rise", gated, gated_fall, what="wl_en")
        closed = first_crossing(waves["wl_en"], level, "fall", enable, what="wl_en")
        delays["wclk_wl_en"].append(enable - gated)
        delays["write_pulse"].append(closed - enable)
    return {f"{name}_ns": 1e9 * median(values) for name, values in delays.items()}


def decisions(waves, vdd, read_edges, splits):
    """Resolution and latch delays of each amplifier in each read.

    splits[k][i] is the input difference inp - inn (V) of amplifier i in read k. Returns
    (resolution points, latch delays): each point is (split V, sae to the falling
    output reaching DECIDED of vdd, in ns), and the latch delays are {"rise": [ns],
    "fall": [ns]} from that point to q. A read whose q keeps its value gives a resolution
    point only. A decision against the sign of its split is an error.
    """
    level = HALF * vdd
    decided_level = DECIDED * vdd
    if len(splits) != len(read_edges):
        raise ModelError("one set of input splits a read is needed")
    points, latch = [], {"rise": [], "fall": []}
    for edge, row in zip(read_edges, splits):
        sense = first_crossing(waves["sae"], level, "rise", edge, what="sae")
        sense_fall = first_crossing(waves["sae"], level, "fall", sense, what="sae")
        for i, split in enumerate(row):
            if split == 0:
                raise ModelError(f"amplifier {i} has no input split")

            # Near balance both outputs dip through vdd / 2 before one recovers, so the
            # decision is the output that is low at the end, timed by its last fall.
            end = sense_fall - 0.1e-9
            low = [name for name in (f"out{i}", f"outb{i}") if value_at(waves[name], end) < level]
            if len(low) != 1:
                raise ModelError(f"amplifier {i} did not decide in the read after {edge * 1e9:.1f} ns")
            loser = low[0]
            falls = [when for when in crossings(*waves[loser], decided_level, "fall") if sense < when < end]
            if not falls:
                raise ModelError(f"{loser} did not fall after sae in the read after {edge * 1e9:.1f} ns")
            high = loser.startswith("outb")
            if high != (split > 0):
                raise ModelError(f"amplifier {i} decided {int(high)} against a split of {1e3 * split:+.1f} mV")
            decided = falls[-1]
            points.append((split, 1e9 * (decided - sense)))

            # q moves only when the decision differs from the value it held
            before = value_at(waves[f"q{i}"], sense)
            if (before > level) == high:
                continue
            direction = "rise" if high else "fall"
            moved = first_crossing(waves[f"q{i}"], level, direction, decided, sense_fall + 2e-9, what=f"q{i}")
            latch[direction].append(1e9 * (moved - decided))
    return points, latch


def resolution_time(split, t0, tau, v1):
    """Time (ns) from sae to the falling output for an input split (V)."""
    return t0 + tau * math.log(1 + v1 / abs(split))


def fit_resolution(points):
    """t0 (ns), tau (ns) and v1 (V) of t = t0 + tau ln(1 + v1 / |split|), least squares.

    v1 is searched on a log grid, refined once, and t0 and tau are linear for each v1.
    """
    if len({round(split, 6) for split, _ in points}) < 3:
        raise ModelError("the resolution fit needs at least three distinct splits")

    def solve(v1):
        xs = [math.log(1 + v1 / split) for split, _ in points]
        ys = [time for _, time in points]
        n = len(xs)
        mean_x, mean_y = sum(xs) / n, sum(ys) / n
        spread = sum((x - mean_x) ** 2 for x in xs)
        if spread <= 0:
            return None
        tau = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
        t0 = mean_y - tau * mean_x
        error = sum((t0 + tau * x - y) ** 2 for x, y in zip(xs, ys))
        return error, t0, tau

    # coarse grid from 1 mV to 10 V, then a finer one around the best
    best = None
    for exponent in range(-30, 11):
        v1 = 10 ** (exponent / 10)
        result = solve(v1)
        if result and (best is None or result[0] < best[0][0]):
            best = (result, v1)
    if best is None:
        raise ModelError("the resolution fit found no solution")
    centre = best[1]
    for step in range(-20, 21):
        v1 = centre * 10 ** (step / 200)
        result = solve(v1)
        if result and result[0] < best[0][0]:
            best = (result, v1)
    (error, t0, tau), v1 = best
    if tau <= 0:
        raise ModelError(f"the resolution time does not fall with the split (tau {tau:.4f} ns)")
    return t0, tau, v1


def line_capacitance(wave, current, vdd, start_drop=0.05, end_drop=0.35, after=0.0):
    """Capacitance (F) of a line discharged by a constant current, from its fall over a window."""
    if current <= 0:
        raise ModelError("the test current must be positive")
    start = first_crossing(wave, vdd - start_drop, "fall", after, what="the line")
    end = first_crossing(wave, vdd - end_drop, "fall", start, what="the line")
    return current * (end - start) / (end_drop - start_drop)


def line_floor(waves, when):
    """Highest level (V) of the data lines at a time, the smallest swing that any of them allows."""
    if not waves:
        raise ModelError("no data line to take a floor from")
    return max(value_at(wave, when) for wave in waves)


def settled_current(wave, start, end):
    """Mean of a current wave over (start, end), from its samples, as a positive number."""
    times, values = wave
    samples = [value for time, value in zip(times, values) if start <= time <= end]
    if len(samples) < 2:
        raise ModelError(f"fewer than two samples between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    mean = sum(samples) / len(samples)
    if any(abs(value - mean) > 0.05 * abs(mean) for value in samples):
        raise ModelError("the cell current did not settle")
    return abs(mean)


def body_effect(offsets, taps):
    """Own offset (V), the slope of each sign and a shared curvature (1/V) of the trim.

    offsets maps (sign, code) to the measured offset (V) at (0, 0), (0, 4), (0, 7) and
    (1, 7); taps maps code to the tap voltage (V). Sign 0 moves the offset up by
    slope * V + curvature * V^2, sign 1 down by the same form with its own slope.
    """
    needed = [(0, 0), (0, 4), (0, 7), (1, 7)]
    missing = [setting for setting in needed if setting not in offsets]
    if missing:
        raise ModelError(f"no offset at settings {missing}")
    for code in (4, 7):
        if code not in taps or not taps[code] > 0:
            raise ModelError(f"no positive tap voltage for code {code}")
    own = offsets[(0, 0)]
    middle, top = taps[4], taps[7]
    rise_middle, rise_top = offsets[(0, 4)] - own, offsets[(0, 7)] - own
    determinant = middle * top * top - top * middle * middle
    if determinant == 0:
        raise ModelError("taps 4 and 7 are equal")
    slope = (rise_middle * top * top - rise_top * middle * middle) / determinant
    curvature = (middle * rise_top - top * rise_middle) / determinant
    fall_top = own - offsets[(1, 7)]
    negative = (fall_top - curvature * top * top) / top
    if slope <= 0 or negative <= 0:
        raise ModelError(f"the trim moves the offset the wrong way (slopes {slope:.4f} and {negative:.4f})")
    return own, slope, negative, curvature


def trim_offset(sign, code, own, slope_positive, slope_negative, curvature, taps):
    """Offset (V) of an amplifier at one trim setting, by the model's equation."""
    well = taps[code] if code else 0.0
    shift = curvature * well * well
    return own + (slope_positive * well + shift if sign == 0 else -(slope_negative * well + shift))


def write_params(path, values, title):
    """The parameter file: a title line, then 'name = value' in the order of NAMES."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in NAMES:
        value = values[name]
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        lines.append(f"{name} = {value:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file as {name: value}; every name of NAMES must be present once."""
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, equals, value = text.partition("=")
            name = name.strip()
            if not equals or not name:
                raise ModelError(f"{path} line {number}: not 'name = value'")
            if name in values:
                raise ModelError(f"{path} line {number}: {name} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ModelError(f"{path} line {number}: {name} is not a number") from None
            if not math.isfinite(values[name]):
                raise ModelError(f"{path} line {number}: {name} is not finite")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


def access_times(clock, outputs, vdd, edges):
    """Worst access (ns), 50 % of clk to 50 % of q, over the reads after the given times.

    outputs is a list of q waves. Every q must move after each clock edge, as in the
    read bench, whose reads toggle every bit.
    """
    level = HALF * vdd
    worst = None
    for edge in edges:
        rise = first_crossing(clock, level, "rise", edge, what="clk")
        for k, wave in enumerate(outputs):
            moved = first_crossing(wave, level, "either", edge, what=f"q{k}")
            if moved < rise:
                raise ModelError(f"q{k} moved before the clock edge after {edge * 1e9:.1f} ns")
            delay = 1e9 * (moved - rise)
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise ModelError("no read to time")
    return worst

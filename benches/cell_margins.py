"""Bitcell margins and cycles on one mismatch sample"""

import math
import os
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import batch  # noqa: E402

# A settled cell has q and qb at least this share of vdd apart.
SETTLED = 0.5

# Differences below this many volts carry no sign in the butterfly.
FLAT_V = 1e-4

# Relative agreement of the delvto draws of the two decks.
DRAW_TOLERANCE = 1e-7

# Cycle deck stimulus: write 0, read, write 1, read, rising edges in ns.
PERIOD_NS = 20.0
OPERATIONS = [("write", 0, 5.0), ("read", None, 25.0), ("write", 1, 45.0), ("read", None, 65.0)]
SETTLE_NS = 1.0

DRAW_FILES = ("cell_draw_dc.txt", "cell_draw_reset.txt", "cell_draw_cycles.txt")
DC_FILES = ("cell_butterfly_q.txt", "cell_butterfly_qb.txt", "cell_write_bl.txt", "cell_write_blb.txt",
            "cell_write_bl_held.txt", "cell_write_blb_held.txt")
CYCLE_FILES = ("cell_cycles.txt",)


class BenchError(RuntimeError):
    pass


def setting(name):
    return batch.setting(name, BenchError)


progress = batch.progress
report = batch.report


def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file, each with exactly columns fields."""
    return batch.read_rows(path, columns, BenchError)


def read_draw(path):
    """delvto of each cell device, as ngspice printed them."""
    if not os.path.isfile(path):
        raise BenchError(f"no file {path}")
    values = []
    with open(path) as handle:
        for line in handle:
            if "[delvto]" not in line:
                continue
            try:
                values.append(float(line.split("=")[1]))
            except (IndexError, ValueError):
                raise BenchError(f"{path}: unreadable line {line.strip()}") from None
    if len(values) != 6:
        raise BenchError(f"{path} holds {len(values)} delvto values, expected 6")
    return values


def same_draw(first, second):
    return len(first) == len(second) and all(
        abs(a - b) <= DRAW_TOLERANCE * max(abs(a), abs(b), 1e-3) for a, b in zip(first, second))


def _rotated(points):
    """(u, v) of (q, qb) points, rotated by 45 degrees, in order of rising u."""
    rotated = [((q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)) for q, qb in points]
    if rotated[0][0] > rotated[-1][0]:
        rotated.reverse()
    for (u0, _), (u1, _) in zip(rotated, rotated[1:]):
        if not u1 > u0:
            raise BenchError("a transfer curve of the butterfly does not fall monotonically")
    return rotated


def _interpolate(curve, u):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def butterfly_snm(q_sweep, qb_sweep, vdd):
    """Read static noise margin from the two halves of the butterfly, in volts.

    q_sweep holds (q forced, qb) and qb_sweep (qb forced, q), each with the forced node
    rising. Returns the side of the largest square in the smaller lobe and the sides
    of the q-low and q-high lobes, or 0 and no lobes for a cell with one stable state.
    """
    for sweep in (q_sweep, qb_sweep):
        if len(sweep) < 2 or any(b[0] <= a[0] for a, b in zip(sweep, sweep[1:])):
            raise BenchError("a butterfly sweep is not in rising order of its forced node")

    # Continue each curve flat past the rails, because a stable point can sit right at
    # the end of a sweep and leave no tail to close its lobe.
    first = [(-vdd, q_sweep[0][1])] + [tuple(p) for p in q_sweep] + [(2 * vdd, q_sweep[-1][1])]
    second = [(-vdd, qb_sweep[0][1])] + [tuple(p) for p in qb_sweep] + [(2 * vdd, qb_sweep[-1][1])]
    curve_a = _rotated(first)
    curve_b = _rotated([(q, qb) for qb, q in second])

    # Gap between the curves along the diagonal, on both curves' points
    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    grid = sorted({u for u, _ in curve_a + curve_b if low <= u <= high})
    gaps = [_interpolate(curve_a, u) - _interpolate(curve_b, u) for u in grid]

    # Split the gap into runs of one sign; the runs between crossings are the lobes
    runs = []
    for gap in gaps:
        if abs(gap) < FLAT_V:
            continue
        sign = gap > 0
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(gap))
        else:
            runs.append([sign, abs(gap)])
    crossings = len(runs) - 1
    if crossings == 1:
        return 0.0, []
    if crossings != 3:
        raise BenchError(f"the butterfly curves cross {crossings} times")
    lobes = [runs[1][1] / math.sqrt(2), runs[2][1] / math.sqrt(2)]
    return min(lobes), lobes


def stored(q, qb, vdd):
    """1 or 0 for a settled cell, None for one that is not."""
    if q - qb > SETTLED * vdd:
        return 1
    if qb - q > SETTLED * vdd:
        return 0
    return None


def write_margin(rows, held, vdd, start_high):
    """Highest level of the falling bitline at which the cell takes the new value, in volts.

    rows hold (bitline, q, qb) with the bitline falling from vdd, each point solved from
    the stored value's nodeset. The cell must start settled in its stored value (q high
    when start_high) and take the new value at one step. held is the same sweep solved
    from the new value's nodeset, in which the new value must be settled from that step
    down to the lowest level.
    """
    for sweep in (rows, held):
        if len(sweep) < 2 or any(b[0] >= a[0] for a, b in zip(sweep, sweep[1:])):
            raise BenchError("the write sweep does not fall")
    if [row[0] for row in rows] != [row[0] for row in held]:
        raise BenchError("the two write sweeps have different levels")
    old = 1 if start_high else 0
    if stored(rows[0][1], rows[0][2], vdd) != old:
        raise BenchError(f"the write sweep did not start settled in the stored value {old}")

    # The held value sags near the flip, so only its sign counts before the flip.
    flip = next((k for k, (_, q, qb) in enumerate(rows) if (q > qb) != start_high), None)
    if flip is None:
        raise BenchError(f"the cell kept {old} down to a bitline of {rows[-1][0]:.4f} V")

    # Past the flip the old value must be gone, and the new one must hold.
    for line, q, qb in rows[flip:]:
        if stored(q, qb, vdd) == old:
            raise BenchError(f"the cell reverted to {old} at bitline {line:.4f} V (q {q:.4f} V, qb {qb:.4f} V)")
    for line, q, qb in held[flip:]:
        if stored(q, qb, vdd) != 1 - old:
            raise BenchError(f"written {1 - old} not settled at bitline {line:.4f} V (q {q:.4f} V, qb {qb:.4f} V)")
    return rows[flip][0]


def value_at(times, values, when):
    return batch.value_at(times, values, when, BenchError)


def wordline_pulses(times, wordline, vdd):
    """(rise, fall) times of each wordline pulse, at half of vdd."""
    level = vdd / 2
    pulses, rise = [], None
    for k in range(1, len(times)):
        before, after = wordline[k - 1] - level, wordline[k] - level
        if (before < 0) == (after < 0):
            continue
        when = times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
        if after >= 0:
            rise = when
        elif rise is not None:
            pulses.append((rise, when))
            rise = None
    if rise is not None:
        raise BenchError("the wordline is still high at the end of the run")
    return pulses


def cycle_results(times, q, qb, wordline, vdd):
    """Read flips, write failures, wordline widths and the largest read bump of the cycle run."""
    pulses = wordline_pulses(times, wordline, vdd)
    if len(pulses) != len(OPERATIONS):
        raise BenchError(f"{len(pulses)} wordline pulses, expected {len(OPERATIONS)}")

    def state_before(edge_ns):
        when = (edge_ns - SETTLE_NS) * 1e-9
        return stored(value_at(times, q, when), value_at(times, qb, when), vdd)

    if state_before(OPERATIONS[0][2]) != 1:
        raise BenchError("the cell did not start with q high")

    read_flips = write_failures = 0
    widths = {"read": [], "write": []}
    bump = 0.0
    for (kind, data, edge), (rise, fall) in zip(OPERATIONS, pulses):
        if not edge * 1e-9 < rise < fall < (edge + PERIOD_NS - SETTLE_NS) * 1e-9:
            raise BenchError(f"the wordline pulse of the {kind} at {edge:g} ns lies outside its cycle")
        widths[kind].append((fall - rise) * 1e9)
        before = state_before(edge)
        after = state_before(edge + PERIOD_NS)
        if kind == "write":
            write_failures += after != data
        else:
            read_flips += before is None or after != before
            if before is not None:
                low = q if before == 0 else qb
                bump = max(bump, max(v for t, v in zip(times, low) if rise <= t <= fall))
    return {"read_flips": read_flips, "write_failures": write_failures,
            "read_ns": min(widths["read"]), "write_ns": min(widths["write"]), "bump": bump}


def run_deck(body, folder, includes, outputs, label):
    """Write a deck from a committed body and the given includes, run it, and check its log."""
    source = os.path.join(HERE, body)
    with open(source) as handle:
        title, *lines = handle.read().splitlines()
    deck = os.path.join(folder, os.path.basename(source))
    with open(deck, "w") as handle:
        handle.write("\n".join([f"{title}, {label}"] + [f".include {path}" for path in includes] + lines + [".end", ""]))
    batch.run_deck(deck, outputs, BenchError)


def check_draws(folder):
    """Fail unless the DC deck, its reset and the cycle deck hold the same mismatch draw."""
    draws = [read_draw(os.path.join(folder, name)) for name in DRAW_FILES]
    if not all(same_draw(draws[0], draw) for draw in draws[1:]):
        raise BenchError("the decks drew different cells: " + " / ".join(
            " ".join(f"{v:.6g}" for v in draw) for draw in draws))


def dc_figures(folder, vdd):
    """Read SNM with its lobes, and the write margin of each side and the lower one, in volts."""
    q_sweep = [tuple(row) for row in read_table(os.path.join(folder, DC_FILES[0]), 2)]
    qb_sweep = [tuple(row) for row in read_table(os.path.join(folder, DC_FILES[1]), 2)]
    snm, lobes = butterfly_snm(q_sweep, qb_sweep, vdd)

    # bl falls with q high, then blb falls with q low
    sides = []
    for name, held_name, start_high in ((DC_FILES[2], DC_FILES[4], True), (DC_FILES[3], DC_FILES[5], False)):
        sweeps = []
        for file_name in (name, held_name):
            rows = read_table(os.path.join(folder, file_name), 4)
            if any(row[0] != row[2] for row in rows):
                raise BenchError(f"{file_name}: the two sweep columns differ")
            sweeps.append([(row[0], row[1], row[3]) for row in rows])
        sides.append(write_margin(sweeps[0], sweeps[1], vdd, start_high))
    return {"snm": snm, "lobes": lobes, "sides": sides, "write_margin": min(sides)}


def cycle_figures(folder, vdd):
    rows = read_table(os.path.join(folder, CYCLE_FILES[0]), 6)
    if any(not row[0] == row[2] == row[4] for row in rows):
        raise BenchError(f"{CYCLE_FILES[0]}: the time columns differ")
    columns = list(zip(*rows))
    return cycle_results(list(columns[0]), list(columns[1]), list(columns[3]), list(columns[5]), vdd)


def main():
    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    vdd = float(setting("SIGNOFF_VDD"))
    label = f"{setting('SIGNOFF_CORNER')} sample {os.environ.get('SIGNOFF_SEED') or 'none'}"
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"no file {path}")
    os.makedirs(folder, exist_ok=True)
    start = time.process_time()

    # Sweep the cell alone, then cycle it through the periphery
    run_deck("cell_dc.sp", folder, [header, netlist], DC_FILES + DRAW_FILES[:2], label)
    progress(f"{label}: margin sweeps done")
    run_deck("cell_cycles.sp", folder, [header, netlist], CYCLE_FILES + DRAW_FILES[2:], label)
    progress(f"{label}: cycle run done")
    check_draws(folder)

    # Margins
    dc = dc_figures(folder, vdd)
    if dc["lobes"]:
        progress(f"{label}: read SNM {1e3 * dc['snm']:.1f} mV, q-low lobe {1e3 * dc['lobes'][0]:.1f} mV, "
                 f"q-high lobe {1e3 * dc['lobes'][1]:.1f} mV")
    else:
        progress(f"{label}: the read butterfly has a single stable point")
    progress(f"{label}: write margin bl {1e3 * dc['sides'][0]:.1f} mV, blb {1e3 * dc['sides'][1]:.1f} mV")

    # Cycles
    cycles = cycle_figures(folder, vdd)
    progress(f"{label}: wordline {cycles['write_ns']:.3f} ns a write, {cycles['read_ns']:.3f} ns a read, "
             f"read bump {1e3 * cycles['bump']:.1f} mV")

    report("read_snm_mv", 1e3 * dc["snm"])
    report("write_margin_mv", 1e3 * dc["write_margin"])
    report("read_flips", cycles["read_flips"])
    report("write_failures", cycles["write_failures"])
    report("wordline_read_ns", cycles["read_ns"])
    report("wordline_write_ns", cycles["write_ns"])
    report("read_bump_mv", 1e3 * cycles["bump"])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{label}: {time.process_time() - start + children.ru_utime + children.ru_stime:.1f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

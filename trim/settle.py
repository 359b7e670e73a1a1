"""Well settling after the trim search's probe changes"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import batch  # noqa: E402
from search import SETTINGS, half_point  # noqa: E402


class SettleError(RuntimeError):
    pass


AMPLIFIERS = 4
PERIOD_NS = 20.0
EDGE_NS = 0.2

# sae as in the sense slice, and each sample just before it rises
SAE_RISE_NS = 1.5
SAE_FALL_NS = 10.0
SAMPLE_NS = 1.3

# Selects and trim_en change after sae has fallen, like the sequencer's outputs would
CHANGE_NS = 14.0

WINDOW_MV = 2.0

# A phase counts as settled when its last DRIFT_CYCLES samples move by less than
# DRIFT_LIMIT_MV on every well, so its last sample can stand for the settled voltage.
DRIFT_CYCLES = 50
DRIFT_LIMIT_MV = 0.2

WARMUP_CYCLES = 600
HOLD_CYCLES = 300

# Changes of the four amplifiers at once: (label, target, counted). A target is ("point", j)
# for half-way point j or ("setting", c) for setting index c, or a list of four targets, one
# an amplifier. Changes that are not counted only bring the wells back to a probe that the
# search reaches.
CHANGES = [
    ("8 -> 12", ("point", 12), True),
    ("12 -> 14", ("point", 14), True),
    ("14 -> 13", ("point", 13), True),
    ("13 -> setting 13", ("setting", 13), True),
    ("setting 13 -> 8", ("point", 8), False),
    ("8 -> 4", ("point", 4), True),
    ("4 -> 2", ("point", 2), True),
    ("2 -> 1", ("point", 1), True),
    ("1 -> setting 0", ("setting", 0), True),
    ("setting 0 -> 12", ("point", 12), False),
    ("12 -> 10", ("point", 10), True),
    ("10 -> 4", ("point", 4), False),
    ("4 -> 6", ("point", 6), True),
    ("6 -> 14", ("point", 14), False),
    ("14 -> setting 14", ("setting", 14), True),
    ("setting 14 -> 8", ("point", 8), False),
    ("8 -> 12 on 0 and 1, 8 -> 4 on 2 and 3", [("point", 12)] * 2 + [("point", 4)] * 2, True),
    ("12 -> 14 on 0 and 1, 4 -> 2 on 2 and 3", [("point", 14)] * 2 + [("point", 2)] * 2, True),
]


def probe(kind, index):
    """(sign, code, half) of a half-way point (1..14) or a setting index (0..14)."""
    if kind == "point":
        if not 1 <= index < len(SETTINGS):
            raise SettleError(f"no half-way point {index}")
        return SETTINGS[half_point(index)] + (1,)
    if not 0 <= index < len(SETTINGS):
        raise SettleError(f"no setting {index}")
    return SETTINGS[index] + (0,)


def probes(target):
    """(sign, code, half) of each amplifier for a target of CHANGES."""
    targets = target if isinstance(target, list) else [target] * AMPLIFIERS
    if len(targets) != AMPLIFIERS:
        raise SettleError(f"{len(targets)} targets for {AMPLIFIERS} amplifiers")
    return [probe(*one) for one in targets]


def phases():
    """(label, [(sign, code, half) an amplifier], first cycle, cycles, counted) of every phase."""
    result = [("warm-up at 8", probes(("point", 8)), 1, WARMUP_CYCLES, True)]
    cycle = 1 + WARMUP_CYCLES
    for label, target, counted in CHANGES:
        result.append((label, probes(target), cycle, HOLD_CYCLES, counted))
        cycle += HOLD_CYCLES
    return result


def select_waves(plan, vdd):
    """PWL points (ns, V) of each amplifier's code0, code1, code2, sign and half, and trim_en."""
    names = [f"{bit}_{i}" for i in range(AMPLIFIERS) for bit in ("code0", "code1", "code2", "sign", "half")]
    waves = {name: [(0.0, 0.0)] for name in names}
    for _, settings, first, _, _ in plan:
        when = (first - 1) * PERIOD_NS + CHANGE_NS
        for i, (sign, code, half) in enumerate(settings):
            bits = {"code0": code & 1, "code1": (code >> 1) & 1, "code2": (code >> 2) & 1, "sign": sign, "half": half}
            for bit, value in bits.items():
                name = f"{bit}_{i}"
                level = value * vdd
                last = waves[name][-1][1]
                if first == 1:
                    waves[name] = [(0.0, level)]
                elif level != last:
                    waves[name] += [(when, last), (when + EDGE_NS, level)]

    # trim_en rises in cycle 0, so the warm-up's first sample is the first sae after it
    waves["trim_en"] = [(0.0, 0.0), (CHANGE_NS, 0.0), (CHANGE_NS + EDGE_NS, vdd)]
    return waves


def pwl(points, stop):
    points = points + [(stop, points[-1][1])]
    return "pwl(" + " ".join(f"{when:.6g}n {level:.6g}" for when, level in points) + ")"


def wells():
    return [f"pw{side}{i}" for i in range(AMPLIFIERS) for side in "ab"]


def string_nodes():
    return [f"{kind}{k}" for kind in "tm" for k in range(1, 8)]


def write_deck(path, header, netlist, vdd, plan):
    stop = (plan[-1][2] + plan[-1][3]) * PERIOD_NS
    taps = " ".join(f"t{k}" for k in range(1, 8))
    halves = " ".join(f"m{k}" for k in range(1, 8))
    lines = ["* Well settling of the trim search",
             f".include {header}",
             f".include {netlist}",
             "",
             f"vdd vdd 0 {vdd}",
             "vss vss 0 0"]

    # string and well bias, every amplifier on the same probe
    lines += ["", "* string and well bias"]
    for name, points in select_waves(plan, vdd).items():
        lines.append(f"v{name} {name} 0 {pwl(points, stop)}")
    lines.append(f"xstring trim_en {taps} {halves} vdd vss trim_string")
    for i in range(AMPLIFIERS):
        selects = " ".join(f"{bit}_{i}" for bit in ("code0", "code1", "code2", "sign", "half"))
        lines.append(f"xbias{i} {taps} {halves} {selects} pwa{i} pwb{i} vdd vss well_bias")

    # Hold the data lines at vdd as the precharge does in a calibration cycle
    lines += ["", "* data lines held at vdd through 50 Ohm, 8 fF of mux and wire each"]
    for i in range(AMPLIFIERS):
        for line in (f"dl{i}", f"dlb{i}"):
            lines += [f"r{line} vdd {line} 50", f"c{line} {line} vss 8f"]

    lines += ["", "* sense enable every cycle through the slice's driver",
              f"vsae sae_in 0 pulse(0 {vdd} {SAE_RISE_NS}n {EDGE_NS}n {EDGE_NS}n "
              f"{SAE_FALL_NS - SAE_RISE_NS - EDGE_NS:g}n {PERIOD_NS:g}n)",
              "xsae_buf sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_4",
              "",
              "* amplifiers and output latches",
              "xsense " + " ".join(f"dl{i}" for i in range(AMPLIFIERS)) + " "
              + " ".join(f"dlb{i}" for i in range(AMPLIFIERS)) + " sae "
              + " ".join(f"pwa{i}" for i in range(AMPLIFIERS)) + " "
              + " ".join(f"pwb{i}" for i in range(AMPLIFIERS)) + " "
              + " ".join(f"out{i}" for i in range(AMPLIFIERS)) + " "
              + " ".join(f"outb{i}" for i in range(AMPLIFIERS)) + " vdd vss sense_columns"]
    for i in range(AMPLIFIERS):
        lines += [f"xlatch{i} out{i} outb{i} q{i} vdd vss output_latch",
                  f"xq_load{i} q{i} vss vss vdd vdd q_load{i} sky130_fd_sc_hd__inv_1",
                  f"cq{i} q{i} vss 20f"]

    saved = " ".join(f"v({name})" for name in wells() + string_nodes())
    lines += ["",
              "* Bypass idle devices, as the slice benches do.",
              ".options bypass=1",
              f".save {saved}",
              ".control",
              f"tran 1n {stop:g}n 0 1n",
              f"wrdata settle.txt {saved}",
              ".endc",
              ".end"]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def samples(waves, plan):
    """Well voltages (V) just before each sae of each phase, one list a well."""
    result = []
    for _, _, first, count, _ in plan:
        times = [(first + k) * PERIOD_NS + SAMPLE_NS for k in range(count)]
        result.append({name: [batch.value_at(*waves[name], when * 1e-9, SettleError) for when in times]
                       for name in waves})
    return result


def settle_cycles(phase, names, before=None):
    """Cycles after a change until every named node stays within WINDOW_MV of its last sample.

    Returns (cycles, worst node, largest step from the last samples of the phase before in
    mV, drift over the last DRIFT_CYCLES in mV).
    """
    worst, cycles, step, drift = None, -1, 0.0, 0.0
    for name in names:
        values = phase[name]
        final = values[-1]
        drift = max(drift, 1e3 * (max(values[-DRIFT_CYCLES:]) - min(values[-DRIFT_CYCLES:])))
        if before is not None:
            step = max(step, 1e3 * abs(before[name][-1] - final))
        outside = [k for k, value in enumerate(values) if 1e3 * abs(value - final) > WINDOW_MV]
        needed = outside[-1] + 1 if outside else 0
        if needed > cycles:
            worst, cycles = name, needed
    return cycles, worst, step, drift


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    folder = os.path.abspath(batch.setting("SIGNOFF_DIR", SettleError))
    header = os.path.abspath(batch.setting("SIGNOFF_HEADER", SettleError))
    netlist = os.path.abspath(batch.setting("SIGNOFF_NETLIST", SettleError))
    vdd = float(batch.setting("SIGNOFF_VDD", SettleError))
    corner = batch.setting("SIGNOFF_CORNER", SettleError)
    os.makedirs(folder, exist_ok=True)

    # Simulate every phase in one transient
    plan = phases()
    deck = os.path.join(folder, "settle.sp")
    write_deck(deck, header, netlist, vdd, plan)
    total = plan[-1][2] + plan[-1][3]
    batch.progress(f"{corner}: {len(plan)} phases, {total} cycles")
    batch.run_deck(deck, ["settle.txt"], SettleError)
    names = wells() + string_nodes()
    rows = batch.read_rows(os.path.join(folder, "settle.txt"), 2 * len(names), SettleError)
    times = [row[0] for row in rows]
    waves = {name: (times, [row[2 * k + 1] for row in rows]) for k, name in enumerate(names)}

    # Count each phase's cycles to the window
    # The wells start at vss with the string off
    worst_change, warmup = 0, None
    before = {name: [0.0] for name in names}
    for (label, settings, first, count, counted), phase in zip(plan, samples(waves, plan)):
        cycles, well, step, drift = settle_cycles(phase, wells(), before)
        before = phase
        if drift > DRIFT_LIMIT_MV:
            raise SettleError(f"{label}: the wells still drift by {drift:.3f} mV over the last {DRIFT_CYCLES} "
                              f"cycles, so the phase is too short to give a settled voltage")
        if cycles >= count - DRIFT_CYCLES:
            raise SettleError(f"{label}: {cycles} cycles leave too little of the phase to check the drift")
        tag = "" if counted else " (return, not a search change)"
        selects = ", ".join(f"{sign}/{code}/{half}" for sign, code, half in settings)
        batch.progress(f"{corner}: {label}{tag}: sign/code/half {selects}, step {step:.1f} mV, "
                       f"{cycles} cycles to {WINDOW_MV:g} mV, worst {well}, drift {drift:.3f} mV")

        # The warm-up must also settle the taps and half-way nodes for the later probes
        if label.startswith("warm-up"):
            string, node, _, string_drift = settle_cycles(phase, string_nodes())
            if string_drift > DRIFT_LIMIT_MV:
                raise SettleError(f"{label}: the string still drifts by {string_drift:.3f} mV")
            batch.progress(f"{corner}: {label}: string {string} cycles to {WINDOW_MV:g} mV, worst {node}")
            warmup = max(cycles, string)
        elif counted:
            worst_change = max(worst_change, cycles)
    batch.report("warmup_cycles", warmup)
    batch.report("settle_cycles", worst_change)


if __name__ == "__main__":
    try:
        main()
    except (SettleError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""Power-up trim search on the sense path at one corner and mismatch draw"""

import argparse
import os
import re
import sys
import time

from bench_env import bench_paths, progress, report, run_bench, setting
from search import SETTINGS, find_offsets
from simulator import Session, SimulationError
from slice_bench import (AMPLIFIERS, PERIOD_NS, ROOT, STOP_NS, SliceRun, pwl_text, search_stop_ns,
                         search_wave, warmup_evaluations)

sys.path.insert(0, os.path.join(ROOT, "spice"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import batch  # noqa: E402
import bitcell_array  # noqa: E402

SEQUENCER = os.path.join(ROOT, "build", "sequencer_search.spice")
RESET_RELEASE_NS = 5.0
EDGE_NS = 0.2

# The search takes about 1,020 cycles. Let the transient run on well past that, so a search
# that never raises trim_done stops the bench rather than the simulator.
SEARCH_LIMIT_CYCLES = 1400

# Cycles between trim_done and the first test-mode read: one to latch ce and test_en,
# one for tm to reach the test switch, and one spare.
TEST_ENTRY_CYCLES = 3

MEASURE_RELTOL = 1e-4

# Static cycles ahead of the test-mode reads at given codes. The wells hold their taps
# through reset, so the offset search's own warm-up covers them.
STATIC_CYCLES = 4

# Read group 3, the columns that the model's line run also uses
GROUP = 3
PINS_HIGH = {"addr4", "addr5", "trim_auto", "trim_en"}
PINS_LOW = ["ce", "we", "test_en", "addr0", "addr1", "addr2", "addr3", "din0", "din1", "din2", "din3"] + \
    [f"trim{bit}" for bit in range(4 * AMPLIFIERS)]


def edge_ns(cycle):
    """Rising clock edge that opens a cycle. Cycle k runs from 20k ns."""
    return cycle * PERIOD_NS


def sequencer_ports(path=SEQUENCER):
    """Port names of the routed sequencer's subcircuit, in order."""
    if not os.path.isfile(path):
        raise SimulationError(f"no routed sequencer netlist {path} (make sequencer)")
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    found = re.search(r"^\.subckt\s+sequencer\s+(.*)$", text, re.M | re.I)
    if not found:
        raise SimulationError(f"no .subckt sequencer in {path}")
    return found[1].split()


def sequencer_line(ports):
    """The sequencer's instance, its ports tied to the deck's nets of the same names."""
    needed = {"clk", "rst_n", "trim_auto", "trim_en", "cal", "trim_done", "vdd", "vss"}
    needed |= {f"trim_q{bit}" for bit in range(4 * AMPLIFIERS)} | {f"half{i}" for i in range(AMPLIFIERS)}
    needed |= {f"q{i}" for i in range(AMPLIFIERS)}
    missing = sorted(needed - set(ports))
    if missing:
        raise SimulationError("the routed sequencer has no port " + ", ".join(missing))
    return "xsequencer " + " ".join(ports) + " sequencer"


def column_lines():
    """Bitlines of the read group: precharge, 16 cells with their wordlines off, and wire."""
    lines = []
    for column in range(bitcell_array.COLUMNS):
        if column % 4 != GROUP:
            continue
        lines.append(f"xprecharge{column} bl{column} blb{column} pre_n vdd precharge")
        for row in range(bitcell_array.ROWS):
            lines.append(f"xcell_{row}_{column} bl{column} blb{column} vss vdd vss bitcell")
            lines.append(f".ic v(xcell_{row}_{column}.q)=0")
        lines.append(f"cwire_bl{column} bl{column} vss {bitcell_array.BITLINE_WIRE_FF:g}f")
        lines.append(f"cwire_blb{column} blb{column} vss {bitcell_array.BITLINE_WIRE_FF:g}f")
    return lines


def pin_lines(vdd, codes=None):
    """Pins through kit buffers, as the whole-macro stimulus drives them.

    With codes given, trim_auto is low and trim[15:0] holds the codes, and every
    source stays in place, so the deck draws the same mismatch as the search's.
    """
    levels = {name: vdd for name in PINS_HIGH}
    levels.update({name: 0.0 for name in PINS_LOW})
    if codes is not None:
        levels["trim_auto"] = 0.0
        levels.update({f"trim{bit}": vdd * ((codes >> bit) & 1) for bit in range(4 * AMPLIFIERS)})
    period = PERIOD_NS
    lines = [f"v_clk source_clk 0 pulse(0 {vdd} {edge_ns(1):g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{period / 2 - EDGE_NS:g}n {period:g}n)",
             f"v_rst_n source_rst_n 0 pwl(0 0 {RESET_RELEASE_NS:g}n 0 {RESET_RELEASE_NS + EDGE_NS:g}n {vdd})"]
    lines += [f"v_{name} source_{name} 0 pwl(0 {levels[name]:g})" for name in sorted(PINS_HIGH) + PINS_LOW]
    for name in ["clk", "rst_n"] + sorted(PINS_HIGH) + PINS_LOW:
        lines.append(f"xbuffer_{name} source_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return lines


def saved_nodes():
    nodes = ["trim_done", "sae"] + [f"trim_q{bit}" for bit in range(4 * AMPLIFIERS)]
    nodes += [f"half{i}" for i in range(AMPLIFIERS)]
    nodes += [f"pwa{i}" for i in range(AMPLIFIERS)] + [f"pwb{i}" for i in range(AMPLIFIERS)]
    nodes += [f"out{i}" for i in range(AMPLIFIERS)] + [f"outb{i}" for i in range(AMPLIFIERS)]
    nodes += [f"t{k}" for k in range(1, 8)] + [f"m{k}" for k in range(1, 8)] + ["level"]
    return nodes


def write_deck(path, header, netlist, vdd, ports, codes=None):
    taps = " ".join(f"t{k}" for k in range(1, 8))
    halves = " ".join(f"m{k}" for k in range(1, 8))
    lines = ["* Power-up trim search on the sense path",
             f".include {header}",
             f".include {netlist}",
             f".include {SEQUENCER}",
             "",
             f"vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             ""]
    lines += pin_lines(vdd, codes)
    lines += ["",
              "* tester drive, 50 Ohm source and an estimated 1 pF of pin and pad",
              f"vtest_p source_p 0 {vdd - 0.05}",
              f"vtest_n source_n 0 {vdd - 0.05}",
              "rtest_p source_p ta_p 50",
              "rtest_n source_n ta_n 50",
              "cpin_p ta_p 0 1p",
              "cpin_n ta_n 0 1p",
              "",
              sequencer_line(ports),
              "xtimer rclk wclk tm wl_en sae pre_n vdd vss sense_timer",
              ""]
    lines += column_lines()
    bitlines = " ".join(f"bl{c}" if c % 4 == GROUP else "vdd" for c in range(bitcell_array.COLUMNS))
    complements = " ".join(f"blb{c}" if c % 4 == GROUP else "vdd" for c in range(bitcell_array.COLUMNS))
    lines += ["",
              f"xmux {bitlines}",
              f"+ {complements}",
              "+ a4 a5 rd_en rclk wclk pre_n tm din_l0 din_l1 din_l2 din_l3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3",
              "+ vdd vss column_mux",
              "xtest ta_p ta_n tm cal level dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd vss test_switch",
              "xlevel cal level vdd vss cal_level",
              "xsense dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 sae pwa0 pwa1 pwa2 pwa3 pwb0 pwb1 pwb2 pwb3",
              "+ out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd vss sense_columns",
              "",
              f"xstring trim_en {taps} {halves} vdd vss trim_string"]
    for i in range(AMPLIFIERS):
        bits = " ".join(f"trim_q{4 * i + bit}" for bit in range(4))
        lines.append(f"xwell{i} {taps} {halves} {bits} half{i} pwa{i} pwb{i} vdd vss well_bias")
    lines.append("")
    for i in range(AMPLIFIERS):
        lines += [f"xlatch{i} out{i} outb{i} q{i} vdd vss output_latch",
                  f"xload{i} q{i} vss vss vdd vdd qn{i} sky130_fd_sc_hd__inv_1",
                  f"cload{i} q{i} vss 20f"]
    lines += ["",
              "* The search runs at the default reltol of 1e-3. The trim bench's 1e-5 gave two",
              "* cycles a CPU minute on this deck, too slow for a 1,018-cycle search.",
              ".options bypass=1",
              ".save " + " ".join(f"v({node})" for node in saved_nodes()),
              ".end"]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def logic_word(levels, vdd):
    """Bits read at one time, as an integer, first bit lowest."""
    word = 0
    for bit, value in enumerate(levels):
        if abs(value - vdd / 2) < vdd / 4:
            raise SimulationError(f"bit {bit} at {value:.3f} V is neither low nor high")
        word |= (value > vdd / 2) << bit
    return word


def well_nodes(trim_q, halves):
    """String node on each well (pwa, pwb) of every amplifier, None for ground."""
    nodes = []
    for i in range(AMPLIFIERS):
        code = (trim_q >> (4 * i)) & 7
        sign = (trim_q >> (4 * i + 3)) & 1
        node = None if code == 0 else (f"m{code}" if (halves >> i) & 1 else f"t{code}")
        nodes.append((node, None) if sign else (None, node))
    return nodes


def settle_errors(selections, samples, settled):
    """Largest |well - settled| at the first decision after each change of the selection.

    selections[c] is the (trim_q, half) word in cycle c, samples[c] maps each well to its
    voltage just before that cycle's sae, and settled maps a string node to its settled
    voltage. A probe ends with three decisions, so the first decision after a change is
    three cycles before the next change, or the cycle of trim_done after the last change.
    """
    changes = [c for c in range(1, len(selections)) if selections[c] != selections[c - 1]]
    errors = []
    for k, change in enumerate(changes):
        first = changes[k + 1] - 3 if k + 1 < len(changes) else len(selections) - 1
        if first < change:
            raise SimulationError(f"the selection changed again {first - change + 3} cycles after cycle {change}")
        trim_q, halves = selections[first]
        worst = 0.0
        for i, (node_a, node_b) in enumerate(well_nodes(trim_q, halves)):
            for well, node in ((f"pwa{i}", node_a), (f"pwb{i}", node_b)):
                target = settled[node] if node else 0.0
                worst = max(worst, abs(samples[first][well] - target))
        errors.append((change, first, worst))
    return errors


class SearchRun(SliceRun):
    """The sense path with the routed sequencer, from reset through the search and a test-mode measurement."""

    def __init__(self, folder, header, netlist, vdd, codes=None):
        self.vdd = vdd
        self.common = vdd - 0.05
        self.deck = os.path.join(folder, "trimsearch_run.sp")
        write_deck(self.deck, header, netlist, vdd, sequencer_ports(), codes)
        self.session = Session(os.path.join(folder, "ngspice.log"))
        self.session.load(self.deck)
        self.settings = None
        self.cycles_run = 0
        self.transients = 0
        self.trim_changes = 0

    def run_search(self):
        """Run from reset until trim_done rises, and return when it rose (ns)."""
        limit = edge_ns(SEARCH_LIMIT_CYCLES)
        self.session.command(f"stop when v(trim_done) > {self.vdd / 2:.6g}")
        self.session.command(f"tran 0.1n {limit:g}n 0 1n")
        self.transients += 1
        self._clear_stops()
        times = self.session.vector("time")
        done = self.session.vector("trim_done")
        if done[-1] < self.vdd / 2 or times[-1] > limit * 1e-9 - 1e-12:
            raise SimulationError(f"trim_done did not rise within {SEARCH_LIMIT_CYCLES} cycles")
        return times[-1] * 1e9

    def run_static(self, cycles):
        """Run static mode for a number of cycles, and return the last of them."""
        self._stop_at(edge_ns(cycles))
        self.session.command(f"tran 0.1n {edge_ns(SEARCH_LIMIT_CYCLES):g}n 0 1n")
        self.transients += 1
        self._clear_stops()
        return cycles - 1

    def search_record(self, done_cycle):
        """Selection and well voltages of each cycle up to trim_done, and the string's settled voltages."""
        times = self.session.vector("time")
        sae = self.session.vector("sae")
        wells = {name: self.session.vector(name) for name in
                 [f"pwa{i}" for i in range(AMPLIFIERS)] + [f"pwb{i}" for i in range(AMPLIFIERS)]}
        trim_bits = [self.session.vector(f"trim_q{bit}") for bit in range(4 * AMPLIFIERS)]
        half_bits = [self.session.vector(f"half{i}") for i in range(AMPLIFIERS)]

        # The operating point holds the string with no well drawing on it
        settled = {f"{kind}{k}": self.session.vector(f"{kind}{k}")[0] for kind in "tm" for k in range(1, 8)}

        selections, samples = [], []
        k = 0
        for cycle in range(done_cycle + 1):
            start, middle = edge_ns(cycle) * 1e-9, (edge_ns(cycle) + PERIOD_NS / 2) * 1e-9

            # Sample the wells just before sae, or 1.5 ns into a cycle without one
            while k + 1 < len(times) and times[k + 1] <= start:
                k += 1
            when = start + 1.5e-9
            j = k
            while j + 1 < len(times) and times[j + 1] <= middle:
                if sae[j] < self.vdd / 2 <= sae[j + 1]:
                    when = times[j] - 20e-12
                    break
                j += 1
            when = min(when, times[-1])
            bits = [batch.value_at(times, wave, when, SimulationError) for wave in trim_bits + half_bits]
            selections.append((logic_word(bits[:len(trim_bits)], self.vdd),
                               logic_word(bits[len(trim_bits):], self.vdd)))
            samples.append({name: batch.value_at(times, wave, when, SimulationError) for name, wave in wells.items()})
        return selections, samples, settled

    def chosen_settings(self):
        word = logic_word([self.session.vector(f"trim_q{bit}")[-1] for bit in range(4 * AMPLIFIERS)], self.vdd)
        return word, [((word >> (4 * i + 3)) & 1, (word >> (4 * i)) & 7) for i in range(AMPLIFIERS)]

    def enter_test_mode(self, done_cycle):
        """Raise ce and test_en after trim_done, and stop where the first read cycle begins."""

        # Tighten the tolerance for the offset search, where decisions near balance moved
        # by up to 0.6 mV between 1e-4 and 1e-5 on the slice
        self.session.command(f"option reltol={MEASURE_RELTOL:g}")
        rise = edge_ns(done_cycle + 1) + 1.0
        for name in ("ce", "test_en"):
            self._alter(f"v_{name}", "pwl", pwl_text([(0.0, 0.0), (rise, 0.0), (rise + EDGE_NS, self.vdd)]))
        first = done_cycle + 1 + TEST_ENTRY_CYCLES
        self._stop_at(edge_ns(first - 1) + STOP_NS)
        self.session.command("resume")
        self._clear_stops()
        times = self.session.vector("time")
        return {"transient": self.transients, "trim_changes": self.trim_changes, "point": len(times) - 1,
                "cycle": first, "held": 0.0}

    def test_evaluation(self, search):
        """evaluate(probes) for an offset search through the tester pins, continuing the transient."""
        state = {"warm": False}

        def run(differentials_mv):
            levels = [d * 1e-3 / 2 for d in differentials_mv]
            warmup = 0
            if not state["warm"]:
                warmup = warmup_evaluations(1)
                levels = [levels[0]] * warmup + levels
                state["warm"] = True
            first = search["cycle"]
            self._alter("vtest_p", "pwl", pwl_text(search_wave(levels, self.common, 1, first, search["held"])))
            self._alter("vtest_n", "pwl", pwl_text(search_wave([-h for h in levels], self.common, 1, first,
                                                               -search["held"])))
            self._stop_at(search_stop_ns(first, len(levels), 1))
            self.session.command("resume")
            return self._search_decisions(search, levels, 1, warmup)
        return run


def setting_index(setting_pair):
    return SETTINGS.index(setting_pair)


def test_mode_offsets(run, last_cycle):
    """Offsets of the four amplifiers through the tester pins, after the given cycle."""
    search = run.enter_test_mode(last_cycle)
    return find_offsets(run.test_evaluation(search), AMPLIFIERS)


def measure_codes(run, sample, codes, start):
    """Offsets at given codes in static mode, on the search's deck and mismatch draw."""
    progress(f"sample {sample}: static mode with trim[15:0] at {codes:04x}")
    after = test_mode_offsets(run, run.run_static(STATIC_CYCLES))
    progress(f"sample {sample}: offsets at {codes:04x} {' '.join(f'{v:.3f}' for v in after)} mV")
    for value in after:
        report("residual_mv", value)
    progress(f"sample {sample}: {run.cycles_run} measured cycles, {time.process_time() - start:.1f} s CPU")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=lambda text: int(text, 16),
                        help="measure at these trim codes (hex, laid out like trim_q) in static mode "
                             "instead of running the search")
    options = parser.parse_args()
    folder, header, netlist = bench_paths()
    vdd = float(setting("SIGNOFF_VDD"))
    sample = setting("SIGNOFF_SEED")
    start = time.process_time()
    run = SearchRun(folder, header, netlist, vdd, options.codes)
    if options.codes is not None:
        measure_codes(run, sample, options.codes, start)
        return

    # Run the search from the rise of rst_n
    progress(f"sample {sample}: search from reset")
    done_ns = run.run_search()
    done_cycle = int(done_ns // PERIOD_NS)
    reset_cycles = (done_ns - RESET_RELEASE_NS) / PERIOD_NS
    word, chosen = run.chosen_settings()
    progress(f"sample {sample}: trim_done in cycle {done_cycle}, trim_q {word:04x}, settings (sign, code) {chosen}")

    # Check the wells at the first decision after each change
    selections, samples, settled = run.search_record(done_cycle)
    errors = settle_errors(selections, samples, settled)
    for change, first, worst in errors:
        progress(f"sample {sample}: change in cycle {change}, first decision in cycle {first}, "
                 f"largest well error {worst * 1e3:.3f} mV")

    # Measure the offsets at the chosen codes through the tester pins
    after = test_mode_offsets(run, done_cycle)
    progress(f"sample {sample}: offsets at the chosen settings {' '.join(f'{v:.3f}' for v in after)} mV")

    report("cycles", reset_cycles)
    report("settle_mv", max(worst for _, _, worst in errors) * 1e3)
    for value in after:
        report("residual_mv", value)
    for sign, code in chosen:
        report("setting_index", setting_index((sign, code)))
    progress(f"sample {sample}: {run.cycles_run} measured cycles, {time.process_time() - start:.1f} s CPU")


if __name__ == "__main__":
    run_bench(main)

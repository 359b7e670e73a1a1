"""Sense slice runs through one ngspice session"""

import os
import re

from simulator import Session, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMPLIFIERS = 4
PERIOD_NS = 20.0
SAE_RISE_NS = 1.5
SAE_FALL_NS = 10.0
SAMPLE_NS = 9.5
INPUT_MOVE_NS = 13.0
EDGE_NS = 0.2
MAX_LEVELS = 24
WARMUP_NS = 160.0
COMMAND_LIMIT = 1000

# A search round stops after sae falls in its last cycle and before the pin moves. A
# search that continues its transient gets an end of 200 cycles, which it never reaches.
STOP_NS = 12.0
SEARCH_END_NS = 4000.0


def setting_bits(sign, code):
    """Static trim bits of one amplifier: code0, code1, code2, sign."""
    if sign not in (0, 1) or not 0 <= code <= 7:
        raise ValueError(f"no trim setting sign {sign} code {code}")
    return [(code >> 0) & 1, (code >> 1) & 1, (code >> 2) & 1, sign]


def write_deck(path, header, netlist, vdd, common):
    trims = " ".join(f"trim{k}" for k in range(4 * AMPLIFIERS))
    outs = " ".join(f"out{i}" for i in range(AMPLIFIERS)) + " " + " ".join(f"outb{i}" for i in range(AMPLIFIERS))
    lines = ["* Sense slice trim run",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(ROOT, 'benches', 'sense_slice.spice')}",
             "",
             f"vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vtrim_en trim_en 0 {vdd}",
             f"vtm tm 0 {vdd}",
             "",
             "* tester drive, 50 Ohm source and an estimated 1 pF of pin and pad",
             f"vtest_p source_p 0 {common}",
             f"vtest_n source_n 0 {common}",
             "rtest_p source_p ta_p 50",
             "rtest_n source_n ta_n 50",
             "cpin_p ta_p 0 1p",
             "cpin_n ta_n 0 1p",
             "",
             "vsae sae_in 0 0"]
    lines += [f"vtrim{k} trim{k} 0 0" for k in range(4 * AMPLIFIERS)]
    lines += ["",
              f"xslice ta_p ta_n tm sae_in trim_en {trims} {outs} vdd vss sense_slice",
              "",
              "* Decisions near balance move by up to 0.6 mV at reltol 1e-4, so tighten it.",
              ".options reltol=1e-5",
              "* Bypass devices whose terminal voltages did not move: the trim bench's figures on",
              "* four samples at tt came out the same with and without it, in a fifth less CPU time.",
              ".options bypass=1",
              ".save " + " ".join(f"v(out{i}) v(outb{i})" for i in range(AMPLIFIERS)),
              ".end"]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def sae_pulse(every, vdd):
    """PULSE of sae_in that fires in the last cycle of every group of every cycles."""
    delay = (every - 1) * PERIOD_NS + SAE_RISE_NS
    width = SAE_FALL_NS - SAE_RISE_NS - EDGE_NS
    return [0.0, vdd, delay * 1e-9, EDGE_NS * 1e-9, EDGE_NS * 1e-9, width * 1e-9, every * PERIOD_NS * 1e-9]


def search_wave(levels, common, every, first_cycle, held=None):
    """PWL points of one tester pin for a search round that starts at cycle first_cycle.

    levels[k] is held through group k of every cycles, and the pin moves to the next
    level INPUT_MOVE_NS into the last cycle of a group, after its decision. A round that
    continues a transient gives the level held before it; the pin then moves in the
    cycle before the round, like any other move. The last point lies STOP_NS into the
    last cycle, where the round stops.
    """
    start = first_cycle * PERIOD_NS
    if held is None:
        if first_cycle != 0:
            raise ValueError("a transient's first round starts at cycle 0")
        points = [(0.0, common + levels[0])]
        previous = levels[0]
    else:
        points = [(start - PERIOD_NS + STOP_NS, common + held)]
        previous = held
    for k, level in enumerate(levels):
        if level == previous:
            continue
        move = start + (k * every - 1) * PERIOD_NS + INPUT_MOVE_NS
        points += [(move, common + previous), (move + 4 * EDGE_NS, common + level)]
        previous = level
    points.append((search_stop_ns(first_cycle, len(levels), every), common + levels[-1]))
    return points


def search_stop_ns(first_cycle, count, every):
    return (first_cycle + count * every - 1) * PERIOD_NS + STOP_NS


def vector_text(values):
    return "[ " + " ".join(f"{v:.9g}" for v in values) + " ]"


def pwl_text(points):
    return "[ " + " ".join(f"{t:.6g}n {v:.9g}" for t, v in points) + " ]"


def decisions_at(times, out, outb, sample_times, split=0.05):
    """Decision at each sample time.

    True when outb is below out (inp above inn by more than the offset), False for
    the reverse, and None when the two differ by less than split volts. A latch that
    is still that close after most of the evaluation was balanced on its offset.
    """
    if not (len(times) == len(out) == len(outb)) or len(times) < 2:
        raise SimulationError("waveforms of unequal or no length")
    result = []
    k = 0
    for when in sample_times:
        while k + 1 < len(times) and times[k + 1] <= when:
            k += 1
        if k + 1 >= len(times) or times[k] > when:
            raise SimulationError(f"no waveform at {when * 1e9:.2f} ns")
        span = times[k + 1] - times[k]
        weight = (when - times[k]) / span if span > 0 else 0.0
        high = out[k] + weight * (out[k + 1] - out[k])
        low = outb[k] + weight * (outb[k + 1] - outb[k])
        result.append(None if abs(high - low) < split else low < high)
    return result


def warmup_evaluations(every):
    """Evaluations that cover WARMUP_NS with sae on every cycle or every fourth one.

    WARMUP_NS is five time constants of a tapped well (about 29 ns: 33 kOhm of feed
    and 15 kOhm of switches into 600 fF, the tap held by its reservoir).
    """
    group = every * PERIOD_NS
    return max(1, int(-(-WARMUP_NS // group)))


class SliceRun:
    """The sense slice at one corner and mismatch draw."""

    def __init__(self, folder, header, netlist, vdd, log_name="ngspice.log", common=None):
        self.vdd = vdd

        # Hold the tester pins at the read's common mode, vdd less half the 100 mV
        # design differential, and never at mid-supply. The body-effect slope and the
        # latch share of the offset both change with common mode.
        self.common = vdd - 0.05 if common is None else common

        self.deck = os.path.join(folder, "sense_slice_run.sp")
        write_deck(self.deck, header, netlist, vdd, self.common)
        self.session = Session(os.path.join(folder, log_name))
        self.session.load(self.deck)
        self.settings = [(0, 0)] * AMPLIFIERS
        self.cycles_run = 0
        self.transients = 0
        self.trim_changes = 0

    def set_trim(self, settings):
        for i, (sign, code) in enumerate(settings):
            for bit, level in enumerate(setting_bits(sign, code)):
                self.session.command(f"alter vtrim{4 * i + bit} dc = {level * self.vdd}")
        self.settings = list(settings)
        self.trim_changes += 1

    def search_evaluation(self, every=1, continued=True, common=None):
        """evaluate(probes) for the rounds of one offset search at the present setting.

        The first round starts from the operating point and evaluates its first level
        for at least WARMUP_NS, so the wells reach their periodic state before the first
        decision, and it stops STOP_NS into its last cycle. Each later round continues the
        same transient from where the last one stopped, without a warm-up, because
        neither the setting nor the rate of sae has changed. A new setting or another
        transient in between ends the search. With continued False every round starts
        afresh like the first, so each decision has only its own round's history. The
        tester pins sit at common volts, or at the run's common mode when it is None.
        """
        search = {"transient": None, "common": self.common if common is None else common}

        def run(differentials_mv):
            result = [[] for _ in range(AMPLIFIERS)]
            for first in range(0, len(differentials_mv), MAX_LEVELS):
                chunk = list(differentials_mv[first:first + MAX_LEVELS])
                if search["transient"] is None or not continued:
                    part = self._start_search(search, chunk, every, continued)
                else:
                    part = self._continue_search(search, chunk, every)
                for row, decisions in zip(result, part):
                    row.extend(decisions)
            return result
        return run

    def _start_search(self, search, differentials_mv, every, continued):
        warmup = warmup_evaluations(every)
        levels = [d * 1e-3 / 2 for d in [differentials_mv[0]] * warmup + differentials_mv]
        common = search["common"]
        self._alter("vtest_p", "pwl", pwl_text(search_wave(levels, common, every, 0)))
        self._alter("vtest_n", "pwl", pwl_text(search_wave([-h for h in levels], common, every, 0)))
        self._alter("vsae", "pulse", vector_text(sae_pulse(every, self.vdd)))
        stop = search_stop_ns(0, len(levels), every)

        # A round that will not be continued simply ends at its stop. Either way the
        # step limit is 1 ns, which agrees with a 20 ps one to within the search resolution.
        if continued:
            self._stop_at(stop)
            self.session.command(f"tran 1n {SEARCH_END_NS:.6g}n 0 1n")
        else:
            self.session.command(f"tran 1n {stop:.6g}n")
        self.transients += 1
        search.update(transient=self.transients, trim_changes=self.trim_changes, point=0, cycle=0)
        return self._search_decisions(search, levels, every, warmup)

    def _continue_search(self, search, differentials_mv, every):
        if search["transient"] != self.transients or search["trim_changes"] != self.trim_changes:
            raise SimulationError("an offset search continued after its transient or setting changed")
        levels = [d * 1e-3 / 2 for d in differentials_mv]
        first, common = search["cycle"], search["common"]
        self._alter("vtest_p", "pwl", pwl_text(search_wave(levels, common, every, first, search["held"])))
        self._alter("vtest_n", "pwl", pwl_text(search_wave([-h for h in levels], common, every, first,
                                                           -search["held"])))
        self._stop_at(search_stop_ns(first, len(levels), every))
        self.session.command("resume")
        return self._search_decisions(search, levels, every, 0)

    def _stop_at(self, when_ns):
        self.session.command(f"stop when time >= {(when_ns - 1e-3) * 1e-9:.12g}")

    def _clear_stops(self):
        # ngspice keeps the deck's .save in the same list as the stops, and without it
        # saves every node, so delete the stops alone
        for line in self.session.command("status"):
            number = re.match(r"\s*(\d+)\s+stop\b", line)
            if number:
                self.session.command(f"delete {number[1]}")

    def _search_decisions(self, search, levels, every, warmup):
        first = search["cycle"]
        cycles = len(levels) * every
        stop = search_stop_ns(first, len(levels), every) * 1e-9
        self._clear_stops()
        times = self.session.vector("time", search["point"])

        # The round stops on the last corner of the tester waveform, or on the breakpoint
        # that ngspice puts 1 ps before it for the stop. A later stop means the transient
        # ran on, and the next round would start in the wrong place.
        if abs(times[-1] - stop) > 2e-12:
            raise SimulationError(f"search round stopped at {times[-1] * 1e9:.4f} ns, not {stop * 1e9:.4f} ns")
        samples = [(first + (k + 1) * every - 1) * PERIOD_NS + SAMPLE_NS for k in range(len(levels))][warmup:]
        samples = [when * 1e-9 for when in samples]
        result = []
        for i in range(AMPLIFIERS):
            out = self.session.vector(f"out{i}", search["point"])
            outb = self.session.vector(f"outb{i}", search["point"])
            result.append(decisions_at(times, out, outb, samples))
        search.update(point=search["point"] + len(times) - 1, cycle=first + cycles, held=levels[-1])
        self.cycles_run += cycles
        return result

    def _alter(self, source, kind, text):
        # ngspice cuts a command line near 1024 characters, which would silently
        # shorten the waveform, so refuse anything longer.
        line = f"alter @{source}[{kind}] = {text}"
        if len(line) > COMMAND_LIMIT:
            raise SimulationError(f"waveform of {source} too long for one command ({len(line)} characters)")
        self.session.command(line)

#!/usr/bin/env python3
"""Whole-macro stimulus writer"""

import pathlib
import sys

PERIOD_NS = 20
FIRST_EDGE_NS = 20
INPUT_DELAY_NS = 1
EDGE_NS = 0.2
RESET_RELEASE_NS = 5
COMMON_MODE_DROP = 0.05
# Untrimmed offsets reach about 26 mV on 30 samples, so 100 mV of test differential is
# resolved by its sign alone on every amplifier, with no trim code set.
TEST_DIFFERENTIAL = 0.1
TESTER_OHMS = 50
TESTER_PIN_FARADS = "1p"
ROWS = 16
GROUPS = 4
BITS = 4
WORDS = ROWS * GROUPS
KINDS = ("write", "read", "test", "idle", "pause")
HERE = pathlib.Path(__file__).resolve().parent


def edge(cycle):
    """Rising clock edge of a cycle, in ns."""
    return FIRST_EDGE_NS + PERIOD_NS * cycle


def checkerboard(word, inverse=False):
    """Physical checkerboard: bit b of a word sits at row addr[3:0], column 4b + addr[5:4]."""
    row, group = word % ROWS, word // ROWS
    value = (row + group + inverse) % 2
    return [value] * BITS


def cell_of(word, bit):
    return word % ROWS, BITS * bit + word // ROWS


def array_ic(contents):
    """.ic lines that pull the low node of every cell to ground, so no cell starts metastable."""
    lines = []
    for word in range(WORDS):
        for bit, value in enumerate(contents(word)):
            row, column = cell_of(word, bit)
            node = "qb" if value else "q"
            lines.append(f".ic v(xdut.xarray.xcell_{row}_{column}.{node})=0")
    return lines


def pwl(points):
    """PWL text from (time in ns, level) steps, each edge EDGE_NS long."""
    text, level = [f"0 {points[0][1]}"], points[0][1]
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:g}n {level} {time + EDGE_NS:g}n {new}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


def pins(operations, trim, clocked=True):
    """Waveform of every input pin for a list of (kind, word, data) operations."""
    for cycle, (kind, word, data) in enumerate(operations):
        if kind not in KINDS:
            raise ValueError(f"unknown operation {kind!r} in cycle {cycle}")
        if kind == "test" and data not in (1, -1):
            raise ValueError(f"test cycle {cycle} needs a sign of +1 or -1, not {data!r}")

    # A pause holds clk low for one period
    clock = [(0, "0")]
    for cycle, (kind, word, data) in enumerate(operations if clocked else []):
        if kind != "pause":
            clock += [(edge(cycle), "{vdd}"), (edge(cycle) + PERIOD_NS / 2, "0")]
    waves = {"clk": clock, "rst_n": [(0, "0"), (RESET_RELEASE_NS, "{vdd}")]}

    # Inputs of each cycle change just after the previous rising edge, while clk is high.
    names = ["ce", "we", "test_en"] + [f"addr{bit}" for bit in range(6)] + [f"din{bit}" for bit in range(BITS)]
    for name in names:
        waves[name] = []
    for cycle, (kind, word, data) in enumerate(operations):
        time = 0 if cycle == 0 else edge(cycle - 1) + INPUT_DELAY_NS
        values = {
            "ce": kind in ("write", "read", "test"),
            "we": kind == "write",
            "test_en": kind == "test",
        }
        for bit in range(6):
            values[f"addr{bit}"] = (word >> bit) & 1
        for bit in range(BITS):
            values[f"din{bit}"] = data[bit] if kind == "write" else 0
        for name in names:
            waves[name].append((time, level(values[name])))

    # Static trim pins, with the power-up search off
    waves["trim_auto"] = [(0, "0")]
    waves["trim_en"] = [(0, "{vdd}")]
    for amplifier, (sign, code) in enumerate(trim):
        for bit in range(3):
            waves[f"trim{4 * amplifier + bit}"] = [(0, level((code >> bit) & 1))]
        waves[f"trim{4 * amplifier + 3}"] = [(0, level(sign))]
    return waves


def tester_level(offset):
    drop = COMMON_MODE_DROP - offset
    return f"{{vdd - {drop:g}}}" if drop else "{vdd}"


def tester(operations):
    """Tester pins at the read common mode, split by the test differential in test cycles."""
    waves = {"ta_p": [(0, tester_level(0))], "ta_n": [(0, tester_level(0))]}

    # Move the pins while clk is low in the cycle before, with every amplifier in reset
    for cycle, (kind, word, data) in enumerate(operations):
        if cycle == 0:
            continue
        time = edge(cycle - 1) + PERIOD_NS / 2
        half = data * TEST_DIFFERENTIAL / 2 if kind == "test" else 0
        waves["ta_p"].append((time, tester_level(half)))
        waves["ta_n"].append((time, tester_level(-half)))
    return waves


def tester_and_array(operations, contents):
    """Tester pin sources and the array's starting state, the tail of every stimulus."""
    lines = ["", f"* tester pins, each its own source of {TESTER_OHMS} Ohm with an estimated {TESTER_PIN_FARADS}F of pin and pad"]
    for name, points in tester(operations).items():
        lines.append(f"v_{name} source_{name} 0 {pwl(points)}")
        lines.append(f"r_{name} source_{name} pad_{name} {TESTER_OHMS}")
        lines.append(f"c_{name} pad_{name} 0 {TESTER_PIN_FARADS}")
        lines.append(f"v_{name}_meter pad_{name} {name} 0")
    return lines + [""] + array_ic(contents)


def stimulus(title, operations, contents, trim=((0, 0),) * 4, clocked=True):
    """Include file: pin sources through kit buffers, and the array's starting state."""
    lines = [f"* {title}", "* Generated by benches/stimulus.py. Do not edit.", ""]
    for name, points in pins(operations, trim, clocked).items():
        lines.append(f"v_{name} source_{name} 0 {pwl(points)}")
        lines.append(f"xbuffer_{name} source_{name} 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines + tester_and_array(operations, contents)) + "\n"


def registered(title, operations, contents, trim=((0, 0),) * 4):
    """Include file: every clocked pin launched by a kit host register on the rising edge.

    Each register takes its cycle's value a quarter period before the edge that launches
    it. The registers start in reset, so the macro stays in reset through cycle 0, which
    must be idle, and leaves it at the first edge.
    """
    if not operations or operations[0][0] != "idle":
        raise ValueError("a registered stimulus needs an idle first cycle")
    waves = pins(operations, trim)
    launched = ["rst_n", "ce", "we", "test_en"] + [f"addr{bit}" for bit in range(6)] + [f"din{bit}" for bit in range(BITS)]
    setup = INPUT_DELAY_NS + PERIOD_NS / 4

    lines = [f"* {title}", "* Generated by benches/stimulus.py. Do not edit.", "",
             f"v_host_reset host_reset 0 pwl(0 0 2n 0 {2 + EDGE_NS:g}n {{vdd}})"]
    for name, points in waves.items():
        if name in launched:
            early = [(0, "{vdd}")] if name == "rst_n" else [(time - setup if time else 0, value) for time, value in points]
            lines.append(f"v_{name} source_{name} 0 {pwl(early)}")
            lines.append(f"xhost_{name} clk source_{name} host_reset 0 0 vio vio host_{name} sky130_fd_sc_hd__dfrtp_1")
            lines.append(f"xbuffer_{name} host_{name} 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
        else:
            lines.append(f"v_{name} source_{name} 0 {pwl(points)}")
            lines.append(f"xbuffer_{name} source_{name} 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines + tester_and_array(operations, contents)) + "\n"


A = [0, 1, 0, 1]
B = [1, 0, 1, 0]
FAR = 63
FULL_CODE = ((0, 7), (1, 7), (0, 7), (1, 7))


def read_operations():
    """Reads of the far word right after a write of the opposite value elsewhere, then reads that keep q."""
    return [
        ("write", FAR, A), ("write", 0, B), ("read", 0, None), ("write", 16, B),
        ("read", FAR, None), ("write", FAR, B), ("write", 16, A), ("read", FAR, None),
        ("write", 0, A), ("read", FAR, None), ("read", 16, None), ("write", 0, B), ("read", 16, None),
        ("idle", 0, None),
    ]


def read():
    return stimulus("Read stimulus", read_operations(), checkerboard, trim=FULL_CODE)


def testmode():
    """Test-mode entry with the clock stopped after a read, test reads of both signs, then a read-back."""
    operations = [
        ("write", FAR, A), ("write", 0, B), ("read", 0, None), ("pause", 0, None),
        ("test", 0, -1), ("test", 0, 1), ("test", 0, 1), ("test", 0, -1),
        ("read", FAR, None), ("read", 0, None), ("idle", 0, None),
    ]
    return stimulus("Test-mode stimulus", operations, checkerboard)


def disturb():
    """Writes whose next address and data arrive while clk is still high, each followed by a read of that next word."""
    operations = [
        ("write", 5, checkerboard(5, True)), ("read", 9, None),
        ("write", 6, A), ("read", 22, None),
        ("write", 40, B), ("read", 57, None),
        ("read", 5, None), ("read", 6, None), ("read", 40, None), ("idle", 0, None),
    ]
    return stimulus("Write disturb stimulus", operations, checkerboard)


def power():
    """Alternating writes and reads over the whole array, from a known array state."""
    operations = []
    for cycle in range(16):
        word = (cycle * 23) % WORDS
        operations.append(("write", word, A if cycle % 2 else B))
        operations.append(("read", (word + 37) % WORDS, None))
    return stimulus("Power stimulus", operations, checkerboard, trim=((0, 3), (1, 3), (0, 3), (1, 3)))


WRITE_READ_PAIRS = 8


def write_read_operations():
    """Pairs of a write and a read of the same word, all zeros and all ones in turn."""
    operations = [("idle", 0, None)]
    for pair in range(WRITE_READ_PAIRS):
        word = (3 * pair) % ROWS + ROWS * (pair % GROUPS)
        operations += [("write", word, [pair % 2] * BITS), ("read", word, None)]
    return operations


def power_write_read():
    return registered("Write and read power stimulus", write_read_operations(), checkerboard,
                      trim=((0, 3), (1, 3), (0, 3), (1, 3)))


def standby():
    """No clock edge after reset, trim at full code."""
    return stimulus("Standby stimulus", [("idle", 0, None)], checkerboard, trim=FULL_CODE, clocked=False)


def march():
    """Checkerboard written to every word and read back, then its inverse."""
    operations = []
    for inverse in (False, True):
        operations += [("write", word, checkerboard(word, inverse)) for word in range(WORDS)]
        operations += [("read", word, None) for word in range(WORDS)]
    return stimulus("March stimulus", operations, lambda word: checkerboard(word, True))


BENCHES = {"march": march, "read": read, "disturb": disturb, "power": power, "power_write_read": power_write_read, "standby": standby, "testmode": testmode}


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, writer in BENCHES.items():
        path = folder / f"{name}_stimulus.spice"
        path.write_text(writer())
        print(f"wrote {path}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

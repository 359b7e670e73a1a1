"""ngspice batch runs and their tables"""

import math
import os
import subprocess
import sys


def read_rows(path, columns, error):
    """Rows of floats from an ngspice wrdata file, each with exactly columns fields."""
    if not os.path.isfile(path):
        raise error(f"no file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise error(f"{path} line {number}: {len(fields)} fields, expected {columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise error(f"{path} line {number}: not a number: {line.strip()}") from None
            if not all(math.isfinite(value) for value in row):
                raise error(f"{path} line {number}: not a finite number: {line.strip()}")
            rows.append(row)
    if len(rows) < 2:
        raise error(f"{path} holds {len(rows)} rows")
    return rows


def run_deck(deck, outputs, error):
    """Run a deck in batch in its own folder, and fail on any error line or missing output."""
    folder = os.path.dirname(deck)
    for name in outputs:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)

    # Run and keep the log beside the deck
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read().splitlines()

    # Check the log and the outputs
    errors = [line for line in text if line.lower().lstrip().startswith("error")
              or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if status != 0 or errors:
        raise error(f"ngspice failed on {os.path.basename(deck)} (status {status}): " + " | ".join(errors[:3]))
    missing = [name for name in outputs if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise error(f"{os.path.basename(deck)} wrote no {', '.join(missing)}")


def setting(name, error):
    """A setting that signoff hands to a command bench, which must be set."""
    value = os.environ.get(name)
    if value is None or value == "":
        raise error(f"{name} is not set")
    return value


def progress(text):
    print(text, file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def value_at(times, values, when, error):
    """Value of a waveform at a time, linearly interpolated, found by bisection."""
    if not times[0] <= when <= times[-1]:
        raise error(f"no waveform at {when * 1e9:.3f} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (when - times[low]) / span if span > 0 else 0.0
    return values[low] + weight * (values[high] - values[low])

"""Settings that signoff hands to a command bench"""

import os
import sys


def setting(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SystemExit(f"error: {name} is not set")
    return value


def bench_paths():
    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SystemExit(f"error: no file {path}")
    os.makedirs(folder, exist_ok=True)
    return folder, header, netlist


def report(name, value):
    print(f"{name} = {value:.4f}", flush=True)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run_bench(main):
    """Run a command bench, and exit non-zero when a simulation or a search fails."""
    from search import SearchError
    from simulator import SimulationError

    try:
        main()
    except (SimulationError, SearchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

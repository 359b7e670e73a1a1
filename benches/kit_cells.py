#!/usr/bin/env python3
"""Kit cells against their extracted layouts"""

import argparse
import os
import re
import sys
import tomllib

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_CELL = re.compile(r"\b(" + KIT_PREFIX + r"\w+)")


class KitCellError(RuntimeError):
    pass


def extracted_cells(config, root="."):
    """Kit cells that a configuration and the files it includes simulate from their extracted layout."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitCellError(f"{config}: {error}") from None

    # Included paths are relative to the project's root
    cells = set()
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        if not path.endswith(".limits.toml"):
            cells |= extracted_cells(os.path.join(root, path), root)
    for entry in data.get("cell", []):
        name = entry.get("name", "")
        if name.startswith(KIT_PREFIX) and entry.get("parasitics") == "c" and "layout" not in entry:
            cells.add(name)
    return cells


def used_cells(path):
    """Kit cells named in a netlist, deck or script."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise KitCellError(f"{path}: {error}") from None
    return set(KIT_CELL.findall(text))


def missing(config, paths, root="."):
    """Each kit cell used in the files that the configuration leaves to the kit's SPICE."""
    extracted = extracted_cells(config, root)
    found = {}
    for path in paths:
        for name in used_cells(path):
            found.setdefault(name, path)
    return {name: path for name, path in found.items() if name not in extracted}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration")
    parser.add_argument("paths", nargs="+", help="netlists, decks and scripts that instantiate kit cells")
    options = parser.parse_args()
    try:
        gaps = missing(options.config, options.paths)
    except KitCellError as error:
        sys.exit(f"kit_cells: {error}")
    print(f"kit_cells: checked {len(options.paths)} files against {options.config}")
    if gaps:
        for name, path in sorted(gaps.items()):
            print(f"kit_cells: {name} in {path} has no extracted [[cell]] entry", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Copy a deck without its .control section, with a .nodeset for every node of a transient record.

The stability bench phases the sampler into phi2 with a short transient. An operating point of its
own would leave the sampler's latches in either state, so the AC analysis runs on this copy, whose
operating point starts from the node voltages at the end of the transient. No node is named: every
node of the record is set, whatever the blocks hold inside.
"""
import argparse
import re
import sys

import rawfile
from rawfile import MeasurementError

# Branch currents, and internal device nodes that a netlist cannot name
_SKIPPED = re.compile(r"#|^i\(|branch", re.IGNORECASE)


def deck_without_control(text):
    kept, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            continue
        if inside:
            if word.startswith(".endc"):
                inside = False
            continue
        if word.startswith(".end") and not word.startswith(".ends"):
            continue
        kept.append(line)
    if inside:
        raise MeasurementError("the deck's .control section has no .endc")
    return kept


def nodesets(raw):
    if raw.time is None:
        raise MeasurementError(f"{raw.path}: not a transient record")
    lines = []
    for name, kind in raw.types.items():
        if kind != "voltage" or _SKIPPED.search(name):
            continue
        match = re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE)
        node = match.group(1) if match else name
        lines.append(f".nodeset v({node})={raw.vectors[name][-1]:.9g}")
    if not lines:
        raise MeasurementError(f"{raw.path}: no node voltages")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the deck that wrote the record")
    parser.add_argument("raw", help="transient record whose last point is kept")
    parser.add_argument("out", help="deck to write")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as handle:
            kept = deck_without_control(handle.read())
        lines = nodesets(rawfile.read(args.raw))
    except OSError as error:
        print(f"hold_state: {error}", file=sys.stderr)
        return 1
    except (rawfile.RawFileError, MeasurementError) as error:
        print(f"hold_state: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("\n".join(kept + ["* node voltages at the end of " + args.raw] + lines
                               + [".end", ""]))
    print(f"hold_state: {len(lines)} nodesets from {args.raw} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_caps.py   parallel cap_cmim units of a netlist as one instance
# ---------------------------------------------------------------------------
"""Merge cap_cmim units that share both nets and size into one instance.

usage: merge_caps.py IN OUT

The first unit of a group keeps its line and gets m=COUNT; the others are
dropped. Every other line is copied unchanged. The kit's cap_cmim puts a
55 mOhm resistor and a node in each unit, and hundreds of them on one
high-impedance net spoil the transient's current balance there.
"""
import sys

MODEL = "cap_cmim"


def parse(line):
    """Return (name, plus, minus, params) of a cap_cmim instance, or None."""
    words = line.split()
    if len(words) < 4 or not words[0][:1] in "xX" or words[3] != MODEL:
        return None
    params = {}
    for word in words[4:]:
        if "=" not in word:
            raise ValueError(f"unparsed word '{word}' in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise ValueError(f"unit without w and l: {line}")
    if "m" in params:
        raise ValueError(f"unit already multiplied: {line}")
    return words[0], words[1], words[2], params


def merge(lines):
    groups = {}
    order = []
    for index, line in enumerate(lines):
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            if parse(line):
                raise ValueError(f"continued cap_cmim line: {line}")
            continue
        unit = parse(line)
        if unit is None:
            continue
        name, plus, minus, params = unit
        key = (plus, minus, params["w"], params["l"])
        if key not in groups:
            groups[key] = [index]
            order.append(key)
        else:
            groups[key].append(index)
    if not groups:
        raise ValueError(f"no {MODEL} instance found")
    first = {indices[0]: len(indices) for indices in groups.values()}
    dropped = {i for indices in groups.values() for i in indices[1:]}
    merged = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index in first and first[index] > 1:
            line = f"{line.rstrip()} m={first[index]}"
        merged.append(line)
    return merged, {key: len(groups[key]) for key in order}


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    lines = open(argv[1]).read().splitlines()
    merged, counts = merge(lines)
    open(argv[2], "w").write("\n".join(merged) + "\n")
    for (plus, minus, width, length), count in counts.items():
        print(f"{plus} {minus} {width} x {length}: {count} units")


if __name__ == "__main__":
    main(sys.argv)

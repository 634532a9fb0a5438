#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_caps.py   parallel cap_cmim units of a netlist as one instance
# ---------------------------------------------------------------------------
"""Merge cap_cmim units that share both nets and size into instances of
at most GROUP units (10 unless given).

usage: merge_caps.py IN OUT [GROUP]

The first unit of each run of GROUP keeps its line and gets m=COUNT; the
others are dropped. Every other line is copied unchanged. The kit's
cap_cmim puts a 55 mOhm resistor and a node in each unit: hundreds of them
on one high-impedance net spoil the transient's current balance there, and
one instance of hundreds spoils the operating point at slow_cold.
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


def merge(lines, group=10):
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
    if group < 1:
        raise ValueError(f"group of {group} units")
    first = {}
    dropped = set()
    for indices in groups.values():
        for start in range(0, len(indices), group):
            run = indices[start:start + group]
            first[run[0]] = len(run)
            dropped.update(run[1:])
    merged = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index in first and first[index] > 1:
            line = f"{line.rstrip()} m={first[index]}"
        merged.append(line)
    return merged, {key: len(groups[key]) for key in order}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    lines = open(argv[1]).read().splitlines()
    merged, counts = merge(lines, int(argv[3]) if len(argv) == 4 else 10)
    open(argv[2], "w").write("\n".join(merged) + "\n")
    for (plus, minus, width, length), count in counts.items():
        print(f"{plus} {minus} {width} x {length}: {count} units")


if __name__ == "__main__":
    main(sys.argv)

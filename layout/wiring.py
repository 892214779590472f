# Extracted wiring capacitance by node class

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Net name patterns of each class, first match wins
CLASSES = [
    ("supplies", r"^(vdd|vss)$"),
    ("clocks", r"(^fin$|^f[123]$|clk_n$)"),
    ("flip-flop outputs", r"_q[ab](_n)?$"),
    ("latch nodes", r"(_x(_n)?|_master(_n)?)$"),
    ("mux outputs", r"_y(_n)?$"),
    ("gate outputs", r"_(ja|jb|m|mo)(_n)?$"),
    ("modulus lines", r"(^mod[0-2](_n)?$|_p_n$|^p[0-2]$)"),
    ("output buffers", r"(_fo_n$|^out(_n)?$)"),
]
UNITS = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}


def capacitance(text):
    """Total capacitance on each net, in fF, from the C elements of a SPICE netlist."""
    totals = defaultdict(float)
    for line in text.splitlines():
        if not line[:1] in "Cc":
            continue
        words = line.split()
        match = re.fullmatch(r"([-+0-9.eE]+)([afp]?)F?", words[3]) if len(words) >= 4 else None
        if match is None:
            raise ValueError(f"unreadable capacitor line: {line}")
        value = float(match.group(1)) * UNITS[match.group(2)]
        for net in words[1:3]:
            totals[net] += value
    if not totals:
        raise ValueError("no capacitors in the netlist")
    return dict(totals)


def by_class(totals):
    """Largest and mean capacitance of each class, in fF, and the nets in no class."""
    groups, other = defaultdict(list), []
    for net, value in totals.items():
        for name, pattern in CLASSES:
            if re.search(pattern, net):
                groups[name].append(value)
                break
        else:
            other.append(net)
    return {name: (max(values), sum(values) / len(values), len(values)) for name, values in groups.items()}, other


def main():
    parser = argparse.ArgumentParser(description="Print the extracted wiring capacitance by node class")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args()
    try:
        table, other = by_class(capacitance(args.netlist.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"wiring: {error}")
    for name, _ in CLASSES:
        if name in table:
            largest, mean, count = table[name]
            print(f"{name:18s} {count:3d} nets  mean {mean:5.1f} fF  largest {largest:5.1f} fF")
    if other:
        print(f"in no class: {' '.join(sorted(other))}")


if __name__ == "__main__":
    main()

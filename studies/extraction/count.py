"""Element counts of Magic's extracted netlists: resistors, capacitors and devices per cell, and the
resistors of each supply net."""

from __future__ import annotations

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("vss", "vdd")


class CountError(RuntimeError):
    pass


@dataclass
class Counts:
    cell: str
    resistors: int = 0
    capacitors: int = 0
    devices: int = 0
    by_net: Counter = field(default_factory=Counter)


def net_of(node: str) -> str:
    """The net a node belongs to: Magic names the pieces of an rc-extracted net NET__PIECE."""
    return node.split("__", 1)[0]


def count(path: Path) -> Counts:
    if not path.is_file():
        raise CountError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((number, text))
    heads = [text.split() for _, text in lines if text.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 2:
        raise CountError(f"{path}: expected one .subckt, found {len(heads)}")
    counts = Counts(heads[0][1])
    for number, text in lines:
        words = text.split()
        kind = words[0][0].upper()
        if kind == ".":
            continue
        if kind == "R" and len(words) >= 4:
            counts.resistors += 1
            first, second = net_of(words[1]), net_of(words[2])
            if first != second:
                raise CountError(f"{path}, line {number}: a resistor joins nets {first} and {second}")
            counts.by_net[first] += 1
        elif kind == "C" and len(words) >= 4:
            counts.capacitors += 1
        elif kind in "XM" and len(words) >= 3:
            counts.devices += 1
        else:
            raise CountError(f"{path}, line {number}: cannot read {text[:60]!r}")
    return counts


def table(all_counts: list[Counts]) -> str:
    rows = ["| cell | R | C | devices | " + " | ".join(f"R on {net}" for net in SUPPLIES) + " | R on other nets |",
            "|---|---|---|---|" + "---|" * (len(SUPPLIES) + 1)]
    for counts in all_counts:
        supplies = [counts.by_net.get(net, 0) for net in SUPPLIES]
        rows.append(f"| {counts.cell} | {counts.resistors:,} | {counts.capacitors:,} | {counts.devices:,} | "
                    + " | ".join(f"{value:,}" for value in supplies)
                    + f" | {counts.resistors - sum(supplies):,} |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        print(table([count(path) for path in arguments.netlists]))
    except CountError as error:
        print(f"count: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""A bench deck run as a signoff command bench, with the kit's xhigh_po made noisy.

signoff runs `python -m eupyx.command_bench benches/NAME.sp FIGURE...` once per corner and
sample, in $SIGNOFF_DIR, with its header (models, temperature, vdd) in $SIGNOFF_HEADER and the
netlist under test in $SIGNOFF_NETLIST. Each named figure must be printed once by the deck."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from . import ngspice
from .sizing.agreement import noisy_xhigh_po
from .sizing.model import SizingError


class BenchError(RuntimeError):
    pass


def _environment(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; this bench runs under 'signoff run'")
    path = Path(value)
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise BenchError(f"${name} names {path}, which is missing")
    return path


# the variables that signoff sets for every run; any other SIGNOFF_NAME is a row's parameter
STANDARD = {"DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP", "SEED", "RES", "CAP", "HBT"}


def row_parameters(environment) -> dict[str, str]:
    """A row's parameters (its `at`), which signoff passes as SIGNOFF_NAME variables."""
    return {key[len("SIGNOFF_"):].lower(): value for key, value in environment.items()
            if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in STANDARD}


def with_parameters(text: str, parameters: dict[str, str]) -> str:
    """The bench with each given parameter's default replaced in its .param lines."""
    for name, value in parameters.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*?\s){re.escape(name)}=\S+")
        text, count = pattern.subn(rf"\g<1>{name}={value}", text)
        if count != 1:
            raise BenchError(f"the row's parameter {name} is set by {count} .param lines of the bench, not one")
    return text


PROBE = re.compile(r"(?i)\bv\(\s*xdut\.([\w.]+)\s*\)")
DUT = re.compile(r"(?im)^xdut\s.*\s(\S+)\s*$")


def _cell_body(netlist: str, cell: str) -> tuple[set[str], set[str]]:
    """The instance names and the node names of a subcircuit, in lower case."""
    lines: list[str] = []
    inside = False
    for raw in netlist.splitlines():
        text = raw.strip()
        words = text.split()
        if not inside:
            inside = len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell
            continue
        if words[:1] and words[0].lower() == ".ends":
            break
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    else:
        if not inside:
            raise BenchError(f"the netlist under test has no subcircuit {cell}")
        raise BenchError(f"the subcircuit {cell} of the netlist under test has no .ends")
    instances = {line.split()[0].lower() for line in lines}
    nodes = {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}
    return instances, nodes


def flat_probes(text: str, netlist: str) -> str:
    """The bench with each probe of an inner net, v(xdut.x1.n), written for the netlist under test.

    signoff rewrites a deck's probes for an extracted netlist, but a command bench writes its own
    deck. Magic's extracted cell is flat and names an inner net x1_n, so a probe whose instance
    x1 is not in the cell takes the flat name, which must be a net of the cell."""
    if not PROBE.search(text):
        return text
    found = DUT.search(text)
    if not found:
        raise BenchError("the bench has no Xdut line, so the cell under test is unknown")
    cell = found.group(1).lower()
    instances, nodes = _cell_body(netlist, cell)

    def probe(match: re.Match) -> str:
        path = match.group(1).lower().split(".")
        if path[0] in instances:
            return match.group(0)
        flat = "_".join(path)
        if flat not in nodes:
            raise BenchError(f"the bench probes xdut.{match.group(1)}, which {cell} holds neither as an "
                             f"instance's net nor as the flat net {flat}")
        return f"v(xdut.{flat})"

    return PROBE.sub(probe, text)


def compose(bench: Path, header: Path, netlist: Path, folder: Path, parameters: dict[str, str] | None = None) -> str:
    """The deck with the noisy wrapper before the header, and the noisy body and netlist after it."""
    wrapper, body = noisy_xhigh_po(folder)
    text = flat_probes(with_parameters(bench.read_text(), parameters or {}), netlist.read_text())
    title, _, rest = text.partition("\n")
    includes = [wrapper, header, body, netlist]
    return title + "\n" + "".join(f".include {path.resolve()}\n" for path in includes) + rest


def main(arguments: list[str]) -> int:
    if len(arguments) < 2:
        print("usage: python -m eupyx.command_bench benches/NAME.sp FIGURE...", file=sys.stderr)
        return 2
    try:
        bench = Path(arguments[0])
        if not bench.is_file():
            raise BenchError(f"bench {bench} is missing")
        folder = _environment("SIGNOFF_DIR")
        deck = compose(bench, _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"), folder,
                       row_parameters(os.environ))
        figures = ngspice.run(deck, folder / "noisy", arguments[1:])
    except (BenchError, SizingError, ngspice.SimulationError, OSError) as error:
        print(f"command bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""A bench deck run as a signoff command bench, with the kit's xhigh_po made noisy.

signoff runs `python -m eupyx.command_bench benches/NAME.sp FIGURE...` once per corner and
sample, in $SIGNOFF_DIR, with its header (models, temperature, vdd) in $SIGNOFF_HEADER and the
netlist under test in $SIGNOFF_NETLIST. Each named figure must be printed once by the deck."""

from __future__ import annotations

import os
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


def compose(bench: Path, header: Path, netlist: Path, folder: Path) -> str:
    """The deck with the noisy wrapper before the header, and the noisy body and netlist after it."""
    wrapper, body = noisy_xhigh_po(folder)
    title, _, rest = bench.read_text().partition("\n")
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
        deck = compose(bench, _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"), folder)
        figures = ngspice.run(deck, folder / "noisy", arguments[1:])
    except (BenchError, SizingError, ngspice.SimulationError, OSError) as error:
        print(f"command bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

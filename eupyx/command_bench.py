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


def compose(bench: Path, header: Path, netlist: Path, folder: Path, parameters: dict[str, str] | None = None) -> str:
    """The deck with the noisy wrapper before the header, and the noisy body and netlist after it."""
    wrapper, body = noisy_xhigh_po(folder)
    title, _, rest = with_parameters(bench.read_text(), parameters or {}).partition("\n")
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

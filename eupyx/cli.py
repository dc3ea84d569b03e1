"""Command line: eupyx build."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .circuit import DescriptionError
from .kits import KitError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="eupyx")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write every netlist and layout of a kit")
    build.add_argument("--kit", required=True)
    build.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    if arguments.command == "build":
        from .build import build as run

        try:
            for path in run(arguments.kit, arguments.out):
                print(f"wrote {path}")
        except (KitError, DescriptionError) as error:
            print(f"eupyx: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

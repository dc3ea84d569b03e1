"""Command line: eupyx build | gmid | study."""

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

    gmid = commands.add_parser("gmid", help="gm/ID tables of a kit's devices from ngspice sweeps")
    gmid.add_argument("--kit", required=True)
    gmid.add_argument("--corner", action="append", help="a corner to sweep (repeatable; default: every locked corner)")
    gmid.add_argument("--device", action="append", help="a device to sweep (repeatable; default: every device)")
    gmid.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores)")
    gmid.add_argument("--out", type=Path, help="output folder (default: build/KIT/gmid)")
    gmid.add_argument("--plot", action="store_true", help="plot the built tables instead of sweeping")
    gmid.add_argument("--chart", type=Path, help="with --plot, where the kit's chart goes")

    study = commands.add_parser("study", help="the reference study and our channel's prediction, equations against ngspice")
    study.add_argument("--case", action="append", help="a case to run (repeatable; default: every case, then the tables and plots)")
    study.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores)")
    study.add_argument("--out", type=Path, default=Path("build/study"), help="run folders (default: build/study)")
    study.add_argument("--doc", type=Path, default=Path("doc"), help="where the tables and plots go (default: doc)")
    arguments = parser.parse_args(argv)

    if arguments.command == "build":
        from .build import build as run

        try:
            for path in run(arguments.kit, arguments.out):
                print(f"wrote {path}")
        except (KitError, DescriptionError) as error:
            print(f"eupyx: {error}", file=sys.stderr)
            return 2

    if arguments.command == "gmid":
        from .gmid.plan import GmidError
        from .ngspice import SimulationError

        out = arguments.out or Path("build") / arguments.kit / "gmid"
        try:
            if arguments.plot:
                from .gmid.plot import plot

                written = plot(arguments.kit, out, arguments.chart)
            else:
                from .gmid.sweep import build as sweep

                written = sweep(arguments.kit, out, arguments.corner, arguments.device, arguments.jobs)
        except (KitError, GmidError, SimulationError) as error:
            print(f"eupyx: {error}", file=sys.stderr)
            return 2
        for path in written:
            print(f"wrote {path}")

    if arguments.command == "study":
        return _study(arguments)
    return 0


def _study(arguments) -> int:
    from frontend import study

    from .gmid.plan import GmidError
    from .gmid.sweep import cores
    from .shaping import ShapingError
    from .study import StudyError, compare

    try:
        cases = study.select(arguments.case)
        results = study.run_cases(cases, arguments.out, arguments.jobs or cores())
    except (StudyError, ShapingError, GmidError, KitError) as error:
        print(f"eupyx: {error}", file=sys.stderr)
        return 2
    disagreements = 0
    for name, (predicted, simulated) in results.items():
        shown = "  ".join(f"{figure} {predicted[figure]:.4g}/{simulated[figure]:.4g}"
                          for figure in ("fwhm_ns", "gain_mv_fc", "enc_e"))
        print(f"{name}: equations/ngspice  {shown}")
        for fault in compare(predicted, simulated):
            print(f"  DISAGREE {fault}")
            disagreements += 1
    if not arguments.case:
        for path in study.write(results, arguments.out, arguments.doc):
            print(f"wrote {path}")
    if disagreements:
        print(f"eupyx: {disagreements} figures of ngspice stray from the equations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

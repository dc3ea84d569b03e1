"""Command line: eupyx build | gmid | study | size."""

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
    build.add_argument("--cell", action="append", help="build only this cell (repeatable; default: every cell)")

    gmid = commands.add_parser("gmid", help="gm/ID tables of a kit's devices from ngspice sweeps")
    gmid.add_argument("--kit", required=True)
    gmid.add_argument("--corner", action="append", help="a corner to sweep (repeatable; default: every locked corner and ss_cold)")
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

    size = commands.add_parser("size", help="size M1, its sink and the time constants for least ENC")
    size.add_argument("--kit", required=True)
    size.add_argument("--out", type=Path, help="the sizing record (default: frontend/sizing/KIT.toml)")
    size.add_argument("--plot", type=Path, help="also chart ENC against M1's current and width into this PNG")

    agree = commands.add_parser("agree", help="the sizing's gm, Cgg and ENC against ngspice at tt and ss_hot")
    agree.add_argument("--kit", required=True)
    agree.add_argument("--record", type=Path, help="the sizing record (default: frontend/sizing/KIT.toml)")
    agree.add_argument("--values", type=Path, help="signoff's spec/values.csv, for the extracted input device")
    agree.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    agree.add_argument("--out", type=Path, default=Path("build/agreement"))
    agree.add_argument("--table", type=Path, help="also write the figures as an rst table here")
    arguments = parser.parse_args(argv)

    if arguments.command == "build":
        from .build import build as run

        try:
            for path in run(arguments.kit, arguments.out, arguments.cell):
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
    if arguments.command == "size":
        return _size(arguments)
    if arguments.command == "agree":
        return _agree(arguments)
    return 0


def _agree(arguments) -> int:
    import datetime

    from frontend.sizing import PLANS

    from .gmid.plan import GmidError
    from .ngspice import SimulationError
    from .sizing import SizingError
    from .sizing.agreement import LIMITS, figures, pending_rows, table, verdict
    from .sizing.record import read
    from .study import ngspice_version

    if arguments.kit not in PLANS:
        print(f"eupyx: no sizing plan for kit {arguments.kit!r}; the kits are: {', '.join(PLANS)}", file=sys.stderr)
        return 2
    record_path = arguments.record or Path("frontend/sizing") / f"{arguments.kit}.toml"
    try:
        record = read(record_path, arguments.kit)
        run = f"``eupyx agree --kit {arguments.kit}`` on {datetime.date.today().isoformat()} with {ngspice_version()}"
        found = figures(arguments.kit, PLANS[arguments.kit], record, arguments.out, arguments.values, run)
        problems = verdict(found, pending_rows(arguments.pending), arguments.kit)
    except (SizingError, GmidError, KitError, SimulationError, OSError) as error:
        print(f"eupyx: {error}", file=sys.stderr)
        return 2
    for figure in found:
        state = "agrees" if figure.passed else "MISSES"
        print(f"{figure.key}: predicted {figure.predicted:.4g}, ngspice {figure.measured:.4g} "
              f"({figure.deviation * 100:+.1f} %, allowed {LIMITS[figure.quantity] * 100:g} %) {state}")
    if arguments.table:
        arguments.table.parent.mkdir(parents=True, exist_ok=True)
        arguments.table.write_text(table(found, run))
        print(f"wrote {arguments.table}")
    for problem in problems:
        print(f"eupyx: {problem}", file=sys.stderr)
    return 1 if problems else 0


def _size(arguments) -> int:
    from frontend.sizing import GRIDS, PLANS

    from .gmid.plan import GmidError
    from .gmid.table import Tables
    from .sizing import SizingError, evaluate, optimise, violations
    from .sizing.record import text

    if arguments.kit not in PLANS:
        print(f"eupyx: no sizing plan for kit {arguments.kit!r}; the kits are: {', '.join(PLANS)}", file=sys.stderr)
        return 2
    plan, grid = PLANS[arguments.kit], GRIDS[arguments.kit]
    out = arguments.out or Path("frontend/sizing") / f"{arguments.kit}.toml"
    try:
        tables = Tables(arguments.kit)
        search = optimise(plan, grid, tables)
        evaluation = evaluate(plan, search.design, tables)
        broken = violations(plan, evaluation)
        if broken:
            raise SizingError("the chosen design breaks: " + "; ".join(broken))
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".partial")
        partial.write_text(text(plan, search, evaluation))
        partial.replace(out)
        print(f"wrote {out}")
        corner, worst = evaluation.worst()
        print(f"{arguments.kit}: {search.feasible} of {search.candidates} candidates fit; "
              f"ENC {evaluation.enc['tt']['total']:.0f} e at tt, {worst:.0f} e at {corner}")
        if arguments.plot:
            from .sizing.plot import plot

            currents = [value * 1e-6 for value in range(100, 171, 5)]
            print(f"wrote {plot(plan, search.design, tables, arguments.plot, currents, grid.input_fingers)}")
    except (SizingError, GmidError, KitError) as error:
        print(f"eupyx: {error}", file=sys.stderr)
        return 2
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

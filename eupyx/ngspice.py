"""Batch ngspice runs: one folder and one thread each, figures read from 'name = value' lines."""

from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def figures(text: str, names: list[str]) -> dict[str, float]:
    """The named figures from ngspice output; each must appear, parse and be finite."""
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"figure {name} was not printed")
        if len(found[name]) > 1:
            raise SimulationError(f"figure {name} was printed {len(found[name])} times")
        try:
            value = float(found[name][0])
        except ValueError:
            raise SimulationError(f"figure {name} = {found[name][0]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} = {found[name][0]} is not finite")
        values[name] = value
    return values


def header(kit, corner: str = "tt", temp: float = 27, vdd: float | None = None, includes: list[Path] = ()) -> str:
    """Models, temperature and supply, as signoff supplies them to a bench."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    check_models(kit, pdk_root)
    lines = kit.model_lines(pdk_root, corner)
    lines += [f".temp {temp}", f".param vdd={vdd if vdd is not None else kit.SUPPLY}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"


def check_models(kit, pdk_root: str) -> None:
    for path in kit.model_files(pdk_root):
        if not Path(path).is_file():
            raise SimulationError(f"model file {path} is missing")


def init_lines(kit) -> list[str]:
    """The .spiceinit lines a kit needs before its deck is read (OSDI models)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    check_models(kit, pdk_root)
    return kit.spice_init(pdk_root)


def run(deck: str, folder: Path, names: list[str], init: list[str] = ()) -> dict[str, float]:
    """Run `deck` in batch mode in its own folder and return the named figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ngbehavior=hs", *init]) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {folder / 'run.log'}")
    failure = failed_line(output)
    if failure is not None:
        raise SimulationError(f"ngspice: {failure}; see {folder / 'run.log'}")
    return figures(output, names)


def failed_line(output: str) -> str | None:
    """The first line of ngspice output that reports an error or an analysis stopped early."""
    for line in output.splitlines():
        if re.match(r"^\s*error\b", line, re.I) or "fatal" in line.lower():
            return line.strip()
        # an analysis that stops early leaves its vectors short and says so only in passing
        if re.search(r"simulation\(s\) aborted|timestep too small", line, re.I):
            return line.strip()
    return None


def with_header(bench: Path, head: str) -> str:
    """A bench deck with `head` after its title line."""
    title, _, rest = bench.read_text().partition("\n")
    return f"{title}\n{head}{rest}"

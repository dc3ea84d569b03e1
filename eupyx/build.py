"""Writes every view of every cell of one kit."""

from __future__ import annotations

import datetime
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import gdstk

from . import spice
from .circuit import Cell, DescriptionError
from .kits import load
from .layout.afe_layout import afe_layout
from .layout.bias_layout import bias_layout
from .layout.floorplan import drawn
from .layout.csa_layout import csa_layout
from .layout.primitives import guarded_mos, parallel_rc
from .layout.shaper_layout import shaper_layout

# fixed GDS time stamps, so a rebuild gives the same bytes
_EPOCH = datetime.datetime(2000, 1, 1)


@dataclass(frozen=True)
class Entry:
    make: Callable
    source: str
    draw: Callable | None


def catalogue() -> dict[str, Entry]:
    from frontend.afe import afe
    from frontend.bias import bias
    from frontend.csa import csa
    from frontend.csa_feedback import csa_feedback
    from frontend.csa_input import csa_input
    from frontend.shaper import shaper

    return {
        "csa_input": Entry(csa_input, "frontend/csa_input.py", guarded_mos),
        "csa_feedback": Entry(csa_feedback, "frontend/csa_feedback.py", parallel_rc),
        "csa": Entry(csa, "frontend/csa.py", csa_layout),
        "shaper": Entry(shaper, "frontend/shaper.py", shaper_layout),
        "bias": Entry(bias, "frontend/bias.py", bias_layout),
        "afe": Entry(afe, "frontend/afe.py", afe_layout),
    }


def views(kit_name: str, cells: list[str] | None = None) -> dict[str, bytes | str]:
    """Every view of every cell, or of the cells named, by its path under the build folder."""
    kit = load(kit_name)
    entries = catalogue()
    unknown = sorted(set(cells or ()) - set(entries))
    if unknown:
        raise DescriptionError(f"no cell {', '.join(unknown)}; the cells are: {', '.join(entries)}")
    made: dict[str, bytes | str] = {}
    for name, entry in entries.items():
        if cells and name not in cells:
            continue
        cell: Cell = entry.make(kit)
        made[f"spice/{name}.spice"] = spice.netlist(cell, kit, entry.source)
        if entry.draw is not None:
            library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
            top = drawn(entry.draw, cell, kit)
            library.add(top, *top.dependencies(True))
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / f"{name}.gds"
                library.write_gds(str(path), timestamp=_EPOCH)
                made[f"gds/{name}.gds"] = path.read_bytes()
    return made


def build(kit_name: str, out: Path, cells: list[str] | None = None) -> list[Path]:
    """Write every view; nothing is written unless every cell builds."""
    written = []
    for relative, content in views(kit_name, cells).items():
        target = out / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_name(target.name + ".partial")
        if isinstance(content, str):
            partial.write_text(content)
        else:
            partial.write_bytes(content)
        partial.replace(target)
        written.append(target)
    return written

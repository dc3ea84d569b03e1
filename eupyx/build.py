"""Writes every view of every cell of one kit."""

from __future__ import annotations

import datetime
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import gdstk

from . import spice
from .circuit import Cell
from .kits import load
from .layout.primitives import guarded_mos

# fixed GDS time stamps, so a rebuild gives the same bytes
_EPOCH = datetime.datetime(2000, 1, 1)


@dataclass(frozen=True)
class Entry:
    make: Callable
    source: str
    draw: Callable | None


def catalogue() -> dict[str, Entry]:
    from frontend.csa_input import csa_input

    return {
        "csa_input": Entry(csa_input, "frontend/csa_input.py", guarded_mos),
    }


def build(kit_name: str, out: Path, views: Path | None = None) -> list[Path]:
    kit = load(kit_name)
    written = []
    for name, entry in catalogue().items():
        cell: Cell = entry.make(kit)
        text = spice.netlist(cell, kit, entry.source)
        target = out / "spice" / f"{name}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        written.append(target)
        if entry.draw is not None:
            drawing = entry.draw(cell, kit)
            library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
            library.add(drawing.cell)
            target = out / "gds" / f"{name}.gds"
            target.parent.mkdir(parents=True, exist_ok=True)
            library.write_gds(str(target), timestamp=_EPOCH)
            written.append(target)
    return written


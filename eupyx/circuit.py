"""Typed description of cells, in SI units."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class DescriptionError(ValueError):
    pass


def _name(value: str, what: str) -> str:
    if not isinstance(value, str) or not NAME.match(value):
        raise DescriptionError(f"{what} {value!r} is not a valid name (letters, digits, underscore)")
    return value


def _positive(value: float, what: str, low: float, high: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DescriptionError(f"{what} must be a finite number in SI units, got {value!r}")
    if not low <= value <= high:
        raise DescriptionError(f"{what} = {value:g} is outside {low:g} to {high:g} (SI units)")
    return float(value)


def _count(value: int, what: str, low: int = 1, high: int = 1000) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise DescriptionError(f"{what} must be a whole number from {low} to {high}, got {value!r}")
    return value


@dataclass(frozen=True)
class Port:
    name: str
    direction: str = "inout"
    about: str = ""

    def __post_init__(self):
        _name(self.name, "port")
        if self.direction not in ("input", "output", "inout", "supply"):
            raise DescriptionError(f"port {self.name}: direction {self.direction!r} is not input, output, inout or supply")


@dataclass(frozen=True)
class Mos:
    """A transistor of `fingers` equal fingers, `width` each, with optional end dummies."""

    name: str
    device: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1
    dummies: int = 0

    def __post_init__(self):
        _name(self.name, "device")
        for net in (self.drain, self.gate, self.source, self.body):
            _name(net, f"net of {self.name}")
        _positive(self.width, f"{self.name} width", 0.1e-6, 100e-6)
        _positive(self.length, f"{self.name} length", 0.1e-6, 100e-6)
        _count(self.fingers, f"{self.name} fingers")
        _count(self.dummies, f"{self.name} dummies", 0, 4)

    @property
    def total_width(self) -> float:
        return self.width * self.fingers


@dataclass(frozen=True)
class Capacitor:
    name: str
    device: str
    top: str
    bottom: str
    width: float
    length: float

    def __post_init__(self):
        _name(self.name, "device")
        _name(self.top, f"net of {self.name}")
        _name(self.bottom, f"net of {self.name}")
        _positive(self.width, f"{self.name} width", 1e-6, 200e-6)
        _positive(self.length, f"{self.name} length", 1e-6, 200e-6)


@dataclass(frozen=True)
class Resistor:
    name: str
    device: str
    plus: str
    minus: str
    width: float
    length: float
    body: str = ""

    def __post_init__(self):
        _name(self.name, "device")
        _name(self.plus, f"net of {self.name}")
        _name(self.minus, f"net of {self.name}")
        if self.body:
            _name(self.body, f"body of {self.name}")
        _positive(self.width, f"{self.name} width", 0.1e-6, 100e-6)
        _positive(self.length, f"{self.name} length", 0.1e-6, 10e-3)


@dataclass(frozen=True)
class Switch:
    """A MOS switch; its control net drives the gate."""

    name: str
    device: str
    a: str
    b: str
    control: str
    body: str
    width: float
    length: float

    def __post_init__(self):
        _name(self.name, "device")
        for net in (self.a, self.b, self.control, self.body):
            _name(net, f"net of {self.name}")
        _positive(self.width, f"{self.name} width", 0.1e-6, 100e-6)
        _positive(self.length, f"{self.name} length", 0.1e-6, 100e-6)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "Cell"
    nets: tuple[str, ...]

    def __post_init__(self):
        _name(self.name, "instance")
        if len(self.nets) != len(self.cell.ports):
            raise DescriptionError(
                f"instance {self.name} of {self.cell.name} has {len(self.nets)} nets for {len(self.cell.ports)} ports"
            )
        for net in self.nets:
            _name(net, f"net of {self.name}")


@dataclass(frozen=True)
class Ring:
    """A tap ring drawn around the cell's devices, tied to `net`."""

    kind: str
    net: str

    def __post_init__(self):
        if self.kind not in ("nwell", "substrate"):
            raise DescriptionError(f"ring kind {self.kind!r} is not nwell or substrate")
        _name(self.net, "ring net")


Device = Mos | Capacitor | Resistor | Switch | Instance


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[Port, ...]
    devices: tuple[Device, ...]
    rings: tuple[Ring, ...] = field(default=())
    about: str = ""

    def __post_init__(self):
        _name(self.name, "cell")
        names = [port.name for port in self.ports]
        if len(set(names)) != len(names):
            raise DescriptionError(f"cell {self.name} has a port named twice")
        devices = [device.name for device in self.devices]
        if len(set(devices)) != len(devices):
            raise DescriptionError(f"cell {self.name} has a device named twice")
        for ring in self.rings:
            if ring.net not in names:
                raise DescriptionError(f"cell {self.name}: ring net {ring.net} is not a port")

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.ports)

    def subcells(self) -> list["Cell"]:
        found: dict[str, Cell] = {}
        for device in self.devices:
            if isinstance(device, Instance):
                for cell in device.cell.subcells() + [device.cell]:
                    found.setdefault(cell.name, cell)
        return list(found.values())

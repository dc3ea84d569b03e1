"""gm/ID characterisation: ngspice sweeps per kit and device, stored tables and their lookup."""

from .table import GmidError, OperatingPoint, Tables, lookup

__all__ = ["GmidError", "OperatingPoint", "Tables", "lookup"]

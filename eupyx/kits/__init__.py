"""Kit modules: everything that differs from one process kit to another."""

import importlib

KITS = {"sky130": "eupyx.kits.sky130", "sg13g2": "eupyx.kits.sg13g2"}


class KitError(ValueError):
    pass


def load(name: str):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are: {', '.join(sorted(KITS))}")
    return importlib.import_module(KITS[name])

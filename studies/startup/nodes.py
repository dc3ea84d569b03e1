"""Prints an .ic line at vdd for every net of the bias cell inside the afe, for the start from the top rail.

usage: python studies/startup/nodes.py AFE.spice
"""

import sys
from pathlib import Path

INSTANCE = "xdut"
SUPPLIES = {"vdd", "vss"}


class NetlistError(Exception):
    pass


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(lines: list[str]) -> dict[str, tuple[list[str], list[str]]]:
    found: dict[str, tuple[list[str], list[str]]] = {}
    name = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if name is not None:
                raise NetlistError(f".subckt {words[1]} opens inside .subckt {name}")
            name = words[1]
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if name is None:
                raise NetlistError(f"{line!r} closes no subcircuit")
            name = None
        elif name is not None and not words[0].startswith("."):
            found[name][1].append(line.lower())
    if name is not None:
        raise NetlistError(f".subckt {name} is never closed")
    return found


def device_nets(line: str) -> tuple[list[str], str | None]:
    """The nets of one device line, and the subcircuit's name if it is an instance."""
    words = [w for w in line.split() if "=" not in w]
    kind = words[0][0]
    if kind == "x":
        if len(words) < 3:
            raise NetlistError(f"an instance without nets: {line!r}")
        return words[1:-1], words[-1]
    if kind == "m" and len(words) >= 6:
        return words[1:5], None
    if kind in "rcld" and len(words) >= 4:
        return words[1:3], None
    raise NetlistError(f"a device line this script does not read: {line!r}")


def initial_conditions(netlist: Path) -> list[str]:
    if not netlist.is_file():
        raise NetlistError(f"{netlist} is missing")
    cells = subcircuits(logical_lines(netlist.read_text()))
    for needed in ("bias", "afe"):
        if needed not in cells:
            raise NetlistError(f"{netlist} has no .subckt {needed}")

    bias_ports, bias_lines = cells["bias"]
    afe_ports, afe_lines = cells["afe"]
    instances = [nets for nets, cell in map(device_nets, afe_lines) if cell == "bias"]
    if len(instances) != 1:
        raise NetlistError(f"the afe holds {len(instances)} instances of bias, not one")
    connected = dict(zip(bias_ports, instances[0], strict=True))

    # The bench drives the afe's own ports (pd and the supplies), so they get no .ic.
    names: list[str] = []
    for line in bias_lines:
        for net in device_nets(line)[0]:
            if net in SUPPLIES:
                continue
            if net in connected:
                outer = connected[net]
                if outer in SUPPLIES or outer in afe_ports:
                    continue
                name = f"{INSTANCE}.{outer}"
            else:
                name = f"{INSTANCE}.xbias.{net}"
            if name not in names:
                names.append(name)
    return [f".ic v({name})={{vdd}}" for name in names]


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit("usage: nodes.py AFE.spice")
    try:
        lines = initial_conditions(Path(sys.argv[1]))
    except NetlistError as error:
        sys.exit(f"nodes.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

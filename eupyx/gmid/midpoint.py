"""The lookup between grid lengths and grid VDS values, held against a second simulation."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from .plan import Device, GmidError, Plan
from .table import WRITTEN_BY, DeviceTable, read_wrdata

# largest relative miss of the lookup that a probe may show
TOLERANCES = {"id_w": 0.03, "gm_id": 0.02, "cgg_w": 0.03, "gm_gds": 0.10}
FIGURES = tuple(TOLERANCES)

INVERSIONS = ("weak", "moderate", "strong")
AC_HZ = 1e6
OP_DATA = "op.txt"
AC_DATA = "ac.txt"

# a length probe sits at one of the kit's check VDS values, an edge probe where the devices leave saturation
CHECKS = ("length", "edge")

RECORD_COLUMNS = ("device", "corner", "check", "vds", "low", "high", "length", "inversion", "gm_id", "vgs",
                  *(f"{figure}_{side}" for figure in FIGURES for side in ("lookup", "sim")))


@dataclass(frozen=True)
class Probe:
    device: str
    corner: str
    check: str
    vds: float
    low: float
    high: float
    inversion: str
    gm_id: float
    vgs: float
    lookup: dict

    @property
    def length(self) -> float:
        return math.sqrt(self.low * self.high)


@dataclass(frozen=True)
class Result:
    probe: Probe
    simulated: dict

    def miss(self, figure: str) -> float:
        """Relative miss of the lookup against the second simulation, signed."""
        return self.probe.lookup[figure] / self.simulated[figure] - 1.0

    def failures(self) -> list[str]:
        return [figure for figure in FIGURES if abs(self.miss(figure)) > TOLERANCES[figure]]


def check_voltages(kit) -> list[tuple[str, float]]:
    return [("length", vds) for vds in kit.GMID_CHECK_VDS] + [("edge", vds) for vds in kit.GMID_EDGE_VDS]


def targets(table: DeviceTable, low_index: int, vds: float) -> list[tuple[str, float]]:
    """Weak, moderate and strong inversion points that both lengths of a pair reach at `vds`.

    Weak inversion is taken at 90 % of the lower peak gm/ID of the curves the lookup blends, since
    the shortest devices never reach the 25 to 30 /V of a long one."""
    vdss = [index for index, _ in _around(table.vdss, vds)]
    vsb = int(np.searchsorted(table.vsbs, 0.0))
    curves = [table.curve(length, vsb, index) for length in (low_index, low_index + 1) for index in vdss]
    peak = min(curve.gm_id[curve.branch][0] for curve in curves)
    least = max(curve.gm_id[curve.branch][-1] for curve in curves)
    chosen = [("weak", round(0.9 * peak, 2)), ("moderate", round(min(12.0, 0.7 * peak), 2)), ("strong", 5.0)]
    for inversion, gm_id in chosen:
        if gm_id <= least * 1.01:
            raise GmidError(f"{table.where}: the {inversion}-inversion point {gm_id:g} /V is under the least "
                            f"gm/ID {least:.4g} /V between L = {table.lengths[low_index] * 1e6:g} and "
                            f"{table.lengths[low_index + 1] * 1e6:g} um at VDS = {vds:g} V")
    return chosen


def _around(axis, value: float) -> list[tuple[int, float]]:
    axis = np.asarray(axis)
    index = int(np.searchsorted(axis, value))
    if index == 0 or index == len(axis) or math.isclose(axis[index], value):
        raise GmidError(f"the check's VDS of {value:g} V must lie strictly between grid values")
    return [(index - 1, 0.0), (index, 0.0)]


def probes(table: DeviceTable, device: str, corner: str, check: str, vds: float) -> list[Probe]:
    found = []
    for low_index in range(len(table.lengths) - 1):
        low, high = float(table.lengths[low_index]), float(table.lengths[low_index + 1])
        middle = math.sqrt(low * high)
        for inversion, gm_id in targets(table, low_index, vds):
            point = table.point(middle, vds, 0.0, gm_id=gm_id)
            figures = {figure: point[figure] for figure in FIGURES}
            found.append(Probe(device, corner, check, vds, low, high, inversion, gm_id, point["vgs"], figures))
    return found


def deck(plan: Plan, corner, found: list[Probe]) -> str:
    """Every probe on its own gate and drain sources, so one operating point and one AC run serve all.

    One deck holds every device of a corner, because loading the sky130 models takes longer than
    the analyses. The results go out with wrdata, because a let or print per probe takes longer
    again."""
    kit = plan.kit
    devices = {device.name: device for device in plan.devices}
    lines = [f"* eupyx gmid midpoint check of {kit.NAME} at {corner.name}",
             *ngspice.header(kit, corner.process, corner.temp).splitlines()]
    for index, probe in enumerate(found, start=1):
        device = devices[probe.device]
        lines += [
            f"Vg{index} g{index} 0 dc {device.sign * probe.vgs:.9g} ac 1",
            f"Vd{index} d{index} 0 {device.sign * probe.vds:g}",
            kit.mos_line(f"x{index}", f"d{index} g{index} 0 0", device.model, plan.width, probe.length),
        ]
    parameters = op_vectors(plan, found)
    control = [
        ".control", "set wr_singlescale", "set wr_vecnames", "save all " + " ".join(parameters),
        "op", f"wrdata {OP_DATA} " + " ".join(drain_currents(found) + parameters),
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"wrdata {AC_DATA} " + " ".join(gate_currents(found)),
        ".endc", ".end",
    ]
    return "\n".join(lines + control) + "\n"


def drain_currents(found: list[Probe]) -> list[str]:
    return [f"i(vd{index})" for index in range(1, len(found) + 1)]


def gate_currents(found: list[Probe]) -> list[str]:
    return [f"i(vg{index})" for index in range(1, len(found) + 1)]


def op_vectors(plan: Plan, found: list[Probe]) -> list[str]:
    """gm of every probe, then gds of every probe."""
    kit = plan.kit
    models = {device.name: device.model for device in plan.devices}
    return [kit.op_vector(f"x{index}", models[probe.device], _parameter(kit, figure))
            for figure in ("gm", "gds") for index, probe in enumerate(found, start=1)]


def _parameter(kit, figure: str) -> str:
    (parameter, _), = kit.OP_FIGURES[figure]
    return parameter


def read(operating_point: dict, ac: dict, plan: Plan, found: list[Probe]) -> list[Result]:
    """The second simulation's figures from the columns of the operating point and the AC run."""
    currents, gates, parameters = drain_currents(found), gate_currents(found), op_vectors(plan, found)
    missing = [name for name in currents + parameters if name not in operating_point]
    missing += [name for name in gates if name not in ac]
    if missing:
        raise GmidError(f"the midpoint check's data lack {len(missing)} vectors, {missing[0]} first")
    if not np.allclose(ac["scale"], AC_HZ):
        raise GmidError(f"the midpoint check's AC run is not at {AC_HZ:g} Hz")
    results = []
    for index, probe in enumerate(found):
        current = abs(float(operating_point[currents[index]][0]))
        gm = abs(float(operating_point[parameters[index]][0]))
        gds = abs(float(operating_point[parameters[len(found) + index]][0]))
        cgg = -float(np.imag(ac[gates[index]][0])) / (2 * math.pi * AC_HZ)
        for name, value in (("id", current), ("gm", gm), ("gds", gds), ("cgg", cgg)):
            if not value > 0:
                raise GmidError(f"midpoint probe {index + 1} ({probe.device}, L = {probe.length * 1e6:.4g} um, "
                                f"VDS = {probe.vds:g} V): {name} = {value:g} is not positive")
        simulated = {"id_w": current / plan.width, "gm_id": gm / current, "cgg_w": cgg / plan.width,
                     "gm_gds": gm / gds}
        results.append(Result(probe, simulated))
    return results


def run(plan: Plan, corner, swept: list[tuple[Device, DeviceTable]], folder: Path) -> list[Result]:
    found = [probe for device, table in swept for check, vds in check_voltages(plan.kit)
             for probe in probes(table, device.name, corner.name, check, vds)]
    ngspice.run(deck(plan, corner, found), folder, [], ngspice.init_lines(plan.kit))
    operating_point = read_wrdata(folder / OP_DATA, drain_currents(found) + op_vectors(plan, found), 1)
    ac = read_wrdata(folder / AC_DATA, gate_currents(found), 1, complex_values=True)
    return read(operating_point, ac, plan, found)


# the worst miss of each device, corner and figure

def worst(results: list[Result]) -> dict[tuple[str, str, str], Result]:
    """For each device, corner and figure, the result with the largest miss; the first one found wins a tie."""
    chosen: dict[tuple[str, str, str], Result] = {}
    for result in results:
        for figure in FIGURES:
            key = (result.probe.device, result.probe.corner, figure)
            if key not in chosen or abs(result.miss(figure)) > abs(chosen[key].miss(figure)):
                chosen[key] = result
    return chosen


# the record that the lookup reads

def record_text(kit, results: list[Result]) -> str:
    lengths = ",".join(f"{vds:g}" for vds in kit.GMID_CHECK_VDS)
    edges = ",".join(f"{vds:g}" for vds in kit.GMID_EDGE_VDS)
    head = [
        f"{WRITTEN_BY} --kit {kit.NAME}: the lookup at each pair's midpoint length against a second simulation; "
        "a view, rebuilt and compared in CI, not edited",
        f"# kit={kit.NAME} check_vds={lengths} edge_vds={edges} vsb=0; SI units, id_w in A/m and "
        "cgg_w in F/m",
        ",".join(RECORD_COLUMNS),
    ]
    rows = []
    for result in results:
        probe = result.probe
        fields = [probe.device, probe.corner, probe.check, f"{probe.vds:g}", f"{probe.low:.6g}", f"{probe.high:.6g}",
                  f"{probe.length:.6g}", probe.inversion, f"{probe.gm_id:.6g}", f"{probe.vgs:.6g}"]
        for figure in FIGURES:
            fields += [f"{probe.lookup[figure]:.6g}", f"{result.simulated[figure]:.6g}"]
        rows.append(",".join(fields))
    return "\n".join(head + rows) + "\n"


def merged(kit, swept: list[str], fresh: list[Result], earlier: list[Result]) -> list[Result]:
    """The fresh results of the swept corners, and the earlier record's results of every other corner,
    in the kit's corner order."""
    by_corner: dict[str, list[Result]] = {}
    for result in earlier:
        if result.probe.corner not in swept:
            by_corner.setdefault(result.probe.corner, []).append(result)
    for result in fresh:
        if result.probe.corner not in swept:
            raise GmidError(f"a fresh midpoint result is for corner {result.probe.corner}, which was not swept")
        by_corner.setdefault(result.probe.corner, []).append(result)
    unknown = set(by_corner) - set(kit.GMID_CORNERS)
    if unknown:
        raise GmidError(f"the midpoint record names corners that kit {kit.NAME} does not have: "
                        f"{', '.join(sorted(unknown))}")
    return [result for corner in kit.GMID_CORNERS for result in by_corner.get(corner, [])]


def read_record(path: Path) -> list[Result]:
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"midpoint record {path} is missing; build it with 'eupyx gmid'")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith(WRITTEN_BY):
        raise GmidError(f"midpoint record {path} has no eupyx gmid header or no rows")
    if tuple(lines[2].split(",")) != RECORD_COLUMNS:
        raise GmidError(f"midpoint record {path}: columns are {lines[2]!r}, expected {','.join(RECORD_COLUMNS)}")
    results = []
    for number, line in enumerate(lines[3:], start=4):
        where = f"midpoint record {path}, line {number}"
        fields = line.split(",")
        if len(fields) != len(RECORD_COLUMNS):
            raise GmidError(f"{where}: {len(fields)} fields, expected {len(RECORD_COLUMNS)}")
        device, corner, check, inversion = fields[0], fields[1], fields[2], fields[7]
        if not device or not corner:
            raise GmidError(f"{where}: the device or corner is empty")
        if check not in CHECKS:
            raise GmidError(f"{where}: check {check!r} is not one of {', '.join(CHECKS)}")
        if inversion not in INVERSIONS:
            raise GmidError(f"{where}: inversion {inversion!r} is not one of {', '.join(INVERSIONS)}")
        try:
            numbers = [float(field) for field in fields[3:7] + fields[8:]]
        except ValueError as error:
            raise GmidError(f"{where}: {error}") from None
        if not all(math.isfinite(value) for value in numbers) or any(value <= 0 for value in numbers[:4] + numbers[6:]):
            raise GmidError(f"{where}: a value is not finite and positive")
        vds, low, high, length, gm_id, vgs = numbers[:6]
        if not low < high or not math.isclose(length, math.sqrt(low * high), rel_tol=1e-5):
            raise GmidError(f"{where}: L = {length:g} m is not the midpoint of {low:g} and {high:g} m")
        pairs = numbers[6:]
        lookup = {figure: pairs[2 * index] for index, figure in enumerate(FIGURES)}
        simulated = {figure: pairs[2 * index + 1] for index, figure in enumerate(FIGURES)}
        results.append(Result(Probe(device, corner, check, vds, low, high, inversion, gm_id, vgs, lookup), simulated))
    return results


# what the lookup refuses

@dataclass(frozen=True)
class Refusal:
    """A probe that missed, with its worst figure against its tolerance.

    The lookup refuses every query whose length lies in the pair (grid lengths included) and whose
    VDS lies strictly between the grid values around the probe's. A probe of the length check also
    refuses the lengths strictly inside its pair at every VDS."""

    corner: str
    check: str
    vds: float
    low: float
    high: float
    figure: str
    miss: float
    inversion: str

    def covers(self, length: float, vds: float, grid_vds) -> bool:
        inside = self.low < length < self.high and not _near(length, self.low) and not _near(length, self.high)
        if self.check == "length" and inside:
            return True
        below, above = _grid_around(grid_vds, self.vds)
        between = below < vds < above and not _near(vds, below) and not _near(vds, above)
        return between and (inside or _near(length, self.low) or _near(length, self.high))

    def message(self, device: str, length: float, vds: float, grid_vds) -> str:
        if self.check == "length" and self.low < length < self.high:
            where = (f"L = {length * 1e6:.4g} um lies between the grid lengths {self.low * 1e6:g} and "
                     f"{self.high * 1e6:g} um")
            advice = "use a grid length"
        else:
            below, above = _grid_around(grid_vds, self.vds)
            where = (f"L = {length * 1e6:.4g} um and VDS = {vds:g} V lie in the cell of grid lengths "
                     f"{self.low * 1e6:g} to {self.high * 1e6:g} um and grid VDS {below:g} to {above:g} V")
            advice = "use a grid VDS"
        return (f"{device} at {self.corner}: {where}, where the lookup missed a second simulation by "
                f"{100 * self.miss:+.1f} % in {self.figure} ({self.inversion} inversion at VDS = {self.vds:g} V, "
                f"over the {100 * TOLERANCES[self.figure]:g} % allowed); {advice}")


def _grid_around(grid_vds, vds: float) -> tuple[float, float]:
    (below, _), (above, _) = _around(grid_vds, vds)
    return float(grid_vds[below]), float(grid_vds[above])


def _near(value: float, grid: float) -> bool:
    return math.isclose(value, grid, rel_tol=1e-9, abs_tol=1e-15)


def refusals(results: list[Result]) -> dict[tuple[str, str], list[Refusal]]:
    """For each device and corner, the probes that missed, one per check, VDS and pair of lengths."""
    refused: dict[tuple[str, str], dict[tuple, Refusal]] = {}
    for result in results:
        probe = result.probe
        for figure in result.failures():
            ratio = abs(result.miss(figure)) / TOLERANCES[figure]
            cells = refused.setdefault((probe.device, probe.corner), {})
            key = (probe.check, probe.vds, probe.low, probe.high)
            known = cells.get(key)
            if known is None or ratio > abs(known.miss) / TOLERANCES[known.figure]:
                cells[key] = Refusal(probe.corner, probe.check, probe.vds, probe.low, probe.high, figure,
                                     result.miss(figure), probe.inversion)
    return {key: sorted(cells.values(), key=lambda refusal: (CHECKS.index(refusal.check), refusal.vds, refusal.low))
            for key, cells in refused.items()}


def refusal(found: dict[tuple[str, str], list[Refusal]], device: str, corner: str, length: float, vds: float,
            grid_vds) -> Refusal | None:
    """The first refusal that covers a query, length refusals first."""
    for item in found.get((device, corner), []):
        if item.covers(length, vds, grid_vds):
            return item
    return None

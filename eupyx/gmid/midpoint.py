"""The lookup between grid lengths, held against a second simulation at each pair's midpoint."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from .plan import Device, GmidError, Plan
from .table import WRITTEN_BY, DeviceTable

# largest relative miss of the lookup that a pair of neighbouring lengths may show
TOLERANCES = {"id_w": 0.03, "gm_id": 0.02, "cgg_w": 0.03, "gm_gds": 0.10}
FIGURES = tuple(TOLERANCES)

INVERSIONS = ("weak", "moderate", "strong")
AC_HZ = 1e6

RECORD_COLUMNS = ("device", "low", "high", "length", "inversion", "gm_id", "vgs",
                  *(f"{figure}_{side}" for figure in FIGURES for side in ("lookup", "sim")))


@dataclass(frozen=True)
class Probe:
    device: str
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
                            f"{table.lengths[low_index + 1] * 1e6:g} um")
    return chosen


def _around(axis: np.ndarray, value: float) -> list[tuple[int, float]]:
    index = int(np.searchsorted(axis, value))
    if index == 0 or index == len(axis) or math.isclose(axis[index], value):
        raise GmidError(f"the check's VDS of {value:g} V must lie strictly between grid values")
    return [(index - 1, 0.0), (index, 0.0)]


def probes(table: DeviceTable, device: str, vds: float) -> list[Probe]:
    found = []
    for low_index in range(len(table.lengths) - 1):
        low, high = float(table.lengths[low_index]), float(table.lengths[low_index + 1])
        middle = math.sqrt(low * high)
        for inversion, gm_id in targets(table, low_index, vds):
            point = table.point(middle, vds, 0.0, gm_id=gm_id)
            figures = {"id_w": point["id_w"], "gm_id": point["gm_id"], "cgg_w": point["cgg_w"],
                       "gm_gds": point["gm_gds"]}
            found.append(Probe(device, low, high, inversion, gm_id, point["vgs"], figures))
    return found


def deck(plan: Plan, device: Device, corner, vds: float, found: list[Probe]) -> str:
    """Every probe on its own gate and drain sources, so one operating point and one AC run serve all."""
    kit = plan.kit
    sign = device.sign
    lines = [f"* eupyx gmid midpoint check of {kit.NAME} {device.name} at {corner.name}",
             *ngspice.header(kit, corner.process, corner.temp).splitlines()]
    for index, probe in enumerate(found, start=1):
        lines += [
            f"Vg{index} g{index} 0 dc {sign * probe.vgs:.9g} ac 1",
            f"Vd{index} d{index} 0 {sign * vds:g}",
            kit.mos_line(f"x{index}", f"d{index} g{index} 0 0", device.model, plan.width, probe.length),
        ]
    control = [".control", "op"]
    for index in range(1, len(found) + 1):
        instance = f"x{index}"
        control += [
            f"let id{index} = abs(i(vd{index}))",
            f"let gm{index} = abs({kit.op_vector(instance, device.model, _parameter(kit, 'gm'))})",
            f"let gds{index} = abs({kit.op_vector(instance, device.model, _parameter(kit, 'gds'))})",
            f"print id{index} gm{index} gds{index}",
        ]
    control.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for index in range(1, len(found) + 1):
        control += [f"let cgg{index} = -imag(i(vg{index})) / (2 * pi * {AC_HZ:g})", f"print cgg{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def _parameter(kit, figure: str) -> str:
    (parameter, _), = kit.OP_FIGURES[figure]
    return parameter


def read(output: str, plan: Plan, found: list[Probe]) -> list[Result]:
    names = [f"{name}{index}" for index in range(1, len(found) + 1) for name in ("id", "gm", "gds", "cgg")]
    values = ngspice.figures(output, names)
    results = []
    for index, probe in enumerate(found, start=1):
        current, gm, gds, cgg = (values[f"{name}{index}"] for name in ("id", "gm", "gds", "cgg"))
        for name, value in (("id", current), ("gm", gm), ("gds", gds), ("cgg", cgg)):
            if value <= 0:
                raise GmidError(f"midpoint probe {index} ({probe.device}, L = {probe.length * 1e6:.4g} um): "
                                f"{name} = {value:g} is not positive")
        simulated = {"id_w": current / plan.width, "gm_id": gm / current, "cgg_w": cgg / plan.width,
                     "gm_gds": gm / gds}
        results.append(Result(probe, simulated))
    return results


def run(plan: Plan, device: Device, corner, table: DeviceTable, folder: Path) -> list[Result]:
    vds = plan.kit.GMID_CHECK_VDS
    found = probes(table, device.name, vds)
    ngspice.run(deck(plan, device, corner, vds, found), folder, [], ngspice.init_lines(plan.kit))
    return read((folder / "run.log").read_text(), plan, found)


# the worst miss of each device and figure

def worst(results: list[Result]) -> dict[tuple[str, str], Result]:
    """For each device and figure, the result with the largest miss; the first one found wins a tie."""
    chosen: dict[tuple[str, str], Result] = {}
    for result in results:
        for figure in FIGURES:
            key = (result.probe.device, figure)
            if key not in chosen or abs(result.miss(figure)) > abs(chosen[key].miss(figure)):
                chosen[key] = result
    return chosen


# the record that the lookup reads

def record_text(kit_name: str, corner: str, vds: float, results: list[Result]) -> str:
    head = [
        f"{WRITTEN_BY} --kit {kit_name}: the lookup at each pair's midpoint length against a second simulation; "
        "a view, rebuilt and compared in CI, not edited",
        f"# kit={kit_name} corner={corner} vds={vds:g} vsb=0; SI units, id_w in A/m and cgg_w in F/m",
        ",".join(RECORD_COLUMNS),
    ]
    rows = []
    for result in results:
        probe = result.probe
        fields = [probe.device, f"{probe.low:.6g}", f"{probe.high:.6g}", f"{probe.length:.6g}", probe.inversion,
                  f"{probe.gm_id:.6g}", f"{probe.vgs:.6g}"]
        for figure in FIGURES:
            fields += [f"{probe.lookup[figure]:.6g}", f"{result.simulated[figure]:.6g}"]
        rows.append(",".join(fields))
    return "\n".join(head + rows) + "\n"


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
        fields = line.split(",")
        if len(fields) != len(RECORD_COLUMNS):
            raise GmidError(f"midpoint record {path}, line {number}: {len(fields)} fields, "
                            f"expected {len(RECORD_COLUMNS)}")
        device, inversion = fields[0], fields[4]
        if inversion not in INVERSIONS:
            raise GmidError(f"midpoint record {path}, line {number}: inversion {inversion!r} is not one of "
                            f"{', '.join(INVERSIONS)}")
        try:
            numbers = [float(field) for field in fields[1:4] + fields[5:]]
        except ValueError as error:
            raise GmidError(f"midpoint record {path}, line {number}: {error}") from None
        if not all(math.isfinite(value) for value in numbers) or any(value <= 0 for value in numbers[5:]):
            raise GmidError(f"midpoint record {path}, line {number}: a value is not finite and positive")
        low, high, length, gm_id, vgs = numbers[:5]
        if not low < high or not math.isclose(length, math.sqrt(low * high), rel_tol=1e-5):
            raise GmidError(f"midpoint record {path}, line {number}: L = {length:g} m is not the midpoint of "
                            f"{low:g} and {high:g} m")
        pairs = numbers[5:]
        lookup = {figure: pairs[2 * index] for index, figure in enumerate(FIGURES)}
        simulated = {figure: pairs[2 * index + 1] for index, figure in enumerate(FIGURES)}
        results.append(Result(Probe(device, low, high, inversion, gm_id, vgs, lookup), simulated))
    return results


@dataclass(frozen=True)
class Refusal:
    low: float
    high: float
    figure: str
    miss: float
    inversion: str

    def message(self, device: str, length: float) -> str:
        return (f"{device}: L = {length * 1e6:.4g} um lies between the grid lengths {self.low * 1e6:g} and "
                f"{self.high * 1e6:g} um, where the lookup missed a second simulation by "
                f"{100 * self.miss:+.1f} % in {self.figure} ({self.inversion} inversion, over the "
                f"{100 * TOLERANCES[self.figure]:g} % allowed); use a grid length")


def refusals(results: list[Result]) -> dict[str, list[Refusal]]:
    """For each device, the pairs of lengths whose midpoint missed, each with its worst figure."""
    refused: dict[str, dict[tuple[float, float], Refusal]] = {}
    for result in results:
        for figure in result.failures():
            probe = result.probe
            ratio = abs(result.miss(figure)) / TOLERANCES[figure]
            pairs = refused.setdefault(probe.device, {})
            known = pairs.get((probe.low, probe.high))
            if known is None or ratio > abs(known.miss) / TOLERANCES[known.figure]:
                pairs[(probe.low, probe.high)] = Refusal(probe.low, probe.high, figure, result.miss(figure),
                                                         probe.inversion)
    return {device: sorted(pairs.values(), key=lambda refusal: refusal.low) for device, pairs in refused.items()}

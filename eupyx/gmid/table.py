"""gm/ID tables on disk and their lookup."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..kits import load
from .plan import GmidError

ROOT = Path(__file__).resolve().parents[2]
WRITTEN_BY = "# written by eupyx gmid"
MIDPOINT_NAME = "midpoint.csv"

QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat", "ft")
COLUMNS = ("length", "vsb", "vds", "vgs") + QUANTITIES
NOISE_COLUMNS = ("length", "gm_id", "vgs", "id_w", "gm_w", "gamma", "svg_1k_w", "flicker_slope")

# interpolated on a log scale, since they span decades and stay positive
LOGARITHMIC = {"id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "ft", "svg_1k_w"}


def full_name(device: str, corner: str) -> str:
    return f"{device}_{corner}.csv"


def noise_name(device: str, corner: str) -> str:
    return f"{device}_{corner}_noise.csv"


def default_folder(kit_name: str) -> Path:
    return ROOT / "build" / kit_name / "gmid" / "full"


# reading

def read_csv(path: Path, columns: tuple[str, ...]) -> tuple[dict[str, str], np.ndarray]:
    """Metadata and rows of a table; every row must be whole, numeric and finite."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table {path} is missing; build it with 'eupyx gmid'")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith(WRITTEN_BY):
        raise GmidError(f"table {path} has no eupyx gmid header")
    if not lines[1].startswith("# "):
        raise GmidError(f"table {path}: line 2 holds no metadata")
    meta = {}
    for item in lines[1][2:].split():
        key, equals, value = item.partition("=")
        if not equals:
            raise GmidError(f"table {path}: metadata item {item!r} is not key=value")
        meta[key] = value
    if tuple(lines[2].split(",")) != columns:
        raise GmidError(f"table {path}: columns are {lines[2]!r}, expected {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[3:], start=4):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise GmidError(f"table {path}, line {number}: {len(fields)} fields, expected {len(columns)}")
        row = []
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise GmidError(f"table {path}, line {number}: {column} = {field!r} is not a number") from None
            if not math.isfinite(value):
                raise GmidError(f"table {path}, line {number}: {column} = {field} is not finite")
            row.append(value)
        rows.append(row)
    return meta, np.array(rows)


def read_wrdata(path: Path, names: list[str], rows: int, complex_values: bool = False) -> dict[str, np.ndarray]:
    """Columns that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set; a complex vector
    takes two columns, its real and imaginary parts."""
    if not path.is_file():
        raise GmidError(f"ngspice wrote no data to {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    width = 2 if complex_values else 1
    if header[1:] != [name for name in names for _ in range(width)]:
        raise GmidError(f"{path}: columns {header[1:]} are not the {len(names)} vectors asked for")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise GmidError(f"{path}: {error}") from None
    if data.shape != (rows, width * len(names) + 1):
        raise GmidError(f"{path}: {data.shape[0] if data.ndim else 0} rows of data, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: a value is not finite")
    if complex_values:
        return {"scale": data[:, 0], **{name: data[:, 2 * column + 1] + 1j * data[:, 2 * column + 2]
                                        for column, name in enumerate(names)}}
    return {"scale": data[:, 0], **{name: data[:, column + 1] for column, name in enumerate(names)}}


def _axis(values: np.ndarray) -> np.ndarray:
    return np.unique(np.round(values, 12))


def _bracket(axis: np.ndarray, value: float, what: str, scale=lambda x: x) -> list[tuple[int, float]]:
    """Grid indices around `value` with their weights; a value off the grid is an error."""
    tolerance = 1e-9 * max(1.0, abs(axis[-1]))
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise GmidError(f"{what} = {value:g} is outside the table's {axis[0]:g} to {axis[-1]:g}")
    index = int(np.searchsorted(axis, value))
    if index < len(axis) and abs(axis[index] - value) <= tolerance:
        return [(index, 1.0)]
    if index > 0 and abs(axis[index - 1] - value) <= tolerance:
        return [(index - 1, 1.0)]
    low, high = scale(axis[index - 1]), scale(axis[index])
    fraction = (scale(value) - low) / (high - low)
    return [(index - 1, 1.0 - fraction), (index, fraction)]


def _blend(pieces: list[tuple[float, dict[str, float]]]) -> dict[str, float]:
    names = pieces[0][1].keys()
    blended = {}
    for name in names:
        values = [(weight, point[name]) for weight, point in pieces]
        if name in LOGARITHMIC and all(value > 0 for _, value in values):
            blended[name] = math.exp(sum(weight * math.log(value) for weight, value in values))
        else:
            blended[name] = sum(weight * value for weight, value in values)
    return blended


@dataclass(frozen=True)
class OperatingPoint:
    """A looked-up point, per metre of width where the name ends in _w; voltages are magnitudes."""

    device: str
    corner: str
    length: float
    vds: float
    vsb: float
    vgs: float
    gm_id: float
    id_w: float
    gm_w: float
    gds_w: float
    gmb_w: float
    gm_gds: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    vth: float
    vdsat: float
    ft: float
    gamma: float | None = None
    svg_1k_w: float | None = None
    flicker_slope: float | None = None

    def scaled(self, width: float) -> dict[str, float]:
        """Drain current, gm, gds, Cgg and the gate-referred flicker PSD at 1 kHz of a device `width` wide."""
        figures = {
            "id": self.id_w * width,
            "gm": self.gm_w * width,
            "gds": self.gds_w * width,
            "cgg": self.cgg_w * width,
        }
        if self.svg_1k_w is not None:
            figures["svg_1k"] = self.svg_1k_w / width
        return figures


class Curve:
    """One VGS sweep at a fixed length, VSB and VDS."""

    def __init__(self, vgs: np.ndarray, values: dict[str, np.ndarray], where: str):
        self.vgs = vgs
        self.values = values
        self.where = where
        self.gm_id = values["gm_w"] / values["id_w"]
        if np.any(values["id_w"] <= 0):
            raise GmidError(f"{where}: drain current is not positive at every VGS")

        # monotonic branch: the falling run of gm/ID that ends at full VGS; short devices can show
        # a second, lower hump in moderate inversion, and the branch stops there
        current = values["id_w"]
        start = len(vgs) - 1
        while start > 0 and self.gm_id[start - 1] > self.gm_id[start] and current[start - 1] < current[start]:
            start -= 1
        if len(vgs) - start < 3:
            raise GmidError(f"{where}: gm/ID has no falling branch")
        self.branch = slice(start, len(vgs))
        self._interpolators = {}

    def _at_vgs(self, name: str):
        if name not in self._interpolators:
            values = self.values[name]
            if name in LOGARITHMIC and np.all(values > 0):
                spline = PchipInterpolator(self.vgs, np.log(values))
                self._interpolators[name] = lambda x, spline=spline: float(np.exp(spline(x)))
            else:
                spline = PchipInterpolator(self.vgs, values)
                self._interpolators[name] = lambda x, spline=spline: float(spline(x))
        return self._interpolators[name]

    def vgs_at(self, gm_id: float | None = None, id_w: float | None = None, vgs: float | None = None) -> float:
        branch_vgs = self.vgs[self.branch]
        if vgs is not None:
            if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
                raise GmidError(f"{self.where}: VGS = {vgs:g} V is outside the table's {self.vgs[0]:g} to {self.vgs[-1]:g} V")
            return vgs
        if gm_id is not None:
            ratio = self.gm_id[self.branch]
            if gm_id > ratio[0]:
                raise GmidError(f"{self.where}: gm/ID = {gm_id:g} /V is above this length's maximum of {ratio[0]:.4g} /V")
            if gm_id < ratio[-1]:
                raise GmidError(f"{self.where}: gm/ID = {gm_id:g} /V is below the table's least {ratio[-1]:.4g} /V at full VGS")
            return float(self._on_branch("gm_id", ratio[::-1], branch_vgs[::-1])(gm_id))
        current = self.values["id_w"][self.branch]
        if not current[0] <= id_w <= current[-1]:
            raise GmidError(f"{self.where}: ID/W = {id_w:g} A/m is outside this branch's {current[0]:.4g} to {current[-1]:.4g} A/m")
        return float(self._on_branch("id_w", np.log(current), branch_vgs)(math.log(id_w)))

    def _on_branch(self, given: str, abscissa: np.ndarray, branch_vgs: np.ndarray):
        """VGS along the monotonic branch as a spline of the given figure, built once per curve."""
        key = ("branch", given)
        if key not in self._interpolators:
            self._interpolators[key] = PchipInterpolator(abscissa, branch_vgs)
        return self._interpolators[key]

    def at(self, vgs: float) -> dict[str, float]:
        point = {name: self._at_vgs(name)(vgs) for name in self.values}
        point["vgs"] = vgs
        return point


class DeviceTable:
    """The full sweep of one device at one corner, with its noise subset."""

    def __init__(self, meta: dict[str, str], rows: np.ndarray, noise: np.ndarray | None, where: str):
        self.meta = meta
        self.where = where
        self.lengths = _axis(rows[:, 0])
        self.vsbs = _axis(rows[:, 1])
        self.vdss = _axis(rows[:, 2])
        self.vgs = _axis(rows[:, 3])
        shape = (len(self.lengths), len(self.vsbs), len(self.vdss), len(self.vgs))
        if len(rows) != math.prod(shape):
            raise GmidError(f"{where}: {len(rows)} rows do not fill the {' x '.join(map(str, shape))} grid")
        index = tuple(np.searchsorted(axis, np.round(rows[:, column], 12))
                      for column, axis in enumerate((self.lengths, self.vsbs, self.vdss, self.vgs)))
        seen = np.zeros(shape, dtype=int)
        np.add.at(seen, index, 1)
        if np.any(seen != 1):
            raise GmidError(f"{where}: the grid has repeated or missing points")
        self.data = {}
        for offset, name in enumerate(QUANTITIES):
            array = np.empty(shape)
            array[index] = rows[:, 4 + offset]
            self.data[name] = array
        self.noise = self._noise(noise) if noise is not None else None
        self._curves = {}

    def _noise(self, rows: np.ndarray) -> dict[float, np.ndarray]:
        by_length = {}
        for length in self.lengths:
            selected = rows[np.isclose(rows[:, 0], length, rtol=1e-9, atol=0)]
            if len(selected) < 2:
                raise GmidError(f"{self.where}: the noise subset has fewer than two points at L = {length:g} m")
            by_length[length] = selected[np.argsort(selected[:, 1])]
        if len(rows) != sum(len(selected) for selected in by_length.values()):
            raise GmidError(f"{self.where}: the noise subset has a length that is not on the grid")
        return by_length

    def curve(self, length_index: int, vsb_index: int, vds_index: int) -> Curve:
        key = (length_index, vsb_index, vds_index)
        if key not in self._curves:
            values = {name: array[key] for name, array in self.data.items()}
            where = (f"{self.where} at L = {self.lengths[length_index] * 1e6:g} um, "
                     f"VSB = {self.vsbs[vsb_index]:g} V, VDS = {self.vdss[vds_index]:g} V")
            self._curves[key] = Curve(self.vgs, values, where)
        return self._curves[key]

    def point(self, length: float, vds: float, vsb: float = 0.0, *, gm_id=None, id_w=None, vgs=None) -> dict[str, float]:
        given = [value for value in (gm_id, id_w, vgs) if value is not None]
        if len(given) != 1:
            raise GmidError("give exactly one of gm_id, id_w and vgs")
        lengths = _bracket(self.lengths, length, "L", math.log)
        vsbs = _bracket(self.vsbs, vsb, "VSB")
        vdss = _bracket(self.vdss, vds, "VDS")
        pieces = []
        for length_index, length_weight in lengths:
            for vsb_index, vsb_weight in vsbs:
                for vds_index, vds_weight in vdss:
                    curve = self.curve(length_index, vsb_index, vds_index)
                    weight = length_weight * vsb_weight * vds_weight
                    pieces.append((weight, curve.at(curve.vgs_at(gm_id=gm_id, id_w=id_w, vgs=vgs))))
        point = _blend(pieces)
        if gm_id is not None:
            point["gm_w"] = gm_id * point["id_w"]
        if id_w is not None:
            point["id_w"] = id_w
        point["gm_id"] = point["gm_w"] / point["id_w"]
        point["gm_gds"] = point["gm_w"] / point["gds_w"]
        return point

    def noise_point(self, length: float, gm_id: float) -> dict[str, float]:
        if self.noise is None:
            raise GmidError(f"{self.where}: no noise subset was read")
        pieces = []
        for index, weight in _bracket(self.lengths, length, "L", math.log):
            rows = self.noise[self.lengths[index]]
            ratios = rows[:, 1]
            # the subset's points sit within a part in 10^4 of their targets
            if not ratios[0] * (1 - 1e-3) <= gm_id <= ratios[-1] * (1 + 1e-3):
                raise GmidError(f"{self.where}: gm/ID = {gm_id:g} /V is outside the noise subset's "
                                f"{ratios[0]:.4g} to {ratios[-1]:.4g} /V at L = {self.lengths[index] * 1e6:g} um")
            point = {}
            for column in ("gamma", "svg_1k_w", "flicker_slope"):
                values = rows[:, NOISE_COLUMNS.index(column)]
                if column in LOGARITHMIC:
                    point[column] = float(np.exp(np.interp(gm_id, ratios, np.log(values))))
                else:
                    point[column] = float(np.interp(gm_id, ratios, values))
            pieces.append((weight, point))
        return _blend(pieces)


class Tables:
    """Every table of one kit, read on first use."""

    def __init__(self, kit_name: str, folder: Path | None = None, midpoint: Path | None = None):
        self.kit = load(kit_name)
        self.kit_name = kit_name
        self.folder = Path(folder) if folder is not None else default_folder(kit_name)
        self.midpoint = Path(midpoint) if midpoint is not None else self.folder.parent / MIDPOINT_NAME
        self._tables = {}
        self._refusals = None

    def device(self, device: str, corner: str) -> DeviceTable:
        if device not in self.kit.GMID_DEVICES:
            raise GmidError(f"unknown device {device!r} for kit {self.kit_name}; the devices are: {', '.join(self.kit.GMID_DEVICES)}")
        if corner not in self.kit.GMID_CORNERS:
            raise GmidError(f"unknown corner {corner!r} for kit {self.kit_name}; the corners are: {', '.join(self.kit.GMID_CORNERS)}")
        key = (device, corner)
        if key not in self._tables:
            path = self.folder / full_name(device, corner)
            meta, rows = read_csv(path, COLUMNS)
            self._check_meta(path, meta, device, corner)
            noise_path = self.folder / noise_name(device, corner)
            noise_meta, noise = read_csv(noise_path, NOISE_COLUMNS)
            self._check_meta(noise_path, noise_meta, device, corner)
            self._tables[key] = DeviceTable(meta, rows, noise, f"{self.kit_name} {device} {corner}")
        return self._tables[key]

    def _check_meta(self, path: Path, meta: dict[str, str], device: str, corner: str) -> None:
        """A table must be this kit's, device's and corner's, swept with the kit's finger width."""
        if meta.get("device") != device or meta.get("corner") != corner or meta.get("kit") != self.kit_name:
            raise GmidError(f"table {path} is for {meta.get('kit')} {meta.get('device')} {meta.get('corner')}")
        try:
            width = float(meta.get("width", "nan"))
        except ValueError:
            width = math.nan
        if not math.isclose(width, self.kit.GMID_WIDTH, rel_tol=1e-9):
            raise GmidError(f"table {path} was swept at width {meta.get('width')}, not the kit's {self.kit.GMID_WIDTH:g}")

    def _check_between(self, device: str, corner: str, table: DeviceTable, length: float, vds: float) -> None:
        """A point between grid lengths or grid VDS values needs the midpoint record of its corner, and none
        of that corner's refusals."""
        from . import midpoint

        if self._refusals is None:
            record = midpoint.read_record(self.midpoint)
            unknown = {result.probe.corner for result in record} - set(self.kit.GMID_CORNERS)
            if unknown:
                raise GmidError(f"midpoint record {self.midpoint} names corners that kit {self.kit_name} does not "
                                f"have: {', '.join(sorted(unknown))}")
            self._record = record
            self._refusals = midpoint.refusals(record)
        rows = [result.probe for result in self._record
                if result.probe.device == device and result.probe.corner == corner]
        if not rows:
            held = sorted({result.probe.corner for result in self._record})
            raise GmidError(f"midpoint record {self.midpoint} holds no rows for {device} at {corner} (it holds "
                            f"{', '.join(held)}); rebuild it with 'eupyx gmid'")
        expected = {(round(low, 12), round(high, 12)) for low, high in zip(table.lengths[:-1], table.lengths[1:])}
        voltages = midpoint.check_voltages(self.kit)
        found = {(probe.check, round(probe.vds, 9)) for probe in rows}
        if found != {(check, round(value, 9)) for check, value in voltages}:
            raise GmidError(f"midpoint record {self.midpoint} probes {device} at {corner} at the VDS values "
                            f"{sorted(found)}, not the kit's {voltages}; rebuild it with 'eupyx gmid'")
        for check, value in voltages:
            pairs = {(round(probe.low, 12), round(probe.high, 12)) for probe in rows
                     if probe.check == check and math.isclose(probe.vds, value, rel_tol=1e-9)}
            if pairs != expected:
                raise GmidError(f"midpoint record {self.midpoint} does not match the length grid of {device} at "
                                f"{corner} ({check} check at VDS = {value:g} V): {len(expected - pairs)} pairs "
                                f"unprobed, {len(pairs - expected)} off the grid; rebuild it with 'eupyx gmid'")
        refused = midpoint.refusal(self._refusals, device, corner, length, vds, table.vdss)
        if refused is not None:
            raise GmidError(refused.message(device, length, vds, table.vdss))

    def lookup(self, device: str, corner: str, length: float, vds: float, vsb: float = 0.0, *,
               gm_id: float | None = None, id_w: float | None = None, vgs: float | None = None,
               noise: bool = True) -> OperatingPoint:
        """Interpolated figures of `device` at one bias; noise figures are at half the supply and VSB = 0."""
        table = self.device(device, corner)
        off_length = table.lengths[0] < length < table.lengths[-1] and not np.any(
            np.isclose(table.lengths, length, rtol=1e-9, atol=0))
        off_vds = table.vdss[0] < vds < table.vdss[-1] and not np.any(
            np.isclose(table.vdss, vds, rtol=1e-9, atol=1e-12))
        if off_length or off_vds:
            self._check_between(device, corner, table, length, vds)
        point = table.point(length, vds, vsb, gm_id=gm_id, id_w=id_w, vgs=vgs)
        figures = {name: point[name] for name in ("vgs", "gm_id", "id_w", "gm_w", "gds_w", "gmb_w", "gm_gds",
                                                   "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat", "ft")}
        result = OperatingPoint(device=device, corner=corner, length=length, vds=vds, vsb=vsb, **figures)
        if noise:
            result = replace(result, **table.noise_point(length, point["gm_id"]))
        return result


def lookup(kit_name: str, device: str, corner: str, length: float, vds: float, vsb: float = 0.0, *,
           folder: Path | None = None, **bias) -> OperatingPoint:
    return Tables(kit_name, folder).lookup(device, corner, length, vds, vsb, **bias)

"""ngspice sweeps that fill the gm/ID tables."""

from __future__ import annotations

import math
import os
import shutil
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from . import midpoint
from .plan import Corner, Device, GmidError, Plan, plan
from .table import (COLUMNS, MIDPOINT_NAME, NOISE_COLUMNS, WRITTEN_BY, DeviceTable, full_name, noise_name,
                    read_wrdata)

BOLTZMANN = 1.380649e-23

# the drain current is sensed as a voltage through this transresistance in the noise decks
SENSE_OHMS = 1000.0

NOISE_POINTS_PER_DECADE = 5
NOISE_START_HZ = 10.0
NOISE_STOP_HZ = 1e9


@dataclass(frozen=True)
class Run:
    """One ngspice deck; the midpoint check has one deck per corner for every device."""

    device: Device | None
    corner: Corner
    kind: str

    @property
    def parts(self) -> list[str]:
        return ([self.device.name] if self.device else []) + [self.corner.name, self.kind]

    @property
    def name(self) -> str:
        return "_".join(self.parts)


def _instance(index: int) -> str:
    return f"x{index + 1}"


def _raw_parameters(kit) -> list[str]:
    return list(dict.fromkeys(parameter for terms in kit.OP_FIGURES.values() for parameter, _ in terms))


def _head(plan: Plan, device: Device, corner: Corner, kind: str) -> list[str]:
    title = f"* eupyx gmid {kind} sweep of {plan.kit.NAME} {device.name} at {corner.name}"
    return [title, *ngspice.header(plan.kit, corner.process, corner.temp).splitlines()]


def dc_deck(plan: Plan, device: Device, corner: Corner) -> tuple[str, list[tuple[float, float, str]]]:
    """One deck for every length of a device: the lengths share their gate, drain and body."""
    kit = plan.kit
    sign = device.sign
    lines = _head(plan, device, corner, "dc")
    lines += ["Vg g 0 0", "Vd d 0 0", "Vb b 0 0"]
    for index, length in enumerate(plan.lengths):
        lines.append(kit.mos_line(_instance(index), "d g 0 b", device.model, plan.width, length))

    vectors = [kit.op_vector(_instance(index), device.model, parameter)
               for index in range(len(plan.lengths)) for parameter in _raw_parameters(kit)]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    files = []
    for vsb in plan.vsb:
        for vds in plan.vds:
            name = f"dc_{len(files)}.txt"
            files.append((vsb, vds, name))
            # body beyond the source: below it for n devices, above it for p devices
            control += [
                f"alter vb dc={-sign * vsb:g}",
                f"alter vd dc={sign * vds:g}",
                f"dc vg 0 {sign * plan.supply:g} {sign * plan.kit.GMID_VGS_STEP:g}",
                f"wrdata {name} " + " ".join(vectors),
            ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", files


def _figures(kit, columns: dict[str, np.ndarray], instance: str, model: str) -> dict[str, np.ndarray]:
    figures = {}
    for name, terms in kit.OP_FIGURES.items():
        figures[name] = sum(sign * columns[kit.op_vector(instance, model, parameter)] for parameter, sign in terms)
    # magnitudes, so p and n devices read alike
    for name in ("id", "gm", "gds", "gmb", "vth", "vdsat"):
        figures[name] = np.abs(figures[name])
    return figures


def read_dc(plan: Plan, device: Device, folder: Path, files) -> np.ndarray:
    kit = plan.kit
    vectors = [kit.op_vector(_instance(index), device.model, parameter)
               for index in range(len(plan.lengths)) for parameter in _raw_parameters(kit)]
    expected_vgs = np.array(plan.vgs)
    rows = []
    for vsb, vds, name in files:
        columns = read_wrdata(folder / name, vectors, len(plan.vgs))
        if not np.allclose(np.abs(columns["scale"]), expected_vgs, atol=1e-6):
            raise GmidError(f"{folder / name}: the gate sweep does not match the VGS grid")
        for index, length in enumerate(plan.lengths):
            figures = _figures(kit, columns, _instance(index), device.model)
            width = plan.width
            table = np.column_stack([
                np.full(len(plan.vgs), length), np.full(len(plan.vgs), vsb), np.full(len(plan.vgs), vds),
                expected_vgs,
                figures["id"] / width, figures["gm"] / width, figures["gds"] / width, figures["gmb"] / width,
                figures["cgg"] / width, figures["cgs"] / width, figures["cgd"] / width,
                figures["vth"], figures["vdsat"], figures["gm"] / (2 * math.pi * figures["cgg"]),
            ])
            rows.append(table)
    result = np.vstack(rows)
    if not np.all(np.isfinite(result)):
        raise GmidError(f"{folder}: a derived figure is not finite")
    return result


def noise_targets(plan: Plan, table: DeviceTable) -> list[tuple[int, float, float]]:
    """(length index, gm/ID, VGS) for the noise subset, at half the supply and VSB = 0."""
    vsb_index = int(np.searchsorted(table.vsbs, 0.0))
    vds_index = int(np.searchsorted(table.vdss, plan.noise_vds))
    targets = []
    for length_index in range(len(plan.lengths)):
        curve = table.curve(length_index, vsb_index, vds_index)
        peak = curve.gm_id[curve.branch][0]
        least = curve.gm_id[curve.branch][-1]
        # the fixed values, then one close under this length's peak so weak inversion is covered
        chosen = [gm_id for gm_id in plan.noise_gm_id if least < gm_id < 0.95 * peak] + [0.97 * peak]
        targets += [(length_index, gm_id, curve.vgs_at(gm_id=gm_id)) for gm_id in chosen]
    return targets


def noise_deck(plan: Plan, device: Device, corner: Corner, targets) -> tuple[str, list[tuple[int, str, str]]]:
    """Each length on its own gate and drain sources; its drain noise current is sensed alone."""
    kit = plan.kit
    sign = device.sign
    lines = _head(plan, device, corner, "noise")
    for index, length in enumerate(plan.lengths):
        number = index + 1
        lines += [
            f"Vg{number} g{number} 0 dc 0 ac 1",
            f"Vd{number} d{number} 0 {sign * plan.noise_vds:g}",
            f"H{number} sense{number} 0 Vd{number} {SENSE_OHMS:g}",
            kit.mos_line(_instance(index), f"d{number} g{number} 0 0", device.model, plan.width, length),
        ]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    saved = [kit.op_vector(_instance(index), device.model, _op_name(kit, figure))
             for index in range(len(plan.lengths)) for figure in ("id", "gm")]
    control.append("save all " + " ".join(saved))
    files = []
    for point, (length_index, _, vgs) in enumerate(targets):
        number = length_index + 1
        op_file, noise_file = f"op_{point}.txt", f"noise_{point}.txt"
        files.append((length_index, op_file, noise_file))
        instance = _instance(length_index)
        control += [
            f"alter vg{number} dc={sign * vgs:.6g}",
            "op",
            f"wrdata {op_file} {kit.op_vector(instance, device.model, _op_name(kit, 'id'))} "
            f"{kit.op_vector(instance, device.model, _op_name(kit, 'gm'))}",
            f"noise v(sense{number}) vg{number} dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
            "setplot previous",
            f"wrdata {noise_file} onoise_spectrum",
            f"alter vg{number} dc=0",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", files


def _op_name(kit, figure: str) -> str:
    (parameter, _), = kit.OP_FIGURES[figure]
    return parameter


def split_noise(frequency: np.ndarray, sid: np.ndarray) -> tuple[float, float, float]:
    """White level, flicker PSD at 1 kHz and flicker slope of a drain noise current PSD.

    The flicker part is a power law fitted at 10 and 100 Hz, where it dominates, once the white
    level is removed. The white level is the floor of what is left of the spectrum above 1 kHz,
    because the models' induced gate noise lifts the top decades."""
    def at(target):
        index = int(np.argmin(np.abs(np.log(frequency / target))))
        if abs(frequency[index] / target - 1) > 1e-6:
            raise GmidError(f"the noise spectrum has no point at {target:g} Hz")
        return sid[index]

    low, middle = at(10.0), at(100.0)
    upper = frequency >= 1e3
    white = float(sid[upper].min())
    for _ in range(100):
        flicker_low, flicker_middle = low - white, middle - white
        if flicker_middle <= 0 or flicker_low <= flicker_middle:
            raise GmidError("the noise spectrum has no falling flicker part at 10 and 100 Hz")
        slope = math.log10(flicker_low / flicker_middle)
        amplitude = flicker_middle * 100.0 ** slope
        floor = float((sid[upper] - amplitude * frequency[upper] ** -slope).min())
        if floor <= 0:
            raise GmidError("the noise spectrum has no white level")
        if abs(floor - white) <= 1e-9 * white:
            break
        white = floor
    else:
        raise GmidError("the white and flicker parts of the noise spectrum did not settle")
    return white, amplitude * 1e3 ** -slope, slope


def read_noise(plan: Plan, device: Device, corner: Corner, folder: Path, files, targets) -> np.ndarray:
    kit = plan.kit
    kt = BOLTZMANN * (corner.temp + 273.15)
    points = NOISE_POINTS_PER_DECADE * round(math.log10(NOISE_STOP_HZ / NOISE_START_HZ)) + 1
    rows = []
    for (length_index, op_file, noise_file), (_, _, vgs) in zip(files, targets):
        instance = _instance(length_index)
        names = [kit.op_vector(instance, device.model, _op_name(kit, "id")),
                 kit.op_vector(instance, device.model, _op_name(kit, "gm"))]
        op = read_wrdata(folder / op_file, names, 1)
        current, gm = abs(op[names[0]][0]), abs(op[names[1]][0])
        spectrum = read_wrdata(folder / noise_file, ["onoise_spectrum"], points)
        sid = (spectrum["onoise_spectrum"] / SENSE_OHMS) ** 2
        try:
            white, flicker, slope = split_noise(spectrum["scale"], sid)
        except GmidError as error:
            raise GmidError(f"{folder / noise_file}: {error}") from None
        rows.append([
            plan.lengths[length_index], gm / current, vgs, current / plan.width, gm / plan.width,
            white / (4 * kt * gm), flicker / gm ** 2 * plan.width, slope,
        ])
    return np.array(rows)


# writing

def _format(rows: np.ndarray, digits: int) -> list[str]:
    return [",".join(f"{value:.{digits}g}" for value in row) for row in rows]


def table_text(plan: Plan, device: Device, corner: Corner, columns, rows, extra: str = "") -> str:
    meta = (f"# kit={plan.kit.NAME} device={device.name} model={device.model} polarity={device.polarity} "
            f"corner={corner.name} process={corner.process} temp={corner.temp:g} width={plan.width:g}{extra}")
    head = [f"{WRITTEN_BY} --kit {plan.kit.NAME}; SI units, per metre of width where a name ends in _w", meta,
            ",".join(columns)]
    return "\n".join(head + _format(rows, 7)) + "\n"


SUMMARY_COLUMNS = ("length", "vgs", "gm_id", "id_w", "gm_gds", "cgg_w")
# every second gate voltage of the sweep keeps the committed view small
SUMMARY_VGS_STRIDE = 2


def summary_text(plan: Plan, device: Device, table: DeviceTable) -> str:
    vsb_index = int(np.searchsorted(table.vsbs, 0.0))
    vds_index = int(np.searchsorted(table.vdss, plan.noise_vds))
    rows = []
    for length_index, length in enumerate(table.lengths):
        data = {name: array[length_index, vsb_index, vds_index] for name, array in table.data.items()}
        for point in range(0, len(table.vgs), SUMMARY_VGS_STRIDE):
            vgs = table.vgs[point]
            rows.append([length, vgs, data["gm_w"][point] / data["id_w"][point], data["id_w"][point],
                         data["gm_w"][point] / data["gds_w"][point], data["cgg_w"][point]])
    head = [
        f"{WRITTEN_BY} --kit {plan.kit.NAME} from its tt sweep; a view, rebuilt and compared in CI, not edited",
        f"# kit={plan.kit.NAME} device={device.name} model={device.model} corner=tt vds={plan.noise_vds:g} vsb=0 "
        f"width={plan.width:g}; every {SUMMARY_VGS_STRIDE * plan.kit.GMID_VGS_STEP * 1e3:g} mV of VGS; "
        "SI units, id_w in A/m and cgg_w in F/m",
        ",".join(SUMMARY_COLUMNS),
    ]
    return "\n".join(head + _format(np.array(rows), 5)) + "\n"


# running

def cores() -> int:
    """The cores this process may run on, which a CPU affinity can make fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def build(kit_name: str, out: Path, corners=None, devices=None, jobs: int | None = None,
          progress=_say) -> list[Path]:
    """Sweep, then write every table; nothing is written unless every run succeeds."""
    if jobs is not None and jobs < 1:
        raise GmidError(f"--jobs must be 1 or more, got {jobs}")
    chosen = plan(kit_name, corners, devices)
    jobs = jobs or cores()
    init = ngspice.init_lines(chosen.kit)
    runs_folder = Path(out) / "runs"
    # the midpoint record covers every device, so a run of some devices leaves it as it was; a run of
    # some corners keeps the earlier record's rows of the others, and that record must read
    everything = len(chosen.devices) == len(chosen.kit.GMID_DEVICES)
    checked = list(chosen.corners) if everything else []
    record_path = Path(out) / MIDPOINT_NAME
    earlier = []
    if checked and len(checked) < len(chosen.kit.GMID_CORNERS) and record_path.exists():
        try:
            earlier = midpoint.read_record(record_path)
        except GmidError as error:
            raise GmidError(f"{error}; sweep every corner to rebuild the midpoint record") from None
    planned = 2 * len(chosen.corners) * len(chosen.devices) + len(checked)
    done = 0
    progress(f"gmid {kit_name}: {planned} runs planned on {jobs} workers")
    tables: dict[tuple[str, str], DeviceTable] = {}
    texts: dict[Path, str] = {}
    checks: dict[str, list] = {}

    def dc(run: Run):
        deck, files = dc_deck(chosen, run.device, run.corner)
        folder = runs_folder / run.name
        _fresh(folder)
        ngspice.run(deck, folder, [], init)
        return read_dc(chosen, run.device, folder, files)

    def check(run: Run):
        folder = runs_folder / run.name
        _fresh(folder)
        swept = [(device, tables[(device.name, run.corner.name)]) for device in chosen.devices]
        return midpoint.run(chosen, run.corner, swept, folder)

    def noise(run: Run, table: DeviceTable):
        targets = noise_targets(chosen, table)
        deck, files = noise_deck(chosen, run.device, run.corner, targets)
        folder = runs_folder / run.name
        _fresh(folder)
        ngspice.run(deck, folder, [], init)
        return read_noise(chosen, run.device, run.corner, folder, files, targets)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {}
        for device in chosen.devices:
            for corner in chosen.corners:
                run = Run(device, corner, "dc")
                pending[pool.submit(dc, run)] = run
        try:
            while pending:
                finished, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in finished:
                    run = pending.pop(future)
                    result = future.result()
                    done += 1
                    progress(f"gmid {kit_name}: {' '.join(run.parts)} done, "
                             f"{done} of {planned} runs")
                    if run.kind == "dc":
                        where = f"{kit_name} {run.device.name} {run.corner.name}"
                        meta = {"kit": kit_name, "device": run.device.name, "corner": run.corner.name}
                        table = DeviceTable(meta, result, None, where)
                        tables[(run.device.name, run.corner.name)] = table
                        texts[Path(out) / "full" / full_name(run.device.name, run.corner.name)] = table_text(
                            chosen, run.device, run.corner, COLUMNS, result)
                        if run.corner.name == "tt":
                            texts[Path(out) / f"{run.device.name}.csv"] = summary_text(chosen, run.device, table)
                        if run.corner in checked and all((device.name, run.corner.name) in tables
                                                         for device in chosen.devices):
                            follow = Run(None, run.corner, "midpoint")
                            pending[pool.submit(check, follow)] = follow
                        follow = Run(run.device, run.corner, "noise")
                        pending[pool.submit(noise, follow, table)] = follow
                    elif run.kind == "midpoint":
                        checks[run.corner.name] = result
                    else:
                        extra = f" vds={chosen.noise_vds:g} vsb=0"
                        texts[Path(out) / "full" / noise_name(run.device.name, run.corner.name)] = table_text(
                            chosen, run.device, run.corner, NOISE_COLUMNS, result, extra)
        except BaseException:
            for future in pending:
                future.cancel()
            raise

    if checked:
        fresh = [result for corner in checked for result in checks[corner.name]]
        results = midpoint.merged(chosen.kit, [corner.name for corner in checked], fresh, earlier)
        texts[record_path] = midpoint.record_text(chosen.kit, results)

    written = []
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        partial.write_text(text)
        written.append((partial, path))
    for partial, path in written:
        partial.replace(path)
    return sorted(path for _, path in written)


def _fresh(folder: Path) -> None:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

"""The sizing's predictions against ngspice at the sized operating point."""

from __future__ import annotations

import csv
import fnmatch
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .. import ngspice, spice
from ..gmid.table import Tables
from ..kits import load
from ..measure import MeasureError, measure, read_waveform
from ..shaping import ELECTRON, Noise, ShapingError, enc
from .model import Corner, Design, Plan, SizingError, first_stage, sink_current

ROOT = Path(__file__).resolve().parents[2]
# allowed deviation of ngspice from the prediction, as a fraction
# the csa's gain falls short of 1/Cf by its ballistic deficit and finite loop gain, 2 to 4 %
LIMITS = {"gm": 0.05, "cgg": 0.10, "enc": 0.15, "enc_csa": 0.15, "csa_gain": 0.06, "csa_decay": 0.03,
          "shaper_gain": 0.05, "shaper_fwhm": 0.05, "shaper_enc": 0.15}
CORNERS = ("tt", "ss_hot")
# kits whose csa cell is built, whose noise is also held against the model
CSA_KITS = ("sky130",)
SHAPER_KITS = ("sky130",)
PENDING_PREFIX = "eupyx:agreement:"
# the tables' finger width, so that the bench's sink sits in the tables' width bin
SINK_FINGER = 5e-6
# the agreement bench's CSA: transimpedance and its pole
TRANSIMPEDANCE = 1e8
POLE = 10e3


@dataclass(frozen=True)
class Figure:
    kit: str
    quantity: str
    corner: str
    netlist: str
    predicted: float
    measured: float
    run: str

    @property
    def key(self) -> str:
        suffix = "" if self.netlist == "schematic" else f"_{self.netlist}"
        return f"{self.kit}/{self.quantity}_{self.corner}{suffix}"

    @property
    def deviation(self) -> float:
        return deviation(self.predicted, self.measured)

    @property
    def passed(self) -> bool:
        return abs(self.deviation) <= LIMITS[self.quantity]


def deviation(predicted: float, measured: float) -> float:
    """Measured over predicted, less one; both must be finite and positive."""
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{name} figure {value!r} is not a positive number")
    return measured / predicted - 1


def design_of(record: dict) -> Design:
    size, sink, shaping = record["input"], record["sink"], record["shaping"]
    return Design(
        input_length=size["length_um"] * 1e-6,
        input_fingers=size["fingers"],
        input_current=size["current_ua"] * 1e-6,
        sink_drop=sink["drop_v"],
        sink_length=sink["length_um"] * 1e-6,
        sink_width=sink["width_um"] * 1e-6,
        td=shaping["td_ns"] * 1e-9,
        tf=shaping["tf_us"] * 1e-6,
    )


def corner_of(plan: Plan, name: str) -> Corner:
    """The plan's corner with nominal passives, as the bench holds the sized values."""
    for corner in plan.corners:
        if corner.name == name:
            return replace(corner, time_factor=1.0, capacitance_factor=1.0)
    raise SizingError(f"no corner {name!r} in the plan for {plan.kit}")


def predicted_enc(plan: Plan, design: Design, corner: Corner, tables: Tables) -> float:
    """The model of the agreement bench: M1 and the sink, the bench's one-pole loop, an ideal
    CR-RC and noisy resistors."""
    from .model import channel

    found, _ = first_stage(plan, design, corner, tables)
    gain = found.m1.gm * TRANSIMPEDANCE
    cin = plan.cd + plan.cinj + found.m1.cgg
    feedback = plan.cf / (cin + plan.cf)
    rise = 1 / (2 * math.pi * gain * feedback * POLE)
    bench_plan = replace(plan, wiring=0.0, csa_gain=gain, csa_rise=rise, shaper_gain=1e6, shaper_unity_gain=0.0,
                         shaper_amplifier=0.0)
    white = {name: value for name, value in found.white.items() if name in ("m1", "sink", "sink_resistor")}
    flicker = tuple(value for name, value in found.flicker.items() if name in ("m1", "sink"))
    noise = Noise(series_white=sum(white.values()), series_flicker=flicker, temperature=corner.temperature)
    try:
        return enc(channel(bench_plan, design.td, design.tf, corner, found.m1.cgg, noise))["total"]
    except ShapingError as error:
        raise SizingError(str(error)) from None


def predicted_csa_enc(plan: Plan, design: Design, corner: Corner, tables: Tables) -> float:
    """The model of the csa agreement bench: the whole first stage as sized, the plan's CSA loop,
    an ideal CR-RC and noisy resistors. The cascodes and the follower are not in the model."""
    from .model import channel

    found, _ = first_stage(plan, design, corner, tables)
    bench_plan = replace(plan, wiring=0.0, shaper_gain=1e6, shaper_unity_gain=0.0, shaper_amplifier=0.0)
    noise = Noise(series_white=sum(found.white.values()), series_flicker=tuple(found.flicker.values()),
                  temperature=corner.temperature)
    try:
        return enc(channel(bench_plan, design.td, design.tf, corner, found.m1.cgg, noise))["total"]
    except ShapingError as error:
        raise SizingError(str(error)) from None


def _header(kit, corner: Corner, includes: list[Path]) -> str:
    process, temperature = kit.CORNERS[corner.name]
    head = ngspice.header(kit, process, temperature, corner.supply, includes)
    return head + "\n".join(kit.resistor_lines(os.environ["PDK_ROOT"], corner.name)) + "\n"


def _with_parameters(deck: str, values: dict[str, float]) -> str:
    """The deck with each named .param default replaced."""
    for name, value in values.items():
        deck, count = re.subn(rf"(?m)(^\.param\b.*\s){name}=\S+", rf"\g<1>{name}={value:.6g}", deck)
        if count != 1:
            raise SizingError(f"bench has no single .param default for {name}")
    return deck


def cell_netlist(kit_name: str, name: str, folder: Path) -> Path:
    """The schematic netlist of one of the channel's cells, with its sub-cells, at the record's size."""
    from ..build import catalogue

    kit = load(kit_name)
    entry = catalogue()[name]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(spice.netlist(entry.make(kit), kit, entry.source))
    return path


def sink_netlist(kit_name: str, record: dict, folder: Path) -> Path:
    kit = load(kit_name)
    sink = record["sink"]
    fingers = round(sink["width_um"] * 1e-6 / SINK_FINGER)
    model = kit.DEVICES["nfet"]
    lines = ["* the sized sink and its degeneration resistor", ".subckt sink drain gate vss"]
    lines += [kit.mos_line(f"XS{index}", "drain gate source vss", model, SINK_FINGER, sink["length_um"] * 1e-6)
              for index in range(fingers)]
    lines += [kit.resistor_line("XR", "source vss vss", sink["resistance_ohm"]), ".ends sink", ""]
    path = folder / "sink.spice"
    path.write_text("\n".join(lines))
    return path


def input_bench(kit_name: str, record: dict, corner: Corner, folder: Path, vsg: float) -> dict[str, float]:
    kit = load(kit_name)
    netlist = cell_netlist(kit_name, "csa_input", folder)
    deck = ngspice.with_header(ROOT / "benches" / "input.sp", _header(kit, corner, [netlist]))
    deck = _with_parameters(deck, {"idrain": record["input"]["current_ua"] * 1e-6, "vsg": vsg})
    return ngspice.run(deck, folder, ["idrain_ua", "gm_ms", "cgg_pf"], init=ngspice.init_lines(kit))


def enc_bench(kit_name: str, record: dict, corner: Corner, folder: Path, tables: Tables, plan: Plan) -> float:
    """ENC of the agreement bench: .noise over the charge gain per electron from the same deck."""
    kit = load(kit_name)
    design = design_of(record)
    found, _ = first_stage(plan, design, corner, tables)
    includes = [cell_netlist(kit_name, "csa_input", folder), sink_netlist(kit_name, record, folder)]
    the_sink = _sink(plan, design, corner, tables)
    the_sink_gm = _sink_gm(plan, design, corner, tables)
    shaping = record["shaping"]
    values = {
        "idrain": design.input_current,
        "isink": sink_current(plan, design.input_current),
        "cf": shaping["cf_pf"] * 1e-12, "rf": shaping["rf_mohm"] * 1e6, "c2": shaping["c2_pf"] * 1e-12,
        "r2": shaping["r2_kohm"] * 1e3, "c3": shaping["c3_pf"] * 1e-12, "rint": shaping["r_int_kohm"] * 1e3,
        "vin": corner.supply - found.m1.vsg,
        "vsinkgate": record["sink"]["drop_v"] + the_sink.vgs,
        # the gate's pull on the sink's current, through its degeneration
        "gmsink": the_sink_gm / (1 + the_sink_gm * design.sink_drop / sink_current(plan, design.input_current)),
        "vfold": _drain_node(plan, design, corner, tables),
        "rt": TRANSIMPEDANCE,
        "fpole": POLE,
    }
    deck = ngspice.with_header(ROOT / "benches" / "agreement.sp", _header(kit, corner, includes))
    deck = _with_parameters(deck, values)
    figures = ngspice.run(deck, folder, ["isink_ua", "ifold_ua", "onoise_total"], init=ngspice.init_lines(kit))
    # M1 and the branch source feed the sink and the fold node's holding source
    drain = figures["isink_ua"] + figures["ifold_ua"] - (values["isink"] - values["idrain"]) * 1e6
    if not math.isclose(drain, design.input_current * 1e6, rel_tol=0.01):
        raise SizingError(f"agreement bench: M1 carries {drain:.1f} uA, not {design.input_current * 1e6:.1f} uA")
    return _enc(folder, figures["onoise_total"])


def _enc(folder: Path, noise: float) -> float:
    """The output noise over the charge gain per electron of the bench's 20 fC pulse."""
    try:
        times, samples = read_waveform(folder / "pulse.txt")
        pulse = measure(times, samples, start=100e-9 + 0.2e-9, polarity=-1)
    except MeasureError as error:
        raise SizingError(f"agreement bench in {folder}: {error}") from None
    return noise / (pulse.peak / 20e-15 * ELECTRON)


XHIGH_PO_MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"


def noisy_xhigh_po(folder: Path) -> tuple[Path, Path]:
    """The 0.35 um xhigh_po with a noisy body: a wrapper read before the kit's library, and the
    kit's subcircuit under a new name with its body resistor noisy, read after it.

    The body is a behavioural resistor, which ngspice leaves noiseless, so Rf and the sink's
    degeneration would drop out of the ENC. ngspice keeps the first definition of a subcircuit,
    and the model's parameters must follow the library's, hence the two files."""
    source = Path(os.environ["PDK_ROOT"]) / XHIGH_PO_MODELS
    if not source.is_file():
        raise SizingError(f"{source} is missing")
    found = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends sky130_fd_pr__res_xhigh_po\s*$",
                      source.read_text())
    if not found:
        raise SizingError(f"{source} holds no sky130_fd_pr__res_xhigh_po subcircuit")
    marked, count = re.subn(r"(?m)^(rbody t1 t2 resbody r = .*\n(?:\+.*\n)*)", r"\g<1>+ noisy=1\n", found.group(0))
    if count != 1:
        raise SizingError(f"{source}: no single body resistor to make noisy")
    marked = re.sub(r"(?m)^(\.subckt\s+|\.ends\s+)sky130_fd_pr__res_xhigh_po\b", r"\g<1>noisy_xhigh_po", marked)
    # The body's voltage coefficient makes it negative past some tens of volts, which only an
    # iterate of gmin stepping reaches; its noise source then takes the root of a negative
    # number and ngspice reports an error. A floor of a thousandth leaves every real bias alone.
    marked, count = re.subn(r"(?s)(rbody t1 t2 resbody r = )\{(.*?)\}(\n\+ noisy=1)", r"\1{max(1e-3*rbody, \2)}\3",
                            marked)
    if count != 1:
        raise SizingError(f"{source}: the noisy body's resistance expression was not found")
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "xhigh_po_0p35_noisy.spice"
    wrapper.write_text("* written by eupyx agree: the 0.35 um xhigh_po on a noisy body\n"
                       ".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1\n"
                       "x0 r0 r1 sub noisy_xhigh_po l=l w=0.35 mult=mult\n"
                       ".ends sky130_fd_pr__res_xhigh_po_0p35\n")
    body = folder / "xhigh_po_noisy.spice"
    body.write_text(f"* written by eupyx agree from {XHIGH_PO_MODELS}, with a noisy body\n{marked}\n")
    return wrapper, body


def csa_enc_bench(kit_name: str, record: dict, corner: Corner, folder: Path) -> float:
    """ENC of the csa cell through the ideal CR-RC: .noise over the charge gain per electron."""
    kit = load(kit_name)
    shaping = record["shaping"]
    values = {"c2": shaping["c2_pf"] * 1e-12, "r2": shaping["r2_kohm"] * 1e3, "c3": shaping["c3_pf"] * 1e-12,
              "rint": shaping["r_int_kohm"] * 1e3}
    wrapper, body = noisy_xhigh_po(folder)
    head = f".include {wrapper.resolve()}\n" + _header(kit, corner, [body, cell_netlist(kit_name, "csa", folder)])
    deck = ngspice.with_header(ROOT / "benches" / "agreement_csa.sp", head)
    deck = _with_parameters(deck, values)
    figures = ngspice.run(deck, folder, ["idd_ua", "onoise_total"], init=ngspice.init_lines(kit))
    return _enc(folder, figures["onoise_total"])


def _sink(plan, design, corner, tables):
    from .model import sink

    return sink(plan, corner, design.sink_drop, design.sink_length, design.sink_width,
                sink_current(plan, design.input_current), tables)


def _sink_gm(plan, design, corner, tables) -> float:
    point = tables.lookup(plan.sink_device, corner.name, design.sink_length, plan.sink_vds, vsb=design.sink_drop,
                          id_w=sink_current(plan, design.input_current) / design.sink_width, noise=False)
    return point.gm_w * design.sink_width


def _drain_node(plan, design, corner, tables) -> float:
    """M1's drain as the model places it: the fold node over the sink, or the mirror's diode."""
    from .model import branch

    if plan.topology == "folded":
        return design.sink_drop + _sink(plan, design, corner, tables).vdsat + plan.saturation_margin
    return branch(corner, plan.mirror, tables).vgs


def extracted(path: Path, kit: str) -> dict[tuple[str, str], float]:
    """signoff's input_gm and input_cgg by corner, from its values.csv."""
    if not path.is_file():
        raise SizingError(f"{path} is missing; run signoff run signoff/afe_{kit}.toml first")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in ("input_gm", "input_cgg") and row.get("netlist") == "layout":
                try:
                    found[(row["row"].removeprefix("input_"), row["where"])] = float(row["value"])
                except (TypeError, ValueError):
                    raise SizingError(f"{path}: unreadable value in {row}") from None
    return found


def csa_extracted(path: Path, kit: str, run: str) -> list[Figure]:
    """signoff's csa_gain and csa_decay at each corner against 1/Cf and Rf Cf of the extracted
    feedback network, which the same run of the csa bench simulates alone."""
    if not path.is_file():
        raise SizingError(f"{path} is missing; run signoff run signoff/afe_{kit}.toml first")
    rows = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in ("csa_gain", "csa_decay") and row.get("netlist") == "layout":
                try:
                    rows[(row["row"], row["where"])] = float(row["value"])
                except (TypeError, ValueError):
                    raise SizingError(f"{path}: unreadable value in {row}") from None
    corners = sorted({corner for _, corner in rows})
    if not corners:
        raise SizingError(f"{path} has no csa_gain or csa_decay on the layout")
    found = []
    for corner in corners:
        for name in ("csa_gain", "csa_decay"):
            if (name, corner) not in rows:
                raise SizingError(f"{path} has no {name} at {corner}")
        log = path.parent / "csa" / corner / "run.log"
        if not log.is_file():
            raise SizingError(f"{log} is missing")
        try:
            alone = ngspice.figures(log.read_text(), ["cf_pf", "rf_mohm"])
        except ngspice.SimulationError as error:
            raise SizingError(f"{log}: {error}") from None
        found.append(Figure(kit, "csa_gain", corner, "extracted", 1 / alone["cf_pf"], rows[("csa_gain", corner)], run))
        found.append(Figure(kit, "csa_decay", corner, "extracted", alone["rf_mohm"] * alone["cf_pf"],
                            rows[("csa_decay", corner)], run))
    return found


def figures(kit_name: str, plan: Plan, record: dict, out: Path, values: Path | None, run: str) -> list[Figure]:
    """Every agreement figure of a kit at tt and ss_hot."""
    tables = Tables(kit_name)
    design = design_of(record)
    found = []
    layout = extracted(values, kit_name) if values is not None else {}
    for name in CORNERS:
        corner = corner_of(plan, name)
        stage, _ = first_stage(plan, design, corner, tables)
        bench = input_bench(kit_name, record, corner, out / kit_name / name / "input", stage.m1.vsg)
        if not math.isclose(bench["idrain_ua"], design.input_current * 1e6, rel_tol=0.01):
            raise SizingError(f"input bench at {name}: M1 carries {bench['idrain_ua']:.1f} uA, not "
                              f"{design.input_current * 1e6:.1f} uA")
        found.append(Figure(kit_name, "gm", name, "schematic", stage.m1.gm * 1e3, bench["gm_ms"], run))
        found.append(Figure(kit_name, "cgg", name, "schematic", stage.m1.cgg * 1e12, bench["cgg_pf"], run))
        if values is not None:
            for quantity, model in (("gm", stage.m1.gm * 1e3), ("cgg", stage.m1.cgg * 1e12)):
                if (quantity, name) not in layout:
                    raise SizingError(f"{values} has no input_{quantity} at {name}")
                found.append(Figure(kit_name, quantity, name, "extracted", model, layout[(quantity, name)],
                                    f"signoff run signoff/afe_{kit_name}.toml"))
        measured = enc_bench(kit_name, record, corner, out / kit_name / name / "enc", tables, plan)
        found.append(Figure(kit_name, "enc", name, "schematic", predicted_enc(plan, design, corner, tables),
                            measured, run))
        if kit_name in CSA_KITS:
            measured = csa_enc_bench(kit_name, record, corner, out / kit_name / name / "enc_csa")
            found.append(Figure(kit_name, "enc_csa", name, "schematic",
                                predicted_csa_enc(plan, design, corner, tables), measured, run))
    if values is not None and kit_name in CSA_KITS:
        found += csa_extracted(values, kit_name, f"signoff run signoff/afe_{kit_name}.toml")
    if values is not None and kit_name in SHAPER_KITS:
        from . import shaper_agreement

        found += shaper_agreement.figures(kit_name, record, plan, values, out, run, CORNERS, Figure)
    return found


def pending_rows(path: Path) -> dict[str, str]:
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def verdict(found: list[Figure], pending: dict[str, str], kit: str) -> list[str]:
    """Problems: a miss with no pending row, and a pending row of this kit under which nothing misses."""
    problems = []
    rows = {key.removeprefix(PENDING_PREFIX): key for key in pending if key.startswith(PENDING_PREFIX)}
    for figure in found:
        if not figure.passed and not any(fnmatch.fnmatchcase(figure.key, pattern) for pattern in rows):
            problems.append(f"{figure.key}: predicted {figure.predicted:.4g}, ngspice {figure.measured:.4g} "
                            f"({figure.deviation * 100:+.1f} %, allowed {LIMITS[figure.quantity] * 100:g} %) "
                            f"and no pending row {PENDING_PREFIX}{figure.key}")
    for pattern, key in rows.items():
        if not pattern.startswith(f"{kit}/"):
            continue
        if not any(fnmatch.fnmatchcase(figure.key, pattern) and not figure.passed for figure in found):
            problems.append(f"{key}: nothing under it misses, so the row must be dropped")
    return problems


NAMES = {"gm": ("gm", "mS"), "cgg": ("Cgg", "pF"), "enc": ("ENC", "e"), "enc_csa": ("ENC of the csa cell", "e"),
         "csa_gain": ("csa gain against 1/Cf", "mV/fC"), "csa_decay": ("csa decay against Rf Cf", "us"),
         "shaper_gain": ("shaper gain against the equations", "V/V"),
         "shaper_fwhm": ("shaper FWHM against the equations", "ns"),
         "shaper_enc": ("shaper ENC against the sizing model", "e")}


def table(found: list[Figure], run: str) -> str:
    """The agreement figures as a list-table, for the sizing document."""
    lines = [".. Written by eupyx agree --table (make agreement-tables); do not edit.", "", f"Run: {run}.", "",
             f".. list-table:: Agreement on {found[0].kit}" if found else ".. list-table:: Agreement",
             "   :header-rows: 1", "",
             "   * - Figure", "     - Corner", "     - Netlist", "     - Predicted", "     - ngspice", "     - Deviation",
             "     - Allowed"]
    for figure in found:
        name, unit = NAMES[figure.quantity]
        source = figure.netlist if figure.run == run else f"{figure.netlist} ({figure.run})"
        lines += [f"   * - {name} ({unit})", f"     - {figure.corner}", f"     - {source}",
                  f"     - {figure.predicted:.4g}", f"     - {figure.measured:.4g}",
                  f"     - {figure.deviation * 100:+.1f} %", f"     - {LIMITS[figure.quantity] * 100:g} %"]
    return "\n".join(lines) + "\n"

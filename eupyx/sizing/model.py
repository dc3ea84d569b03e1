"""ENC, current and headroom of the CSA's first stage from the gm/ID tables."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..gmid.plan import GmidError
from ..gmid.table import Tables
from ..shaping import BOLTZMANN, KELVIN, Channel, Csa, Noise, Shaper, ShapingError, enc, shape

# the largest charge the channel must stay linear for
CHARGE = 100e-15


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Branch:
    """A transistor at a fixed current and gm/ID, from one table."""

    device: str
    length: float
    gm_id: float
    current: float
    vds: float
    # identical devices that each add their noise, such as both halves of a 1:1 mirror
    count: int = 1


@dataclass(frozen=True)
class Corner:
    """A table corner with its supply and the passives' factors on time constants and capacitors."""

    name: str
    supply: float
    temperature: float
    time_factor: float = 1.0
    capacitance_factor: float = 1.0


@dataclass(frozen=True)
class Plan:
    """What the sizing takes as given for one kit."""

    kit: str
    # "folded": M1 into a fold node with a degenerated sink, an NMOS cascode and a follower
    # "mirror": M1 into a degenerated sink and a 1:1 NMOS mirror
    topology: str
    input_device: str
    sink_device: str
    input_finger_width: float
    input_vds: float
    sink_vds: float
    branch_current: float
    other_currents: dict[str, float]
    budget: float
    reference_ratio: float
    load: Branch
    mirror: Branch | None
    follower: Branch | None
    cf: float
    c2: float
    c3: float
    ti: float
    cinj: float
    wiring: float
    csa_gain: float
    csa_rise: float
    shaper_gain: float
    shaper_unity_gain: float
    shaper_amplifier: float
    corners: tuple[Corner, ...]
    headroom_corners: tuple[Corner, ...]
    bias_headroom: float
    saturation_margin: float
    cascode_vdsat: float
    fwhm_window: tuple[float, float]
    fwhm_spare: float
    cd: float = 10e-12

    def __post_init__(self):
        if self.topology not in ("folded", "mirror"):
            raise SizingError(f"unknown topology {self.topology!r}; the topologies are folded and mirror")
        if self.topology == "folded" and self.follower is None:
            raise SizingError("a folded first stage needs its follower")
        if self.topology == "mirror" and self.mirror is None:
            raise SizingError("a mirrored first stage needs its mirror")

    @property
    def current_limit(self) -> float:
        return self.budget / self.reference_ratio


@dataclass(frozen=True)
class Design:
    """The sized values: M1, the sink and the CSA and shaper time constants."""

    input_length: float
    input_fingers: int
    input_current: float
    sink_drop: float
    sink_length: float
    sink_width: float
    td: float
    tf: float

    def input_width(self, plan: Plan) -> float:
        return self.input_fingers * plan.input_finger_width


def sink_current(plan: Plan, current: float) -> float:
    """The sink carries M1 and the fold branch, or what M1 leaves after the mirror."""
    if plan.topology == "folded":
        return current + plan.branch_current
    return current - plan.branch_current


def total_current(plan: Plan, current: float) -> float:
    """Nominal supply current: M1, the fold or mirror branch and the other branches."""
    return current + plan.branch_current + sum(plan.other_currents.values())


def kt4(corner: Corner) -> float:
    return 4 * BOLTZMANN * (corner.temperature + KELVIN)


def _lookup(tables: Tables, *arguments, **keywords):
    try:
        return tables.lookup(*arguments, **keywords)
    except GmidError as error:
        raise SizingError(str(error)) from None


@dataclass(frozen=True)
class Input:
    """M1 at one corner; noise at its gate."""

    gm: float
    cgg: float
    vsg: float
    vdsat: float
    white: float
    flicker: tuple[float, float]


@dataclass(frozen=True)
class Noisy:
    """A device's drain noise current: white (A^2/Hz) and flicker (density at 1 kHz, slope)."""

    white: float
    flicker: tuple[float, float]
    vgs: float
    vdsat: float
    # the resistor's share of `white`, for a degenerated sink
    resistor: float = 0.0


def input_device(plan: Plan, corner: Corner, length: float, width: float, current: float,
                 tables: Tables) -> Input:
    point = _lookup(tables, plan.input_device, corner.name, length, plan.input_vds, id_w=current / width)
    gm = point.gm_w * width
    return Input(gm=gm, cgg=point.cgg_w * width, vsg=point.vgs, vdsat=point.vdsat,
                 white=kt4(corner) * point.gamma / gm, flicker=(point.svg_1k_w / width, point.flicker_slope))


def sink(plan: Plan, corner: Corner, drop: float, length: float, width: float, current: float,
         tables: Tables) -> Noisy:
    """The degenerated sink. Degeneration divides the device's own noise by (1 + (gm + gmb) R)
    squared and leaves about 4kT/R of the resistor's."""
    point = _lookup(tables, plan.sink_device, corner.name, length, plan.sink_vds, vsb=drop, id_w=current / width)
    resistance = drop / current
    gm = point.gm_w * width
    loop = (1 + (gm + point.gmb_w * width) * resistance) ** 2
    four_kt = kt4(corner)
    device = four_kt * point.gamma * gm / loop
    resistor = four_kt * resistance * gm ** 2 / loop
    return Noisy(white=device + resistor, flicker=(gm ** 2 * point.svg_1k_w / width / loop, point.flicker_slope),
                 vgs=point.vgs, vdsat=point.vdsat, resistor=resistor)


def branch(corner: Corner, plan_branch: Branch, tables: Tables, vsb: float = 0.0) -> Noisy:
    point = _lookup(tables, plan_branch.device, corner.name, plan_branch.length, plan_branch.vds, vsb=vsb,
                    gm_id=plan_branch.gm_id)
    width = plan_branch.current / point.id_w
    gm = plan_branch.gm_id * plan_branch.current
    count = plan_branch.count
    return Noisy(white=kt4(corner) * point.gamma * gm * count,
                 flicker=(gm ** 2 * point.svg_1k_w / width * count, point.flicker_slope),
                 vgs=point.vgs, vdsat=point.vdsat)


def branches(plan: Plan, corner: Corner, tables: Tables) -> dict[str, Noisy]:
    """The fixed devices that carry M1's current besides the sink."""
    found = {"load": branch(corner, plan.load, tables)}
    if plan.mirror is not None:
        found["mirror"] = branch(corner, plan.mirror, tables)
    return found


def follower_gate(plan: Plan, corner: Corner, source: float, tables: Tables, cache: dict | None = None) -> float:
    """The follower's Vgs with its source, and so its VSB, at `source`."""
    key = (corner.name, round(source, 9))
    if cache is None or key not in cache:
        value = branch(corner, plan.follower, tables, vsb=source).vgs
        if cache is None:
            return value
        cache[key] = value
    return cache[key]


def margins(plan: Plan, corner: Corner, m1: Input, drop: float, the_sink: Noisy, fixed: dict[str, Noisy],
            tables: Tables, cache: dict | None = None) -> dict[str, float]:
    """Headroom margins in volts at one corner; each must be at least zero."""
    supply = corner.supply
    vin = supply - m1.vsg
    found = {"sink_gate": supply - plan.bias_headroom - (the_sink.vgs + drop)}
    if plan.topology == "folded":
        fold = drop + the_sink.vdsat + plan.saturation_margin
        swing = CHARGE / plan.cf
        at_rest = follower_gate(plan, corner, vin, tables, cache)
        at_top = follower_gate(plan, corner, vin + swing, tables, cache)
        found["input"] = supply - fold - m1.vdsat - plan.saturation_margin
        found["cascode"] = vin + at_rest - fold - plan.cascode_vdsat - plan.saturation_margin
        found["top_of_swing"] = supply - 2 * fixed["load"].vdsat - (vin + swing + at_top)
    else:
        drain = fixed["mirror"].vgs
        found["sink"] = drain - drop - the_sink.vdsat - plan.saturation_margin
        found["input"] = supply - drain - m1.vdsat - plan.saturation_margin
    return found


@dataclass
class Stage:
    """The first stage at one corner, its noise referred to M1's gate."""

    m1: Input
    white: dict[str, float] = field(default_factory=dict)
    flicker: dict[str, tuple[float, float]] = field(default_factory=dict)


def stage(m1: Input, the_sink: Noisy, fixed: dict[str, Noisy]) -> Stage:
    found = Stage(m1=m1)
    referred = m1.gm ** 2
    found.white["m1"] = m1.white
    found.flicker["m1"] = m1.flicker
    found.white["sink"] = (the_sink.white - the_sink.resistor) / referred
    found.white["sink_resistor"] = the_sink.resistor / referred
    found.flicker["sink"] = (the_sink.flicker[0] / referred, the_sink.flicker[1])
    for name, device in fixed.items():
        found.white[name] = device.white / referred
        found.flicker[name] = (device.flicker[0] / referred, device.flicker[1])
    return found


def channel(plan: Plan, td: float, tf: float, corner: Corner, cgg: float, noise: Noise,
            cd: float | None = None) -> Channel:
    """The channel at one corner. The CSA's output resistance sets its rise at Cd = 10 pF, so
    the rise slows at larger Cd as a real loop's would."""
    capacitance = corner.capacitance_factor
    resistance = corner.time_factor / capacitance
    cf = plan.cf * capacitance
    cin = plan.cd + plan.cinj + cgg + plan.wiring
    rise = plan.csa_rise * corner.time_factor
    # the loop's single pole is at Ro Cf Cin / (Cin + Cf (1 + A))
    output_resistance = rise * (cin + cf * (1 + plan.csa_gain)) / (cf * cin)
    return Channel(
        csa=Csa(cf=cf, rf=tf / plan.cf * resistance, gain=plan.csa_gain, output_resistance=output_resistance),
        shaper=Shaper(c2=plan.c2 * capacitance, r2=td / plan.c2 * resistance, c3=plan.c3 * capacitance,
                      r_int=plan.ti / plan.c3 * resistance, gain=plan.shaper_gain,
                      unity_gain=plan.shaper_unity_gain),
        noise=noise,
        cd=plan.cd if cd is None else cd,
        cinj=plan.cinj,
        cextra=cgg + plan.wiring,
    )


def noise_of(plan: Plan, corner: Corner, found: Stage) -> Noise:
    return Noise(series_white=sum(found.white.values()), series_flicker=tuple(found.flicker.values()),
                 shaper_amplifier=plan.shaper_amplifier, temperature=corner.temperature)


@dataclass(frozen=True)
class Evaluation:
    design: Design
    current: float
    # by corner: ENC parts (e), ENC at the large Cd (e), FWHM (s), gain (V/C), margins (V)
    enc: dict[str, dict[str, float]]
    enc_large: dict[str, float]
    fwhm: dict[str, float]
    gain: dict[str, float]
    margins: dict[str, dict[str, float]]
    stages: dict[str, Stage]

    def worst(self) -> tuple[str, float]:
        corner = max(self.enc, key=lambda name: self.enc[name]["total"])
        return corner, self.enc[corner]["total"]


def split(parts: dict[str, float], found: Stage) -> dict[str, float]:
    """ENC parts with the series white and flicker shared out by device."""
    shared = {name: value for name, value in parts.items() if name not in ("series_white", "series_flicker")}
    white = sum(found.white.values())
    for name, density in found.white.items():
        shared[f"{name}_white"] = parts["series_white"] * math.sqrt(density / white)
    if "series_flicker" in parts:
        total = sum(density for density, _ in found.flicker.values())
        for name, (density, _) in found.flicker.items():
            shared[f"{name}_flicker"] = parts["series_flicker"] * math.sqrt(density / total)
    return shared


def first_stage(plan: Plan, design: Design, corner: Corner, tables: Tables) -> tuple[Stage, dict[str, float]]:
    m1 = input_device(plan, corner, design.input_length, design.input_width(plan), design.input_current, tables)
    the_sink = sink(plan, corner, design.sink_drop, design.sink_length, design.sink_width,
                    sink_current(plan, design.input_current), tables)
    fixed = branches(plan, corner, tables)
    return stage(m1, the_sink, fixed), margins(plan, corner, m1, design.sink_drop, the_sink, fixed, tables)


def evaluate(plan: Plan, design: Design, tables: Tables, large_cd: float = 100e-12) -> Evaluation:
    """Every figure of one design at every corner, from the shaping code."""
    encs, large, widths, gains, all_margins, stages = {}, {}, {}, {}, {}, {}
    for corner in plan.corners:
        found, all_margins[corner.name] = first_stage(plan, design, corner, tables)
        stages[corner.name] = found
        noise = noise_of(plan, corner, found)
        model = channel(plan, design.td, design.tf, corner, found.m1.cgg, noise)
        try:
            encs[corner.name] = enc(model)
            large[corner.name] = enc(channel(plan, design.td, design.tf, corner, found.m1.cgg, noise, large_cd))["total"]
            _, _, pulse = shape(model)
        except ShapingError as error:
            raise SizingError(str(error)) from None
        widths[corner.name] = pulse.fwhm
        gains[corner.name] = pulse.peak / 20e-15
    for corner in plan.headroom_corners:
        _, all_margins[corner.name] = first_stage(plan, design, corner, tables)
    return Evaluation(design=design, current=total_current(plan, design.input_current), enc=encs, enc_large=large,
                      fwhm=widths, gain=gains, margins=all_margins, stages=stages)


def violations(plan: Plan, evaluation: Evaluation) -> list[str]:
    """Each constraint the evaluated design breaks, in words."""
    found = []
    if evaluation.current > plan.current_limit:
        found.append(f"supply current {evaluation.current * 1e6:.2f} uA is over {plan.current_limit * 1e6:.2f} uA "
                     f"(300 uA over the reference's worst ratio of {plan.reference_ratio:g})")
    low, high = plan.fwhm_window
    for corner, width in evaluation.fwhm.items():
        if not low + plan.fwhm_spare <= width <= high - plan.fwhm_spare:
            found.append(f"FWHM {width * 1e9:.1f} ns at {corner} is outside {(low + plan.fwhm_spare) * 1e9:.0f} "
                         f"to {(high - plan.fwhm_spare) * 1e9:.0f} ns")
    for corner, corner_margins in evaluation.margins.items():
        for name, margin in corner_margins.items():
            if margin < 0:
                found.append(f"headroom {name} at {corner} is {-margin * 1e3:.0f} mV short")
    return found

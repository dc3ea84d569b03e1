"""What a kit's gm/ID sweep covers."""

from __future__ import annotations

from dataclasses import dataclass

from ..kits import load


class GmidError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str

    @property
    def sign(self) -> int:
        return -1 if self.polarity == "p" else 1


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Plan:
    kit: object
    devices: tuple[Device, ...]
    corners: tuple[Corner, ...]
    width: float
    lengths: tuple[float, ...]
    vgs: tuple[float, ...]
    vds: tuple[float, ...]
    vsb: tuple[float, ...]
    noise_gm_id: tuple[float, ...]

    @property
    def supply(self) -> float:
        return self.kit.SUPPLY

    @property
    def noise_vds(self) -> float:
        return round(self.kit.SUPPLY / 2, 6)


def choose(names, known: dict, what: str, kit_name: str) -> list[str]:
    if names is None:
        return list(known)
    for name in names:
        if name not in known:
            raise GmidError(f"unknown {what} {name!r} for kit {kit_name}; the {what}s are: {', '.join(known)}")
    return list(dict.fromkeys(names))


def plan(kit_name: str, corners=None, devices=None) -> Plan:
    kit = load(kit_name)
    steps = round(kit.SUPPLY / kit.GMID_VGS_STEP)
    if abs(steps * kit.GMID_VGS_STEP - kit.SUPPLY) > 1e-9:
        raise GmidError(f"kit {kit_name}: the VGS step {kit.GMID_VGS_STEP} V does not divide the supply")
    result = Plan(
        kit=kit,
        devices=tuple(Device(name, *kit.GMID_DEVICES[name]) for name in choose(devices, kit.GMID_DEVICES, "device", kit_name)),
        corners=tuple(Corner(name, *kit.GMID_CORNERS[name]) for name in choose(corners, kit.GMID_CORNERS, "corner", kit_name)),
        width=kit.GMID_WIDTH,
        lengths=tuple(kit.GMID_LENGTHS),
        vgs=tuple(round(index * kit.GMID_VGS_STEP, 6) for index in range(steps + 1)),
        vds=tuple(kit.GMID_VDS),
        vsb=tuple(kit.GMID_VSB),
        noise_gm_id=tuple(kit.GMID_NOISE_GM_ID),
    )
    if result.noise_vds not in result.vds:
        raise GmidError(f"kit {kit_name}: half the supply, {result.noise_vds} V, is not on the VDS grid")
    if 0.0 not in result.vsb:
        raise GmidError(f"kit {kit_name}: VSB = 0 is not on the grid")
    checked = [*kit.GMID_CHECK_VDS, *kit.GMID_EDGE_VDS]
    for vds in checked:
        if not result.vds[0] < vds < result.vds[-1] or any(abs(vds - value) < 1e-9 for value in result.vds):
            raise GmidError(f"kit {kit_name}: the midpoint check's VDS of {vds:g} V is not strictly between "
                            "grid values")
    if len(set(checked)) != len(checked):
        raise GmidError(f"kit {kit_name}: the midpoint check names a VDS twice")
    return result

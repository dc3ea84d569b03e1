"""The sizing record: the sized values and the predicted figures, as TOML."""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

from .model import Evaluation, Plan, SizingError, sink_current, split
from .optimise import Search

FIRST_LINE = "# written by eupyx size --kit {kit}; a view of the plan in frontend/sizing, rebuilt in CI, not edited"


def _number(value: float) -> str:
    if not math.isfinite(value):
        raise SizingError(f"record value {value!r} is not finite")
    text = f"{value:.4g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def _table(name: str, values: dict) -> list[str]:
    lines = [f"[{name}]"]
    for key, value in values.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, bool):
            lines.append(f"{key} = {'true' if value else 'false'}")
        elif isinstance(value, int):
            lines.append(f"{key} = {value}")
        else:
            lines.append(f"{key} = {_number(float(value))}")
    return lines + [""]


def text(plan: Plan, search: Search, evaluation: Evaluation) -> str:
    design = search.design
    carried = sink_current(plan, design.input_current)
    lines = [FIRST_LINE.format(kit=plan.kit), f'kit = "{plan.kit}"', ""]
    lines += _table("input", {
        "device": plan.input_device,
        "fingers": design.input_fingers,
        "finger_width_um": plan.input_finger_width * 1e6,
        "length_um": design.input_length * 1e6,
        "current_ua": design.input_current * 1e6,
    })
    lines += _table("sink", {
        "device": plan.sink_device,
        "width_um": design.sink_width * 1e6,
        "length_um": design.sink_length * 1e6,
        "current_ua": carried * 1e6,
        "drop_v": design.sink_drop,
        "resistance_ohm": design.sink_drop / carried,
    })
    lines += _table("shaping", {
        "td_ns": design.td * 1e9,
        "tf_us": design.tf * 1e6,
        "ti_ns": plan.ti * 1e9,
        "cf_pf": plan.cf * 1e12,
        "rf_mohm": design.tf / plan.cf * 1e-6,
        "c2_pf": plan.c2 * 1e12,
        "r2_kohm": design.td / plan.c2 * 1e-3,
        "c3_pf": plan.c3 * 1e12,
        "r_int_kohm": plan.ti / plan.c3 * 1e-3,
    })
    lines += _table("supply", {"nominal_ua": evaluation.current * 1e6, "limit_ua": plan.current_limit * 1e6})
    lines += _table("search", {"candidates": search.candidates, "feasible": search.feasible})
    for corner, parts in evaluation.enc.items():
        stage = evaluation.stages[corner]
        lines += _table(f"predicted.{corner}", {
            "gm_ms": stage.m1.gm * 1e3,
            "cgg_pf": stage.m1.cgg * 1e12,
            "vsg_v": stage.m1.vsg,
            "enc_e": parts["total"],
            "enc_100pf_e": evaluation.enc_large[corner],
            "fwhm_ns": evaluation.fwhm[corner] * 1e9,
            "gain_mv_fc": evaluation.gain[corner] * 1e-12,
        })
        shares = {name: value for name, value in split(parts, stage).items() if name != "total"}
        lines += _table(f"predicted.{corner}.enc_parts_e", shares)
    for corner, margins in evaluation.margins.items():
        lines += _table(f"margins_mv.{corner}", {name: value * 1e3 for name, value in margins.items()})
    return "\n".join(lines)


REQUIRED = {
    "input": ("device", "fingers", "finger_width_um", "length_um", "current_ua"),
    "sink": ("device", "width_um", "length_um", "current_ua", "drop_v", "resistance_ohm"),
    "shaping": ("td_ns", "tf_us", "ti_ns", "cf_pf", "rf_mohm", "c2_pf", "r2_kohm", "c3_pf", "r_int_kohm"),
}


def read(path: Path, kit: str | None = None) -> dict:
    """A sizing record, with every section and key that the cells and checks read."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing record {path} is missing; run eupyx size --kit KIT")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing record {path} is not TOML: {error}") from None
    if kit is not None and record.get("kit") != kit:
        raise SizingError(f"sizing record {path} is for kit {record.get('kit')!r}, not {kit!r}")
    for section, keys in REQUIRED.items():
        if not isinstance(record.get(section), dict):
            raise SizingError(f"sizing record {path} has no [{section}]")
        for key in keys:
            if key not in record[section]:
                raise SizingError(f"sizing record {path} has no {section}.{key}")
    return record

"""Grid search for the least worst-corner ENC under the current, headroom and FWHM constraints."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable, TypeVar

import numpy as np

from ..gmid.table import Tables
from ..shaping import Noise, ShapingError, noise_indices
from .model import (Design, Plan, SizingError, branches, input_device, margins, sink, sink_current,
                    total_current)

Item = TypeVar("Item")

# M1's gate capacitance at which the noise indices are computed and fitted, and flicker slopes
CGG_SAMPLES = (0.2e-12, 2e-12, 4e-12)
SLOPES = (0.6, 0.8, 1.0, 1.2, 1.4)


@dataclass(frozen=True)
class Grid:
    input_lengths: tuple[float, ...]
    input_fingers: tuple[int, ...]
    input_currents: tuple[float, ...]
    sink_drops: tuple[float, ...]
    sink_lengths: tuple[float, ...]
    sink_widths: tuple[float, ...]
    tds: tuple[float, ...]
    tfs: tuple[float, ...]


def least(scored: Iterable[tuple[float, Item]]) -> Item:
    """The item of the smallest score; the first of equal ones."""
    best = None
    for score, item in scored:
        if best is None or score < best[0]:
            best = (score, item)
    if best is None:
        raise SizingError("no candidate meets every constraint")
    return best[1]


@dataclass
class Indices:
    """Noise indices over the (td, tf) pairs at one corner, as quadratics in M1's Cgg."""

    pairs: list[tuple[float, float]]
    white: np.ndarray
    flicker: np.ndarray
    fixed: np.ndarray
    fwhm: np.ndarray

    def at(self, cgg: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        powers = np.array([cgg ** 2, cgg, 1.0])
        return self.white @ powers, self.flicker @ powers, self.fixed @ powers


def indices(plan: Plan, grid: Grid) -> dict[str, Indices]:
    from .model import channel

    found = {}
    pairs = [(td, tf) for td in grid.tds for tf in grid.tfs]
    for corner in plan.corners:
        noise = Noise(series_white=1.0, shaper_amplifier=plan.shaper_amplifier, temperature=corner.temperature)
        white = np.zeros((len(pairs), len(CGG_SAMPLES)))
        flicker = np.zeros((len(pairs), len(SLOPES), len(CGG_SAMPLES)))
        fixed = np.zeros((len(pairs), len(CGG_SAMPLES)))
        fwhm = np.zeros(len(pairs))
        for index, (td, tf) in enumerate(pairs):
            for sample, cgg in enumerate(CGG_SAMPLES):
                try:
                    result = noise_indices(channel(plan, td, tf, corner, cgg, noise), SLOPES)
                except ShapingError as error:
                    raise SizingError(str(error)) from None
                white[index, sample] = result["series_white"]
                flicker[index, :, sample] = result["series_flicker"]
                fixed[index, sample] = result["fixed"]
                if sample == 1:
                    fwhm[index] = result["fwhm"]
        found[corner.name] = Indices(
            pairs=pairs,
            white=np.polyfit(CGG_SAMPLES, white.T, 2).T,
            flicker=np.polyfit(CGG_SAMPLES, flicker.reshape(-1, len(CGG_SAMPLES)).T, 2).T.reshape(
                len(pairs), len(SLOPES), 3),
            fixed=np.polyfit(CGG_SAMPLES, fixed.T, 2).T,
            fwhm=fwhm,
        )
    return found


def _slope_weights(slope: float) -> np.ndarray:
    if not SLOPES[0] <= slope <= SLOPES[-1]:
        raise SizingError(f"flicker slope {slope:g} is outside {SLOPES[0]} to {SLOPES[-1]}")
    weights = np.zeros(len(SLOPES))
    upper = int(np.searchsorted(SLOPES, slope))
    if upper == 0:
        weights[0] = 1.0
        return weights
    lower = upper - 1
    fraction = (slope - SLOPES[lower]) / (SLOPES[upper] - SLOPES[lower])
    weights[lower], weights[upper] = 1 - fraction, fraction
    return weights


@dataclass
class Search:
    design: Design
    worst_enc: float
    candidates: int
    feasible: int


def optimise(plan: Plan, grid: Grid, tables: Tables) -> Search:
    """The design of least ENC at Cd = 10 pF at its worst locked corner, over the grid."""
    table = indices(plan, grid)
    corners = plan.corners + plan.headroom_corners
    fixed = {corner.name: branches(plan, corner, tables) for corner in corners}
    low, high = plan.fwhm_window
    window = np.ones(len(table[plan.corners[0].name].pairs), dtype=bool)
    for corner in plan.corners:
        widths = table[corner.name].fwhm
        window &= (widths >= low + plan.fwhm_spare) & (widths <= high - plan.fwhm_spare)
    if not window.any():
        raise SizingError("no (td, tf) pair of the grid keeps the FWHM inside its window at every corner")

    counted = {"candidates": 0, "feasible": 0}

    def scored():
        for current in grid.input_currents:
            if total_current(plan, current) > plan.current_limit:
                continue
            inputs = _inputs(plan, grid, current, corners, tables)
            sinks = _sinks(plan, grid, current, corners, tables)
            for (length, fingers), m1s in inputs.items():
                followers = {}
                evaluated = {}
                for corner in plan.corners:
                    white, flicker, rest = table[corner.name].at(m1s[corner.name].cgg)
                    evaluated[corner.name] = (white, flicker, rest)
                for (drop, sink_length, sink_width), the_sinks in sinks.items():
                    counted["candidates"] += 1
                    if not _fits(plan, corners, m1s, drop, the_sinks, fixed, tables, followers):
                        continue
                    worst = np.zeros(len(window))
                    for corner in plan.corners:
                        white, flicker, rest = evaluated[corner.name]
                        m1 = m1s[corner.name]
                        referred = m1.gm ** 2
                        series = m1.white + sum(device.white for device in
                                                (the_sinks[corner.name], *fixed[corner.name].values())) / referred
                        power = white * series + rest
                        terms = [m1.flicker] + [(device.flicker[0] / referred, device.flicker[1]) for device in
                                                (the_sinks[corner.name], *fixed[corner.name].values())]
                        for density, slope in terms:
                            power = power + density * (flicker @ _slope_weights(slope))
                        worst = np.maximum(worst, power)
                    worst = np.where(window, worst, np.inf)
                    best = int(np.argmin(worst))
                    counted["feasible"] += 1
                    td, tf = table[plan.corners[0].name].pairs[best]
                    yield float(np.sqrt(worst[best])), Design(
                        input_length=length, input_fingers=fingers, input_current=current, sink_drop=drop,
                        sink_length=sink_length, sink_width=sink_width, td=td, tf=tf)

    scores = list(scored())
    design = least(scores)
    return Search(design=design, worst_enc=min(score for score, _ in scores), candidates=counted["candidates"],
                  feasible=counted["feasible"])


def _inputs(plan, grid, current, corners, tables):
    found = {}
    for length in grid.input_lengths:
        for fingers in grid.input_fingers:
            width = fingers * plan.input_finger_width
            try:
                found[(length, fingers)] = {corner.name: input_device(plan, corner, length, width, current, tables)
                                            for corner in corners}
            except SizingError:
                continue
    return found


def _sinks(plan, grid, current, corners, tables):
    found = {}
    carried = sink_current(plan, current)
    for drop in grid.sink_drops:
        for length in grid.sink_lengths:
            for width in grid.sink_widths:
                try:
                    found[(drop, length, width)] = {corner.name: sink(plan, corner, drop, length, width, carried, tables)
                                                    for corner in corners}
                except SizingError:
                    continue
    return found


def _fits(plan, corners, m1s, drop, the_sinks, fixed, tables, followers) -> bool:
    for corner in corners:
        try:
            found = margins(plan, corner, m1s[corner.name], drop, the_sinks[corner.name], fixed[corner.name], tables,
                            followers)
        except SizingError:
            return False
        if min(found.values()) < 0:
            return False
    return True


"""The reference study and our channel's first prediction: cases, tables and plots."""

from __future__ import annotations

import datetime
from pathlib import Path

import numpy as np

from eupyx.measure import read_waveform
from eupyx.shaping import enc, gain_per_electron, peak_frequency, shape
from eupyx.study import Case, StudyError, injection_time, ngspice_version, run_cases

from . import planned, reference

KITS = ("sky130", "sg13g2")
ENC_CD = (10e-12, 20e-12, 50e-12, 100e-12)
QUICK = "reference/ti450/cd10"
WRITTEN_BY = ".. Written by eupyx study (make study) from frontend/study.py; do not edit."


def _pf(cd: float) -> str:
    return f"cd{cd * 1e12:g}"


def cases() -> list[Case]:
    found = [Case(f"reference/ti{ti * 1e9:g}/cd10", reference.channel(ti=ti)) for ti in reference.FWHM]
    found += [Case(f"reference/ti450/{_pf(cd)}", reference.channel(cd=cd)) for cd in ENC_CD[1:]]
    for kit in KITS:
        found += [Case(f"{kit}/code{code}/cd10", planned.channel(kit, code)) for code in planned.CODES]
        found += [Case(f"{kit}/code1/{_pf(cd)}", planned.channel(kit, 1, cd)) for cd in ENC_CD[1:]]
    return found


def select(names: list[str] | None) -> list[Case]:
    every = cases()
    if not names:
        return every
    known = {case.name: case for case in every}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise StudyError(f"unknown case {', '.join(unknown)}; the cases are: {', '.join(known)}")
    return [known[name] for name in names]


def _table(title: str, header: tuple[str, ...], rows: list[tuple[str, ...]]) -> str:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _number(value, digits: int = 0) -> str:
    if value is None:
        return "--"
    return f"{value:.{digits}f}"


def _slope(figures: dict[str, dict[str, float]], prefix: str) -> float:
    low, high = figures[f"{prefix}/cd10"]["enc_e"], figures[f"{prefix}/cd100"]["enc_e"]
    return (high - low) / 90


def reference_tables(results, run: str) -> str:
    predicted = {name: pair[0] for name, pair in results.items()}
    simulated = {name: pair[1] for name, pair in results.items()}
    columns = ("Figure", "Reference", "Equations", "ngspice")
    text = [WRITTEN_BY, "", f"Run: {run}.", ""]

    rows = []
    for ti, fwhm in reference.FWHM.items():
        name = f"reference/ti{ti * 1e9:g}/cd10"
        rows.append((f"FWHM at ti = {ti * 1e9:g} ns (ns)", _number(fwhm * 1e9),
                     _number(predicted[name]["fwhm_ns"]), _number(simulated[name]["fwhm_ns"])))
    name = "reference/ti450/cd10"
    rows.append(("gain at 10 pF (mV/fC)", f"{reference.GAIN_FIT * 1e-12:.2f} (fit), "
                 f"{reference.GAIN_ELECTRONS * 1e-12:.2f} (66 mV per 1e5 e)",
                 _number(predicted[name]["gain_mv_fc"], 2), _number(simulated[name]["gain_mv_fc"], 2)))
    name = "reference/ti450/cd100"
    rows.append(("gain at 100 pF (mV/fC)", "--", _number(predicted[name]["gain_mv_fc"], 2),
                 _number(simulated[name]["gain_mv_fc"], 2)))
    for cd in (10e-12, 100e-12):
        name = f"reference/ti450/{_pf(cd)}"
        rows.append((f"ENC at {cd * 1e12:g} pF (e rms)", _number(reference.enc_fit(cd)),
                     _number(predicted[name]["enc_e"]), _number(simulated[name]["enc_e"])))
    rows.append(("ENC slope, 10 to 100 pF (e/pF)", _number((reference.enc_fit(100e-12) - reference.enc_fit(10e-12)) / 90, 1),
                 _number(_slope(predicted, "reference/ti450"), 1), _number(_slope(simulated, "reference/ti450"), 1)))
    text.append(_table("The reference channel: 20 fC, ti = 450 ns unless named, ENC from 1 kHz to 100 MHz",
                       columns, rows))

    readings = {cd: reference.enc_readings(cd) for cd in (10e-12, 100e-12)}
    rows = []
    labels = {
        "circuit": "whole circuit, noise integrated (taken)",
        "printed_sum": "equation 3.2 with Cd alone, plain sum",
        "printed_squares": "equation 3.2 with Cd alone, root of squares as printed",
        "flat_band": "vn^2 times the reference's B at the peak gain",
    }
    for key, label in labels.items():
        low, high = readings[10e-12][key], readings[100e-12][key]
        rows.append((label, _number(low), _number(high), _number((high - low) / 90, 1)))
    rows.append(("equation 3.4 (the reference)", _number(reference.enc_fit(10e-12)), _number(reference.enc_fit(100e-12)),
                 _number((reference.enc_fit(100e-12) - reference.enc_fit(10e-12)) / 90, 1)))
    text.append(_table("ENC of the reference channel under each reading (equations, ti = 450 ns)",
                       ("Reading", "10 pF (e)", "100 pF (e)", "slope (e/pF)"), rows))

    variants = (
        ("taken: Bsr = 1, Zs in series with C3", {}),
        ("Bsr = 0.89", {"bsr": reference.BCR}),
        ("Zs left out", {"zs": 0.0}),
    )
    rows = []
    for label, changes in variants:
        pulses = [shape(reference.channel(ti=ti, **changes))[2] for ti in reference.SETTINGS]
        rows.append((label, *(_number(pulse.fwhm * 1e9) for pulse in pulses),
                     f"{pulses[1].peak / 20e-15 * 1e-12:.2f}"))
    text.append(_table("Readings of the shaper (equations, 10 pF)",
                       ("Reading", *(f"FWHM at {ti * 1e9:g} ns (ns)" for ti in reference.SETTINGS),
                        "gain at 450 ns (mV/fC)"), rows))

    rows = []
    for cd in (10e-12, 100e-12):
        peak, bandwidth = peak_frequency(reference.channel(cd=cd))
        rows.append((f"{cd * 1e12:g}", _number(reference.PEAK_FREQUENCY[cd] / 1e3), _number(peak / 1e3),
                     f"{reference.BANDWIDTH[cd] / 1e6:.2f}", f"{bandwidth / 1e6:.2f}"))
    text.append(_table("Series-noise gain of the reference channel (equations, ti = 450 ns)",
                       ("Cd (pF)", "peak, reference (kHz)", "peak, equations (kHz)", "B, reference (MHz)",
                        "noise bandwidth, equations (MHz)"), rows))
    return "\n".join(text)


PARTS = (
    ("series_white", "series white of M1 and the devices carrying its current", "series_white"),
    ("series_flicker", "series flicker", None),
    ("rf", "Rf", "rf"),
    ("r2", "R2", None),
    ("r_int", "R_int", None),
    ("shaper_amplifier", "shaper amplifier", "shaper_amplifier"),
)


def channel_tables(results, run: str) -> str:
    text = [WRITTEN_BY, "", f"Run: {run}.", ""]
    for kit in KITS:
        predicted = {name: pair[0] for name, pair in results.items() if name.startswith(kit)}
        simulated = {name: pair[1] for name, pair in results.items() if name.startswith(kit)}
        first = f"{kit}/code1/cd10"
        rows = [("gain at code 1 (mV/fC)", _number(planned.NOMINAL_GAIN[kit] * 1e-12, 1),
                 _number(predicted[first]["gain_mv_fc"], 2), _number(simulated[first]["gain_mv_fc"], 2))]
        for code, ti in planned.CODES.items():
            name = f"{kit}/code{code}/cd10"
            rows.append((f"FWHM at code {code}, ti = {ti * 1e9:g} ns (ns)",
                         _number(planned.NOMINAL_FWHM * 1e9) if code == 1 else "--",
                         _number(predicted[name]["fwhm_ns"]), _number(simulated[name]["fwhm_ns"])))
        for part, label, budget in PARTS:
            key = f"enc_{part}_e"
            rows.append((f"ENC at 10 pF, {label} (e)", _number(planned.BUDGET.get(budget)) if budget else "--",
                         _number(predicted[first][key]), _number(simulated[first][key])))
        rows.append(("ENC at 10 pF, R2 and R_int together (e)", _number(planned.BUDGET["shaper_resistors"]),
                     _number(np.hypot(predicted[first]["enc_r2_e"], predicted[first]["enc_r_int_e"])),
                     _number(np.hypot(simulated[first]["enc_r2_e"], simulated[first]["enc_r_int_e"]))))
        rows.append(("ENC at 10 pF, total (e)", _number(planned.BUDGET["total"]),
                     _number(predicted[first]["enc_e"]), _number(simulated[first]["enc_e"])))
        last = f"{kit}/code1/cd100"
        rows.append(("ENC at 100 pF (e)", "--", _number(predicted[last]["enc_e"]), _number(simulated[last]["enc_e"])))
        rows.append(("ENC slope, 10 to 100 pF (e/pF)", "--", _number(_slope(predicted, f"{kit}/code1"), 1),
                     _number(_slope(simulated, f"{kit}/code1"), 1)))
        text.append(f"On {kit}: {planned.describe(kit)}.\n")
        text.append(_table(f"Our channel on {kit} as sized, 20 fC, tt",
                           ("Figure", "Architecture", "Equations", "ngspice"), rows))
    return "\n".join(text)


def _pulse_axes(axes, entries, out: Path, title: str) -> None:
    for label, case in entries:
        times, values, _ = shape(case.channel, case.charge)
        line, = axes.plot(times * 1e9, values * 1e3, label=f"{label}, equations")
        simulated = out / case.name.replace("/", "_") / "pulse.txt"
        sim_times, sim_values = read_waveform(simulated)
        start = injection_time(sim_times[-1])
        axes.plot((sim_times - start) * 1e9, sim_values * 1e3, "--", color=line.get_color(), label=f"{label}, ngspice")
    axes.set_xlim(-50, 1500)
    axes.set_xlabel("time after injection (ns)")
    axes.set_ylabel("output (mV)")
    axes.set_title(title, loc="left", fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="x-small")


def _enc_axes(axes, title: str) -> None:
    axes.set_xlabel("Cd (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title(title, loc="left", fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="x-small")


def _save(figure, path: Path) -> Path:
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def plot(results, out: Path, figures: Path) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures.mkdir(parents=True, exist_ok=True)
    written = []
    known = {case.name: case for case in cases()}
    sweep = np.linspace(5e-12, 120e-12, 24)

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
    _pulse_axes(left, [(f"ti {ti * 1e9:g} ns", known[f"reference/ti{ti * 1e9:g}/cd10"]) for ti in reference.SETTINGS],
                out, "Reference channel, 20 fC at 10 pF")
    circuit = [enc(reference.channel(cd=cd))["total"] for cd in sweep]
    right.plot(sweep * 1e12, circuit, label="equations, whole circuit")
    right.plot(sweep * 1e12, [reference.enc_fit(cd) for cd in sweep], ":", label="equation 3.4 (reference)")
    flat = [reference.enc_readings(cd)["flat_band"] for cd in (10e-12, 100e-12)]
    right.plot([10, 100], flat, "s", label="vn^2 times B (reference's method)")
    right.plot([cd * 1e12 for cd in ENC_CD], [results[f"reference/ti450/{_pf(cd)}"][1]["enc_e"] for cd in ENC_CD],
               "o", label="ngspice")
    _enc_axes(right, "Reference channel, ti = 450 ns")
    written.append(_save(figure, figures / "study_reference.png"))

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
    _pulse_axes(left, [(f"code {code}", known[f"sky130/code{code}/cd10"]) for code in planned.CODES], out,
                "Our channel on sky130 as sized, 20 fC at 10 pF")
    for kit in KITS:
        line, = right.plot(sweep * 1e12, [enc(planned.channel(kit, 1, cd))["total"] for cd in sweep],
                           label=f"{kit}, equations")
        right.plot([cd * 1e12 for cd in ENC_CD], [results[f"{kit}/code1/{_pf(cd)}"][1]["enc_e"] for cd in ENC_CD],
                   "o", color=line.get_color(), label=f"{kit}, ngspice")
    right.axhline(800, color="grey", linestyle=":", label="limit at 10 pF, 800 e")
    _enc_axes(right, "Our channel as sized, code 1, tt")
    written.append(_save(figure, figures / "study_channel.png"))
    return written


def write(results, out: Path, doc: Path) -> list[Path]:
    run = f"``make study`` on {datetime.date.today().isoformat()} with {ngspice_version()}"
    folder = doc / "study"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in (("reference_tables.rst", reference_tables(results, run)),
                       ("channel_tables.rst", channel_tables(results, run))):
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written + plot(results, out, doc / "figures")

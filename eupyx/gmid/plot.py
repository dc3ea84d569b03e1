"""Charts of the gm/ID tables at tt, half the supply and VSB = 0."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .table import Tables

PANELS = (
    ("ID/W (A/m)", "gm/ID (1/V)"),
    ("gm/ID (1/V)", "gm/gds"),
    ("gm/ID (1/V)", "fT (Hz)"),
)


def _curves(table, vds: float, charted):
    vsb_index = int(np.searchsorted(table.vsbs, 0.0))
    vds_index = int(np.searchsorted(table.vdss, vds))
    for length_index, length in enumerate(table.lengths):
        if not np.any(np.isclose(length, charted, rtol=1e-9, atol=0)):
            continue
        curve = table.curve(length_index, vsb_index, vds_index)
        branch = curve.branch
        values = {name: array[branch] for name, array in curve.values.items()}
        yield length, curve.gm_id[branch], values


def _draw(axes_row, table, vds: float, charted, title: str) -> None:
    for length, gm_id, values in _curves(table, vds, charted):
        label = f"{length * 1e6:g} um"
        axes_row[0].semilogx(values["id_w"], gm_id, label=label)
        axes_row[1].semilogy(gm_id, values["gm_w"] / values["gds_w"], label=label)
        axes_row[2].semilogy(gm_id, values["ft"], label=label)
        axes_row[2].set_ylim(bottom=1e6)
    for axes, (xlabel, ylabel) in zip(axes_row, PANELS):
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, which="both", alpha=0.3)
    axes_row[0].set_title(title, loc="left", fontsize="medium")
    axes_row[2].legend(fontsize="x-small", title="L", title_fontsize="x-small")


def plot(kit_name: str, out: Path, chart: Path | None = None) -> list[Path]:
    """One PNG per device and one chart of every device of the kit, from the built tt tables."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    tables = Tables(kit_name, Path(out) / "full")
    charted = np.array(tables.kit.GMID_CHART_LENGTHS)
    vds = round(tables.kit.SUPPLY / 2, 6)
    devices = list(tables.kit.GMID_DEVICES)
    written = []
    folder = Path(out) / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": None, "Description": f"written by eupyx gmid --kit {kit_name} --plot"}

    for device in devices:
        figure, axes = pyplot.subplots(1, 3, figsize=(13, 3.8), squeeze=False)
        _draw(axes[0], tables.device(device, "tt"), vds, charted, f"{kit_name} {device}, tt, VDS = {vds:g} V, VSB = 0")
        figure.tight_layout()
        path = folder / f"{device}.png"
        figure.savefig(path, dpi=90, metadata=metadata)
        pyplot.close(figure)
        written.append(path)

    figure, axes = pyplot.subplots(len(devices), 3, figsize=(13, 3.6 * len(devices)), squeeze=False)
    for row, device in enumerate(devices):
        _draw(axes[row], tables.device(device, "tt"), vds, charted, f"{device}, tt, VDS = {vds:g} V, VSB = 0")
    figure.tight_layout()
    path = Path(chart) if chart is not None else folder / f"{kit_name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata=metadata)
    pyplot.close(figure)
    written.append(path)
    return written

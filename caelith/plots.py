# Datasheet plots

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import gdstk  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from caelith import bench_trim, measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SHOWN_CODES = (0, 4, 8, 12, 15)
STARTUP_RUNS = ("tt_code_0", "tt_code_15", "slow_code_0", "slow_code_15")
STARTUP_RAMP_US = 10
STARTUP_WINDOW_US = 600
PSRR_RUNS = tuple(f"{corner}_code_{code}" for corner in CORNERS for code in (0, 15))
TOP_CELL = "caelith"
SIZE_IN = (6.0, 4.0)
DPI = 100
EXTRACTED = "all five blocks extracted"

# GDS layer, colour and stacking order of the layout picture
LAYERS = (
    ((31, 0), "NWell", "#d8ecd0"),
    ((1, 0), "Activ", "#7fbf7f"),
    ((14, 0), "pSD", "#f2d49b"),
    ((5, 0), "GatPoly", "#d04040"),
    ((8, 0), "Metal1", "#4060c0"),
    ((10, 0), "Metal2", "#c0a040"),
    ((30, 0), "Metal3", "#a050c0"),
    ((36, 0), "MIM", "#e0e0a0"),
)


class PlotError(RuntimeError):
    pass


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


def finish(figure, path, footnote):
    figure.text(0.01, 0.01, footnote, fontsize=6)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def corner_sweeps(spec_folder, corner):
    folder = Path(spec_folder) / "trim" / corner
    if not folder.is_dir():
        raise PlotError(f"no trim run for {corner} in {spec_folder}")
    return {code: bench_trim.read_sweep(folder, code) for code in range(16)}


def run_folder(spec_folder, bench, run):
    folder = Path(spec_folder) / bench / run
    if not folder.is_dir():
        raise PlotError(f"no {bench} run {run} in {spec_folder}")
    return folder


def plot_vref(sweeps, path, source):
    figure, axes = new_figure()
    for code in SHOWN_CODES:
        temps, vref = sweeps[code]
        axes.plot(temps, vref * 1e3, marker="o", markersize=3, label=f"code {code}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature, tt, 1.2 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    finish(figure, path, f"{EXTRACTED}; trim testbench, {source}")


def plot_tc(all_sweeps, path, source):
    figure, axes = new_figure()
    codes = np.arange(16)
    for corner, sweeps in all_sweeps.items():
        tcs = [bench_trim.code_tc(*sweeps[code], code)[0] for code in codes]
        axes.plot(codes, tcs, marker="o", markersize=3, label=corner)
    axes.axhline(150, color="k", linestyle="--", linewidth=0.8, label="limit, 150 ppm/C")
    axes.set_xlabel("trim code")
    axes.set_ylabel("box TC, 0 to 70 C (ppm/C)")
    axes.set_title("TC against trim code")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, path, f"{EXTRACTED}; trim testbench, {source}")


def plot_startup(spec_folder, path, source):
    figure, (supply_axes, vref_axes) = new_figure(2, 1, sharex=True)
    for run in STARTUP_RUNS:
        folder = run_folder(spec_folder, "startup", f"{run}_ramp_us_{STARTUP_RAMP_US}")
        wave = measure.read_wrdata(folder / "startup.dat", ["time", "supply", "vref"])
        shown = wave["time"] <= STARTUP_WINDOW_US * 1e-6
        time_us = wave["time"][shown] * 1e6
        label = run.replace("_code_", ", code ")
        supply_axes.plot(time_us, wave["supply"][shown], linewidth=1, label=label)
        vref_axes.plot(time_us, wave["vref"][shown] * 1e3, linewidth=1, label=label)
    supply_axes.set_ylabel("supply (V)")
    supply_axes.set_title(f"Start-up from a {STARTUP_RAMP_US} us supply ramp")
    vref_axes.set_ylabel("VREF (mV)")
    vref_axes.set_xlabel("time (us)")
    for axes in (supply_axes, vref_axes):
        axes.grid(True, alpha=0.3)
    vref_axes.legend(fontsize=7, ncol=2)
    finish(figure, path, f"{EXTRACTED}; startup testbench, {source}")


def plot_psrr(spec_folder, path, source):
    figure, axes = new_figure()
    for run in PSRR_RUNS:
        folder = run_folder(spec_folder, "psrr", run)
        curve = measure.read_wrdata(folder / "psrr.dat", ["frequency", "rejection_db"])
        axes.semilogx(curve["frequency"], curve["rejection_db"], linewidth=1,
                      label=run.replace("_code_", ", code "))
    axes.axhline(26, color="k", linestyle="--", linewidth=0.8, label="limit at 1 kHz, 26 dB")
    axes.axvline(1e3, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("Supply rejection against frequency")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, path, f"{EXTRACTED}; psrr testbench, {source}")


def plot_layout(layout_folder, path):
    gds = Path(layout_folder) / f"{TOP_CELL}.gds"
    if not gds.is_file():
        raise PlotError(f"{gds} is missing; run make layout")
    library = gdstk.read_gds(str(gds))
    cells = [cell for cell in library.top_level() if cell.name == TOP_CELL]
    if not cells:
        raise PlotError(f"{gds} has no top cell {TOP_CELL}")
    cell = cells[0]
    figure, axes = new_figure()

    # Draw each layer in stacking order, through the blocks
    for (layer, datatype), label, colour in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        outlines = [polygon.points for polygon in polygons]
        if outlines:
            axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none",
                                               alpha=0.8, label=label))

    # Name each block at its centre
    for reference in cell.references:
        (bx0, by0), (bx1, by1) = reference.bounding_box()
        axes.text((bx0 + bx1) / 2, (by0 + by1) / 2, reference.cell.name, fontsize=8, ha="center",
                  va="center", bbox={"facecolor": "white", "alpha": 0.7, "edgecolor": "none"})
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{TOP_CELL}, {x1 - x0:.1f} x {y1 - y0:.1f} um ({(x1 - x0) * (y1 - y0):.0f} um2)", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, ncol=8, loc="upper center", bbox_to_anchor=(0.5, -0.08))
    finish(figure, path, f"drawn layout, GDS written by make layout into {layout_folder}")


def main(argv):
    if len(argv) != 7:
        print("usage: python3 -m caelith.plots RUN_FOLDER PSRR_RUN_FOLDER LAYOUT_FOLDER OUTDIR SOURCE PSRR_SOURCE",
              file=sys.stderr)
        return 2
    spec_folder = Path(argv[1]) / "spec"
    psrr_folder = Path(argv[2]) / "spec"
    layout_folder, outdir, source, psrr_source = argv[3], Path(argv[4]), argv[5], argv[6]
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        print(f"plots: reading trim sweeps from {spec_folder}", flush=True)
        all_sweeps = {corner: corner_sweeps(spec_folder, corner) for corner in CORNERS}
        plot_vref(all_sweeps["tt"], outdir / "vref_temperature.png", source)
        plot_tc(all_sweeps, outdir / "tc_code.png", source)
        plot_startup(spec_folder, outdir / "startup.png", source)
        plot_psrr(psrr_folder, outdir / "psrr.png", psrr_source)
        plot_layout(layout_folder, outdir / "layout.png")
    except (PlotError, bench_trim.BenchError, ValueError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

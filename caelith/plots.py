# Datasheet plots

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from caelith import bench_trim  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SHOWN_CODES = (0, 4, 8, 12, 15)
FOOTNOTE = "schematic, trim testbench of signoff run signoff/caelith.toml"


class PlotError(RuntimeError):
    pass


def corner_sweeps(trim_folder, corner):
    folder = Path(trim_folder) / corner
    if not folder.is_dir():
        raise PlotError(f"no trim run for {corner} in {trim_folder}")
    sweeps = {}
    for code in range(16):
        temps, vref = bench_trim.read_sweep(folder, code)
        sweeps[code] = (temps, vref)
    return sweeps


def plot_vref(sweeps, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for code in SHOWN_CODES:
        temps, vref = sweeps[code]
        axes.plot(temps, vref * 1e3, marker="o", markersize=3, label=f"code {code}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature, tt, 1.2 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.text(0.01, 0.01, FOOTNOTE, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_tc(all_sweeps, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    codes = np.arange(16)
    for corner, sweeps in all_sweeps.items():
        tcs = []
        for code in codes:
            temps, vref = sweeps[code]
            tc, _ = bench_trim.code_tc(temps, vref, code)
            tcs.append(tc)
        axes.semilogy(codes, tcs, marker="o", markersize=3, label=corner)
    axes.axhline(150, color="k", linestyle="--", linewidth=0.8, label="limit, 150 ppm/C")
    axes.set_xlabel("trim code")
    axes.set_ylabel("box TC, 0 to 70 C (ppm/C)")
    axes.set_title("TC against trim code")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, FOOTNOTE, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m caelith.plots TRIM_RUN_FOLDER OUTDIR", file=sys.stderr)
        return 2
    outdir = Path(argv[2])
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        all_sweeps = {corner: corner_sweeps(argv[1], corner) for corner in CORNERS}
        print("plots: writing vref_temperature.png", flush=True)
        plot_vref(all_sweeps["tt"], outdir / "vref_temperature.png")
        print("plots: writing tc_code.png", flush=True)
        plot_tc(all_sweeps, outdir / "tc_code.png")
    except (PlotError, bench_trim.BenchError, ValueError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

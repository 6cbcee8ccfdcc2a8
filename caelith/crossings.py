# Benches at the crossings of the specification's ranges

import re
import subprocess
import sys
from pathlib import Path

from caelith.ngspice import ROOT, NgspiceError, number, printed_words

CONFIG = "benches/crossings.toml"
CORNERS = ("fast_low", "slow_high", "fast_wcs", "slow_bcs")
BENCHES = (
    ("startup", {"code": (0, 15), "ramp_us": (10,)}),
    ("loop", {"code": (0, 15)}),
    ("psrr", {"code": (0, 15)}),
    ("trim", {}),
)
CORES = 2
RESULT = re.compile(r"^(\w+) (\w+(?: \w+=[0-9.]+)*): (.*)$")
FIGURE_PAIR = re.compile(r"^\w+=")


class CrossingsError(RuntimeError):
    pass


def labels(bench, parameters):
    """Run labels as signoff prints them, one for each corner and parameter set."""
    runs = [""]
    for name, values in parameters.items():
        runs = [f"{run} {name}={float(value):g}" for run in runs for value in values]
    return [f"{corner}{run}" for corner in CORNERS for run in runs]


def folder_name(label):
    name = label.replace(" ", "_").replace("=", "_")
    return re.sub(r"_(\d+)(?=_|$)", r"_\1.0", name)


def read_figures(folder):
    """Every 'name = number' printed in a run folder's logs."""
    figures = {}
    for log in sorted(folder.glob("*.log")):
        for name, word in printed_words(log.read_text(errors="replace")).items():
            figures[name] = number(name, word)
    return figures


def simulate(outdir, bench, parameters):
    """Figures or failure of each run of one bench."""
    folder = outdir / "signoff" / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", str(CORES),
               "--out", str(folder)]
    for name, values in parameters.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    print("crossings: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    (outdir / f"signoff_{bench}.log").write_text(result.stdout)

    # take each run's verdict from signoff, its figures from the run's own logs
    printed = {}
    for line in result.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) == bench:
            printed[match.group(2).replace(".0 ", " ").removesuffix(".0")] = match.group(3)
    runs = {}
    for label in labels(bench, parameters):
        message = printed.get(label)
        if message is None:
            runs[label] = f"FAILED: signoff printed no result (exit {result.returncode})"
        elif not FIGURE_PAIR.match(message):
            runs[label] = f"FAILED: {message}"
        else:
            run_folder = folder / "spec" / bench / folder_name(label)
            try:
                figures = read_figures(run_folder)
            except NgspiceError as error:
                figures = f"FAILED: {run_folder}: {error}"
            runs[label] = figures or f"FAILED: no figures in {run_folder}"
    return runs


def table(bench, runs):
    labels_ = list(runs)
    names = sorted({name for figures in runs.values() if isinstance(figures, dict)
                    for name in figures})
    width = max(12, *(len(label) + 2 for label in labels_))
    out = [f"== {bench}", "figure".ljust(26) + "".join(label.rjust(width) for label in labels_)]
    for name in names:
        cells = []
        for label in labels_:
            figures = runs[label]
            if not isinstance(figures, dict):
                cells.append("failed")
            elif name in figures:
                cells.append(f"{figures[name]:.6g}")
            else:
                cells.append("-")
        out.append(name.ljust(26) + "".join(cell.rjust(width) for cell in cells))
    for label in labels_:
        if not isinstance(runs[label], dict):
            out.append(f"{label}: {runs[label]}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m caelith.crossings OUTDIR", file=sys.stderr)
        return 2
    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        texts, failed = [], 0
        for bench, parameters in BENCHES:
            runs = simulate(outdir, bench, parameters)
            failed += sum(not isinstance(figures, dict) for figures in runs.values())
            texts.append(table(bench, runs))
    except (CrossingsError, NgspiceError, OSError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1

    # write every figure with its corner
    header = ("corners: fast_low ff 1.1 V 70 C, slow_high ss 1.32 V 0 C, fast_wcs ff 1.32 V 70 C "
              "with res and cap wcs, slow_bcs ss 1.1 V 0 C with res and cap bcs\n")
    report = header + "\n" + "\n".join(texts) + f"\n{failed} runs failed\n"
    (outdir / "crossings.txt").write_text(report)
    print(report, end="")
    print(f"crossings: wrote {outdir / 'crossings.txt'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

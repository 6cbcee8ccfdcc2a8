# Trim spread over mismatch samples

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caelith import trim

CONSTANTS = trim.CONSTANTS_FILE
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ERROR = re.compile(r"^trim: error: (.*)$", re.M)
NAMES = ("tc_ppm", "regret_ppm", "code", "best_code", "best_code_fine", "vref27_mv",
         "balance_worst_mv")
REGRET_MAX_PPM = 20.0
TC_MAX_PPM = 150.0
BIN_PPM = 2.0


class MismatchError(RuntimeError):
    pass


@dataclass
class Sample:
    seed: int
    figures: dict = None
    failure: str = None


def read_sample(folder):
    """Figures of one sample's trim run, or the reason it has none."""
    seed = int(SAMPLE_FOLDER.match(folder.name).group(2))
    log = folder / "command.log"
    if not log.is_file():
        return Sample(seed, failure="no command.log")
    text = log.read_text(errors="replace")

    # read the figures; a figure that is not a number stops the script
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in NAMES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MismatchError(f"{log}: cannot read {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MismatchError(f"{log}: {line.strip()}")
            figures[match.group(1)] = value

    missing = [name for name in NAMES if name not in figures]
    if missing:
        error = ERROR.search(text)
        reason = error.group(1) if error else f"no {', '.join(missing)}"
        return Sample(seed, failure=reason)
    return Sample(seed, figures)


def collect(folder, expected):
    """Every sample under a trim run folder, failed ones included."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MismatchError(f"missing {folder}")
    folders = [path for path in folder.iterdir() if SAMPLE_FOLDER.match(path.name)]
    samples = sorted((read_sample(path) for path in folders), key=lambda sample: sample.seed)
    if len(samples) != expected:
        raise MismatchError(f"{folder} holds {len(samples)} samples, expected {expected}")
    return samples


def histogram(values, width):
    top = max(width, math.ceil(max(values) / width) * width)
    edges = np.arange(0.0, top + width / 2, width)
    counts, _ = np.histogram(np.clip(values, 0.0, None), bins=edges)
    return edges, counts


def misses(sample):
    figures = sample.figures
    return figures["regret_ppm"] > REGRET_MAX_PPM or figures["tc_ppm"] > TC_MAX_PPM


def centre_offset(bests, centre_code):
    """b, the mean best code less the centred code, and the best code's sigma, both in codes."""
    values = np.asarray(bests, dtype=float)
    if values.size == 0:
        raise MismatchError("no sample gave a best code")
    sigma = float(values.std(ddof=1)) if values.size > 1 else 0.0
    return float(values.mean()) - centre_code, sigma


def report(samples, centre_code):
    passed = [sample for sample in samples if sample.figures]
    failed = [sample for sample in samples if not sample.figures]
    out = [f"trim over {len(samples)} mismatch samples, seeds {samples[0].seed} to "
           f"{samples[-1].seed}: {len(passed)} ran, {len(failed)} failed", ""]

    # regret histogram
    if passed:
        regret = np.array([sample.figures["regret_ppm"] for sample in passed])
        edges, counts = histogram(regret, BIN_PPM)
        out.append(f"regret histogram, {BIN_PPM:g} ppm/C bins")
        for low, count in zip(edges[:-1], counts):
            out.append(f"  {low:5.0f} to {low + BIN_PPM:<5.0f}{count:5d}  {'#' * count}")
        out.append(f"  largest {regret.max():.2f} ppm/C, mean {regret.mean():.2f} ppm/C")
        out.append("")

        # spread of the best code
        out.append("best code        mean   sigma    min    max")
        for name in ("best_code", "best_code_fine"):
            values = np.array([sample.figures[name] for sample in passed])
            sigma = values.std(ddof=1) if values.size > 1 else 0.0
            out.append(f"  {name:<14}{values.mean():6.2f}{sigma:8.2f}{values.min():7.2f}"
                       f"{values.max():7.2f}")

        # offset of the centred code from the population
        offset, sigma = centre_offset([sample.figures["best_code_fine"] for sample in passed], centre_code)
        out.append(f"centred code {centre_code}: b {offset:+.2f} codes (mean best_code_fine less the "
                   f"centred code), best code σ {sigma:.2f} codes")
        out.append("")

    # samples that miss a bar
    missed = [sample for sample in passed if misses(sample)]
    out.append(f"samples over {REGRET_MAX_PPM:g} ppm/C regret or {TC_MAX_PPM:g} ppm/C TC: "
               f"{len(missed)}")
    if missed:
        out.append("  " + "seed".ljust(8) + "".join(f"{name:>17}" for name in NAMES))
        for sample in missed:
            out.append(f"  {sample.seed:<8}" + "".join(f"{sample.figures[name]:17.2f}"
                                                      for name in NAMES))
    out.append("")

    # failed runs
    out.append(f"failed samples: {len(failed)}")
    for sample in failed:
        out.append(f"  {sample.seed:<8}{sample.failure}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m caelith.mismatch TRIM_RUNS SAMPLES OUTDIR", file=sys.stderr)
        return 2
    try:
        print(f"mismatch: reading {argv[1]}", flush=True)
        samples = collect(argv[1], int(argv[2]))
        text = report(samples, trim.load_constants(CONSTANTS).centre_code)
        outdir = Path(argv[3])
        outdir.mkdir(parents=True, exist_ok=True)
        (outdir / "mismatch.txt").write_text(text)
    except (MismatchError, OSError, ValueError) as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"mismatch: wrote {outdir / 'mismatch.txt'}", flush=True)
    return 1 if any(not sample.figures for sample in samples) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

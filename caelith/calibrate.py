# Trim calibration

import re
import sys
from pathlib import Path

from caelith import trim

CONSTANTS = Path(__file__).resolve().parent / "trim_constants.json"
GENERATOR = "caelith/calibrate.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CalibrationError(RuntimeError):
    pass


def read_run(log_path):
    """(vref27_mv, best_code_fine) from the log of one trim testbench run."""
    figures = {}
    for line in Path(log_path).read_text(encoding="utf-8").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CalibrationError(f"{log_path}: cannot read {line.strip()!r}") from None
    missing = [name for name in ("vref27_mv", "best_code_fine") if name not in figures]
    if missing:
        raise CalibrationError(f"{log_path}: no {', '.join(missing)}, the run failed")
    return figures["vref27_mv"], figures["best_code_fine"]


def collect(folders):
    """Calibration points from every run folder under the given folders."""
    points = []
    for folder in folders:
        logs = sorted(Path(folder).glob("*/command.log"))
        if not logs:
            raise CalibrationError(f"no trim runs under {folder}")
        for log_path in logs:
            points.append(read_run(log_path))
            print(f"calibrate: {log_path.parent.name}: vref27 {points[-1][0]:.2f} mV, "
                  f"best code {points[-1][1]:.2f}", flush=True)
    return points


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m caelith.calibrate RUNS_FOLDER...", file=sys.stderr)
        return 2
    try:
        points = collect(argv[1:])
        readings = [reading for reading, _ in points]
        codes = [code for _, code in points]
        constants = trim.calibrate(readings, codes)
        trim.save_constants(constants, CONSTANTS, {"generator": GENERATOR, "points": points})
    except (CalibrationError, OSError, ValueError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1
    print(f"calibrate: offset {constants.offset:.3f}, slope {constants.slope:.4f} per mV, "
          f"centre {constants.center_mv:.2f} mV from {len(points)} runs; wrote {CONSTANTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

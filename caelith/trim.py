# Single-insertion trim

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

CODES = 16
CODE_MAX = CODES - 1
UNTRIMMED_CODE = 8
CONSTANT_NAMES = ("offset", "slope", "center_mv")


@dataclass(frozen=True)
class TrimConstants:
    offset: float
    slope: float
    center_mv: float

    def __post_init__(self):
        for name in CONSTANT_NAMES:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"trim constant {name} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"trim constant {name} is not finite")


def _finite_list(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def load_constants(path):
    """Trim constants from a JSON file written by save_constants."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read trim constants from {path}: {error}") from None

    # Check the fields
    if not isinstance(data, dict):
        raise ValueError(f"{path} does not hold a JSON object")
    if not isinstance(data.get("generator"), str) or not data["generator"]:
        raise ValueError(f"{path} names no generator")
    if not isinstance(data.get("points"), list):
        raise ValueError(f"{path} records no calibration points")
    missing = [name for name in CONSTANT_NAMES if name not in data]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")

    try:
        return TrimConstants(*(data[name] for name in CONSTANT_NAMES))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def save_constants(constants, path, source):
    """Write trim constants to JSON.

    source gives "generator", the script that ran the calibration, and
    "points", the (vref27_mv, best_code) pairs the constants were fitted to.
    """
    # Check the source
    generator = source.get("generator")
    if not isinstance(generator, str) or not generator:
        raise ValueError("source names no generator")
    points = [_finite_list(point, "calibration point") for point in source.get("points", ())]
    if not points or any(point.size != 2 for point in points):
        raise ValueError("source needs calibration points of (vref27_mv, best_code)")

    # Write the file, one point a line
    head = json.dumps({"generator": generator, **asdict(constants)}, indent=2, allow_nan=False)
    rows = ",\n".join("    " + json.dumps({"vref27_mv": round(float(v), 4), "best_code": round(float(c), 4)})
                       for v, c in points)
    Path(path).write_text(head[:-2] + ',\n  "points": [\n' + rows + "\n  ]\n}\n", encoding="utf-8")


def choose_code(vref27_mv, constants):
    """Trim code for a 27 C reading at code 8; half steps go to the higher code."""
    reading = float(vref27_mv)
    if not math.isfinite(reading):
        raise ValueError("VREF reading is not finite")
    target = constants.offset + constants.slope * (reading - constants.center_mv)
    return int(min(max(math.floor(target + 0.5), 0), CODE_MAX))


def calibrate(vref27_mv_list, best_code_list):
    """Least-squares offset and slope, centred on the mean reading."""
    readings = _finite_list(vref27_mv_list, "readings")
    codes = _finite_list(best_code_list, "best codes")
    if readings.size != codes.size:
        raise ValueError(f"{readings.size} readings but {codes.size} best codes")
    if np.unique(readings).size < 2:
        raise ValueError("need at least 2 points with distinct readings")

    # Fit about the mean reading
    center = float(readings.mean())
    spread = readings - center
    slope = float(np.sum(spread * (codes - codes.mean())) / np.sum(spread * spread))
    return TrimConstants(offset=float(codes.mean()), slope=slope, center_mv=center)


def _code_tcs(codes_tc_ppm):
    tcs = _finite_list(codes_tc_ppm, "code TCs")
    if tcs.size != CODES:
        raise ValueError(f"need {CODES} code TCs, got {tcs.size}")
    if np.any(tcs < 0):
        raise ValueError("a box TC is negative")
    return tcs


def trim_figures(codes_tc_ppm, vref27_mv_code8, constants, limit_ppm=150):
    """Trim figures from the 16 box TCs, indexed by code."""
    tcs = _code_tcs(codes_tc_ppm)
    code = choose_code(vref27_mv_code8, constants)
    tc = float(tcs[code])
    return {
        "code": code,
        "tc_ppm": tc,
        "regret_ppm": tc - float(tcs.min()),
        "tc_pass": 1 if tc <= limit_ppm else 0,
        "tc_untrimmed_ppm": float(tcs[UNTRIMMED_CODE]),
        "best_code": int(np.argmin(tcs)),
        "largest_step_ppm": float(np.max(np.abs(np.diff(tcs)))),
        "vref27_mv": float(vref27_mv_code8),
    }


def best_code_continuous(codes_tc_ppm):
    """Best code refined by a parabola through the minimum and its neighbours."""
    tcs = _code_tcs(codes_tc_ppm)
    best = int(np.argmin(tcs))

    # Fit through the nearest three codes
    # At code 0 or 15 the minimum has one neighbour, so the parabola goes
    # through the two codes next to it. Keep the vertex within half a code of
    # the minimum and inside 0..15, as it is for a minimum between neighbours.
    middle = min(max(best, 1), CODE_MAX - 1)
    below, at, above = tcs[middle - 1:middle + 2]
    curvature = below - 2 * at + above
    if curvature <= 0:
        return float(best)
    vertex = middle + 0.5 * (below - above) / curvature
    low = max(best - 0.5, 0.0)
    high = min(best + 0.5, float(CODE_MAX))
    return float(min(max(vertex, low), high))

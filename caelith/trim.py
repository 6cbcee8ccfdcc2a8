# Single-insertion trim

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

CODES = 16
CODE_MAX = CODES - 1
UNTRIMMED_CODE = 8
CONSTANTS_FILE = Path(__file__).resolve().parent / "trim_constants.json"
CONSTANT_NAMES = ("centre_code", "typical_mv", "half_width_mv", "offset", "slope")
TEXT_NAMES = ("generator", "centre_source")

# Fit the outside line to every point when fewer than this many lie outside the band: a
# handful of outliers would otherwise set the code of every die that reads outside it.
OUTSIDE_POINTS_MIN = 20


@dataclass(frozen=True)
class TrimConstants:
    """The procedure: the centred code inside the band, the line outside it.

    The band is typical_mv ± half_width_mv, edges included. The line gives
    offset + slope · (reading - typical_mv) codes.
    """
    centre_code: int
    typical_mv: float
    half_width_mv: float
    offset: float
    slope: float

    def __post_init__(self):
        for name in CONSTANT_NAMES:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"trim constant {name} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"trim constant {name} is not finite")
        if self.centre_code != int(self.centre_code) or not 0 <= self.centre_code <= CODE_MAX:
            raise ValueError(f"centred code {self.centre_code} is not a code from 0 to {CODE_MAX}")
        if self.half_width_mv <= 0:
            raise ValueError(f"band half-width {self.half_width_mv} mV is not positive")
        object.__setattr__(self, "centre_code", int(self.centre_code))


def _finite_list(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _points(points):
    points = [_finite_list(point, "calibration point") for point in points]
    if not points or any(point.size != 2 for point in points):
        raise ValueError("need calibration points of (vref27_mv, best_code)")
    return [(float(reading), float(code)) for reading, code in points]


def read_constants(path):
    """Trim constants and their source (generator, centre_source, points) from a file of save_constants."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read trim constants from {path}: {error}") from None

    # Check the fields
    if not isinstance(data, dict):
        raise ValueError(f"{path} does not hold a JSON object")
    for name in TEXT_NAMES:
        if not isinstance(data.get(name), str) or not data[name]:
            raise ValueError(f"{path} gives no {name}")
    if not isinstance(data.get("points"), list):
        raise ValueError(f"{path} records no calibration points")
    missing = [name for name in CONSTANT_NAMES if name not in data]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")

    # Build the constants and points
    try:
        constants = TrimConstants(*(data[name] for name in CONSTANT_NAMES))
        pairs = [(point["vref27_mv"], point["best_code"]) for point in data["points"]]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for pair in pairs for value in pair):
            raise ValueError("a calibration point is not a pair of numbers")
        points = _points(pairs)
    except (ValueError, TypeError, KeyError) as error:
        raise ValueError(f"{path}: {error}") from None
    return constants, {"generator": data["generator"], "centre_source": data["centre_source"], "points": points}


def load_constants(path):
    """Trim constants from a JSON file written by save_constants."""
    return read_constants(path)[0]


def save_constants(constants, path, source):
    """Write trim constants to JSON.

    source gives "generator", the script that ran the calibration, "centre_source", where the
    centred code came from, and "points", the (vref27_mv, best_code) pairs of the calibration.
    """
    # Check the source
    for name in TEXT_NAMES:
        if not isinstance(source.get(name), str) or not source[name]:
            raise ValueError(f"source gives no {name}")
    points = _points(source.get("points", ()))

    # Write the file, one point a line
    head = json.dumps({name: source[name] for name in TEXT_NAMES} | asdict(constants), indent=2, allow_nan=False)
    rows = ",\n".join("    " + json.dumps({"vref27_mv": round(v, 4), "best_code": round(c, 4)})
                       for v, c in points)
    Path(path).write_text(head[:-2] + ',\n  "points": [\n' + rows + "\n  ]\n}\n", encoding="utf-8")


def outside_band(vref27_mv, typical_mv, half_width_mv):
    """True where a reading lies outside the band; a reading on an edge is inside."""
    return np.abs(np.asarray(vref27_mv, dtype=float) - typical_mv) > half_width_mv


def choose_code(vref27_mv, constants):
    """Trim code for a 27 C reading at code 8; half steps of the line go to the higher code."""
    reading = float(vref27_mv)
    if not math.isfinite(reading):
        raise ValueError("VREF reading is not finite")
    if not outside_band(reading, constants.typical_mv, constants.half_width_mv):
        return constants.centre_code
    target = constants.offset + constants.slope * (reading - constants.typical_mv)
    return int(min(max(math.floor(target + 0.5), 0), CODE_MAX))


def fit_line(vref27_mv_list, best_code_list, centre_mv):
    """Least-squares offset at centre_mv and slope per mV of best code against reading."""
    readings = _finite_list(vref27_mv_list, "readings")
    codes = _finite_list(best_code_list, "best codes")
    if readings.size != codes.size:
        raise ValueError(f"{readings.size} readings but {codes.size} best codes")
    if np.unique(readings).size < 2:
        raise ValueError("need at least 2 points with distinct readings")

    # Fit about the mean reading, then move the offset to the centre
    mean = float(readings.mean())
    spread = readings - mean
    slope = float(np.sum(spread * (codes - codes.mean())) / np.sum(spread * spread))
    return float(codes.mean()) + slope * (float(centre_mv) - mean), slope


def line_points(vref27_mv_list, typical_mv, half_width_mv):
    """Which points the outside line is fitted to: those outside the band, or all when too few are."""
    readings = _finite_list(vref27_mv_list, "readings")
    outside = outside_band(readings, typical_mv, half_width_mv)
    if np.count_nonzero(outside) < OUTSIDE_POINTS_MIN or np.unique(readings[outside]).size < 2:
        return np.ones(readings.size, dtype=bool)
    return outside


def calibrate(vref27_mv_list, best_code_list, centre_code, typical_mv, half_width_mv):
    """The procedure's constants, the outside line fitted to the points of line_points."""
    readings = _finite_list(vref27_mv_list, "readings")
    codes = _finite_list(best_code_list, "best codes")
    if readings.size != codes.size:
        raise ValueError(f"{readings.size} readings but {codes.size} best codes")
    band = TrimConstants(centre_code, typical_mv, half_width_mv, 0.0, 0.0)
    chosen = line_points(readings, band.typical_mv, band.half_width_mv)
    offset, slope = fit_line(readings[chosen], codes[chosen], band.typical_mv)
    return TrimConstants(band.centre_code, band.typical_mv, band.half_width_mv, offset, slope)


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

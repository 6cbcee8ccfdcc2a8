# Bench measurements

import math
from pathlib import Path

import numpy as np

TC_LOW_C = 0.0
TC_HIGH_C = 70.0
TC_REFERENCE_C = 27.0
TEMP_MATCH_C = 1e-6

SUPPLY_MARGIN_V = 1e-3
FINAL_SHARE = 0.01

# operating point: VREF window of the project's own rows, and B against A, which differ by the
# amplifier's offset at the operating point and by some 200 mV in the latched state
VREF_WINDOW_MV = (350.0, 600.0)
BALANCE_LIMIT_MV = 20.0


class NotSettledError(ValueError):
    """The waveform has not settled within the run."""


def check_series(time_s, values, name="values", min_points=2):
    """Time and value arrays, checked for length, content and time order."""
    time = np.asarray(time_s, dtype=float)
    data = np.asarray(values, dtype=float)

    # Check shape and content
    if time.ndim != 1 or data.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if time.size != data.size:
        raise ValueError(f"time has {time.size} points, {name} has {data.size}")
    if time.size < min_points:
        raise ValueError(f"need at least {min_points} points, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(data))):
        raise ValueError(f"time or {name} holds NaN or inf")

    # Check time order, allowing repeated points
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    if time[-1] <= time[0]:
        raise ValueError("time span is zero")
    return time, data


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _window_start(time, window_s):
    window = _finite(window_s, "window")
    if window <= 0:
        raise ValueError("window must be positive")
    if time[-1] - time[0] < window:
        raise ValueError(
            f"record lasts {time[-1] - time[0]:g} s, shorter than the {window:g} s window"
        )
    return time[-1] - window


def box_tc_ppm(temps_c, vref_v, vref27_v=None):
    """Box TC from 0 to 70 C in ppm/C, referred to VREF at 27 C."""
    temps = np.asarray(temps_c, dtype=float)
    vref = np.asarray(vref_v, dtype=float)

    # Check the sweep
    if temps.ndim != 1 or vref.ndim != 1:
        raise ValueError("temperatures and VREF must be one-dimensional")
    if temps.size != vref.size:
        raise ValueError(f"{temps.size} temperatures but {vref.size} VREF values")
    if temps.size < 3:
        raise ValueError(f"need at least 3 points, got {temps.size}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vref))):
        raise ValueError("temperatures or VREF hold NaN or inf")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures are not strictly increasing")

    # Check the box edges
    for edge in (TC_LOW_C, TC_HIGH_C):
        if not np.any(np.abs(temps - edge) <= TEMP_MATCH_C):
            raise ValueError(f"temperatures do not include {edge:g} C")
    inside = (temps >= TC_LOW_C - TEMP_MATCH_C) & (temps <= TC_HIGH_C + TEMP_MATCH_C)
    if np.count_nonzero(inside) < 3:
        raise ValueError("need at least 3 points from 0 to 70 C")

    # Find VREF at 27 C
    if vref27_v is None:
        vref27 = float(np.interp(TC_REFERENCE_C, temps, vref))
    else:
        vref27 = _finite(vref27_v, "VREF at 27 C")
    if vref27 <= 0:
        raise ValueError(f"VREF at 27 C is {vref27:g} V, not positive")

    # Take the box
    box = vref[inside]
    span = float(box.max() - box.min())
    return span / vref27 / (TC_HIGH_C - TC_LOW_C) * 1e6


def supply_time(time_s, supply_v, level_v=1.1):
    """First time the supply reaches min(level, final supply) less 1 mV.

    The last sample always reaches the target, so a supply that never comes
    up shows as a final value that is not positive.
    """
    time, supply = check_series(time_s, supply_v, "supply")
    level = _finite(level_v, "supply level")
    if supply[-1] <= 0:
        raise ValueError(f"supply never comes up: final value {supply[-1]:g} V")

    # Find the first sample at the target
    target = min(level, supply[-1]) - SUPPLY_MARGIN_V
    k = int(np.argmax(supply >= target))
    if k == 0:
        return float(time[0])

    # Interpolate the crossing
    fraction = (target - supply[k - 1]) / (supply[k] - supply[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def mean_over(time_s, values, window_s):
    """Time-weighted mean of a sampled waveform over the last window."""
    time, data = check_series(time_s, values)
    start = _window_start(time, window_s)

    # Integrate from the interpolated window start
    later = time > start
    points_t = np.concatenate(([start], time[later]))
    points_v = np.concatenate(([np.interp(start, time, data)], data[later]))
    area = np.sum(0.5 * (points_v[1:] + points_v[:-1]) * np.diff(points_t))
    return float(area / (time[-1] - start))


def final_value(time_s, values):
    """Time-weighted mean over the last 1 % of the run."""
    time, data = check_series(time_s, values)
    return mean_over(time, data, FINAL_SHARE * (time[-1] - time[0]))


def settle_time(time_s, vref_v, t_supply_s, tolerance=0.01, hold_s=1e-3):
    """Time from t_supply until VREF stays within final * (1 +/- tolerance)."""
    time, vref = check_series(time_s, vref_v, "VREF")
    t_supply = _finite(t_supply_s, "supply time")
    tolerance = _finite(tolerance, "tolerance")
    hold = _finite(hold_s, "hold time")
    if tolerance <= 0 or hold < 0:
        raise ValueError("tolerance must be positive and hold time not negative")

    # Check the run length
    if time[-1] - t_supply < hold:
        raise NotSettledError(
            f"run ends {(time[-1] - t_supply) * 1e6:g} us after the supply, "
            f"less than the {hold * 1e6:g} us hold"
        )

    # Take the band around the final value
    final = final_value(time, vref)
    if final <= 0:
        raise NotSettledError(f"final VREF is {final:g} V, not positive")
    low = final * (1 - tolerance)
    high = final * (1 + tolerance)

    # Find the last sample outside the band
    outside = np.nonzero((vref < low) | (vref > high))[0]
    if outside.size == 0:
        last_out = float(time[0])
    else:
        k = int(outside[-1])
        if k == time.size - 1:
            raise NotSettledError("VREF is outside the band at the end of the run")

        # Interpolate the crossing of the edge it came from
        edge = high if vref[k] > high else low
        fraction = (edge - vref[k]) / (vref[k + 1] - vref[k])
        last_out = float(time[k] + fraction * (time[k + 1] - time[k]))

    # Check the hold
    if last_out > time[-1] - hold:
        raise NotSettledError(
            f"VREF leaves the band {(time[-1] - last_out) * 1e6:g} us "
            f"before the end, within the {hold * 1e6:g} us hold"
        )
    return max(0.0, last_out - t_supply)


def drift_uv(time_s, vref_v, window_s=1e-3):
    """Change of VREF over the last window, in uV."""
    time, vref = check_series(time_s, vref_v, "VREF")
    start = _window_start(time, window_s)
    return float((vref[-1] - np.interp(start, time, vref)) * 1e6)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    # Split off the header
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].split()
    if len(set(header)) != len(header):
        raise ValueError(f"{path} repeats a column name; is wr_singlescale set?")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    if len(lines) < 2:
        raise ValueError(f"{path} has no data")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path} line {number} has {len(fields)} fields, header has {len(header)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} does not parse") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or inf")

    return {name: table[:, header.index(name)].copy() for name in names}

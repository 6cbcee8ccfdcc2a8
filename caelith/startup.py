# Start-up transient figures

import numpy as np

from caelith.measure import (
    NotSettledError,
    check_series,
    drift_uv,
    final_value,
    read_wrdata,
    settle_time,
    supply_time,
)

COLUMNS = ("time", "supply", "vref", "ip", "istart")
RELEASE_A = 1e-9
PULSE_A = 10e-9
SUPPLY_LEVEL_V = 1.1
DRIFT_WINDOW_S = 1e-3


def release_time(time_s, istart_a, threshold_a=RELEASE_A):
    """Last time the start-up current falls below the threshold.

    Returns None when the current never reaches the threshold.
    """
    time, istart = check_series(time_s, istart_a, "start-up current")

    # Find the last downward crossing
    above = istart >= threshold_a
    if not above.any():
        return None
    if above[-1]:
        raise NotSettledError(
            f"start-up current is {istart[-1] * 1e9:g} nA at the end of the run, "
            f"not below {threshold_a * 1e9:g} nA"
        )
    k = int(np.nonzero(above[:-1] & ~above[1:])[0][-1])

    # Interpolate the crossing
    fraction = (threshold_a - istart[k]) / (istart[k + 1] - istart[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def pulse_count(time_s, istart_a, threshold_a=PULSE_A):
    """Number of times the start-up current rises above the threshold.

    A run that starts above the threshold counts that as one pulse.
    """
    time, istart = check_series(time_s, istart_a, "start-up current")

    # Count upward crossings
    above = istart > threshold_a
    rises = int(np.count_nonzero(above[1:] & ~above[:-1]))
    return rises + int(above[0])


def release_share(ip_release_a, ip_final_a):
    """IP at hand-over as a share of its final value."""
    release = float(ip_release_a)
    final = float(ip_final_a)
    if not (np.isfinite(release) and np.isfinite(final)):
        raise ValueError("IP at release or at the end is not finite")
    if final <= 0:
        raise NotSettledError(f"final IP is {final * 1e9:g} nA, not positive")
    return release / final


def startup_figures(columns):
    """Figures and notes of one start-up run from its wrdata columns."""
    time = columns["time"]
    vref = columns["vref"]
    ip = columns["ip"]
    notes = []

    # Measure VREF
    t_supply = supply_time(time, columns["supply"], SUPPLY_LEVEL_V)
    settle_s = settle_time(time, vref, t_supply)
    vref_v = final_value(time, vref)
    drift = drift_uv(time, vref, DRIFT_WINDOW_S)

    # Measure the mirror current at release
    t_release = release_time(time, columns["istart"])
    if t_release is None:
        t_release = t_supply
        notes.append(
            "start-up current never reaches 1 nA; ip_release_na is taken at the supply time"
        )
    check_series(time, ip, "mirror current")
    ip_release = float(np.interp(t_release, time, ip))
    ip_final = final_value(time, ip)

    figures = {
        "settle_us": settle_s * 1e6,
        "vref_mv": vref_v * 1e3,
        "drift_uv": drift,
        "pulses": pulse_count(time, columns["istart"]),
        "ip_release_na": ip_release * 1e9,
        "ip_final_na": ip_final * 1e9,
        "ip_release_share": release_share(ip_release, ip_final),
    }
    return figures, notes


def measure_startup(path):
    """Figures and notes of the start-up run written to path."""
    return startup_figures(read_wrdata(path, COLUMNS))

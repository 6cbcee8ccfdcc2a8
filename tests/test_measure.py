# Bench measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from caelith.measure import (
    NotSettledError,
    box_tc_ppm,
    drift_uv,
    final_value,
    mean_over,
    read_wrdata,
    settle_time,
    supply_time,
)

CASES = Path(__file__).resolve().parent / "cases"
RC_DATA = CASES / "wrdata_rc.dat"

FINAL_V = 0.45
RAMP_S = 100e-6
RUN_S = 3e-3
STEP_S = 1e-6


def supply_ramp(time, top_v=1.2, ramp_s=RAMP_S):
    return np.clip(time / ramp_s, 0.0, 1.0) * top_v


def run_time(run_s=RUN_S, step_s=STEP_S):
    return np.linspace(0.0, run_s, int(round(run_s / step_s)) + 1)


# Box TC

def test_box_tc_line_is_100_ppm_both_slopes():
    temps = np.arange(0.0, 75.0, 5.0)
    rising = 0.45 + 45e-6 * (temps - 27.0)
    falling = 0.45 - 45e-6 * (temps - 27.0)
    assert box_tc_ppm(temps, rising) == pytest.approx(100.0, rel=1e-9)
    assert box_tc_ppm(temps, falling) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("vertex_c", [20.0, 50.0])
@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_box_tc_parabola(vertex_c, sign):
    # Put the extreme at the vertex and the other one at the farther edge
    temps = np.arange(0.0, 71.0, 1.0)
    curvature = 1e-6
    vref = 0.5 + sign * curvature * (temps - vertex_c) ** 2
    span = curvature * max(vertex_c, 70.0 - vertex_c) ** 2
    vref27 = 0.5 + sign * curvature * (27.0 - vertex_c) ** 2
    expected = span / vref27 / 70.0 * 1e6
    assert box_tc_ppm(temps, vref) == pytest.approx(expected, rel=1e-9)


def test_box_tc_uses_given_vref27():
    temps = np.array([0.0, 27.0, 70.0])
    vref = np.array([0.45, 0.46, 0.45])
    assert box_tc_ppm(temps, vref) == pytest.approx(0.01 / 0.46 / 70 * 1e6, rel=1e-12)
    assert box_tc_ppm(temps, vref, vref27_v=0.5) == pytest.approx(0.01 / 0.5 / 70 * 1e6, rel=1e-12)


def test_box_tc_interpolates_vref27():
    temps = np.array([0.0, 20.0, 30.0, 70.0])
    vref = np.array([0.40, 0.44, 0.46, 0.40])
    vref27 = 0.44 + 0.7 * 0.02
    assert box_tc_ppm(temps, vref) == pytest.approx(0.06 / vref27 / 70 * 1e6, rel=1e-12)


def test_box_tc_ignores_points_outside_box():
    temps = np.array([-40.0, 0.0, 27.0, 70.0, 125.0])
    vref = np.array([0.1, 0.45, 0.451, 0.452, 0.9])
    assert box_tc_ppm(temps, vref) == pytest.approx(0.002 / 0.451 / 70 * 1e6, rel=1e-12)


def test_box_tc_accepts_edges_within_tolerance():
    temps = np.array([0.0 + 5e-7, 27.0, 70.0 - 5e-7])
    assert box_tc_ppm(temps, [0.45, 0.45, 0.45]) == 0.0


@pytest.mark.parametrize(
    "temps, vref, vref27",
    [
        ([0.0, 27.0, 70.0], [0.45, 0.45], None),
        ([0.0, 70.0], [0.45, 0.45], None),
        ([0.0, 27.0, 70.0], [0.45, math.nan, 0.45], None),
        ([0.0, 27.0, 70.0], [0.45, math.inf, 0.45], None),
        ([math.nan, 27.0, 70.0], [0.45, 0.45, 0.45], None),
        ([0.0, 27.0, 60.0], [0.45, 0.45, 0.45], None),
        ([10.0, 27.0, 70.0], [0.45, 0.45, 0.45], None),
        ([0.0, 1e-5, 27.0, 70.0 - 1e-5], [0.45, 0.45, 0.45, 0.45], None),
        ([0.0, 27.0, 27.0, 70.0], [0.45, 0.45, 0.45, 0.45], None),
        ([70.0, 27.0, 0.0], [0.45, 0.45, 0.45], None),
        ([-10.0, 0.0, 70.0], [0.45, 0.45, 0.45], None),
        ([0.0, 27.0, 70.0], [-0.45, -0.45, -0.45], None),
        ([0.0, 27.0, 70.0], [0.45, 0.45, 0.45], 0.0),
        ([0.0, 27.0, 70.0], [0.45, 0.45, 0.45], math.nan),
    ],
)
def test_box_tc_rejects(temps, vref, vref27):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, vref, vref27)


# Supply time

def test_supply_time_interpolates_to_level():
    time = np.arange(0.0, 1e-3, 10e-6)
    expected = 1.099 / 1.2 * RAMP_S
    assert supply_time(time, supply_ramp(time)) == pytest.approx(expected, rel=1e-9)


def test_supply_time_takes_final_value_at_slow_corner():
    time = np.arange(0.0, 1e-3, 10e-6)
    slow = supply_ramp(time, top_v=1.1)
    expected = 1.099 / 1.1 * RAMP_S
    assert supply_time(time, slow) == pytest.approx(expected, rel=1e-9)
    assert supply_time(time, slow, level_v=1.2) == pytest.approx(expected, rel=1e-9)
    low = supply_ramp(time, top_v=1.05)
    assert supply_time(time, low) == pytest.approx(1.049 / 1.05 * RAMP_S, rel=1e-9)


def test_supply_time_takes_first_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    supply = np.array([0.0, 1.2, 0.5, 1.2, 1.2])
    assert supply_time(time, supply) == pytest.approx(1.099 / 1.2, rel=1e-12)
    assert supply_time(time, supply, level_v=0.6) == pytest.approx(0.599 / 1.2, rel=1e-12)


def test_supply_time_of_supply_already_up():
    time = np.linspace(1e-6, 1e-3, 11)
    assert supply_time(time, np.full(time.size, 1.2)) == 1e-6


@pytest.mark.parametrize(
    "time, supply",
    [
        ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.2]),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.2]),
        ([0.0, 2.0, 1.0], [0.0, 1.2, 1.2]),
        ([0.0], [1.2]),
    ],
)
def test_supply_time_rejects(time, supply):
    with pytest.raises(ValueError):
        supply_time(time, supply)


# Final value and mean over a window

def test_final_value_is_time_weighted():
    # Crowd the samples at the start of the last 1 % to catch a plain mean
    time = np.concatenate((np.linspace(0.0, 0.99, 100), np.linspace(0.9901, 0.991, 50), [1.0]))
    assert final_value(time, time) == pytest.approx(0.995, rel=1e-12)
    assert final_value(time, -time) == pytest.approx(-0.995, rel=1e-12)


def test_mean_over_step_in_window():
    time = np.array([0.0, 400e-6, 474.999e-6, 475e-6, 480e-6, 500e-6])
    current = np.array([100e-9, 100e-9, 100e-9, 200e-9, 200e-9, 200e-9])
    expected = (100e-9 * 75e-6 + 200e-9 * 25e-6) / 100e-6
    assert mean_over(time, current, 100e-6) == pytest.approx(expected, rel=1e-4)
    reversed_current = current[::-1].copy()
    reversed_expected = (200e-9 * 75e-6 + 100e-9 * 25e-6) / 100e-6
    assert mean_over(time, reversed_current, 100e-6) == pytest.approx(reversed_expected, rel=1e-4)


def test_mean_over_interpolates_window_start():
    time = np.array([0.0, 1.0])
    values = np.array([0.0, 1.0])
    assert mean_over(time, values, 0.5) == pytest.approx(0.75, rel=1e-12)


@pytest.mark.parametrize("window", [2.0, 0.0, -1.0, math.nan])
def test_mean_over_rejects_window(window):
    with pytest.raises(ValueError):
        mean_over([0.0, 0.5, 1.0], [1.0, 1.0, 1.0], window)


# Drift

def test_drift_both_signs():
    time = run_time()
    rising = FINAL_V + 2e-6 * time / 1e-3
    assert drift_uv(time, rising) == pytest.approx(2.0, rel=1e-6)
    assert drift_uv(time, -rising + 2 * FINAL_V) == pytest.approx(-2.0, rel=1e-6)
    assert drift_uv(time, rising, window_s=0.5e-3) == pytest.approx(1.0, rel=1e-6)


def test_drift_rejects_short_record():
    time = np.linspace(0.0, 0.9e-3, 10)
    with pytest.raises(ValueError):
        drift_uv(time, np.full(time.size, FINAL_V))


# Settling

def settling_case(delay_s):
    # Rise from zero at the supply time and enter the 1 % band delay_s later
    time = run_time()
    supply = supply_ramp(time)
    t_supply = supply_time(time, supply)
    tau = delay_s / math.log(100.0)
    vref = np.where(time > t_supply, FINAL_V * (1 - np.exp(-(time - t_supply) / tau)), 0.0)
    return time, vref, t_supply


def test_settle_before_supply_gives_zero():
    time = run_time()
    t_supply = supply_time(time, supply_ramp(time))
    vref = FINAL_V * np.clip(time / 50e-6, 0.0, 1.0)
    assert t_supply == pytest.approx(91.583e-6, abs=1e-9)
    assert settle_time(time, vref, t_supply) == 0.0


def test_settle_120_us_after_supply():
    time, vref, t_supply = settling_case(120e-6)
    assert settle_time(time, vref, t_supply) == pytest.approx(120e-6, abs=1e-6)


def test_settle_from_above_uses_upper_edge():
    time = run_time()
    t_supply = 100e-6
    tau = 200e-6 / math.log(50.0)
    vref = FINAL_V * (1 + 0.5 * np.exp(-np.clip(time - t_supply, 0.0, None) / tau))
    assert settle_time(time, vref, t_supply) == pytest.approx(200e-6, abs=1e-6)


@pytest.mark.parametrize("last_sign", [1.0, -1.0])
def test_settle_ringing_across_both_edges(last_sign):
    # Swing 4 % either side of the final value, then 1.8 % on the side of
    # last_sign, and return linearly to the final value from 300 to 400 us:
    # the last crossing lies 0.8/1.8 of the way down that segment.
    corners_t = np.array([0.0, 100e-6, 200e-6, 300e-6, 400e-6, 2e-3])
    swing = 1.0 + last_sign * np.array([0.0, 0.04, -0.04, 0.018, 0.0, 0.0])
    swing[0] = 0.0
    time = np.linspace(0.0, 2e-3, 20001)
    vref = FINAL_V * np.interp(time, corners_t, swing)
    assert np.any(vref > FINAL_V * 1.01) and np.any(vref < FINAL_V * 0.99)
    expected = 300e-6 + 0.8 / 1.8 * 100e-6 - 10e-6
    assert settle_time(time, vref, 10e-6) == pytest.approx(expected, abs=1e-9)


def test_settle_tolerance_scales_band():
    time, vref, t_supply = settling_case(120e-6)
    tau = 120e-6 / math.log(100.0)
    expected = tau * math.log(1 / 0.02)
    assert settle_time(time, vref, t_supply, tolerance=0.02) == pytest.approx(expected, abs=1e-6)


def test_settle_never_settling_ramp_raises():
    time = run_time()
    vref = FINAL_V * time / time[-1]
    with pytest.raises(NotSettledError):
        settle_time(time, vref, 0.0)


def test_settle_steady_oscillation_raises():
    time = run_time()
    vref = FINAL_V * (1 + 0.05 * np.sin(2 * math.pi * time / 100e-6))
    with pytest.raises(NotSettledError):
        settle_time(time, vref, 0.0)


def test_settle_late_excursion_raises():
    time, vref, t_supply = settling_case(120e-6)
    glitch = (time > RUN_S - 0.5e-3) & (time < RUN_S - 0.4e-3)
    vref = np.where(glitch, FINAL_V * 1.05, vref)
    with pytest.raises(NotSettledError):
        settle_time(time, vref, t_supply)
    assert settle_time(time, vref, t_supply, hold_s=0.3e-3) > 2e-3


def test_settle_short_run_raises():
    time, vref, t_supply = settling_case(120e-6)
    with pytest.raises(NotSettledError):
        settle_time(time, vref, t_supply, hold_s=RUN_S)

    # Hold a flat VREF for less than 1 ms after a late supply
    flat = np.full(time.size, FINAL_V)
    assert settle_time(time, flat, RUN_S - 1e-3) == 0.0
    with pytest.raises(NotSettledError):
        settle_time(time, flat, RUN_S - 0.9e-3)


def test_settle_stuck_at_zero_raises():
    time = run_time()
    with pytest.raises(NotSettledError):
        settle_time(time, np.zeros(time.size), 0.0)


# wrdata reader

def test_read_wrdata_ngspice_output():
    columns = read_wrdata(RC_DATA, ["time", "vb", "v(a)"])
    assert list(columns) == ["time", "vb", "v(a)"]
    assert columns["time"].size == 8
    assert columns["time"][-1] == pytest.approx(4e-6, rel=1e-12)
    assert columns["v(a)"][2] == pytest.approx(8e-4, rel=1e-12)
    # Compare with the ramp response of the 1 us RC at 4 us
    expected_vb = 1 - (math.e - 1) * math.exp(-4.0)
    assert columns["vb"][-1] == pytest.approx(expected_vb, abs=1e-4)


GOOD_TEXT = " time            vref            idd \n 0.0  0.45  1e-7 \n 1e-6  0.46  2e-7 \n"


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        " time            vref            idd \n",
        " time vref idd\n 0.0 0.45 1e-7\n 1e-6 0.46 abc\n",
        " time vref idd\n 0.0 0.45 1e-7\n 1e-6 0.46\n",
        " time vref idd\n 0.0 0.45 1e-7\n 1e-6 0.46 2e-7 3e-7\n",
        " time vref idd\n 0.0 0.45 1e-7 5.0\n 1e-6 0.46 2e-7 5.0\n",
        " time vref idd\n 0.0 0.45 1e-7\n\n 1e-6 0.46 2e-7\n",
        " time vref idd\n 0.0 nan 1e-7\n 1e-6 0.46 2e-7\n",
        " time vref idd\n 0.0 0.45 1e-7\n 1e-6 -inf 2e-7\n",
        " time vref time idd\n 0.0 0.45 0.0 1e-7\n",
        " 0.0 0.45 1e-7\n 1e-6 0.46 2e-7\n",
        " time vout idd\n 0.0 0.45 1e-7\n",
    ],
)
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["time", "vref", "idd"])


def test_read_wrdata_good_text_parses(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD_TEXT)
    columns = read_wrdata(path, ["vref", "idd"])
    np.testing.assert_array_equal(columns["vref"], [0.45, 0.46])
    np.testing.assert_array_equal(columns["idd"], [1e-7, 2e-7])


def test_read_wrdata_rejects_binary(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_bytes(b"\x00\xff\xfe time\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["time"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.dat", ["time"])
    with pytest.raises(ValueError):
        read_wrdata(tmp_path, ["time"])

# Trim procedure tests

import json
import math

import numpy as np
import pytest

from caelith import bench_trim
from caelith.trim import (
    TrimConstants,
    best_code_continuous,
    calibrate,
    choose_code,
    load_constants,
    save_constants,
    trim_figures,
)

CONSTANTS = TrimConstants(offset=7.3, slope=0.21, center_mv=450.0)
READINGS_MV = [420.0, 435.0, 447.0, 453.0, 465.0, 480.0]


def v_shaped_tcs(best, floor_ppm=12.0, per_code_ppm=20.0):
    return [floor_ppm + per_code_ppm * abs(code - best) for code in range(16)]


# Calibration

def test_calibrate_recovers_exact_line():
    codes = [CONSTANTS.offset + CONSTANTS.slope * (v - CONSTANTS.center_mv) for v in READINGS_MV]
    fitted = calibrate(READINGS_MV, codes)
    assert fitted.center_mv == pytest.approx(450.0, rel=1e-12)
    assert fitted.offset == pytest.approx(7.3, rel=1e-12)
    assert fitted.slope == pytest.approx(0.21, rel=1e-12)


def test_calibrate_negative_slope_off_center():
    readings = [400.0, 410.0, 440.0]
    codes = [3.0 - 0.1 * (v - 400.0) for v in readings]
    fitted = calibrate(readings, codes)
    assert fitted.center_mv == pytest.approx(1250.0 / 3, rel=1e-12)
    assert fitted.slope == pytest.approx(-0.1, rel=1e-12)
    assert fitted.offset == pytest.approx(3.0 - 0.1 * (1250.0 / 3 - 400.0), rel=1e-12)


def test_calibrate_least_squares_of_noisy_points():
    readings = [440.0, 450.0, 460.0]
    codes = [6.0, 8.0, 7.0]
    fitted = calibrate(readings, codes)
    assert fitted.offset == pytest.approx(7.0, rel=1e-12)
    assert fitted.slope == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize(
    "readings, codes",
    [
        ([450.0], [8.0]),
        ([450.0, 450.0, 450.0], [7.0, 8.0, 9.0]),
        ([440.0, 450.0], [7.0]),
        ([440.0, math.nan], [7.0, 8.0]),
        ([440.0, 450.0], [7.0, math.inf]),
        ([], []),
    ],
)
def test_calibrate_rejects(readings, codes):
    with pytest.raises(ValueError):
        calibrate(readings, codes)


# Code choice

def test_choose_code_follows_line():
    assert choose_code(450.0, CONSTANTS) == 7
    assert choose_code(460.0, CONSTANTS) == 9
    assert choose_code(440.0, CONSTANTS) == 5


@pytest.mark.parametrize("reading, code", [(300.0, 0), (410.0, 0), (490.0, 15), (600.0, 15)])
def test_choose_code_clips(reading, code):
    assert choose_code(reading, CONSTANTS) == code


@pytest.mark.parametrize(
    "offset, code",
    [
        (6.5, 7), (7.5, 8), (8.5, 9), (7.49, 7), (0.5, 1),
        (-0.5, 0), (-0.51, 0), (14.5, 15), (15.5, 15),
    ],
)
def test_choose_code_rounds_half_steps_up(offset, code):
    assert choose_code(450.0, TrimConstants(offset=offset, slope=0.0, center_mv=450.0)) == code


@pytest.mark.parametrize("reading", [math.nan, math.inf])
def test_choose_code_rejects_nonfinite(reading):
    with pytest.raises(ValueError):
        choose_code(reading, CONSTANTS)


@pytest.mark.parametrize("field", ["offset", "slope", "center_mv"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "7", None, True])
def test_constants_reject_bad_values(field, value):
    values = {"offset": 7.0, "slope": 0.2, "center_mv": 450.0, field: value}
    with pytest.raises(ValueError):
        TrimConstants(**values)


# Constants file

def test_constants_file_round_trip(tmp_path):
    path = tmp_path / "trim.json"
    points = [(440.0, 6.25), (460.0, 8.5)]
    save_constants(CONSTANTS, path, {"generator": "benches/trim_calibrate.py", "points": points})
    assert load_constants(path) == CONSTANTS
    data = json.loads(path.read_text())
    assert data["generator"] == "benches/trim_calibrate.py"
    assert data["points"] == [
        {"vref27_mv": 440.0, "best_code": 6.25},
        {"vref27_mv": 460.0, "best_code": 8.5},
    ]


@pytest.mark.parametrize(
    "source",
    [
        {"points": [(440.0, 6.0), (460.0, 8.0)]},
        {"generator": "", "points": [(440.0, 6.0)]},
        {"generator": "calibrate"},
        {"generator": "calibrate", "points": [(440.0, math.nan)]},
        {"generator": "calibrate", "points": [(440.0, 6.0, 1.0)]},
    ],
)
def test_save_constants_rejects_bad_source(tmp_path, source):
    path = tmp_path / "trim.json"
    with pytest.raises(ValueError):
        save_constants(CONSTANTS, path, source)
    assert not path.exists()


GOOD_FILE = {
    "generator": "calibrate",
    "offset": 7.3,
    "slope": 0.21,
    "center_mv": 450.0,
    "points": [{"vref27_mv": 440.0, "best_code": 6.0}],
}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "{",
        json.dumps(GOOD_FILE)[:-5],
        "[1, 2, 3]",
        json.dumps({**GOOD_FILE, "offset": "7.3"}),
        json.dumps({**GOOD_FILE, "slope": None}),
        json.dumps({**GOOD_FILE, "center_mv": float("nan")}),
        json.dumps({**GOOD_FILE, "offset": float("inf")}),
        json.dumps({key: value for key, value in GOOD_FILE.items() if key != "slope"}),
        json.dumps({key: value for key, value in GOOD_FILE.items() if key != "generator"}),
        json.dumps({key: value for key, value in GOOD_FILE.items() if key != "points"}),
    ],
)
def test_load_constants_rejects_garbled(tmp_path, text):
    path = tmp_path / "trim.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        load_constants(path)


def test_load_constants_good_and_missing(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text(json.dumps(GOOD_FILE))
    assert load_constants(path) == CONSTANTS
    with pytest.raises(ValueError):
        load_constants(tmp_path / "absent.json")


# Trim figures

def test_trim_figures_values():
    tcs = v_shaped_tcs(best=9)
    figures = trim_figures(tcs, 460.0, CONSTANTS)
    assert figures == {
        "code": 9,
        "tc_ppm": 12.0,
        "regret_ppm": 0.0,
        "tc_pass": 1,
        "tc_untrimmed_ppm": 32.0,
        "best_code": 9,
        "largest_step_ppm": 20.0,
        "vref27_mv": 460.0,
    }
    off = trim_figures(tcs, 440.0, CONSTANTS)
    assert off["code"] == 5
    assert off["tc_ppm"] == pytest.approx(92.0)
    assert off["regret_ppm"] == pytest.approx(80.0)


def test_trim_figures_pass_limit_inclusive():
    tcs = v_shaped_tcs(best=15, floor_ppm=10.0)
    assert trim_figures(tcs, 450.0, CONSTANTS)["tc_ppm"] == pytest.approx(170.0)
    assert trim_figures(tcs, 450.0, CONSTANTS)["tc_pass"] == 0
    assert trim_figures(tcs, 450.0, CONSTANTS, limit_ppm=170.0)["tc_pass"] == 1
    assert trim_figures(tcs, 450.0, CONSTANTS, limit_ppm=169.9)["tc_pass"] == 0


@pytest.mark.parametrize("best", [0, 15])
def test_trim_figures_best_code_at_either_end(best):
    figures = trim_figures(v_shaped_tcs(best=best), 450.0, CONSTANTS)
    assert figures["best_code"] == best
    assert figures["regret_ppm"] == pytest.approx(20.0 * abs(7 - best))


@pytest.mark.parametrize("end", ["first", "last"])
def test_trim_figures_largest_step_at_either_end(end):
    tcs = np.array([50.0 + code for code in range(16)])
    if end == "first":
        tcs[0] = tcs[1] + 37.5
    else:
        tcs[15] = tcs[14] - 37.5
    figures = trim_figures(tcs, 450.0, CONSTANTS)
    assert figures["largest_step_ppm"] == pytest.approx(37.5)


@pytest.mark.parametrize(
    "tcs",
    [
        [10.0] * 15,
        [10.0] * 17,
        [10.0] * 15 + [math.nan],
        [math.inf] + [10.0] * 15,
        [-1.0] + [10.0] * 15,
        [],
    ],
)
def test_trim_figures_rejects(tcs):
    with pytest.raises(ValueError):
        trim_figures(tcs, 450.0, CONSTANTS)


def test_trim_figures_rejects_nan_reading():
    with pytest.raises(ValueError):
        trim_figures(v_shaped_tcs(best=7), math.nan, CONSTANTS)


# Continuous best code

@pytest.mark.parametrize("vertex", [6.3, 6.7, 0.2, 14.9])
def test_best_code_continuous_parabola(vertex):
    tcs = [4.0 + (code - vertex) ** 2 for code in range(16)]
    assert best_code_continuous(tcs) == pytest.approx(vertex, rel=1e-12)


def test_best_code_continuous_clips_at_ends():
    rising = [10.0 + 3.0 * code + 0.5 * code ** 2 for code in range(16)]
    assert best_code_continuous(rising) == 0.0
    assert best_code_continuous(rising[::-1]) == 15.0


def test_best_code_continuous_symmetric_v():
    assert best_code_continuous(v_shaped_tcs(best=7)) == pytest.approx(7.0, abs=1e-12)


def test_best_code_continuous_concave_end_keeps_argmin():
    rising = [10.0 + 30.0 * math.sqrt(code) for code in range(16)]
    assert best_code_continuous(rising) == 0.0
    assert best_code_continuous(rising[::-1]) == 15.0


def test_best_code_continuous_rejects_short_list():
    with pytest.raises(ValueError):
        best_code_continuous([1.0, 2.0, 3.0])


# ngspice log check of the trim testbench

def test_trim_log_without_errors_passes():
    bench_trim.check_log("Note: Transient op started\nNo. of Data Rows : 16\n", "trim.log")


@pytest.mark.parametrize("text", [
    "Note: Transient op started\nError: Transient op failed, timestep too small\n",
    "No. of Data Rows : 11\nerror: RHS \"v(xdut.ng)\" invalid\n",
    "Fatal error: out of memory\n",
])
def test_trim_log_with_error_line_fails(text):
    with pytest.raises(bench_trim.BenchError, match="ngspice reported"):
        bench_trim.check_log(text, "trim.log")

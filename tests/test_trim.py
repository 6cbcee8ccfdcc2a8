# Trim procedure tests

import json
import math

import numpy as np
import pytest

from caelith import bench_trim, trim
from caelith.trim import (
    TrimConstants,
    best_code_continuous,
    calibrate,
    choose_code,
    fit_line,
    line_points,
    load_constants,
    read_constants,
    save_constants,
    trim_figures,
)

# Band 435 to 465 mV; the line gives 7.3 codes at 450 mV, the centred code is 9
CONSTANTS = TrimConstants(centre_code=9, typical_mv=450.0, half_width_mv=15.0, offset=7.3, slope=0.21)
READINGS_MV = [420.0, 435.0, 447.0, 453.0, 465.0, 480.0]
SOURCE = {"generator": "caelith/calibrate.py", "centre_source": "typical run and 100 samples",
          "points": [(440.0, 6.25), (460.0, 8.5)]}


def v_shaped_tcs(best, floor_ppm=12.0, per_code_ppm=20.0):
    return [floor_ppm + per_code_ppm * abs(code - best) for code in range(16)]


def line(readings, offset, slope, centre_mv):
    return [offset + slope * (reading - centre_mv) for reading in readings]


# Line fit

def test_fit_line_recovers_exact_line_about_the_centre():
    offset, slope = fit_line(READINGS_MV, line(READINGS_MV, 7.3, 0.21, 450.0), 450.0)
    assert offset == pytest.approx(7.3, rel=1e-12)
    assert slope == pytest.approx(0.21, rel=1e-12)


def test_fit_line_negative_slope_away_from_the_points():
    readings = [400.0, 410.0, 440.0]
    offset, slope = fit_line(readings, line(readings, 3.0, -0.1, 400.0), 431.0)
    assert slope == pytest.approx(-0.1, rel=1e-12)
    assert offset == pytest.approx(3.0 - 3.1, rel=1e-12)


def test_fit_line_least_squares_of_noisy_points():
    offset, slope = fit_line([440.0, 450.0, 460.0], [6.0, 8.0, 7.0], 450.0)
    assert offset == pytest.approx(7.0, rel=1e-12)
    assert slope == pytest.approx(0.05, rel=1e-12)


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
def test_fit_line_rejects(readings, codes):
    with pytest.raises(ValueError):
        fit_line(readings, codes, 450.0)


# Calibration

def band_points(outside_count):
    # inside the band every code is 0, outside the points lie on 7.3 + 0.21 (v - 450), both sides
    inside = list(np.linspace(436.0, 464.0, 40))
    below = list(np.linspace(400.0, 434.0, outside_count // 2))
    above = list(np.linspace(466.0, 500.0, outside_count - outside_count // 2))
    outside = below + above
    return inside + outside, [0.0] * len(inside) + line(outside, 7.3, 0.21, 450.0)


def test_calibrate_fits_the_line_outside_the_band_only():
    readings, codes = band_points(trim.OUTSIDE_POINTS_MIN)
    fitted = calibrate(readings, codes, 9, 450.0, 15.0)
    assert (fitted.centre_code, fitted.typical_mv, fitted.half_width_mv) == (9, 450.0, 15.0)
    assert fitted.offset == pytest.approx(7.3, rel=1e-12)
    assert fitted.slope == pytest.approx(0.21, rel=1e-12)


def test_calibrate_falls_back_to_every_point_when_few_lie_outside():
    readings, codes = band_points(trim.OUTSIDE_POINTS_MIN - 1)
    fitted = calibrate(readings, codes, 9, 450.0, 15.0)
    offset, slope = fit_line(readings, codes, 450.0)
    assert (fitted.offset, fitted.slope) == (pytest.approx(offset, rel=1e-12), pytest.approx(slope, rel=1e-12))
    assert fitted.offset < 7.3 / 2


def test_line_points_keep_the_band_edges_inside():
    readings = [435.0, 465.0] + list(np.linspace(400.0, 430.0, 25))
    chosen = line_points(readings, 450.0, 15.0)
    assert list(chosen[:2]) == [False, False]
    assert chosen[2:].all()


def test_line_points_fall_back_when_the_outside_readings_are_one():
    readings = [440.0] * 5 + [400.0] * 30
    assert line_points(readings, 450.0, 15.0).all()


@pytest.mark.parametrize(
    "readings, codes, centre, half_width",
    [
        ([440.0, 450.0], [7.0], 8, 15.0),
        ([440.0, math.nan], [7.0, 8.0], 8, 15.0),
        ([440.0, 460.0], [7.0, 8.0], 16, 15.0),
        ([440.0, 460.0], [7.0, 8.0], 8, 0.0),
    ],
)
def test_calibrate_rejects(readings, codes, centre, half_width):
    with pytest.raises(ValueError):
        calibrate(readings, codes, centre, 450.0, half_width)


# Code choice

def test_choose_code_inside_the_band_is_the_centred_code():
    for reading in (436.0, 447.0, 450.0, 453.0, 464.0):
        assert choose_code(reading, CONSTANTS) == 9


@pytest.mark.parametrize("reading, code", [
    (435.0, 9), (434.99, 4), (465.0, 9), (465.01, 10),
])
def test_choose_code_band_edges_are_inside(reading, code):
    # at the edges the line gives 4.15 and 10.45 codes
    assert choose_code(reading, CONSTANTS) == code


def test_choose_code_follows_the_line_outside_both_ways():
    assert choose_code(420.0, CONSTANTS) == 1
    assert choose_code(480.0, CONSTANTS) == 14
    falling = TrimConstants(centre_code=9, typical_mv=450.0, half_width_mv=15.0, offset=7.3, slope=-0.21)
    assert choose_code(420.0, falling) == 14
    assert choose_code(480.0, falling) == 1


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
    flat = TrimConstants(centre_code=9, typical_mv=450.0, half_width_mv=15.0, offset=offset, slope=0.0)
    assert choose_code(420.0, flat) == code
    assert choose_code(480.0, flat) == code


@pytest.mark.parametrize("reading", [math.nan, math.inf, -math.inf])
def test_choose_code_rejects_nonfinite(reading):
    with pytest.raises(ValueError):
        choose_code(reading, CONSTANTS)


GOOD_VALUES = {"centre_code": 9, "typical_mv": 450.0, "half_width_mv": 15.0, "offset": 7.3, "slope": 0.21}


@pytest.mark.parametrize("field", list(GOOD_VALUES))
@pytest.mark.parametrize("value", [math.nan, math.inf, "7", None, True])
def test_constants_reject_bad_values(field, value):
    with pytest.raises(ValueError):
        TrimConstants(**{**GOOD_VALUES, field: value})


@pytest.mark.parametrize("field, value", [
    ("centre_code", -1), ("centre_code", 16), ("centre_code", 8.5),
    ("half_width_mv", 0.0), ("half_width_mv", -15.0),
])
def test_constants_reject_out_of_range(field, value):
    with pytest.raises(ValueError):
        TrimConstants(**{**GOOD_VALUES, field: value})


def test_constants_take_a_whole_float_code_as_an_integer():
    constants = TrimConstants(**{**GOOD_VALUES, "centre_code": 9.0})
    assert constants.centre_code == 9 and isinstance(constants.centre_code, int)
    assert isinstance(choose_code(450.0, constants), int)


# Constants file

def test_constants_file_round_trip(tmp_path):
    path = tmp_path / "trim.json"
    save_constants(CONSTANTS, path, SOURCE)
    assert load_constants(path) == CONSTANTS
    constants, source = read_constants(path)
    assert source == SOURCE
    data = json.loads(path.read_text())
    assert data["generator"] == "caelith/calibrate.py"
    assert data["centre_code"] == 9 and data["half_width_mv"] == 15.0
    assert data["points"] == [
        {"vref27_mv": 440.0, "best_code": 6.25},
        {"vref27_mv": 460.0, "best_code": 8.5},
    ]


@pytest.mark.parametrize(
    "change",
    [
        {"generator": None},
        {"generator": ""},
        {"centre_source": None},
        {"centre_source": ""},
        {"points": None},
        {"points": [(440.0, math.nan)]},
        {"points": [(440.0, 6.0, 1.0)]},
        {"points": []},
    ],
)
def test_save_constants_rejects_bad_source(tmp_path, change):
    path = tmp_path / "trim.json"
    source = {key: value for key, value in {**SOURCE, **change}.items() if value is not None}
    with pytest.raises(ValueError):
        save_constants(CONSTANTS, path, source)
    assert not path.exists()


GOOD_FILE = {
    "generator": "calibrate",
    "centre_source": "by hand",
    **GOOD_VALUES,
    "points": [{"vref27_mv": 440.0, "best_code": 6.0}],
}


def without(name):
    return {key: value for key, value in GOOD_FILE.items() if key != name}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "{",
        json.dumps(GOOD_FILE)[:-5],
        "[1, 2, 3]",
        json.dumps({**GOOD_FILE, "offset": "7.3"}),
        json.dumps({**GOOD_FILE, "slope": None}),
        json.dumps({**GOOD_FILE, "typical_mv": float("nan")}),
        json.dumps({**GOOD_FILE, "offset": float("inf")}),
        json.dumps({**GOOD_FILE, "centre_code": 16}),
        json.dumps({**GOOD_FILE, "centre_code": -1}),
        json.dumps({**GOOD_FILE, "centre_code": 8.5}),
        json.dumps({**GOOD_FILE, "centre_code": "8"}),
        json.dumps({**GOOD_FILE, "half_width_mv": 0.0}),
        json.dumps({**GOOD_FILE, "half_width_mv": -15.0}),
        json.dumps({**GOOD_FILE, "points": [{"vref27_mv": 440.0}]}),
        json.dumps({**GOOD_FILE, "points": [{"vref27_mv": "440", "best_code": 6.0}]}),
        json.dumps({**GOOD_FILE, "points": [[440.0, 6.0]]}),
        *[json.dumps(without(name)) for name in GOOD_FILE],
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


def test_project_constants_file_reads():
    constants, source = read_constants(trim.CONSTANTS_FILE)
    assert 0 <= constants.centre_code <= trim.CODE_MAX
    assert constants.half_width_mv > 0
    assert len(source["points"]) > trim.OUTSIDE_POINTS_MIN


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
    off = trim_figures(tcs, 420.0, CONSTANTS)
    assert off["code"] == 1
    assert off["tc_ppm"] == pytest.approx(172.0)
    assert off["regret_ppm"] == pytest.approx(160.0)
    assert off["tc_pass"] == 0


def test_trim_figures_pass_limit_inclusive():
    tcs = v_shaped_tcs(best=15, floor_ppm=10.0)
    assert trim_figures(tcs, 450.0, CONSTANTS)["tc_ppm"] == pytest.approx(130.0)
    assert trim_figures(tcs, 450.0, CONSTANTS, limit_ppm=130.0)["tc_pass"] == 1
    assert trim_figures(tcs, 450.0, CONSTANTS, limit_ppm=129.9)["tc_pass"] == 0


@pytest.mark.parametrize("best", [0, 15])
def test_trim_figures_best_code_at_either_end(best):
    figures = trim_figures(v_shaped_tcs(best=best), 450.0, CONSTANTS)
    assert figures["best_code"] == best
    assert figures["regret_ppm"] == pytest.approx(20.0 * abs(9 - best))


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

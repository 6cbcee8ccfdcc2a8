# Trim calibration tests

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from caelith import calibrate, trim
from caelith.calibrate import CalibrationError

CASE = Path(__file__).parent / "cases" / "mismatch"
CODES = np.arange(16)


def parabola_tcs(best_codes):
    # the parabola's vertex is the continuous best code, exactly
    return np.array([4.0 + (CODES - best) ** 2 for best in best_codes])


def corner(readings, line_offset=8.0, line_slope=-0.1, inside_code=3.0):
    # best codes on 8 - 0.1 (v - 431) outside the band, a flat 3 inside it
    readings = np.asarray(readings, dtype=float)
    codes = np.where(np.abs(readings - 431.0) > 15.0, line_offset + line_slope * (readings - 431.0), inside_code)
    return parabola_tcs(codes), readings


TT = corner([431.0] + list(np.linspace(380.0, 414.0, 12)) + list(np.linspace(420.0, 440.0, 9)))
SLOW = corner([405.0] + list(np.linspace(448.0, 480.0, 12)) + [430.0, 445.9])


def write_constants(path, centre_code=6, centre_source="kept from the last run"):
    constants = trim.TrimConstants(centre_code, 431.0, 15.0, 4.8, -0.0123)
    trim.save_constants(constants, path, {"generator": "caelith/calibrate.py", "centre_source": centre_source,
                                          "points": [(420.0, 5.0), (440.0, 4.6)]})
    return constants


@pytest.fixture
def constants_file(tmp_path, monkeypatch):
    path = tmp_path / "trim_constants.json"
    write_constants(path)
    monkeypatch.setattr(calibrate, "CONSTANTS", path)
    return path


# Model path

def test_missing_model_file_stops_the_fit(tmp_path, capsys):
    assert calibrate.main(["calibrate", str(tmp_path / "spec" / "model" / "tt" / "model.json")]) == 1
    assert "did every corner of the model testbench run" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["--centre"], ["--centre", "8"], ["--centre-from", "tt.log", "runs"]])
def test_usage_without_files(argv):
    assert calibrate.main(["calibrate", *argv]) == 2


def test_model_without_sensitivities_fails(tmp_path, monkeypatch):
    class Bare:
        offsets = None
    monkeypatch.setattr(calibrate.model_module, "load_model", lambda path: Bare())
    with pytest.raises(calibrate.CalibrationError, match="no mismatch sensitivities"):
        calibrate.corner_points(tmp_path / "model.json", 10, 1)


def test_corner_name_is_the_run_folder():
    assert calibrate.corner_name("build/calibration/signoff/spec/model/slow/model.json") == "slow"


def test_fit_centres_the_band_on_the_nominal_tt_reading():
    print("calibrate test: band on tt's nominal reading, line through the points outside it")
    constants, readings, codes = calibrate.fit(["slow", "tt"], [SLOW, TT], 7)
    assert (constants.centre_code, constants.typical_mv, constants.half_width_mv) == (7, 431.0, 15.0)
    assert constants.offset == pytest.approx(8.0, rel=1e-9)
    assert constants.slope == pytest.approx(-0.1, rel=1e-9)
    assert readings.size == codes.size == 15 + 22
    assert codes[readings == 445.9] == pytest.approx(3.0)


def test_fit_without_tt_fails():
    with pytest.raises(CalibrationError, match="no tt corner"):
        calibrate.fit(["slow", "fast"], [SLOW, TT], 7)


class SerialPool:
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, *arguments):
        return list(map(function, *arguments))


@pytest.fixture
def model_files(tmp_path, monkeypatch):
    paths = []
    for name in ("tt", "slow"):
        path = tmp_path / "spec" / "model" / name / "model.json"
        path.parent.mkdir(parents=True)
        path.write_text("{}")
        paths.append(str(path))
    monkeypatch.setattr(calibrate, "ProcessPoolExecutor", SerialPool)
    monkeypatch.setattr(calibrate, "corner_points", lambda path, samples, seed: {"tt": TT, "slow": SLOW}[path.parent.name])
    return paths


def test_model_fit_keeps_the_centred_code(constants_file, model_files, capsys):
    assert calibrate.main(["calibrate", *model_files]) == 0
    constants, source = trim.read_constants(constants_file)
    assert constants.centre_code == 6
    assert source["centre_source"] == "kept from the last run"
    assert constants.offset == pytest.approx(8.0, rel=1e-9)
    assert len(source["points"]) == 37
    out = capsys.readouterr().out
    assert "centred code 6 inside 416.00 to 446.00 mV" in out
    assert "from the 25 points outside the band" in out
    assert "tt: 21 samples" in out
    assert "tt: 9 of 21 samples read inside the band" in out


def test_model_fit_takes_a_centred_code_when_given(constants_file, model_files):
    assert calibrate.main(["calibrate", "--centre", "11", *model_files]) == 0
    constants, source = trim.read_constants(constants_file)
    assert constants.centre_code == 11
    assert "command line" in source["centre_source"]


@pytest.mark.parametrize("centre", ["16", "-1", "8.5", "eight"])
def test_model_fit_rejects_a_bad_centred_code(constants_file, model_files, centre):
    before = constants_file.read_text()
    assert calibrate.main(["calibrate", "--centre", centre, *model_files]) == 1
    assert constants_file.read_text() == before


def test_model_fit_without_readable_constants_asks_for_a_centre(constants_file, model_files, capsys):
    constants_file.write_text('{"generator": "calibrate"}')
    assert calibrate.main(["calibrate", *model_files]) == 1
    assert "give --centre CODE" in capsys.readouterr().err


def test_histogram_counts_two_ppm_bins():
    counts = calibrate.histogram(np.array([0.5, 1.9, 2.0, 7.5, 3.0]))
    assert list(counts) == [2, 2, 0, 1, 0]


def test_report_names_the_misses():
    # the nominal model first, then three samples whose best codes are 3, 5 and 12
    tcs = np.array([10.0 + 4.0 * abs(CODES - best) for best in (5, 3, 5, 12)])
    readings = np.array([430.0, 420.0, 430.0, 450.0])
    constants = trim.TrimConstants(centre_code=5, typical_mv=430.0, half_width_mv=15.0, offset=5.0, slope=0.0)
    lines = calibrate.report("tt", tcs, readings, constants)
    assert lines[0].startswith("tt: nominal model: reading 430.00 mV, best code 5.00, code 5")
    assert "1 over 20 ppm/C" in lines[2]
    assert lines[4].endswith(" ".join(["0"] * 5 + ["3"] + ["0"] * 10))
    assert lines[5] == "tt: 2 of 3 samples read inside the band"


# Centred code from the transistor runs

@pytest.mark.parametrize("typical, samples, code", [
    (9.2, [9.1, 9.6, 11.3], 10),
    (0.0, [10.0, 10.0, 10.0], 8),
    (10.0, [0.0, 0.0, 0.0], 3),
    (8.0, [9.0], 9),
    (9.0, [8.0], 9),
    (7.4, [7.6, 7.4, 7.6], 8),
    (7.6, [7.4, 7.6, 7.4], 8),
    (15.0, [15.0], 15),
])
def test_centre_code_is_the_mean_rounded_half_up(typical, samples, code, capsys):
    assert calibrate.centre_code(typical, samples) == code
    assert f"over the typical run and {len(samples)} samples" in capsys.readouterr().out


def test_centre_code_prints_the_mean(capsys):
    calibrate.centre_code(9.2, [9.1, 9.6, 11.3])
    assert "mean best code 9.800" in capsys.readouterr().out


@pytest.mark.parametrize("typical, samples", [
    (9.0, []), (float("nan"), [9.0]), (9.0, [float("inf")]), (16.0, [9.0]), (9.0, [-0.5]),
])
def test_centre_code_rejects(typical, samples):
    with pytest.raises(CalibrationError):
        calibrate.centre_code(typical, samples)


def test_best_code_of_a_log():
    assert calibrate.read_best_code(CASE / "tt" / "command.log") == 9.2


@pytest.mark.parametrize("text, message", [
    ("tc_ppm = 30\n", "0 times"),
    ("best_code_fine = 9.2\nbest_code_fine = 9.2\n", "2 times"),
    ("best_code_fine = 9.2.1\n", "cannot read"),
])
def test_best_code_of_a_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(CalibrationError, match=message):
        calibrate.read_best_code(log)


def test_best_code_of_a_missing_log_fails(tmp_path):
    with pytest.raises(CalibrationError, match="missing"):
        calibrate.read_best_code(tmp_path / "command.log")


@pytest.fixture
def clean_runs(tmp_path):
    # the case without its failed sample: best codes 9.2 (tt), 9.1, 9.6 and 11.3
    runs = tmp_path / "trim"
    shutil.copytree(CASE, runs)
    shutil.rmtree(runs / "tt_sample_110004")
    return runs


def test_centre_from_the_runs_rewrites_only_the_centre(constants_file, clean_runs, capsys):
    before = json.loads(constants_file.read_text())
    argv = ["calibrate", "--centre-from", str(clean_runs / "tt" / "command.log"), str(clean_runs), "3"]
    assert calibrate.main(argv) == 0
    after = json.loads(constants_file.read_text())
    assert after["centre_code"] == 10
    assert after["centre_source"] == ("mean best_code_fine 9.800 of the typical trim run and 3 mismatch samples, "
                                      "seeds 110001 to 110003, rounded half up")
    assert {key: value for key, value in after.items() if not key.startswith("centre")} == \
        {key: value for key, value in before.items() if not key.startswith("centre")}
    assert "centred code 10 (was 6)" in capsys.readouterr().out


def test_centre_from_runs_with_a_failed_sample_fails(constants_file, capsys):
    before = constants_file.read_text()
    assert calibrate.main(["calibrate", "--centre-from", str(CASE / "tt" / "command.log"), str(CASE), "4"]) == 1
    assert "samples 110004 failed" in capsys.readouterr().err
    assert constants_file.read_text() == before


@pytest.mark.parametrize("count", ["2", "100", "three"])
def test_centre_from_the_wrong_sample_count_fails(constants_file, clean_runs, count):
    before = constants_file.read_text()
    argv = ["calibrate", "--centre-from", str(clean_runs / "tt" / "command.log"), str(clean_runs), count]
    assert calibrate.main(argv) == 1
    assert constants_file.read_text() == before


def test_centre_from_a_missing_tt_log_fails(constants_file, clean_runs, capsys):
    argv = ["calibrate", "--centre-from", str(clean_runs / "fast" / "command.log"), str(clean_runs), "3"]
    assert calibrate.main(argv) == 1
    assert "missing" in capsys.readouterr().err

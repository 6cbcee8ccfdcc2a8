# Trim calibration tests

import numpy as np
import pytest

from caelith import calibrate


def test_missing_model_file_stops_the_fit(tmp_path, capsys):
    assert calibrate.main(["calibrate", str(tmp_path / "spec" / "model" / "tt" / "model.json")]) == 1
    assert "did every corner of the model testbench run" in capsys.readouterr().err


def test_usage_without_files():
    assert calibrate.main(["calibrate"]) == 2


def test_model_without_sensitivities_fails(tmp_path, monkeypatch):
    class Bare:
        offsets = None
    monkeypatch.setattr(calibrate.model_module, "load_model", lambda path: Bare())
    with pytest.raises(calibrate.CalibrationError, match="no mismatch sensitivities"):
        calibrate.corner_points(tmp_path / "model.json", 10, 1)


def test_corner_name_is_the_run_folder():
    assert calibrate.corner_name("build/calibration/signoff/spec/model/slow/model.json") == "slow"


def test_histogram_counts_two_ppm_bins():
    counts = calibrate.histogram(np.array([0.5, 1.9, 2.0, 7.5, 3.0]))
    assert list(counts) == [2, 2, 0, 1, 0]


def test_report_names_the_misses():
    # the nominal model first, then three samples whose best codes are 3, 5 and 12
    codes = np.arange(16)
    tcs = np.array([10.0 + 4.0 * abs(codes - best) for best in (5, 3, 5, 12)])
    readings = np.array([430.0, 420.0, 430.0, 440.0])
    constants = calibrate.trim.TrimConstants(offset=5.0, slope=0.0, center_mv=430.0)
    lines = calibrate.report("tt", tcs, readings, constants)
    assert lines[0].startswith("tt: nominal model: reading 430.00 mV, best code 5.00, code 5")
    assert "1 over 20 ppm/C" in lines[2]
    assert lines[4].endswith(" ".join(["0"] * 5 + ["3"] + ["0"] * 10))

# Trim calibration tests

import json

import pytest

from caelith import calibrate, trim


def write_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)
    return run


def test_read_run_takes_reading_and_fine_code(tmp_path):
    run = write_run(tmp_path, "tt", "trim: simulating\nvref27_mv = 472.5\nbest_code = 7\nbest_code_fine = 7.25\n")
    assert calibrate.read_run(run / "command.log") == (472.5, 7.25)


def test_read_run_fails_without_figures(tmp_path):
    run = write_run(tmp_path, "tt", "trim: error: ngspice exited with 1\n")
    with pytest.raises(calibrate.CalibrationError, match="best_code_fine"):
        calibrate.read_run(run / "command.log")


def test_read_run_fails_on_garbled_value(tmp_path):
    run = write_run(tmp_path, "tt", "vref27_mv = 47x\nbest_code_fine = 7\n")
    with pytest.raises(calibrate.CalibrationError, match="cannot read"):
        calibrate.read_run(run / "command.log")


def test_collect_fails_on_empty_folder(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no trim runs"):
        calibrate.collect([tmp_path])


def test_main_fits_and_writes_constants(tmp_path, monkeypatch):
    # Codes fall by 0.1 per mV: 460 mV gives 9, 480 mV gives 7
    write_run(tmp_path, "slow", "vref27_mv = 480\nbest_code_fine = 7\n")
    write_run(tmp_path, "tt", "vref27_mv = 460\nbest_code_fine = 9\n")
    target = tmp_path / "constants.json"
    monkeypatch.setattr(calibrate, "CONSTANTS", target)
    assert calibrate.main(["calibrate", str(tmp_path)]) == 0
    constants = trim.load_constants(target)
    assert constants.slope == pytest.approx(-0.1)
    assert constants.offset == pytest.approx(8.0)
    assert constants.center_mv == pytest.approx(470.0)
    assert json.loads(target.read_text())["generator"] == "caelith/calibrate.py"

# Start-up post script tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caelith.measure import NotSettledError
from caelith.startup import pulse_count, release_share, release_time, startup_figures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup_post.py"
FIGURE_NAMES = [
    "settle_us", "vref_mv", "drift_uv", "pulses", "ip_release_na", "ip_final_na", "ip_release_share",
]

RUN_S = 3e-3
STEP_S = 1e-6
RAMP_S = 100e-6
T_SUPPLY_S = 1.099 / 1.2 * RAMP_S
SETTLE_S = 120e-6
FINAL_V = 0.45
DRIFT_V_PER_S = 2e-6 / 1e-3


def startup_run():
    # Ramp the supply to 1.2 V in 100 us and settle VREF 120 us after it
    # reaches 1.099 V, with a 2 uV/ms drift on top. The start-up current
    # pulses twice and last falls through 1 nA at 248 us, while IP ramps to
    # 100 nA at 500 us.
    time = np.linspace(0.0, RUN_S, int(round(RUN_S / STEP_S)) + 1)
    supply = np.clip(time / RAMP_S, 0.0, 1.0) * 1.2
    tau = SETTLE_S / math.log(100.0)
    rise = np.where(time > T_SUPPLY_S, 1 - np.exp(-(time - T_SUPPLY_S) / tau), 0.0)
    vref = FINAL_V * rise + DRIFT_V_PER_S * time
    istart = np.interp(time, [0, 10e-6, 20e-6, 30e-6, 50e-6, 150e-6, 250e-6],
                       [0, 20e-9, 20e-9, 0, 50e-9, 50e-9, 0])
    ip = np.clip(time / 500e-6, 0.0, 1.0) * 100e-9
    idd = 2 * ip + 10e-9
    return {"time": time, "supply": supply, "vref": vref, "idd": idd, "ip": ip, "istart": istart}


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in table]
    path.write_text("\n".join(lines) + "\n")


def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=60,
    )


def figure_lines(text):
    return [line for line in text.splitlines() if "=" in line]


def parse_figures(text):
    figures = {}
    for line in figure_lines(text):
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


def expected_final_vref():
    # Average the drift over the last 1 % of the run
    return FINAL_V + DRIFT_V_PER_S * RUN_S * (1 - 0.005)


# Release time

def test_release_time_takes_last_downward_crossing():
    run = startup_run()
    assert release_time(run["time"], run["istart"]) == pytest.approx(248e-6, abs=1e-12)


def test_release_time_never_above_threshold():
    time = np.linspace(0.0, 1e-3, 11)
    assert release_time(time, np.full(time.size, 0.5e-9)) is None


def test_release_time_still_above_at_end_raises():
    time = np.linspace(0.0, 1e-3, 11)
    istart = np.where(time > 0.5e-3, 5e-9, 0.0)
    with pytest.raises(NotSettledError):
        release_time(time, istart)


# Pulse count

def pulse_train(peaks_na):
    # Put one triangle of 20 us a peak on a 1 ms record, 100 us apart
    time = np.linspace(0.0, 1e-3, 1001)
    istart = np.zeros(time.size)
    for number, peak in enumerate(peaks_na):
        centre = 100e-6 * (number + 1)
        istart += np.clip(1 - np.abs(time - centre) / 10e-6, 0.0, None) * peak * 1e-9
    return time, istart


@pytest.mark.parametrize(
    "peaks, expected",
    [
        ([], 0),
        ([5.0], 0),
        ([9.0], 0),
        ([140.0], 1),
        ([9.0, 140.0], 1),
        ([140.0, 9.0], 1),
        ([40.0, 140.0, 25.0], 3),
        ([40.0, 9.0, 140.0, 9.0, 25.0], 3),
    ],
)
def test_pulse_count_known_trains(peaks, expected):
    time, istart = pulse_train(peaks)
    assert pulse_count(time, istart) == expected


def test_pulse_count_run_starting_above_counts_once():
    time, istart = pulse_train([])
    istart[:5] = 20e-9
    assert pulse_count(time, istart) == 1


def test_pulse_count_rejects_bad_series():
    time, istart = pulse_train([140.0])
    with pytest.raises(ValueError):
        pulse_count(time, istart[:-1])


# Release share

@pytest.mark.parametrize(
    "release, final, share",
    [(15e-9, 25e-9, 0.6), (25e-9, 15e-9, 25 / 15), (25e-9, 25e-9, 1.0)],
)
def test_release_share_known_answers(release, final, share):
    assert release_share(release, final) == pytest.approx(share, rel=1e-12)


@pytest.mark.parametrize("final", [0.0, -5e-9])
def test_release_share_final_not_positive_raises(final):
    with pytest.raises(NotSettledError):
        release_share(10e-9, final)


def test_release_share_not_finite_raises():
    with pytest.raises(ValueError):
        release_share(math.nan, 25e-9)


def test_startup_figures_overshoot_share_above_one():
    # Release the start-up at 248 us while IP overshoots to twice its final value
    run = startup_run()
    run["ip"] = np.interp(run["time"], [0, 248e-6, 600e-6, RUN_S], [0, 200e-9, 100e-9, 100e-9])
    figures, _ = startup_figures(run)
    assert figures["ip_release_na"] == pytest.approx(200.0, rel=1e-9)
    assert figures["ip_release_share"] == pytest.approx(2.0, rel=1e-6)


# Figures in process

def test_startup_figures_known_run():
    figures, notes = startup_figures(startup_run())
    assert list(figures) == FIGURE_NAMES
    assert notes == []
    assert figures["settle_us"] == pytest.approx(120.0, abs=1.0)
    assert figures["vref_mv"] == pytest.approx(expected_final_vref() * 1e3, abs=1e-6)
    assert figures["drift_uv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["pulses"] == 2
    assert figures["ip_release_na"] == pytest.approx(248e-6 / 500e-6 * 100, rel=1e-9)
    assert figures["ip_final_na"] == pytest.approx(100.0, rel=1e-12)
    assert figures["ip_release_share"] == pytest.approx(0.496, rel=1e-9)


def test_startup_figures_without_start_up_current():
    run = startup_run()
    run["istart"] = np.full(run["time"].size, 0.2e-9)
    figures, notes = startup_figures(run)
    assert figures["ip_release_na"] == pytest.approx(T_SUPPLY_S / 500e-6 * 100, rel=1e-9)
    assert len(notes) == 1 and "=" not in notes[0]


# Script runs

def test_script_prints_figures(tmp_path):
    write_wrdata(tmp_path / "startup.dat", startup_run())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("startup_post:") and "=" not in lines[0]
    figures = parse_figures(result.stdout)
    assert list(figures) == FIGURE_NAMES
    assert figures["settle_us"] == pytest.approx(120.0, abs=1.0)
    assert figures["vref_mv"] == pytest.approx(expected_final_vref() * 1e3, abs=1e-3)
    assert figures["drift_uv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["pulses"] == 2
    assert figures["ip_release_na"] == pytest.approx(49.6, rel=1e-4)
    assert figures["ip_final_na"] == pytest.approx(100.0, rel=1e-4)
    assert figures["ip_release_share"] == pytest.approx(0.496, rel=1e-4)
    assert "=" not in result.stderr


def test_script_notes_missing_start_up_current(tmp_path):
    run = startup_run()
    run["istart"] = np.zeros(run["time"].size)
    write_wrdata(tmp_path / "startup.dat", run)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["ip_release_na"] == pytest.approx(T_SUPPLY_S / 500e-6 * 100, rel=1e-4)
    notes = [line for line in result.stdout.splitlines()[1:] if "=" not in line]
    assert len(notes) == 1 and "1 nA" in notes[0]


def garble_unsettled(run):
    run["vref"] = FINAL_V * (1 + 0.05 * np.sin(2 * math.pi * run["time"] / 100e-6))


def garble_start_up_on(run):
    run["istart"] = np.where(run["time"] > 2e-3, 5e-9, 0.0)


def garble_supply_down(run):
    run["supply"] = np.zeros(run["time"].size)


def garble_no_istart(run):
    del run["istart"]


def garble_no_ip(run):
    del run["ip"]


def garble_no_vref(run):
    del run["vref"]


def garble_nan(run):
    run["vref"][1500] = math.nan


@pytest.mark.parametrize(
    "garble",
    [
        garble_unsettled, garble_start_up_on, garble_supply_down, garble_no_istart, garble_no_ip,
        garble_no_vref, garble_nan,
    ],
)
def test_script_fails_on_bad_run(tmp_path, garble):
    run = startup_run()
    garble(run)
    write_wrdata(tmp_path / "startup.dat", run)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time supply vref ip istart\n",
        " time supply vref ip istart\n 0 1.2 0.45 1e-9 garbage\n",
        "\x00\x01\x02 binary",
    ],
)
def test_script_fails_on_garbled_file(tmp_path, text):
    (tmp_path / "startup.dat").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert len(result.stderr.strip().splitlines()) == 1


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and "startup.dat" in message[0]


def test_script_fails_without_signoff_dir():
    result = run_script(None)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "SIGNOFF_DIR" in result.stderr


def test_script_keeps_equals_out_of_messages(tmp_path):
    folder = tmp_path / "run=1"
    folder.mkdir()
    result = run_script(folder)
    assert result.returncode != 0
    assert "=" not in result.stdout + result.stderr

# Stack law tests

import shutil
from pathlib import Path

import numpy as np
import pytest

from caelith import law_stack

CASES = Path(__file__).resolve().parent / "cases"


def known_law():
    # coefficients near those fitted at tt on the extracted stack
    offset = np.array([0.4405, -0.0075, 0.0005, 0.0003, 0.0012])
    diode = np.array([[4.514, -0.106, 0.102, -0.042, -0.035],
                      [0.35, 0.02, -0.01, 0.0, 0.0],
                      [-0.05, 0.01, 0.0, 0.0, 0.0],
                      [0.01, 0.0, 0.0, 0.0, 0.0],
                      [-0.002, 0.0, 0.0, 0.0, 0.0]])
    ratio = np.array([[2.988, -0.039, 0.0, -0.218, 0.367],
                      [-0.4, 0.01, 0.0, 0.0, 0.0],
                      [0.3, 0.0, 0.01, 0.0, 0.0],
                      [0.05, 0.0, 0.0, 0.0, 0.0],
                      [-0.01, 0.0, 0.0, 0.0, 0.0]])
    return law_stack.StackLaw(offset=offset, diode=diode, ratio=ratio, residual=0.0)


def grid():
    ip = law_stack.IP_LOW_A * np.exp(np.linspace(0.0, law_stack.IP_SPAN, law_stack.IP_POINTS))
    temps, currents, ratios = np.meshgrid(law_stack.TEMPS_C, ip, law_stack.TRIM_RATIOS, indexing="ij")
    return temps.ravel(), currents.ravel(), (ratios * currents).ravel()


def synthetic_data(law):
    temps, ip, i_trim = grid()
    return {"temp_c": temps, "ip": ip, "i_trim": i_trim, "vref": law.vref(ip, i_trim, temps)}


def write_sweeps(folder, law):
    # Write each ratio's sweep as the deck's wrdata does, temperature outermost
    step = law_stack.IP_SPAN / (law_stack.IP_POINTS - 1)
    log_grid = np.tile(np.arange(law_stack.IP_POINTS) * step, law_stack.TEMPS_C.size)
    temps = np.repeat(law_stack.TEMPS_C, law_stack.IP_POINTS)
    ip = law_stack.IP_LOW_A * np.exp(log_grid)
    for index, ratio in enumerate(law_stack.TRIM_RATIOS):
        vref = law.vref(ip, ratio * ip, temps)
        rows = [" v-sweep v(vref) v(itrim) ip i(vpg)"]
        rows += [f" {x:.10e} {v:.10e} 1.3e-01 {i:.10e} 2.0e-11" for x, v, i in zip(log_grid, vref, ip)]
        (folder / f"sweep_{index:02d}.dat").write_text("\n".join(rows) + "\n")

        # Loaded sweeps: a resistance of 0.08 V over IP, so the 2% load drops VREF by 1.6 mV
        if index in law_stack.LOAD_RATIOS:
            loaded = vref - 0.08 / ip * law_stack.LOAD_FRACTION * ip
            rows = [" v-sweep v(vref)"] + [f" {x:.10e} {v:.10e}" for x, v in zip(log_grid, loaded)]
            (folder / f"load_{index:02d}.dat").write_text("\n".join(rows) + "\n")


# Fit

def test_fit_recovers_the_coefficients():
    law = known_law()
    fitted = law_stack.fit(synthetic_data(law))
    assert fitted.offset == pytest.approx(law.offset, abs=1e-9)
    assert fitted.diode == pytest.approx(law.diode, abs=1e-6)
    assert fitted.ratio == pytest.approx(law.ratio, abs=1e-6)
    assert fitted.residual < 1e-9


def test_residual_is_the_worst_error():
    data = synthetic_data(known_law())
    data["vref"][7] += 1e-3
    fitted = law_stack.fit(data)
    assert 0.5e-3 < fitted.residual <= 1e-3


def test_trim_current_raises_vref_and_more_when_warm():
    law = known_law()
    low = law.vref(20e-9, 0.0, 27.0)
    high = law.vref(20e-9, 0.75 * 20e-9, 27.0)
    assert high - low == pytest.approx(law.ratio[0, 0] * law_stack.thermal_voltage(27.0)
                                       * np.log1p(0.75 / law_stack.ITRIM_BRANCH_IP) + law.ratio[1, 0]
                                       * law_stack.thermal_voltage(27.0) * np.log1p(0.75 / law_stack.ITRIM_BRANCH_IP) ** 2)
    assert law.vref(20e-9, 15e-9, 70.0) - law.vref(20e-9, 0.0, 70.0) > high - low


def test_fit_refuses_too_few_samples():
    data = {name: values[:40] for name, values in synthetic_data(known_law()).items()}
    with pytest.raises(law_stack.LawError):
        law_stack.fit(data)


def test_fit_refuses_nan():
    data = synthetic_data(known_law())
    data["vref"][3] = np.nan
    with pytest.raises(law_stack.LawError):
        law_stack.fit(data)


def test_fit_refuses_a_missing_array():
    data = synthetic_data(known_law())
    del data["i_trim"]
    with pytest.raises(law_stack.LawError):
        law_stack.fit(data)


# Sweep files

def test_sweeps_read_back(tmp_path):
    law = known_law()
    write_sweeps(tmp_path, law)
    data = law_stack.read_sweeps(tmp_path)
    assert data["vref"].size == law_stack.IP_POINTS * law_stack.TEMPS_C.size * law_stack.TRIM_RATIOS.size
    assert data["vref"] == pytest.approx(law.vref(data["ip"], data["i_trim"], data["temp_c"]))
    fitted = law_stack.fit(data)
    assert fitted.residual < 1e-6
    assert fitted.output_resistance(2e-8, 4e-9, 27.0) == pytest.approx(0.08 / 2e-8, rel=1e-4)


def test_missing_load_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known_law())
    (tmp_path / f"load_{law_stack.LOAD_RATIOS[1]:02d}.dat").unlink()
    with pytest.raises(law_stack.LawError):
        law_stack.read_sweeps(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known_law())
    (tmp_path / "sweep_05.dat").unlink()
    with pytest.raises(law_stack.LawError):
        law_stack.read_sweeps(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known_law())
    shutil.copy(CASES / "law_sweep_garbled.dat", tmp_path / "sweep_03.dat")
    with pytest.raises(law_stack.LawError):
        law_stack.read_sweeps(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known_law())
    path = tmp_path / "sweep_16.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-4]) + "\n")
    with pytest.raises(law_stack.LawError):
        law_stack.read_sweeps(tmp_path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(law_stack.LawError):
        law_stack.simulate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)


# Logs

def test_clean_log_passes():
    law_stack.check_log((CASES / "law_run.log").read_text(), "law_run.log")


def test_transient_fallback_fails():
    text = (CASES / "law_run.log").read_text().replace("No. of Data Rows : 375",
                                                       "Note: Transient op started\nNo. of Data Rows : 375", 1)
    with pytest.raises(law_stack.LawError):
        law_stack.check_log(text, "law_run.log")


def test_aborted_sweep_fails():
    text = (CASES / "law_run.log").read_text() + "\ndc simulation(s) aborted\n"
    with pytest.raises(law_stack.LawError):
        law_stack.check_log(text, "law_run.log")


def test_offset_deck_resets_before_each_run(tmp_path):
    text = law_stack.offsets_text(tmp_path / "h.spice", tmp_path / "n.spice", 1.2,
                                  [["alter @n.xstack.xm1.nsg13_lv_nmos[delvto] = 0.001"]])
    control = text[text.index(".control"):]
    assert control.count("reset") == 1
    assert control.index("reset") < control.index("[delvto] = 0.001") < control.index("offset_000_0.dat")
    assert control.count("dc vlog") == 2 * len(law_stack.OFFSET_RATIOS)


def test_offset_run_fails_on_a_short_sweep(tmp_path):
    x, ratios, temps = law_stack.offset_grid()
    for index in range(ratios.size):
        rows = [" v-sweep v(vref)"] + [f" {k:.4e} 0.44" for k in range(x.size * temps.size - (index == 1))]
        (tmp_path / f"offset_nominal_{index}.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(law_stack.LawError, match="not a grid"):
        law_stack.read_offset_run(tmp_path, "nominal")

# Trim law tests

import shutil
from pathlib import Path

import numpy as np
import pytest

from caelith import law_trim

CASES = Path(__file__).resolve().parent / "cases"


def known_law():
    # near the fit at tt: binary weights with a half-unit LSB, picoamperes of leakage
    return law_trim.TrimLaw(
        weight=np.array([[0.0504, 0.0003, 0.0001, 0.0], [0.1004, 0.0005, 0.0, 0.0001],
                         [0.2008, 0.001, 0.0002, 0.0], [0.4017, 0.002, 0.0, 0.0003]]),
        on_offset=np.array([[-1.1e-12, -2e-12, -1e-12, 0.0], [-2e-12, -3e-12, -1e-12, 0.0],
                            [-4.6e-12, -6e-12, -2e-12, 0.0], [-9.6e-12, -12e-12, -4e-12, 0.0]]),
        leak=np.array([30e-12, 60e-12, 40e-12, 10e-12]),
        pg_base=np.array([1e-12, 10e-12, 8e-12, 2e-12]),
        pg_base_slope=np.array([0.1e-12, 0.2e-12, 0.0, 0.0]),
        pg_step=np.array([[-2.3e-12, -3e-12, -1e-12, 0.0], [-3.2e-12, -4e-12, -1e-12, 0.0],
                          [-4.3e-12, -5e-12, -2e-12, 0.0], [-6.5e-12, -8e-12, -3e-12, 0.0]]),
        pg_step_slope=np.array([[0.1e-12, 0.0], [0.1e-12, 0.05e-12], [0.2e-12, 0.0], [0.3e-12, 0.1e-12]]),
        residual=0.0, pg_residual=0.0)


def synthetic_data(law):
    ip = law_trim.IP_LOW_A * np.exp(np.linspace(0.0, law_trim.IP_SPAN, law_trim.IP_POINTS))
    codes, temps, currents = np.meshgrid(law_trim.CODES, law_trim.TEMPS_C, ip, indexing="ij")
    codes, temps, currents = codes.ravel(), temps.ravel(), currents.ravel()
    return {"code": codes.astype(float), "temp_c": temps, "ip": currents,
            "i_dac": law.ratio(codes, temps, currents) * currents,
            "pg_current": law.pg_current(codes, temps, currents)}


def write_sweeps(folder, law):
    # Write each code's sweep as the deck's wrdata does, temperature outermost
    step = law_trim.IP_SPAN / (law_trim.IP_POINTS - 1)
    log_grid = np.tile(np.arange(law_trim.IP_POINTS) * step, law_trim.TEMPS_C.size)
    temps = np.repeat(law_trim.TEMPS_C, law_trim.IP_POINTS)
    ip = law_trim.IP_LOW_A * np.exp(log_grid)
    for code in law_trim.CODES:
        i_dac = law.ratio(code, temps, ip) * ip
        pg = law.pg_current(code, temps, ip)
        rows = [" v-sweep ip i_dac pg_current v(itrim)"]
        rows += [f" {x:.10e} {i:.10e} {d:.10e} {g:.10e} 1.3e-01" for x, i, d, g in zip(log_grid, ip, i_dac, pg)]
        (folder / law_trim.sweep_name(code)).write_text("\n".join(rows) + "\n")


# Law

def test_codes_are_binary_with_a_half_unit_lsb():
    law = known_law()
    steps = [law.ratio(code + 1, 27.0, 20e-9) - law.ratio(code, 27.0, 20e-9) for code in (0, 1, 3, 7)]
    assert steps[0] == pytest.approx(0.0504 - 1.1e-12 / 20e-9)
    assert steps[1] == pytest.approx(0.1004 - 2e-12 / 20e-9 - steps[0])
    assert law.ratio(15, 27.0, 20e-9) == pytest.approx(0.7533 + (30e-12 - 17.3e-12) / 20e-9)


def test_code_zero_is_leakage_only():
    law = known_law()
    assert law.ratio(0, 27.0, 10e-9) == pytest.approx(3e-3)
    assert law.ratio(0, 27.0, 20e-9) == pytest.approx(1.5e-3)


def test_codes_out_of_range_fail():
    law = known_law()
    for code in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            law.ratio(code, 27.0, 20e-9)


# Fit

def test_fit_recovers_the_coefficients():
    law = known_law()
    fitted = law_trim.fit(synthetic_data(law))
    for name in ("weight", "pg_base", "pg_step", "pg_step_slope", "pg_base_slope"):
        assert getattr(fitted, name) == pytest.approx(getattr(law, name), abs=1e-16 if "pg" in name else 1e-9)
    assert fitted.on_offset == pytest.approx(law.on_offset, abs=1e-17)
    assert fitted.leak == pytest.approx(law.leak, abs=1e-17)
    assert fitted.residual < 1e-9
    assert fitted.pg_residual < 1e-16


def test_residual_is_the_worst_error():
    data = synthetic_data(known_law())
    data["i_dac"][100] += 1e-3 * data["ip"][100]
    fitted = law_trim.fit(data)
    assert 0.5e-3 < fitted.residual <= 1e-3


def test_fit_refuses_a_bit_never_on():
    data = synthetic_data(known_law())
    keep = data["code"] < 8
    with pytest.raises(law_trim.LawError):
        law_trim.fit({name: values[keep] for name, values in data.items()})


def test_fit_refuses_nan():
    data = synthetic_data(known_law())
    data["pg_current"][5] = np.nan
    with pytest.raises(law_trim.LawError):
        law_trim.fit(data)


# Sweep files

def test_sweeps_read_back(tmp_path):
    law = known_law()
    write_sweeps(tmp_path, law)
    data = law_trim.read_sweeps(tmp_path)
    assert data["ip"].size == law_trim.CODES.size * law_trim.TEMPS_C.size * law_trim.IP_POINTS
    assert data["i_dac"] == pytest.approx(law.ratio(data["code"], data["temp_c"], data["ip"]) * data["ip"])
    assert law_trim.fit(data).residual < 1e-8


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known_law())
    (tmp_path / law_trim.sweep_name(9)).unlink()
    with pytest.raises(law_trim.LawError):
        law_trim.read_sweeps(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known_law())
    path = tmp_path / law_trim.sweep_name(15)
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(law_trim.LawError):
        law_trim.read_sweeps(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known_law())
    shutil.copy(CASES / "law_sweep_garbled.dat", tmp_path / law_trim.sweep_name(4))
    with pytest.raises(law_trim.LawError):
        law_trim.read_sweeps(tmp_path)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(law_trim.LawError):
        law_trim.simulate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)


def test_offset_deck_runs_each_bit_alone(tmp_path):
    text = law_trim.offsets_text(tmp_path / "h.spice", tmp_path / "n.spice", 1.2,
                                 [["alter @n.xtrim.xmu3_1.nsg13_lv_pmos[w] = 4.004e-06"]])
    control = text[text.index(".control"):]
    assert [line for line in control.splitlines() if line.startswith("alterparam")] == \
        [f"alterparam code = {code}" for code in (1, 2, 4, 8)]
    assert control.count("[w] = 4.004e-06") == 4
    assert "wrdata offset_000_bit3.dat ratio" in control


def test_offset_run_reads_each_bit(tmp_path):
    bits, x, temps = law_trim.offset_grid()
    for bit in bits.astype(int):
        rows = [" v-sweep ratio"] + [f" {k:.4e} {0.025 * 2 ** bit:.6e}" for k in range(x.size * temps.size)]
        (tmp_path / f"offset_nominal_bit{bit}.dat").write_text("\n".join(rows) + "\n")
    table = law_trim.read_offset_run(tmp_path, "nominal")
    assert table.shape == (4, x.size, temps.size)
    assert np.allclose(table[:, 0, 0], [0.025, 0.05, 0.1, 0.2])

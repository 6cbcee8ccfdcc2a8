# Core law tests

from pathlib import Path

import numpy as np
import pytest

from caelith import law_core

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = np.arange(0.0, 70.1, 5.0)
VGS = np.arange(0.36, 0.5101, 0.005)


def known_law():
    terms = law_core.CORRECTION_TERMS
    correction = np.zeros(len(terms))
    correction[terms.index((2, 0))] = -0.012
    correction[terms.index((1, 1))] = 0.006
    correction[terms.index((0, 2))] = 0.004
    return law_core.CoreLaw(log_scale=np.log(1.6e-7), mobility_exponent=-0.6, threshold_v=0.17,
                            threshold_tc_v_per_k=0.8e-3, correction=correction, terms=terms)


def known_grid():
    law = known_law()
    vg, temp = np.meshgrid(VGS, TEMPS)
    return {"temp": TEMPS, "vg": VGS, "ip": law.ip(vg, temp)}


def write_grid(path, data, **changes):
    # One row a point, temperature outside and VG inside, as the deck's wrdata writes it
    vg, temp = (grid.ravel() for grid in np.meshgrid(data["vg"], data["temp"]))
    columns = {"v-sweep": vg, "temps": temp, "v(vg)": vg, "ip": data["ip"].ravel(),
               "ip_feed": data["ip"].ravel() * 1.004, "balance": np.full(vg.size, 1e-5),
               "v(vref)": vg + 0.02, "v(xdut.pg)": np.full(vg.size, 0.95),
               "v(xdut.ng)": np.full(vg.size, 0.19), "pg_gate": np.full(vg.size, -2e-11),
               "vg_gate": np.full(vg.size, 3e-11), "startup_a": np.full(vg.size, -3e-13)}
    columns.update(changes)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{values[k]:.10e}" for values in columns.values()) for k in range(vg.size)]
    path.write_text("\n".join(lines) + "\n")


def test_fit_recovers_the_known_law():
    law = law_core.fit(known_grid())
    truth = known_law()
    assert law.residual < 1e-6
    assert law.threshold_v == pytest.approx(truth.threshold_v, abs=1e-4)
    assert law.threshold_tc_v_per_k == pytest.approx(truth.threshold_tc_v_per_k, abs=1e-6)
    assert law.mobility_exponent == pytest.approx(truth.mobility_exponent, abs=1e-3)
    assert law.log_scale == pytest.approx(truth.log_scale, abs=1e-4)
    assert law.correction == pytest.approx(truth.correction, abs=1e-4)


def test_gain_is_the_slope_of_the_law():
    law = known_law()
    step = 1e-6
    for vg, temp in ((0.40, 0.0), (0.45, 27.0), (0.50, 70.0)):
        slope = (law.log_ip(vg + step, temp) - law.log_ip(vg - step, temp)) / (2 * step)
        assert law.gain(vg, temp) == pytest.approx(slope, rel=1e-6)


def test_residual_is_the_worst_relative_error():
    data = known_grid()
    data["ip"] = data["ip"].copy()
    data["ip"][7, 12] *= 1.002
    law = law_core.fit(data)
    assert 0.0015 < law.residual < 0.0025


def test_data_file_reads_back_as_a_grid(tmp_path):
    path = tmp_path / law_core.DATA_FILE
    write_grid(path, known_grid())
    data = law_core.read_data(path)
    assert data["temp"] == pytest.approx(TEMPS)
    assert data["vg"] == pytest.approx(VGS)
    assert data["ip"].shape == (TEMPS.size, VGS.size)
    assert law_core.fit(data).residual < 1e-6


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(law_core.LawError, match="missing"):
        law_core.read_data(tmp_path / law_core.DATA_FILE)


def test_garbled_data_file_fails():
    with pytest.raises(law_core.LawError):
        law_core.read_data(CASES / "law_core_garbled.dat")


def test_short_grid_fails(tmp_path):
    data = known_grid()
    data = {"temp": TEMPS[:10], "vg": VGS, "ip": data["ip"][:10]}
    path = tmp_path / law_core.DATA_FILE
    write_grid(path, data)
    with pytest.raises(law_core.LawError, match="do not cover"):
        law_core.read_data(path)


@pytest.mark.parametrize("column, value, message", [
    ("balance", 3e-3, "B and A"),
    ("vg_gate", 4.8e-8, "settled"),
    ("startup_a", 8e-11, "start-up"),
])
def test_point_off_the_operating_point_fails(tmp_path, column, value, message):
    data = known_grid()
    size = data["ip"].size
    values = np.full(size, 1e-5 if column == "balance" else 3e-11 if column == "vg_gate" else -3e-13)
    values[100] = value
    path = tmp_path / law_core.DATA_FILE
    write_grid(path, data, **{column: values})
    with pytest.raises(law_core.LawError, match=message):
        law_core.read_data(path)


def test_law_refuses_vg_below_threshold():
    with pytest.raises(ValueError):
        known_law().ip(0.1, 35.0)


def test_gate_current_law_recovers_an_exponential():
    # Tunnelling current doubling every 100 mV of VG and rising 1% a kelvin
    data = known_grid()
    vg, temp = np.meshgrid(VGS, TEMPS)
    data["vg_gate"] = 5e-11 * np.exp((vg - 0.435) * np.log(2) / 0.1 + 0.01 * (temp - 35.0))
    law = law_core.fit(data)
    assert law.gate_residual < 1e-9
    assert law.gate_current(0.535, 35.0) == pytest.approx(1e-10, rel=1e-6)


def test_negative_gate_current_fails():
    data = known_grid()
    data["vg_gate"] = np.full((TEMPS.size, VGS.size), -1e-11)
    with pytest.raises(law_core.LawError):
        law_core.fit(data)


def write_offset_run(path, ip, startup):
    # VG inside, temperature outside, as the mismatch deck writes them
    rows = [" v-sweep ip_feed startup_a"]
    for column in range(ip.shape[1]):
        rows += [f" {0.42 + 0.015 * row:.6e} {ip[row, column]:.10e} {startup[row, column]:.6e}"
                 for row in range(ip.shape[0])]
    path.write_text("\n".join(rows) + "\n")


def offset_shape():
    return len(law_core.OFFSET_VG_SPAN_V), law_core.offset_temps().size


def test_offset_run_reads_back_by_vg_and_temperature(tmp_path):
    ip = 1e-8 * (1 + np.arange(np.prod(offset_shape())).reshape(offset_shape()))
    write_offset_run(tmp_path / "run.dat", ip, np.zeros(offset_shape()))
    read_ip, startup = law_core.read_offset_run(tmp_path / "run.dat")
    assert np.allclose(read_ip, ip) and np.all(startup == 0)


def test_short_offset_run_fails(tmp_path):
    ip = np.full(offset_shape(), 1e-8)[:, :-1]
    write_offset_run(tmp_path / "run.dat", ip, np.zeros(ip.shape))
    with pytest.raises(law_core.LawError, match="not a positive grid"):
        law_core.read_offset_run(tmp_path / "run.dat")


def test_second_state_marks_the_start_up_shift():
    startup = np.full((5, 3, 5), -0.2e-12)
    startup[2, 1, 4] = 1.8e-12
    bad = law_core.second_state(startup)
    assert np.count_nonzero(bad) == 1 and bad[2, 1, 4]


def test_run_in_the_second_state_fails():
    startup = np.full((3, 3, 5), -0.2e-12)
    law_core.check_offset_state(startup, ["nominal", "000", "001"], "run")
    startup[2, 1, 4] = 1.8e-12
    with pytest.raises(law_core.LawError, match="mismatch runs 001 sit in the start-up's second DC state at 1 points"):
        law_core.check_offset_state(startup, ["nominal", "000", "001"], "run")


def test_nominal_run_off_the_law_fails():
    data = {"temp": np.array([0.0, 35.0, 70.0]), "vg": np.array([0.40, 0.45, 0.50]),
            "ip_feed": np.full((3, 3), 2e-8)}
    vgs = np.array([0.42, 0.435, 0.45])
    nominal = np.full(offset_shape(), 2e-8)
    law_core.check_offset_nominal(nominal, data, vgs, "run")
    nominal[1, 2] *= 1.002
    with pytest.raises(law_core.LawError, match="0.200% at 35 C"):
        law_core.check_offset_nominal(nominal, data, vgs, "run")

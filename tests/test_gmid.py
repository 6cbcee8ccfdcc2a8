# gm/ID table lookup

import math
from pathlib import Path

import pytest

from caelith import gmid

SMALL = Path(__file__).parent / "cases" / "gmid_small.csv"
NMOS = ("sg13_lv_nmos", "tt", 27)


@pytest.fixture
def table():
    return gmid.load(SMALL)


def corrupt(tmp_path, edit):
    lines = SMALL.read_text().splitlines()
    path = tmp_path / "gmid.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


# Interpolation

def test_vgs_interpolates_in_log_current(table):
    expected = 0.2 + 0.1 * math.log10(2.0)
    assert gmid.vgs_at(table, *NMOS, 2.0, 20e-9) == pytest.approx(expected, abs=1e-6)


def test_gm_over_id_interpolates_in_log_current(table):
    expected = 28.0 - 4.0 * math.log10(2.0)
    assert gmid.gm_over_id_at(table, *NMOS, 2.0, 20e-9) == pytest.approx(expected, abs=1e-4)


def test_lookup_hits_table_points(table):
    assert gmid.vgs_at(table, *NMOS, 2.0, 100e-9) == pytest.approx(0.3, abs=1e-9)
    assert gmid.gm_over_id_at(table, *NMOS, 2.0, 1e-6) == pytest.approx(16.0, abs=1e-9)


def test_lookup_picks_the_right_length(table):
    expected = 0.3 + 0.1 * math.log10(2.0)
    assert gmid.vgs_at(table, *NMOS, 4.0, 20e-9) == pytest.approx(expected, abs=1e-6)


def test_load_accepts_a_directory(tmp_path):
    (tmp_path / "gmid.csv").write_text(SMALL.read_text())
    assert len(gmid.load(tmp_path)) == 2


# Range and key errors

@pytest.mark.parametrize("current", [0.5e-9, 2e-6, 0.0, -1e-9])
def test_point_outside_sweep_raises(table, current):
    with pytest.raises(gmid.GmidError):
        gmid.vgs_at(table, *NMOS, 2.0, current)


@pytest.mark.parametrize("key", [
    ("sg13_lv_nmos", "ss", 27, 2.0),
    ("sg13_lv_nmos", "tt", 70, 2.0),
    ("sg13_lv_nmos", "tt", 27, 1.0),
    ("sg13_lv_pmos", "tt", 27, 2.0),
])
def test_missing_curve_raises(table, key):
    with pytest.raises(gmid.GmidError):
        gmid.gm_over_id_at(table, *key, 10e-9)


# Missing and garbled tables

def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.load(tmp_path / "absent.csv")
    with pytest.raises(gmid.GmidError):
        gmid.load(tmp_path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "gmid.csv"
    path.write_text("")
    with pytest.raises(gmid.GmidError):
        gmid.load(path)


def test_header_only_raises(tmp_path):
    path = corrupt(tmp_path, lambda lines: lines[:1])
    with pytest.raises(gmid.GmidError):
        gmid.load(path)


@pytest.mark.parametrize("edit", [
    lambda lines: [lines[0].replace("gm_over_id", "gmid")] + lines[1:],
    lambda lines: lines[:2] + [lines[2].replace("2.800000e+01", "abc")] + lines[3:],
    lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("2.800000e+01", "nan")] + lines[3:],
    lambda lines: lines[:3] + [lines[2]] + lines[4:],
    lambda lines: lines[:2] + [lines[2].replace(",1.000000e-08,1.000000e-08,", ",1.000000e-08,2.000000e-08,")] + lines[3:],
], ids=["header", "number", "short-row", "nan", "not-increasing", "per-square"])
def test_garbled_table_raises(tmp_path, edit):
    path = corrupt(tmp_path, edit)
    with pytest.raises(gmid.GmidError):
        gmid.load(path)


def test_truncated_sweep_output_raises(tmp_path):
    path = tmp_path / "sweep0.dat"
    names = " ".join(f"i(vs{index})" for index in range(1, len(gmid.LENGTHS_UM) + 1))
    rows = [f"v-sweep {names}"]
    rows += [f"{v:.6e} " + " ".join(["1e-9"] * len(gmid.LENGTHS_UM)) for v in gmid.vgs_grid()[:50]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_sweep(path)

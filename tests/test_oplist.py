# Operating-point listing tests

import subprocess
from pathlib import Path

import pytest

from caelith import oplist
from caelith.ngspice import Corner, NgspiceError
from caelith.oplist import OplistError

CASE = Path(__file__).parent / "cases" / "oplist_run.log"
FAST = Corner("fast", "ff", 1.32, 70.0, "bcs")


@pytest.fixture
def text():
    return CASE.read_text()


@pytest.fixture
def run():
    return oplist.load_run(CASE, "fast", 0)


# Reading a run

def test_run_sorts_figures_by_prefix(run):
    assert run.scalars["vref_mv"] == pytest.approx(406.589431)
    assert run.scalars["ip_na"] == pytest.approx(20.0)
    assert run.groups["vds_ut"] == pytest.approx({"m1": 39.41045186, "m6": 3.95})
    assert run.groups["triode_ut"] == pytest.approx({"mr": 1.964278098})
    assert run.groups["vsd_mv"] == pytest.approx({"mf1": 999.5623197, "tail": 118.0})
    assert set(run.groups["off_na"]) == {"in0", "mb"}
    assert run.gates["a"] == pytest.approx({"mf4": 300.0, "mp1": -16.0})
    assert run.gates["ng"] == pytest.approx({"m1": 0.5, "mi2": -124.0})


def test_missing_log_fails(tmp_path):
    with pytest.raises(OplistError, match="no run log"):
        oplist.load_run(tmp_path / "run.log", "fast", 0)


@pytest.mark.parametrize("change, error, words", [
    (("vds_ut_m6 = 3.950000000e+00", "vds_ut_m6 = 3.95e+0x"), NgspiceError, "not a number"),
    (("vds_ut_m6 = 3.950000000e+00", "vds_ut_m6 = nan"), NgspiceError, "nan"),
    (("ip_na = 2.000000000e+01\n", ""), OplistError, "no ip_na"),
    (("ig_s2_pa_mr = 5.000000000e+01\n", ""), OplistError, "no ig_s2_pa"),
    (("off_na_mb", "leak_na_mb"), OplistError, "unknown figure leak_na_mb"),
    (("trim_bit3 = 0.0", "trim_bit3 = 1.0"), OplistError, "read code 8"),
    (("Reset re-loads", "Note: Transient op finished successfully\nReset re-loads"), OplistError,
     "transient fallback"),
    (("balance_mv", "balance"), OplistError, "unknown figure balance"),
])
def test_garbled_run_fails(text, change, error, words):
    garbled = text.replace(*change)
    assert garbled != text
    with pytest.raises(error, match=words):
        oplist.read_run(garbled, "fast", 0)


def test_empty_log_fails():
    with pytest.raises(OplistError, match="no vref_mv"):
        oplist.read_run("", "fast", 0)


# Bars

def test_listing_names_each_bar_missed(run):
    text, missed = oplist.listing(run, FAST)
    assert missed == [
        "fast code 0: m6 VDS/UT 3.950",
        "fast code 0: tail VSD 118.0 mV",
        "fast code 0: in0 off current 1.100 nA",
        "fast code 0: gate current into A (= PG) 284.0 pA",
        "fast code 0: gate current into B 127.0 pA",
        "fast code 0: gate current into NG -123.5 pA",
    ]
    assert "bar 100.0 pA (0.5% of IP)" in text
    assert "mr             1.96  triode by design, no bar" in text


def test_feed_and_tail_bars():
    assert oplist.vsd_bar("tail") == 120.0
    assert oplist.vsd_bar("mf3") == 150.0


def test_operating_point_in_window_is_accepted(run):
    assert oplist.refusal(run) is None


@pytest.mark.parametrize("vref_mv, balance_mv, words", [
    (612.3, 0.1, "outside 350 to 600 mV"),
    (19.3, -0.3, "outside 350 to 600 mV"),
    (474.0, 25.0, "B and A differ by 25.0 mV"),
    (474.0, -200.0, "B and A differ by -200.0 mV"),
])
def test_zero_or_latched_state_is_refused(run, vref_mv, balance_mv, words):
    run.scalars.update(vref_mv=vref_mv, balance_mv=balance_mv)
    assert words in oplist.refusal(run)


# Running the deck

def test_listing_runs_on_the_schematics(monkeypatch, tmp_path):
    commands = []

    def failed_run(command, **_):
        commands.append(command)
        return subprocess.CompletedProcess(command, 1, stdout="signoff: no such bench\n")

    monkeypatch.setattr(oplist.subprocess, "run", failed_run)
    with pytest.raises(OplistError, match="exited with 1 at fast"):
        oplist.simulate(tmp_path, "fast", (0, 15))
    assert "--schematic" in commands[0]
    assert commands[0][commands[0].index("--at") + 1] == "code=0,15"
    assert (tmp_path / "signoff_fast.log").read_text() == "signoff: no such bench\n"

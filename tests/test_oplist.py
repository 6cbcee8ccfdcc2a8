# Operating-point listing tests

import subprocess
from pathlib import Path

import pytest

from caelith import oplist
from caelith.ngspice import Corner, NgspiceError
from caelith.oplist import OplistError

CASE = Path(__file__).parent / "cases" / "oplist_run.log"
FAST = Corner("fast", "ff", 1.32, 70.0, "bcs")
SLOW = Corner("slow", "ss", 1.1, 0.0, "wcs")
WALK_END = "No. of Data Rows : 16\n"


@pytest.fixture
def text():
    return CASE.read_text()


@pytest.fixture
def run():
    return oplist.load_run(CASE, "fast", 0)


# Reading a run

def test_run_sorts_figures_by_prefix(run):
    print("checking the figures of the fast case")
    assert run.scalars["vref_mv"] == pytest.approx(406.589431)
    assert run.scalars["ip_na"] == pytest.approx(20.0)
    assert set(run.groups["ic"]) == set(oplist.STACK)
    assert run.groups["ic"]["m7"] == pytest.approx(0.35)
    assert run.groups["n"]["m3"] == pytest.approx(1.226853267)
    assert run.groups["gmid"]["m4"] == pytest.approx(25.132710456)
    assert run.groups["vds_ut"]["m5"] == pytest.approx(3.95)
    assert run.groups["vgs_ut"]["ml1"] == pytest.approx(3.9)
    assert run.groups["triode_ut"]["m6"] == pytest.approx(4.2102638796)
    assert run.groups["vsd_mv"]["tail"] == pytest.approx(118.0)
    assert set(run.groups["off_na"]) == {"ms", "mu", "mz", "sa3", "sa2", "sa1", "sa0",
                                         "in3", "in2", "in1", "in0"}
    assert run.gates["a"]["mi1"] == pytest.approx(-120.0)
    assert run.gates["b"] == pytest.approx({"mp2": -2.0, "m2": -10.0, "mi2": -15.0, "mqb": -3.0})
    assert run.gates["s2"] == pytest.approx({"m2": 2.0, "mr": 50.0})
    assert run.notes == []


def test_missing_log_fails(tmp_path):
    with pytest.raises(OplistError, match="no run log"):
        oplist.load_run(tmp_path / "run.log", "fast", 0)


@pytest.mark.parametrize("change, error, words", [
    (("vds_ut_m5 = 3.9500000000e+00", "vds_ut_m5 = 3.95e+0x"), NgspiceError, "not a number"),
    (("ic_m7 = 3.5000000000e-01", "ic_m7 = nan"), NgspiceError, "nan"),
    (("ip_na = 2.0000000000e+01\n", ""), OplistError, "no ip_na"),
    (("ic_m4 = 8.7005825752e-02\n", ""), OplistError, "no ic_m4"),
    (("n_mc5 = 1.1996403190e+00\n", ""), OplistError, "no n_mc5"),
    (("ig_a_pa_mqa = 5.0000000000e-01\n", ""), OplistError, "no ig_a_pa_mqa"),
    (("ig_s2_pa_mr = 5.0000000000e+01\n", ""), OplistError, "no ig_s2_pa_mr"),
    (("off_na_sa2 = ", "off_na_sd2 = "), OplistError, "no off_na_sa2"),
    (("off_na_mz", "leak_na_mz"), OplistError, "unknown figure leak_na_mz"),
    (("trim_bit3 = 0.0", "trim_bit3 = 1.0"), OplistError, "read code 8"),
    (("No. of Data Rows : 1\n", "Note: Transient op finished successfully\nNo. of Data Rows : 1\n"),
     OplistError, "transient fallback"),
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


def test_walk_from_the_fallback_is_noted(text):
    print("checking a walk that began in the transient fallback")
    noted = text.replace(WALK_END, "Note: Transient op finished successfully\n" + WALK_END)
    assert noted != text
    run = oplist.read_run(noted, "fast", 0)
    assert run.notes == ["the temperature walk started from ngspice's transient fallback"]
    assert "note: the temperature walk" in oplist.listing(run, FAST)[0]


def test_high_bits_expect_the_other_switches():
    names = oplist.expected(15)
    assert {"sd3", "ip3", "sd0", "ip0"} <= set(names["off_na"])
    assert "sa3" not in names["off_na"]
    assert {"sa3", "sa2", "sa1", "sa0"} <= set(names["vds_ut"])
    assert set(oplist.expected(5)["off_na"]) >= {"sd2", "sa1", "in1", "sd0"}


# Bars

def test_listing_names_each_bar_missed(run):
    text, missed = oplist.listing(run, FAST)
    assert missed == [
        "fast code 0: m7 IC 0.350",
        "fast code 0: m5 VDS/UT 3.950",
        "fast code 0: ml1 VGS/UT 3.900",
        "fast code 0: tail VSD 118.0 mV",
        "fast code 0: in0 off current 1.1000 nA",
        "fast code 0: gate current into NG 112.0 pA",
    ]
    assert "gate current A - B -91.00 pA  ok, bar 100.0 pA at fast (0.5% of IP)" in text
    assert "  total        -121.00" in text
    assert "  m4             25.13   1.245    0.087  ok  linear region by design" in text
    assert "  mc3            27.98   1.209    0.000  ok" in text
    assert "  mr            1.875" in text


def test_fast_bars_are_not_judged_elsewhere(run):
    run.corner = "slow"
    _, missed = oplist.listing(run, SLOW)
    assert missed == [
        "slow code 0: m7 IC 0.350",
        "slow code 0: m5 VDS/UT 3.950",
        "slow code 0: tail VSD 118.0 mV",
    ]


@pytest.mark.parametrize("node, contributor, value, words", [
    ("a", "mi1", -220.0, "gate current A - B -191.0 pA"),
    ("b", "mi2", -215.0, "gate current A - B 109.0 pA"),
    ("ng", "mi2", -115.0, "gate current into NG -118.0 pA"),
    ("s2", "mr", -150.0, "gate current into S2 -148.0 pA"),
    ("s2", "mr", 150.0, "gate current into S2 152.0 pA"),
])
def test_gate_bars_take_either_sign(run, node, contributor, value, words):
    run.gates[node][contributor] = value
    _, missed = oplist.listing(run, FAST)
    assert f"fast code 0: {words}" in missed


def test_feed_and_tail_bars():
    assert oplist.vsd_bar("tail") == 120.0
    assert oplist.vsd_bar("mfl5") == 150.0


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

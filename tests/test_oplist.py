# Operating-point listing tests

from pathlib import Path

import pytest

from caelith import oplist
from caelith.oplist import Device, OplistError, listed_point_fell_back
from caelith.zero_state import op_path, zero_seed

SMALL = Path(__file__).parent / "cases" / "oplist_small.spice"
TOP_NETS = {"VDD": "vdd", "VSS": "0", "IN": "in", "OUT": "out"}


@pytest.fixture
def cells():
    return oplist.parse_subckts(SMALL.read_text())


@pytest.fixture
def flat(cells):
    return oplist.flatten(cells, "top", "xdut", TOP_NETS)


def nmos(name="xm1", cell="caelith_stack", drain="d", source="0", stack=None):
    return Device(f"xdut.{name}", cell, name, "sg13_lv_nmos", drain, "g", source, "0", stack)


def pmos(name="xmp1", cell="caelith_bmc", drain="d", source="vdd"):
    return Device(f"xdut.{name}", cell, name, "sg13_lv_pmos", drain, "g", source, "vdd")


# Netlist parsing

def test_parse_finds_cells_ports_and_devices(cells):
    assert set(cells) == {"pair", "top"}
    assert cells["pair"].ports == ["VDD", "VSS", "IN", "OUT"]
    assert [d.name for d in cells["pair"].devices] == ["xp1", "xp2", "xn1_1", "xn1_2", "xn1_3",
                                                       "xn2"]
    assert [(name, cell) for name, cell, _ in cells["top"].instances] == [
        ("xcore", "pair"), ("xcf", "cap_cmim")]


def test_parse_joins_continuation_lines(cells):
    device = cells["pair"].devices[-1]
    assert (device.drain, device.gate, device.source, device.bulk) == ("OUT", "IN", "VSS", "VSS")
    assert device.model == "sg13_lv_nmos"


def test_flatten_names_nets_as_ngspice_does(flat):
    devices, _ = flat
    by_path = {d.path: d for d in devices}
    assert set(by_path) == {"xdut.xn3", "xdut.xcore.xp1", "xdut.xcore.xp2", "xdut.xcore.xn1_1",
                            "xdut.xcore.xn1_2", "xdut.xcore.xn1_3", "xdut.xcore.xn2"}
    out = by_path["xdut.xn3"]
    assert (out.drain, out.gate, out.source) == ("out", "xdut.mid", "0")
    core = by_path["xdut.xcore.xn2"]
    assert (core.drain, core.gate, core.source, core.cell) == ("xdut.mid", "in", "0", "pair")
    assert by_path["xdut.xcore.xp1"].drain == "xdut.xcore.a"
    assert core.current_probe == "@n.xdut.xcore.xn2.nsg13_lv_nmos[ids]"


def test_flatten_finds_the_series_stack(flat):
    devices, stacks = flat
    assert len(stacks) == 1
    stack = stacks[0]
    assert stack.path == "xdut.xcore.xn1"
    assert stack.members == ["xdut.xcore.xn1_1", "xdut.xcore.xn1_2", "xdut.xcore.xn1_3"]
    assert (stack.drain, stack.source, stack.polarity) == ("xdut.xcore.a", "0", "nmos")
    units = [d for d in devices if d.stack == stack.path]
    assert len(units) == 3


def test_stack_stops_at_a_gate_node():
    text = """
.subckt chain VSS D G
XA D G N1 VSS sg13_lv_nmos w=1u l=1u
XB N1 G VSS VSS sg13_lv_nmos w=1u l=1u
XC D N1 VSS VSS sg13_lv_nmos w=1u l=1u
.ends chain
"""
    cells = oplist.parse_subckts(text)
    assert oplist.find_stacks(cells["chain"], cells) == []


# Garbled netlists

@pytest.mark.parametrize("text, words", [
    (".subckt a X Y\nXM1 X Y Y sg13_lv_nmos w=1u l=1u\n.ends a\n", "needs 4"),
    (".subckt a X Y\nXM1 X Y Y Y sg13_lv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt a X\n.subckt b Y\n.ends b\n.ends a\n", "nested"),
    (".ends a\n", "without .subckt"),
    ("+ XM1 X Y Y Y sg13_lv_nmos\n", "continuation"),
])
def test_garbled_netlist_raises(text, words):
    with pytest.raises(OplistError, match=words):
        oplist.parse_subckts(text)


def test_flatten_rejects_a_port_count_mismatch():
    text = """
.subckt leaf A B
XM1 A B B B sg13_lv_nmos w=1u l=1u
.ends leaf
.subckt top A
X1 A leaf
.ends top
"""
    cells = oplist.parse_subckts(text)
    with pytest.raises(OplistError, match="ports"):
        oplist.flatten(cells, "top", "xdut", {"A": "a"})


def test_flatten_rejects_an_unknown_cell():
    text = """
.subckt top A B
XM1 A B B B sg13_lv_nmos w=1u l=1u
XR1 A B rppd w=1u l=10u
.ends top
"""
    cells = oplist.parse_subckts(text)
    with pytest.raises(OplistError, match="rppd"):
        oplist.flatten(cells, "top", "xdut", {"A": "a", "B": "b"})


def test_inline_comment_is_not_read_as_a_node():
    text = ".subckt a D G S\nXM1 D G S S sg13_lv_nmos w=1u l=1u ; unit one\n.ends a\n"
    device = oplist.parse_subckts(text)["a"].devices[0]
    assert (device.drain, device.source, device.bulk) == ("D", "S", "S")


def test_flatten_rejects_an_unknown_top_and_open_ports(cells):
    with pytest.raises(OplistError, match="no subcircuit"):
        oplist.flatten(cells, "missing", "xdut", TOP_NETS)
    with pytest.raises(OplistError, match="not connected"):
        oplist.flatten(cells, "top", "xdut", {"VDD": "vdd"})


# VDS against UT

def test_thermal_voltage_known_values():
    assert oplist.thermal_voltage(27.0) == pytest.approx(25.865e-3, abs=1e-6)
    assert oplist.thermal_voltage(70.0) == pytest.approx(29.570e-3, abs=1e-6)


@pytest.mark.parametrize("vds, temp_c, status", [
    (0.100, 27.0, "LOW"),
    (0.110, 27.0, "ok"),
    (0.110, 70.0, "LOW"),
    (0.125, 70.0, "ok"),
    (-0.200, 27.0, "LOW"),
])
def test_nmos_vds_flag(vds, temp_c, status):
    device = nmos()
    volts = {"d": vds, "0": 0.0}
    vds_ut = oplist.drain_source_v(device, volts) / oplist.thermal_voltage(temp_c)
    assert oplist.vds_status(vds_ut, device, 0) == status


def test_pmos_vds_is_source_to_drain():
    volts = {"d": 0.9, "vdd": 1.2}
    assert oplist.drain_source_v(pmos(), volts) == pytest.approx(0.3)
    assert oplist.vds_status(0.1, pmos(), 0) == "not judged"


def test_triode_by_design_and_switches_are_not_flagged():
    assert oplist.vds_status(0.2, nmos("xmr_3", "caelith_bmc"), 0) == "triode by design"
    assert oplist.vds_status(0.0, pmos("xmz_8", "caelith_ea"), 0) == "triode by design"
    assert oplist.vds_status(0.0, nmos("xin2", "caelith_trim"), 15) == "switch, on"
    assert oplist.vds_status(40.0, nmos("xin2", "caelith_trim"), 0) == "switch, off"


def test_series_unit_takes_the_stack_verdict():
    unit = nmos("xm6_2", stack="xdut.xm6")
    assert oplist.vds_status(0.8, unit, 0, stack_ut=5.0) == "series unit of xdut.xm6"
    assert oplist.vds_status(0.8, unit, 0, stack_ut=3.0) == "series unit of xdut.xm6, stack LOW"


# Devices meant to be off

def trim_devices():
    names = ["xmu3_1", "xmu0_1", "xsp3", "xsp0", "xsu3", "xsu0", "xin3", "xin0", "xip3", "xip0"]
    devices = [pmos(name, "caelith_trim") for name in names]
    devices += [pmos("xmb", "caelith_startup"), pmos("xma", "caelith_startup")]
    return devices


@pytest.mark.parametrize("code, expected", [
    (0, {"xmu3_1", "xmu0_1", "xsp3", "xsp0", "xin3", "xin0", "xmb"}),
    (15, {"xsu3", "xsu0", "xip3", "xip0", "xmb"}),
    (8, {"xmu0_1", "xsp0", "xin0", "xsu3", "xip3", "xmb"}),
])
def test_off_devices_follow_the_code(code, expected):
    assert {d.name for d in oplist.off_devices(trim_devices(), code)} == expected


def test_off_rule_without_a_device_raises():
    devices = [d for d in trim_devices() if d.cell != "caelith_startup"]
    with pytest.raises(OplistError, match="caelith_startup"):
        oplist.off_devices(devices, 0)


# Printed values

LOG = """Doing analysis at TEMP = 27.000000
v(xdut.ng) = 1.5871070372e-01
@n.xdut.xbmc.xm1.nsg13_lv_nmos[ids] = 1.4061227993e-08
vref_op_mv = 390.766
"""


def test_parse_printed_reads_each_name():
    values = oplist.parse_printed(LOG, ["v(xdut.ng)", "@n.xdut.xbmc.xm1.nsg13_lv_nmos[ids]"])
    assert values["v(xdut.ng)"] == pytest.approx(0.15871070372)
    assert values["@n.xdut.xbmc.xm1.nsg13_lv_nmos[ids]"] == pytest.approx(1.4061227993e-8)


@pytest.mark.parametrize("text, words", [
    (LOG, "missing"),
    (LOG + "v(vref) = nan\n", "nan"),
    (LOG + "v(vref) = 4.1e-01x\n", "not a number"),
    ("", "missing"),
])
def test_parse_printed_rejects_missing_or_garbled_values(text, words):
    with pytest.raises(OplistError, match=words):
        oplist.parse_printed(text, ["v(vref)"])


# Zero-state deck

def test_zero_seed_sets_every_nodeset_to_zero():
    deck = ".nodeset v(xdut.ng)={seed_ng}\n.nodeset v(vref) = 0.42\n.control\n" \
           "set seed_ng_node = xdut.ng\nop\n.endc\n"
    text, zeroed = zero_seed(deck)
    assert zeroed == 2
    assert ".nodeset v(xdut.ng)=0" in text
    assert ".nodeset v(vref) = 0" in text
    assert "seed_ng_node" not in text


def test_zero_seed_without_nodesets_raises():
    with pytest.raises(OplistError, match="no nodeset"):
        zero_seed("* deck\nop\n")


@pytest.mark.parametrize("log, path", [
    ("vref_op_mv = 390\n", "newton"),
    ("Note: Starting source stepping\nNote: Source stepping completed\n", "source stepping"),
    ("Warning: source stepping failed\nNote: Transient op started\n", "transient op"),
])
def test_op_path_reads_the_notes(log, path):
    assert op_path(log) == path


def test_listed_point_fallback_after_reset_is_refused():
    log = "Note: Transient op started\nReset re-loads circuit\nNote: Transient op started\n"
    assert listed_point_fell_back(log)


def test_listed_point_fallback_in_walk_only_is_accepted():
    log = "Note: Transient op started\nReset re-loads circuit * deck\nv(vref) = 0.45\n"
    assert not listed_point_fell_back(log)


def test_listed_point_without_reset_raises():
    with pytest.raises(OplistError, match="no reset"):
        listed_point_fell_back("v(vref) = 0.45\n")


def test_operating_point_in_window_is_accepted():
    oplist.check_operating_point({"vref": 0.474, "xdut.pg": 0.93, "xdut.b": 0.931}, "tt")


@pytest.mark.parametrize("volts, message", [
    ({"vref": 1.0526, "xdut.pg": 0.80, "xdut.b": 1.05}, "outside 350 to 600 mV"),
    ({"vref": 0.001, "xdut.pg": 1.10, "xdut.b": 1.10}, "outside 350 to 600 mV"),
    ({"vref": 0.474, "xdut.pg": 0.93, "xdut.b": 0.96}, "B and A differ"),
    ({"vref": 0.474, "xdut.pg": 0.96, "xdut.b": 0.93}, "B and A differ"),
])
def test_latched_or_zero_state_is_refused(volts, message):
    with pytest.raises(OplistError, match=message):
        oplist.check_operating_point(volts, "slow code 15")
